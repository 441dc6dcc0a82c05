#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# bounce.sh : flip shift from a CKR-synchronous supply pulse
# ----------------------------------------------------------------------------
source bench/lib.sh
source bench/search.sh

vdd=$SIGNOFF_VDD
judge=3
bounce_mv=18
pulse_width=1e-9
slope_step=50e-12
source_ohm=1

# ----------------------------------------------------------------------------
# Code nearest 10 ns at this corner
# ----------------------------------------------------------------------------
# Six codes to 19.5 ns, 63 and 64 side by side because ramp-steps needs one
# adjacent pair. The code between them is placed from a geometric law, so its
# period may lie a percent or two off its own flip, which moves the held
# difference by a few millivolts but not its change under a pulse.
run_codes bounce_codes 0:19.5n 32:19.5n 63:19.5n 64:19.5n 96:19.5n 127:19.5n
"$HMEAS" ramp-steps pick "$(scale "$vdd" 0.5)" "$SIGNOFF_DIR/bounce_code_table.txt" \
    "$SIGNOFF_DIR"/ramp_code_{0,32,63,64,96,127}.txt > /dev/null
pick=$("$HMEAS" ramp-pick "$SIGNOFF_DIR/bounce_code_table.txt" 10e-9 -0.8e-9)
code=$(figure code "$pick")
period=$(awk -v c="$(figure crossing "$pick")" 'BEGIN { printf "%.6g", c + 0.8e-9 }')
echo "code = $code"

# ----------------------------------------------------------------------------
# Cell with a bouncing supply
# ----------------------------------------------------------------------------
# Ramp and sampler share one supply rail, each through its own 1 ohm line. A
# pulse source in series with the rail's DC source bounces both pins, and
# hmeas measures what reaches each pin.
cell=$SIGNOFF_DIR/bounce_cell.sp
awk -v ohm="$source_ohm" '
    $1 == "Vddr" {
        print "Vsup  vsup  0 {vdd}"
        print "Vbnc  vbn   vsup pulse(0 0 0 50p 50p 1n 10n)"
        print "Rsr   vbn   vddr " ohm
        seen++
        next
    }
    $1 == "Vdds" { print "Rss   vbn   vdds " ohm; seen++; next }
    { print }
    END { if (seen != 2) exit 1 }' "$ROOT/bench/decks/ramp_cell.sp" > "$cell" ||
    { echo "bounce: supply lines of ramp_cell.sp not found" >&2; exit 1; }

# runs LANE FIRST STRIDE "PERIOD PHASE ON,...": one process, its run K written
# as bounce_run_N.txt with N = FIRST + STRIDE K
runs() {
    local lane=$1 first=$2 stride=$3 k=0 entry run_period run_phase run_on
    local -a bits entries lines=()
    IFS=',' read -r -a entries <<< "$4"
    mapfile -t bits < <(code_bits "$code")
    for entry in "${entries[@]}"; do
        read -r run_period run_phase run_on <<< "$entry"
        lines+=(".csparam run_period_$k = $run_period" ".csparam run_phase_$k = $run_phase"
            ".csparam run_on_$k = $run_on")
        k=$((k + 1))
    done
    spice "bounce_$lane" bench/decks/bounce.sp ".include $cell" ".param per = 10n high = 4.97n" "${bits[@]}" \
        ".csparam vdd_value = $vdd" ".csparam judge = $judge" ".csparam bounce_mv = $bounce_mv" \
        ".csparam pulse_width = $pulse_width" ".csparam runs = $k" ".csparam first = $first" \
        ".csparam stride = $stride" "${lines[@]}"
}

# lanes LANE FIRST STRIDE ENTRIES LANE FIRST STRIDE ENTRIES: two processes side by side
lanes() {
    local status=0 one two
    runs "$1" "$2" "$3" "$4" &
    one=$!
    runs "$5" "$6" "$7" "$8" &
    two=$!
    wait $one || status=1
    wait $two || status=1
    (( status == 0 )) || { echo "bounce: a run failed" >&2; exit 1; }
}

# ----------------------------------------------------------------------------
# Unpulsed runs and ten phases a period apart
# ----------------------------------------------------------------------------
# Run 0 is the unpulsed reference and run 1 the same at a longer period, which
# gives the held difference's change with the period. The pulse repeats every
# CKR period at its phase, as the clock buffer and the logic would load the
# rail, and runs 2 to 11 step its start through the period.
longer=$(awk -v p="$period" -v d="$slope_step" 'BEGIN { printf "%.6g", p + d }')
phases=()
for ((k = 0; k < 10; k++)); do phases+=("$(awk -v p="$period" -v k="$k" 'BEGIN { printf "%.6g", p * k / 10 }')"); done
even="$period 0 0" odd="$longer 0 0"
for ((k = 0; k < 10; k += 2)); do even+=",$period ${phases[k]} 1"; done
for ((k = 1; k < 10; k += 2)); do odd+=",$period ${phases[k]} 1"; done
lanes a 0 2 "$even" b 1 2 "$odd"

coarse=$("$HMEAS" ramp-bounce "$vdd" "$judge" "$SIGNOFF_DIR/bounce_run_0.txt" "$SIGNOFF_DIR/bounce_run_1.txt" \
    "$SIGNOFF_DIR"/bounce_run_{2..11}.txt)
echo "$coarse" > "$SIGNOFF_DIR/bounce_coarse.txt"

# ----------------------------------------------------------------------------
# Four more phases round the worst one
# ----------------------------------------------------------------------------
# The deck starts the pulse at its phase after the source's clock edge, and
# hmeas reports it after the edge at the cell, so the worst coarse phase is
# taken by its run number.
worst=$(awk '$1 == "#" && NF == 6 && $2 != "phase_ns" {
        a = $6 < 0 ? -$6 : $6
        if (!found || a > best) { best = a; n = i; found = 1 }
        i++
    }
    END { if (!found || i != 10) exit 1; print n }' <<< "$coarse") ||
    { echo "bounce: no coarse phases" >&2; exit 1; }
near=()
for offset in -0.05 -0.025 0.025 0.05; do
    near+=("$(awk -v p="$period" -v w="${phases[worst]}" -v o="$offset" 'BEGIN { x = w + o * p; if (x < 0) x += p; printf "%.6g", x }')")
done
lanes c 12 1 "$period ${near[0]} 1,$period ${near[1]} 1" d 14 1 "$period ${near[2]} 1,$period ${near[3]} 1"

"$HMEAS" ramp-bounce "$vdd" "$judge" "$SIGNOFF_DIR/bounce_run_0.txt" "$SIGNOFF_DIR/bounce_run_1.txt" \
    "$SIGNOFF_DIR"/bounce_run_{2..15}.txt
bench_time
