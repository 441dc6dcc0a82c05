#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# decision.sh : decision curve, frozen-mux offset, A/B mismatch, latch speed
# ----------------------------------------------------------------------------
source bench/lib.sh

vdd=$SIGNOFF_VDD
samples=${DECISION_SAMPLES:-8}
start=$(date +%s)

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' <<< "$2"
}

code_bits() {
    local i
    for ((i = 0; i < 7; i++)); do echo ".param b$i = $(( ($1 >> i) & 1 ))"; done
}

# flip RUN JUDGE FREEZE LOW HIGH TOL: flip period of the ramp judged at edge JUDGE
flip() {
    local run=$1 judge=$2 freeze=$3 low=$4 high=$5 tol=$6
    local -a bits
    mapfile -t bits < <(code_bits "$code")
    spice "$run" bench/decks/tempco_flip.sp ".param per = 10n high = 4.97n" "${bits[@]}" \
        ".csparam vdd_value = $vdd" ".csparam p_lo = $low" ".csparam p_hi = $high" \
        ".csparam p_tol = $tol" ".csparam judge = $judge" ".csparam freeze_on = $freeze" || return 1
    awk -v half="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" '
        $1 == "trial" {
            up = $3 > half; dn = $4 > half
            if (up == dn) { print "undecided trial at " $2 > "/dev/stderr"; exit 1 }
            print $2, up
        }' "$SIGNOFF_DIR/$run.log" > "$SIGNOFF_DIR/$run.trials" || return 1
    figure flip "$("$HMEAS" ramp-flip flip "$SIGNOFF_DIR/$run.trials")"
}

scale() { awk -v x="$1" -v f="$2" 'BEGIN { print x * f }'; }
shift_ps() { awk -v x="$1" -v d="$2" 'BEGIN { print x + d * 1e-12 }'; }

# ----------------------------------------------------------------------------
# Code nearest 10 ns at this corner
# ----------------------------------------------------------------------------
spice decision_msb bench/decks/ramp_trim.sp ".csparam code_first = 0" ".csparam code_last = -1" \
    ".csparam msb_pairs = 1" ".csparam vdd_value = $vdd"
"$HMEAS" ramp-steps msb "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" "$SIGNOFF_DIR/decision_msb_table.txt" \
    "$SIGNOFF_DIR"/ramp_code_*.txt > /dev/null
pick=$("$HMEAS" ramp-pick "$SIGNOFF_DIR/decision_msb_table.txt" 10e-9 -0.8e-9)
code=$(figure code "$pick")
guess=$(awk -v c="$(figure crossing "$pick")" 'BEGIN { print c + 0.8e-9 }')
echo "code = $code"

# ----------------------------------------------------------------------------
# Frozen against running, on one copy of the ramp
# ----------------------------------------------------------------------------
# In the frozen copy FRZ keeps ramp B's steering switch open at the judging
# edge, so ramp A is sampled and judged with nothing else switching: no B
# release, no mux swap and no discharge (those two wait for CKR falling in
# both copies). Both steering NANDs get a third input, A's tied high, so the
# copy keeps the mirrored delays of the ramp.
frozen_cells=$SIGNOFF_DIR/decision_frozen_cells.spice
awk '
    tolower($1) == ".subckt" && tolower($2) == "ramp" { inside = 1 }
    inside && ($1 == "XMngapb" || $1 == "XMngbpb") {
        side = substr($1, 5, 1); out = $2; third = side == "a" ? "VDD" : "frzb"
        print
        printf "XMng%spc   %s     %s   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n", side, out, third
        next
    }
    inside && ($1 == "XMnganb" || $1 == "XMngbnb") {
        side = substr($1, 5, 1); third = side == "a" ? "VDD" : "frzb"
        $4 = "ng" side "y"; print
        printf "XMng%snc   ng%sy   %s   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n", side, side, third
        next
    }
    inside && tolower($1) == ".ends" {
        print "XMfzip    frzb   frz    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
        print "XMfzin    frzb   frz    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
        inside = 0
    }
    { print }' "$SIGNOFF_NETLIST" > "$frozen_cells.body"
{ echo ".global frz"; cat "$frozen_cells.body"; } > "$frozen_cells"
[ "$(grep -c 'frzb' "$frozen_cells")" -eq 4 ] && [ "$(grep -c '^XMnga[pn]c' "$frozen_cells")" -eq 2 ] ||
    { echo "decision: frozen copy not built" >&2; exit 1; }

actual=$(flip decision_actual 5 0 "$(scale "$guess" 0.985)" "$(scale "$guess" 1.015)" 1e-12)
running=$(SIGNOFF_NETLIST=$frozen_cells flip decision_copy_running 5 0 \
    "$(shift_ps "$actual" -40)" "$(shift_ps "$actual" 40)" 0.5e-12)
frozen=$(SIGNOFF_NETLIST=$frozen_cells flip decision_copy_frozen 5 1 \
    "$(shift_ps "$running" -40)" "$(shift_ps "$running" 40)" 0.5e-12)
echo "flip_actual_ns = $(scale "$actual" 1e9)"
echo "flip_running_ns = $(scale "$running" 1e9)"
echo "flip_frozen_ns = $(scale "$frozen" 1e9)"

# ----------------------------------------------------------------------------
# Decision curve of the ramp as drawn, 2 ps steps
# ----------------------------------------------------------------------------
mapfile -t bits < <(code_bits "$code")
spice decision_sweep bench/decks/decision_sweep.sp ".param per = 10n high = 4.97n" "${bits[@]}" \
    ".csparam vdd_value = $vdd" ".csparam p_start = $(shift_ps "$actual" -12)" \
    ".csparam p_step = 2e-12" ".csparam p_count = 13" ".csparam freeze_on = 0"
