#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ripple.sh : pump currents, VCTRL ripple, hold leakage and bias start
# ----------------------------------------------------------------------------
source bench/lib.sh

vdd=$SIGNOFF_VDD
level=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')

# ----------------------------------------------------------------------------
# Decision pattern
# ----------------------------------------------------------------------------
# One decision every 10 ns from 10 ns. The source pulse is 4.4 ns flat with
# 100 ps edges, about 4.5 ns wide at mid-swing after the inverter pair.
first=10e-9
period=10e-9

# pattern_sources PATTERN: the two PWL sources for a string of U and D
pattern_sources() {
    awk -v pattern="$1" -v first="$first" -v period="$period" -v vdd="$vdd" 'BEGIN {
        for (side = 0; side < 2; side++) {
            mark = side == 0 ? "U" : "D"
            line = (side == 0 ? "Vups ups" : "Vdns dns") " 0 pwl(0 0"
            for (k = 0; k < length(pattern); k++) {
                if (substr(pattern, k + 1, 1) != mark) continue
                t = first + k * period
                line = line sprintf(" %.6g 0 %.6g %s %.6g %s %.6g 0", t, t + 100e-12, vdd, t + 4.5e-9, vdd, t + 4.6e-9)
            }
            print line ")"
        }
    }'
}

alternating=UDUDUDUDUDUD
ups=UUUUUUUUUU
downs=DDDDDDDDDD

# ----------------------------------------------------------------------------
# Pulse runs
# ----------------------------------------------------------------------------
# Runs move VCTRL by about 20 mV (40 mV with HI), so near a rail the run
# away from it goes first and VCTRL stays inside 0.3 to 1.5 V.
#
# The largest swing is the last DN of a DN burst, at 0.3 V at tt and ss_hot
# and at 1.5 V at ff_cold, so every tracking run keeps its DN burst. The UP
# burst stays only where it lifts VCTRL off the 0.3 V rail, and the HI runs
# are kept at 0.9 V alone, where the gain step is read (failure note 2.10).
runs=(
    "0.3 0 $alternating$ups$downs"
    "0.9 0 $alternating$downs"
    "0.9 1 $alternating$downs"
    "1.5 0 $alternating$downs"
)
files=()
for entry in "${runs[@]}"; do
    read -r vset hi pattern <<< "$entry"
    mapfile -t sources < <(pattern_sources "$pattern")
    t_stop=$(awk -v f="$first" -v p="$period" -v n="${#pattern}" 'BEGIN { printf "%.6g", f + n * p }')
    run=ripple_v${vset/./p}_hi$hi
    spice "$run" bench/decks/ripple.sp ".param vset = $vset" ".param hion = $hi" \
        "${sources[@]}" ".csparam t_stop = $t_stop"
    mv "$SIGNOFF_DIR/ripple_wave.txt" "$SIGNOFF_DIR/$run.txt"
    files+=("$SIGNOFF_DIR/$run.txt")
done

# ----------------------------------------------------------------------------
# Preset and hold
# ----------------------------------------------------------------------------
# PRE pulls VCTRL up from 0.3 V. Then VCTRL is released by PRE at 200 ns with
# the pump disabled, and its drift over 0.5 to 2.5 us is the hold leakage.
spice ripple_preset bench/decks/ripple_preset.sp
spice ripple_hold bench/decks/ripple_hold.sp ".param t_release = 200n" ".csparam t_stop = 2.5u"
capacitance=$(value cap_total "$SIGNOFF_DIR/ripple_hold.log")

# ----------------------------------------------------------------------------
# Bias cold start
# ----------------------------------------------------------------------------
spice bias_start bench/decks/bias_start.sp

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
"$HMEAS" pump "$level" "$capacitance" "${files[@]}"
"$HMEAS" pump_hold "$SIGNOFF_DIR/ripple_hold_wave.txt" "$capacitance" 0.5e-6 2.5e-6
"$HMEAS" pump_preset "$SIGNOFF_DIR/ripple_preset_wave.txt" "$level"
"$HMEAS" pump_start "$SIGNOFF_DIR/bias_start_wave.txt" "$level" 0.3
echo "cap_pf = $(awk -v c="$capacitance" 'BEGIN { printf "%.6g", c * 1e12 }')"
bench_time
