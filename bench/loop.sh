#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# loop.sh : closed loop from preset codes, settling and transistor runs
# ----------------------------------------------------------------------------
# The whole transistor deck costs about 40 CPU minutes a simulated microsecond,
# so the loop is judged in the two-run form: a settling run with behavioural
# oscillator and dividers fitted to this corner's oscillator runs, then a short
# run of every block on transistors, started at the settled VCTRL.
source bench/lib.sh

vdd=$SIGNOFF_VDD
settle_periods=${LOOP_PERIODS:-150}
transistor_periods=${LOOP_TRANSISTOR_PERIODS:-15}
offset=${LOOP_OFFSET:-0.003}
twins="osc coil lcbuf div2 div16 outdiv outbuf"

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# pick KEEP FILE...: KEEP=1 copies the blocks that have no twin, KEEP=0 the
# twins and the lines outside subcircuits (their models)
pick() {
    awk -v names=" $twins " -v keep="$1" '
        tolower($1) == ".subckt" { inside = 1; named = index(names, " " $2 " ") > 0 }
        (inside && named != keep) || (!inside && keep == 0) { print }
        tolower($1) == ".ends" { inside = 0 }' "${@:2}"
}

transistor_cells=$SIGNOFF_DIR/loop_cells.spice
twin_cells=$SIGNOFF_DIR/loop_twin_cells.spice
{ cat "$SIGNOFF_NETLIST"; echo ".include $ROOT/analog/hammock.sp"; } > "$transistor_cells"
{
    pick 1 "$SIGNOFF_NETLIST"
    pick 0 "$ROOT/bench/behav/osc.sp" "$ROOT/bench/behav/reference.sp"
    echo ".include $ROOT/analog/hammock.sp"
} > "$twin_cells"

# run NAME CELLS TRIM BAND VCTRL PUMP PERIODS STEP [LINE ...]: one loop deck
run() {
    local name=$1 cells=$2 trim=$3 band=$4 vctrl=$5 pump=$6 periods=$7 step=$8 i
    shift 8
    local lines=()
    for ((i = 0; i < 7; i++)); do lines+=(".param trim$i = $(( (trim >> i) & 1 ))*$vdd"); done
    for ((i = 0; i < 5; i++)); do lines+=(".param band$i = $(( (band >> i) & 1 ))*$vdd"); done
    lines+=(".param vctrl_start = $vctrl pump_on = $pump lp_start = 0.95 ln_start = 0.85")
    local t_stop window
    t_stop=$(awk -v n="$periods" 'BEGIN { printf "%.6g", n * 10e-9 }')
    window=$(awk -v n="$periods" 'BEGIN { printf "%.6g", (n > 64 ? n - 64 : n / 2) * 10e-9 }')
    SIGNOFF_NETLIST=$cells spice "$name" bench/decks/loop.sp "${lines[@]}" "$@" \
        ".csparam t_step = $step" ".csparam t_stop = $t_stop" \
        ".csparam window_start = $window" ".csparam vdd_value = $vdd"
    mv "$SIGNOFF_DIR/loop_wave.txt" "$SIGNOFF_DIR/${name}_wave.txt"
}

# ----------------------------------------------------------------------------
# Trim and lock period: pump off, twin clock
# ----------------------------------------------------------------------------
# Crossing times at codes 32 and 96 (clock at 12 ns, so every ramp crosses in
# its period) give the trim law. At the code that law picks, the clock then
# sweeps from 3% short of the crossing to 15% past it, and the period at which
# the decisions turn from DN to UP is the lock period. The steering switch's
# charge on the held ramp puts the flip well past the crossing, so one more
# code step follows when the law's pick misses 10 ns.
twin_rest="twin_tau = 14.4e-9 twin_icp = 20e-6"
crossing() {
    run "loop_trim_$1" "$twin_cells" "$1" 16 0.9 0 12 20p \
        ".param twin_f0 = 2.6667e9 twin_kvco = 0 twin_k2 = 0 twin_chirp = 0 $twin_rest"
    "$HMEAS" crossing "$SIGNOFF_DIR/loop_trim_$1_wave.txt" "$vdd" 4 > "$SIGNOFF_DIR/loop_trim_$1.meas"
    value crossing_ns "$SIGNOFF_DIR/loop_trim_$1.meas"
}
flip() {
    local code=$1 around=$2 periods=100
    local law
    law=$(awk -v c="$around" -v n="$periods" 'BEGIN {
        f1 = 32 / (0.97 * c * 1e-9); f2 = 32 / (1.15 * c * 1e-9)
        printf ".param twin_f0 = %.9g twin_chirp = %.9g", f1, (f2 - f1) / (n * 10.2e-9) }')
    run "loop_flip_$code" "$twin_cells" "$code" 16 0.9 0 "$periods" 20p \
        "$law twin_kvco = 0 twin_k2 = 0 $twin_rest"
    "$HMEAS" flip "$SIGNOFF_DIR/loop_flip_${code}_wave.txt" "$vdd" 4 > "$SIGNOFF_DIR/loop_flip_$code.meas"
    value flip_ns "$SIGNOFF_DIR/loop_flip_$code.meas"
}
nearest_code() {
    awk -v code="$1" -v p="$2" -v ratio="$3" 'BEGIN {
        code = int(code + log(10 / p) / log(ratio) + 0.5)
        if (code < 0) code = 0; if (code > 127) code = 127; print code }'
}