awk -v half="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" '
    $1 == "trial" {
        a_up = $3 > half; a_dn = $4 > half; b_up = $5 > half; b_dn = $6 > half
        if (a_up == a_dn || b_up == b_dn) { print "undecided trial at " $2 > "/dev/stderr"; exit 1 }
        print $2, (a_up + b_up) / 2
    }' "$SIGNOFF_DIR/decision_sweep.log" > "$SIGNOFF_DIR/decision_curve.txt"
curve=$("$HMEAS" ramp-curve curve "$SIGNOFF_DIR/decision_curve.txt")
half_point=$(figure curve_half "$curve")
echo "half_ns = $(scale "$half_point" 1e9)"
echo "offset_ps = $(awk -v h="$half_point" -v f="$frozen" 'BEGIN { d = (h - f) * 1e12; print d < 0 ? -d : d }')"
echo "offset_copy_ps = $(awk -v r="$running" -v f="$frozen" 'BEGIN { d = (r - f) * 1e12; print d < 0 ? -d : d }')"
# the simulation carries no device noise, so the curve is a step
echo "window_ps = $(awk -v w="$(figure curve_window "$curve")" 'BEGIN { print w * 1e12 }')"
echo "step = $(awk -v w="$(figure curve_window "$curve")" 'BEGIN { print w == 0 ? 1 : 0 }')"

# ----------------------------------------------------------------------------
# Latch resolution time
# ----------------------------------------------------------------------------
spice decision_latch bench/decks/decision_latch.sp ".csparam vdd_value = $vdd"
awk '$1 == "resolve" {
        name = sprintf("%.0f", $2 * 1e6)
        print "resolve_ps_" name "uv = " $3
        print "resolve_out_ps_" name "uv = " $4
    }' "$SIGNOFF_DIR/decision_latch.log"
[ "$(grep -c '^resolve ' "$SIGNOFF_DIR/decision_latch.log")" -eq 5 ] || { echo "decision: latch runs missing" >&2; exit 1; }

# ----------------------------------------------------------------------------
# A and B under mismatch
# ----------------------------------------------------------------------------
# Each sample is a header with the kit's mismatch switched on and its own seed.
# Ramp A is judged at edge 5 and ramp B at edge 6; B is searched near A. The
# first cycles after the initial state move a flip by a few picoseconds, which
# edges 5 and 6 leave below one.
sample_flips() {
    local seed=$1 header=$SIGNOFF_DIR/decision_header_$1.spice a b
    if [ -n "${SIGNOFF_SEED:-}" ]; then
        header=$SIGNOFF_HEADER
    else
        sed -e 's/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/' -e "s/^\.option seed=.*/.option seed=$seed/" \
            "$SIGNOFF_HEADER" > "$header"
        grep -q '^\.param MC_MM_SWITCH=1' "$header" || { echo "decision: no mismatch switch in the header" >&2; return 1; }
    fi
    # the latch and divider offsets of a sample move its flip by up to several percent
    if ! a=$(SIGNOFF_HEADER=$header flip "decision_mc${seed}_a" 5 0 "$(scale "$actual" 0.96)" \
        "$(scale "$actual" 1.04)" 0.5e-12 2> /dev/null); then
        a=$(SIGNOFF_HEADER=$header flip "decision_mc${seed}_aw" 5 0 "$(scale "$actual" 0.85)" \
            "$(scale "$actual" 1.15)" 0.5e-12) || return 1
    fi
    if ! b=$(SIGNOFF_HEADER=$header flip "decision_mc${seed}_b" 6 0 "$(shift_ps "$a" -15)" \
        "$(shift_ps "$a" 15)" 0.5e-12 2> /dev/null); then
        b=$(SIGNOFF_HEADER=$header flip "decision_mc${seed}_bw" 6 0 "$(scale "$a" 0.97)" \
            "$(scale "$a" 1.03)" 0.5e-12) || return 1
    fi
    echo "$seed $a $b"
}

mismatch=$SIGNOFF_DIR/decision_mismatch.txt
: > "$mismatch"
if [ -n "${SIGNOFF_SEED:-}" ]; then
    sample_flips "$SIGNOFF_SEED" >> "$mismatch"
else
    for ((seed = 1; seed <= samples; seed += 2)); do
        sample_flips $seed > "$SIGNOFF_DIR/decision_mc_a.txt" &
        first=$!
        if (( seed + 1 <= samples )); then
            sample_flips $((seed + 1)) > "$SIGNOFF_DIR/decision_mc_b.txt" &
            second=$!
        else
            second=""
            : > "$SIGNOFF_DIR/decision_mc_b.txt"
        fi
        wait $first || { echo "decision: mismatch sample $seed failed" >&2; exit 1; }
        if [ -n "$second" ]; then wait $second || { echo "decision: mismatch sample $((seed + 1)) failed" >&2; exit 1; }; fi
        cat "$SIGNOFF_DIR/decision_mc_a.txt" "$SIGNOFF_DIR/decision_mc_b.txt" >> "$mismatch"
    done
fi
awk '{ d = ($3 - $2) * 1e12; print "ab_ps_seed" $1 " = " d; if (d < 0) d = -d; if (d > worst) worst = d
       s += $2; ss += $2 * $2; n++ }
     END {
       if (n == 0) exit 1
       print "ab_mismatch_ps = " worst
       print "shelf = " (worst > 2 ? 1 : 0)
       m = s / n
       print "flip_sigma_ps = " (n > 1 ? sqrt((ss - n * m * m) / (n - 1)) * 1e12 : 0)
     }' "$mismatch" || { echo "decision: no mismatch samples" >&2; exit 1; }
echo "wall_s = $(( $(date +%s) - start ))"
