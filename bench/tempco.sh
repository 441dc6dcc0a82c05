#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# tempco.sh : trim at 27 C, then flip period over temperature and supply
# ----------------------------------------------------------------------------
source bench/lib.sh

temps=(-40 10 27 70 125)
supplies=(1.71 1.8 1.89)
target=10e-9
start=$(date +%s)

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# code_bits CODE: the trim pins as .param lines
code_bits() {
    local i
    for ((i = 0; i < 7; i++)); do echo ".param b$i = $(( ($1 >> i) & 1 ))"; done
}

# figure NAME TEXT: the number printed as "NAME = number"
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' <<< "$2"
}

# crossings RUN FIRST LAST MSB_PAIRS: crossing runs at 27 C and 1.8 V
crossings() {
    spice "$1" bench/decks/ramp_trim.sp ".temp 27" ".param vdd = 1.8" \
        ".csparam code_first = $2" ".csparam code_last = $3" ".csparam msb_pairs = $4" \
        ".csparam vdd_value = 1.8"
}

# flip RUN CODE TEMP VDD LOW HIGH: prints the flip period of the ramp judged at edge 3
flip() {
    local run=$1 code=$2 temp=$3 vdd=$4 low=$5 high=$6
    local -a bits
    mapfile -t bits < <(code_bits "$code")
    spice "$run" bench/decks/tempco_flip.sp ".temp $temp" ".param vdd = $vdd" \
        ".param per = 10n high = 4.97n" "${bits[@]}" ".csparam vdd_value = $vdd" \
        ".csparam p_lo = $low" ".csparam p_hi = $high" ".csparam p_tol = 0.5e-12" \
        ".csparam judge = 3" ".csparam freeze_on = 0" || return 1
    awk -v half="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" '
        $1 == "trial" {
            up = $3 > half; dn = $4 > half
            if (up == dn) { print "undecided trial at " $2 > "/dev/stderr"; exit 1 }
            print $2, up
        }' "$SIGNOFF_DIR/$run.log" > "$SIGNOFF_DIR/$run.trials" || return 1
    figure flip "$("$HMEAS" ramp-flip flip "$SIGNOFF_DIR/$run.trials")"
}

# ----------------------------------------------------------------------------
# Trim at 27 C and 1.8 V
# ----------------------------------------------------------------------------
# The seven MSB transitions locate the code; the flip search then fixes the
# offset between crossing and flip, and the nearest of two codes is kept. The
# flip runs about 0.8 ns longer than the crossing: the steering switch hands
# its channel charge back to the held ramp when it opens.
crossings tempco_msb 0 -1 1
table=$SIGNOFF_DIR/tempco_msb_table.txt
"$HMEAS" ramp-steps msb 0.9 "$table" "$SIGNOFF_DIR"/ramp_code_*.txt > /dev/null

pick=$("$HMEAS" ramp-pick "$table" "$target" -0.8e-9)
code=$(figure code "$pick")
predicted=$(figure crossing "$pick")
guess=$(awk -v c="$predicted" 'BEGIN { print c + 0.8e-9 }')
# the offset runs to about 1 ns at ff and moves between codes, so a miss gets
# one wider search
if ! first=$(flip tempco_trim_a "$code" 27 1.8 \
    "$(awk -v g="$guess" 'BEGIN { print g * 0.985 }')" "$(awk -v g="$guess" 'BEGIN { print g * 1.015 }')" 2> /dev/null); then
    first=$(flip tempco_trim_a_wide "$code" 27 1.8 \
        "$(awk -v g="$guess" 'BEGIN { print g * 0.95 }')" "$(awk -v g="$guess" 'BEGIN { print g * 1.05 }')")
fi
offset=$(awk -v c="$predicted" -v f="$first" 'BEGIN { print c - f }')

pick=$("$HMEAS" ramp-pick "$table" "$target" "$offset")
better=$(figure code "$pick")
if [ "$better" != "$code" ]; then
    predicted=$(figure crossing "$pick")
    guess=$(awk -v c="$predicted" -v o="$offset" 'BEGIN { print c - o }')
    code=$better
    if ! first=$(flip tempco_trim_b "$code" 27 1.8 \
        "$(awk -v g="$guess" 'BEGIN { print g * 0.995 }')" "$(awk -v g="$guess" 'BEGIN { print g * 1.005 }')" 2> /dev/null); then
        first=$(flip tempco_trim_b_wide "$code" 27 1.8 \
            "$(awk -v g="$guess" 'BEGIN { print g * 0.97 }')" "$(awk -v g="$guess" 'BEGIN { print g * 1.03 }')")
    fi