low=$(crossing 32)
high=$(crossing 96)
ratio=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.9g", exp(log(b / a) / 64) }')
trim=${LOOP_TRIM:-$(nearest_code 32 "$low" "$ratio")}
lock_ns=$(flip "$trim" "$(awk -v a="$low" -v r="$ratio" -v c="$trim" 'BEGIN { print a * r ^ (c - 32) }')")
better=$(nearest_code "$trim" "$lock_ns" "$ratio")
if [ -z "${LOOP_TRIM:-}" ] && [ "$better" != "$trim" ]; then
    around=$(awk -v p="$lock_ns" -v r="$ratio" -v d="$(( better - trim ))" 'BEGIN { print p * r ^ d }')
    trim=$better
    lock_ns=$(flip "$trim" "$around")
fi
lock_hz=$(awk -v p="$lock_ns" 'BEGIN { printf "%.6g", 32 / (p * 1e-9) }')
start_hz=$(awk -v f="$lock_hz" -v o="$offset" 'BEGIN { printf "%.6g", f * (1 + o) }')

# ----------------------------------------------------------------------------
# Band and oscillator law: transistor oscillator runs at this corner
# ----------------------------------------------------------------------------
source bench/osc_lib.sh
rm -f "$SIGNOFF_DIR/osc_rows.txt"
middle=()
for ((b = 0; b < BANDS; b++)); do middle+=("$b:0.9"); done
simulate loop_osc_middle "${middle[@]}"
measure "${middle[@]}"
write_table
band=$("$HMEAS" osc_nearest "$TABLE" 0.9 "$start_hz")
simulate loop_osc_sides "$band:0.6" "$band:1.2"
measure "$band:0.6" "$band:1.2"
write_table
law=$("$HMEAS" osc_fit "$TABLE" "$band")
vctrl_start=$("$HMEAS" osc_control "$TABLE" "$band" "$start_hz")

# ----------------------------------------------------------------------------
# Settling run: transistor reference, pump and filter; twin oscillator
# ----------------------------------------------------------------------------
run loop_settle "$twin_cells" "$trim" "$band" "$vctrl_start" 1 "$settle_periods" 20p \
    "$law twin_chirp = 0 $twin_rest"
"$HMEAS" lock "$SIGNOFF_DIR/loop_settle_wave.txt" "$vdd" nocount > "$SIGNOFF_DIR/loop_settle.meas"
settled=$(value locked "$SIGNOFF_DIR/loop_settle.meas")
vctrl_locked=$(value vctrl_mean_v "$SIGNOFF_DIR/loop_settle.meas")
period_locked=$(value lock_period_ns "$SIGNOFF_DIR/loop_settle.meas")

# ----------------------------------------------------------------------------
# Transistor run: every block, started at the settled VCTRL
# ----------------------------------------------------------------------------
start=$(date +%s.%N)
run loop_transistor "$transistor_cells" "$trim" "$band" "$vctrl_locked" 1 "$transistor_periods" 6.25p
end=$(date +%s.%N)
"$HMEAS" correction "$SIGNOFF_DIR/loop_transistor_wave.txt" "$vdd" "${period_locked}e-9" 2 \
    > "$SIGNOFF_DIR/loop_transistor.meas"
count_ok=$(value transistor_count_ok "$SIGNOFF_DIR/loop_transistor.meas")
sign_ok=$(value transistor_sign_ok "$SIGNOFF_DIR/loop_transistor.meas")

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# locked: settling run locked, and the transistor run holds the count and
# corrects with the right sign
echo "locked = $(( settled == 1 && count_ok == 1 && sign_ok == 1 ? 1 : 0 ))"
sed -e 's/^locked =/settling_locked =/' -e 's/^periods =/settling_periods =/' "$SIGNOFF_DIR/loop_settle.meas"
cat "$SIGNOFF_DIR/loop_transistor.meas"
echo "power_mw = $(value loop_power_mw "$SIGNOFF_DIR/loop_transistor.log")"
awk -v s="$start" -v e="$end" -v n="$transistor_periods" \
    'BEGIN { printf "cpu_s_per_us = %.4g\n", (e - s) / (n * 10e-3) }'
echo "trim_code = $trim"
echo "band = $band"
echo "flip_ns = $lock_ns"
echo "vctrl_start_v = $vctrl_start"
echo "start_offset_pct = $(awk -v o="$offset" 'BEGIN { print o * 100 }')"
