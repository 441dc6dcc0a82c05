#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# loop.sh : closed loop on transistors from preset codes
# ----------------------------------------------------------------------------
source bench/lib.sh

vdd=$SIGNOFF_VDD
periods=${LOOP_PERIODS:-150}
twins=${LOOP_TWINS:-}

# Behavioural twins, for bring-up only: the named blocks are taken out of the
# sign-off netlist and bench/behav supplies blocks of the same name and ports.
cells=$SIGNOFF_DIR/loop_cells.spice
if [ -n "$twins" ]; then
    echo "loop: bench fixture run, behavioural twins for: $twins" >&2
    awk -v drop=" $twins " '
        tolower($1) == ".subckt" { skip = index(drop, " " $2 " ") > 0 }
        !skip { print }
        tolower($1) == ".ends" { skip = 0 }' "$SIGNOFF_NETLIST" > "$cells"
    echo ".include $ROOT/bench/behav/osc.sp" >> "$cells"
    echo ".include $ROOT/bench/behav/reference.sp" >> "$cells"
else
    cp "$SIGNOFF_NETLIST" "$cells"
fi
echo ".include $ROOT/analog/hammock.sp" >> "$cells"

# Presets
trim=${LOOP_TRIM:?}
band=${LOOP_BAND:?}
vctrl_start=${LOOP_VCTRL:?}
lines=()
for ((i = 0; i < 7; i++)); do lines+=(".param trim$i = $(( (trim >> i) & 1 ))*$vdd"); done
for ((i = 0; i < 5; i++)); do lines+=(".param band$i = $(( (band >> i) & 1 ))*$vdd"); done
lines+=(".param vctrl_start = $vctrl_start")
lines+=(".param lp_start = ${LOOP_LP:-0.95} ln_start = ${LOOP_LN:-0.85}")
[ -n "${LOOP_EXTRA:-}" ] && lines+=("$LOOP_EXTRA")

t_step=${LOOP_STEP:-6.25p}
t_stop=$(awk -v n="$periods" 'BEGIN { printf "%.6g", n * 10e-9 }')
window_start=$(awk -v n="$periods" 'BEGIN { printf "%.6g", (n - 64) * 10e-9 }')

start=$(date +%s.%N)
SIGNOFF_NETLIST=$cells spice loop bench/decks/loop.sp "${lines[@]}" \
    ".csparam t_step = $t_step" ".csparam t_stop = $t_stop" \
    ".csparam window_start = $window_start" ".csparam vdd_value = $vdd"
end=$(date +%s.%N)

# Figures
count=""
[ -n "$twins" ] && count=nocount
"$HMEAS" lock "$SIGNOFF_DIR/loop_wave.txt" "$vdd" $count
echo "loop.power_mw = $(value loop_power_mw "$SIGNOFF_DIR/loop.log")"
awk -v s="$start" -v e="$end" -v t="$t_stop" 'BEGIN { printf "loop.cpu_s_per_us = %.4g\n", (e - s) / (t * 1e6) }'
echo "loop.trim_code = $trim"
echo "loop.band = $band"
echo "loop.vctrl_start_v = $vctrl_start"