fi

# the neighbour on the far side of 10 ns
neighbour=$(awk -v f="$first" -v c="$code" -v t="$target" 'BEGIN { print (f > t) ? c - 1 : c + 1 }')
second=$(flip tempco_trim_c "$neighbour" 27 1.8 \
    "$(awk -v g="$first" 'BEGIN { print g * 0.985 }')" "$(awk -v g="$first" 'BEGIN { print g * 1.015 }')")
read -r code period <<< "$(awk -v c1="$code" -v f1="$first" -v c2="$neighbour" -v f2="$second" -v t="$target" '
    function abs(x) { return x < 0 ? -x : x }
    BEGIN { if (abs(f2 - t) < abs(f1 - t)) print c2, f2; else print c1, f1 }')"
echo "code = $code"
echo "period_ns_27c = $(awk -v p="$period" 'BEGIN { printf "%.6f", p * 1e9 }')"

# ----------------------------------------------------------------------------
# Trim steps: the code in use +-4 and the seven MSB transitions
# ----------------------------------------------------------------------------
low=$(( code > 4 ? code - 4 : 0 ))
high=$(( code < 123 ? code + 4 : 127 ))
crossings tempco_near "$low" "$high" 0
steps=$("$HMEAS" ramp-steps trim 0.9 "$SIGNOFF_DIR/tempco_step_table.txt" "$SIGNOFF_DIR"/ramp_code_*.txt)
step=$(figure trim_step_pct "$steps")
echo "trim_step_pct = $step"
echo "trim_step_code = $(figure trim_step_code "$steps")"

# ----------------------------------------------------------------------------
# Flip period over temperature and supply, two runs at a time
# ----------------------------------------------------------------------------
points=$SIGNOFF_DIR/tempco_points.txt
: > "$points"
jobs_file=$SIGNOFF_DIR/tempco_jobs.txt
: > "$jobs_file"
for temp in "${temps[@]}"; do
    for vdd in "${supplies[@]}"; do echo "$temp $vdd" >> "$jobs_file"; done
done

run_point() {
    local temp=$1 vdd=$2 run low high result
    run=tempco_t${temp}_v${vdd}
    run=${run//-/m}
    run=${run//./p}
    if [ "$temp" = 27 ] && [ "$vdd" = 1.8 ]; then
        echo "$temp $vdd $period"
        return 0
    fi
    low=$(awk -v p="$period" 'BEGIN { print p * 0.994 }')
    high=$(awk -v p="$period" 'BEGIN { print p * 1.006 }')
    if ! result=$(flip "$run" "$code" "$temp" "$vdd" "$low" "$high" 2> /dev/null); then
        # outside +-0.6%: search the wider bracket
        low=$(awk -v p="$period" 'BEGIN { print p * 0.95 }')
        high=$(awk -v p="$period" 'BEGIN { print p * 1.05 }')
        result=$(flip "${run}_wide" "$code" "$temp" "$vdd" "$low" "$high") || return 1
    fi
    echo "$temp $vdd $result"
}

mapfile -t jobs < "$jobs_file"
for ((i = 0; i < ${#jobs[@]}; i += 2)); do
    run_point ${jobs[i]} > "$SIGNOFF_DIR/tempco_point_a.txt" &
    a=$!
    b=""
    if (( i + 1 < ${#jobs[@]} )); then
        run_point ${jobs[i + 1]} > "$SIGNOFF_DIR/tempco_point_b.txt" &
        b=$!
    fi
    wait $a || { echo "tempco: flip search failed at ${jobs[i]}" >&2; exit 1; }
    cat "$SIGNOFF_DIR/tempco_point_a.txt" >> "$points"
    if [ -n "$b" ]; then
        wait $b || { echo "tempco: flip search failed at ${jobs[i + 1]}" >&2; exit 1; }
        cat "$SIGNOFF_DIR/tempco_point_b.txt" >> "$points"
    fi
done

half=$(awk -v s="$step" 'BEGIN { print s / 2 }')
"$HMEAS" ramp-tempco "$points" 27 1.8 "$half"
echo "wall_s = $(( $(date +%s) - start ))"
