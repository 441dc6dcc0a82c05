# ----------------------------------------------------------------------------
# search.sh : flip searches of the tempco and decision benches
# ----------------------------------------------------------------------------
# Sourced after bench/lib.sh.

# figure NAME TEXT: the number printed as "NAME = number"
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' <<< "$2"
}

scale() { awk -v x="$1" -v f="$2" 'BEGIN { print x * f }'; }

# decisions RUN VDD COUNT FIELDS: RUN.trials from RUN.log, a row a trial with
# the period and COUNT decisions (1 for UP); the period is rebuilt from the
# last two of the line's FIELDS, its whole picoseconds and the rest
decisions() {
    awk -v half="$(scale "$2" 0.5)" -v count="$3" -v fields="$4" '
        $1 == "trial" {
            if (NF != fields) { print "garbled trial line: " $0 > "/dev/stderr"; exit 1 }
            row = sprintf("%.12e", ($(NF - 1) + $NF) * 1e-12)
            for (i = 0; i < count; i++) {
                up = $(3 + 2 * i) > half; dn = $(4 + 2 * i) > half
                if (up == dn) { print "undecided trial at " $2 > "/dev/stderr"; exit 1 }
                row = row " " up
            }
            print row
        }' "$SIGNOFF_DIR/$1.log" > "$SIGNOFF_DIR/$1.trials"
}

# flip RUN CODE VDD GUESS STEP TOL JUDGE [LINE ...]: flip period of the ramp
# judged at edge JUDGE, walked out from GUESS by STEP and halved to TOL
flip() {
    local run=$1 code=$2 vdd=$3 guess=$4 step=$5 tol=$6 judge=$7 result
    shift 7
    local -a bits
    mapfile -t bits < <(code_bits "$code")
    spice "$run" bench/decks/tempco_flip.sp ".param per = 10n high = 4.97n" "${bits[@]}" \
        ".csparam vdd_value = $vdd" ".csparam p_lo = $guess" ".csparam p_hi = $guess" \
        ".csparam p_step = $step" ".csparam p_tol = $tol" ".csparam judge = $judge" \
        ".csparam freeze_on = 0" "$@" || return 1
    decisions "$run" "$vdd" 1 7 || return 1
    result=$("$HMEAS" ramp-flip flip "$SIGNOFF_DIR/$run.trials") || return 1
    awk -v w="$(figure flip_width "$result")" -v t="$tol" 'BEGIN { exit !(w <= t) }' ||
        { echo "flip: $run ended wider than $tol s" >&2; return 1; }
    figure flip "$result"
}

# pair RUN CODE VDD GUESS STEP APART TOL JUDGE PAIR [LINE ...]: both flips of
# decision_pair.sp in one search, the second walked from APART below the first,
# trials kept in RUN.trials
pair() {
    local run=$1 code=$2 vdd=$3 guess=$4 step=$5 apart=$6 tol=$7 judge=$8 pair=$9
    shift 9
    local -a bits
    mapfile -t bits < <(code_bits "$code")
    spice "$run" bench/decks/decision_pair.sp ".param per = 10n high = 4.97n" "${bits[@]}" \
        ".csparam vdd_value = $vdd" ".csparam p_guess = $guess" ".csparam p_step = $step" \
        ".csparam p_apart = $apart" ".csparam p_tol = $tol" ".csparam judge = $judge" \
        ".csparam pair = $pair" "$@" || return 1
    decisions "$run" "$vdd" 2 8
}
