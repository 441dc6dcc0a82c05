#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# loop.sh : closed loop from preset codes, settling and transistor runs
# ----------------------------------------------------------------------------
# The whole transistor deck costs about 40 CPU minutes a simulated microsecond,
# so the loop is judged in the two-run form: a settling run with behavioural
# oscillator and dividers fitted to this corner's oscillator runs, then a short
# run of every block on transistors, started a few decision steps off lock.
source bench/lib.sh
# A failed run inside a command substitution must stop the bench too
shopt -s inherit_errexit
source bench/loop_settings.sh
source bench/flip.sh

MODEL=$ROOT/build/bin/hammock_model
[ -x "$MODEL" ] || { echo "missing $MODEL: run make tools" >&2; exit 1; }

vdd=$SIGNOFF_VDD
twins="osc coil lcbuf div2 div16 outdiv outbuf"
twin_rest="twin_tau = 14.4e-9 twin_icp = 20e-6"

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

# run NAME CELLS TRIM BAND VCTRL PUMP STOP STEP [LINE ...]: one loop deck,
# STOP in seconds
run() {
    local name=$1 cells=$2 trim=$3 band=$4 vctrl=$5 pump=$6 stop=$7 step=$8 i window
    shift 8
    local lines=()
    for ((i = 0; i < 7; i++)); do lines+=(".param trim$i = $(( (trim >> i) & 1 ))*$vdd"); done
    for ((i = 0; i < 5; i++)); do lines+=(".param band$i = $(( (band >> i) & 1 ))*$vdd"); done
    lines+=(".param vctrl_start = $vctrl pump_on = $pump lp_start = 0.95 ln_start = 0.85")
    lines+=(".csparam write_op = 0")
    window=$(awk -v t="$stop" 'BEGIN { printf "%.6g", t / 2 }') || return 1
    SIGNOFF_NETLIST=$cells spice "$name" bench/decks/loop.sp "${lines[@]}" "$@" \
        ".csparam t_step = $step" ".csparam t_stop = $stop" \
        ".csparam window_start = $window" ".csparam vdd_value = $vdd" || return 1
    mv "$SIGNOFF_DIR/loop_wave.txt" "$SIGNOFF_DIR/${name}_wave.txt" || return 1
    if [ -f "$SIGNOFF_DIR/loop_op.ic" ]; then
        mv "$SIGNOFF_DIR/loop_op.ic" "$SIGNOFF_DIR/${name}_op.ic" || return 1
    fi
}

# ----------------------------------------------------------------------------
# Trim and lock period: pump off, swept twin clock
# ----------------------------------------------------------------------------
# flip_sweep RUN CODE LOW_NS HIGH_NS PERIODS, for bench/flip.sh
flip_sweep() {
    local name=$1 code=$2 low=$3 high=$4 periods=$5 law stop
    law=$(sweep_law "$low" "$high" "$periods") || return 1
    stop=$(sweep_time "$low" "$high" "$periods") || return 1
    run "$name" "$twin_cells" "$code" 16 0.9 0 "$stop" 20p \
        ".param $law twin_kvco = 0 twin_k2 = 0 $twin_rest" || return 1
    "$HMEAS" flip "$SIGNOFF_DIR/${name}_wave.txt" "$vdd" "$FLIP_SKIP" > "$SIGNOFF_DIR/$name.meas" || return 1
}

flip_trim 10
lock_hz=$(awk -v p="$trim_ns" 'BEGIN { printf "%.6g", 32 / (p * 1e-9) }')
start_hz=$(awk -v f="$lock_hz" -v o="$settle_offset" 'BEGIN { printf "%.6g", f * (1 + o) }')

# ----------------------------------------------------------------------------
# Band and oscillator law: transistor oscillator runs at this corner
# ----------------------------------------------------------------------------
source bench/osc_lib.sh
rm -f "$SIGNOFF_DIR/osc_rows.txt"

# oscillator RUN BAND:VCTRL ...: transistor oscillator runs in one process
oscillator() {
    local name=$1
    shift
    write_control "$SIGNOFF_DIR/$name.ctl" "$@"
    spice "$name" bench/decks/osc.sp ".include $ROOT/$BIAS" ".include $ROOT/$DIV2" \
        ".include $SIGNOFF_DIR/$name.ctl"
    measure "$@"
    write_table
}

# frequency BAND VCTRL: from a run made by oscillator
frequency() {
    local wave
    wave=$(wave_file "$1" "$2")
    value freq_hz "${wave%.txt}.meas"
}

# loaded RUN BAND:VCTRL ...: points with the loop filter and the idle pump on
# VCTRL (bench/decks/osc_loaded.sp), kept apart in LOADED_TABLE. The tuning
# gain and the transistor run's start come from these.
LOADED_ROWS=$SIGNOFF_DIR/osc_loaded_rows.txt
LOADED_TABLE=$SIGNOFF_DIR/osc_loaded.txt
rm -f "$LOADED_ROWS"
loaded() {
    local name=$1 point wave
    shift
    write_control "$SIGNOFF_DIR/$name.ctl" "$@"
    sed -i 's#/osc_b\([0-9]*\)_v#/loaded_b\1_v#' "$SIGNOFF_DIR/$name.ctl"
    spice "$name" bench/decks/osc_loaded.sp ".include $ROOT/$BIAS" ".include $ROOT/$DIV2" \
        ".include $SIGNOFF_DIR/$name.ctl"
    for point in "$@"; do
        wave=$(wave_file "${point%:*}" "${point#*:}")
        wave=${wave%/osc_b*}/loaded_b${wave##*/osc_b}
        "$HMEAS" osc_wave "$wave" "$VDD" "$T_FROM" "$MIN_CYCLES" > "${wave%.txt}.meas"
        echo "${point%:*} ${point#*:} $(value freq_hz "${wave%.txt}.meas")" >> "$LOADED_ROWS"
    done
    { echo "band vctrl freq_hz"; sort -k1,1n -k2,2g "$LOADED_ROWS"; } > "$LOADED_TABLE"
}

# The frequency falls as the band code rises, so a bisection at 0.9 V finds
# the two bands around the start frequency. An end band is run only when the
# bisection stops beside it.
low_band=0
high_band=$(( BANDS - 1 ))
while (( high_band - low_band > 1 )); do
    middle=$(( (low_band + high_band) / 2 ))
    oscillator "loop_osc_b$middle" "$middle:0.9"
    middle_hz=$(frequency "$middle" 0.9)
    if awk -v f="$middle_hz" -v t="$start_hz" 'BEGIN { exit !(f > t) }'; then
        low_band=$middle
    else
        high_band=$middle
    fi
done
for end_band in 0 $(( BANDS - 1 )); do
    if (( end_band == low_band || end_band == high_band )); then oscillator "loop_osc_b$end_band" "$end_band:0.9"; fi
done
band=$("$HMEAS" osc_nearest "$TABLE" 0.9 "$start_hz")
oscillator loop_osc_sides "$band:0.6" "$band:1.2"
law=$("$HMEAS" osc_fit "$TABLE" "$band")
vctrl_start=$("$HMEAS" osc_control "$TABLE" "$band" "$start_hz")

# ----------------------------------------------------------------------------
# Settling run: transistor reference, pump and filter; twin oscillator
# ----------------------------------------------------------------------------
settle_stop=$(awk -v n="$settle_periods" 'BEGIN { printf "%.6g", n * 10e-9 }')
run loop_settle "$twin_cells" "$trim_code" "$band" "$vctrl_start" 1 "$settle_stop" 20p \
    "$law twin_chirp = 0 $twin_rest" ".csparam write_op = 1"
"$HMEAS" lock "$SIGNOFF_DIR/loop_settle_wave.txt" "$vdd" nocount > "$SIGNOFF_DIR/loop_settle.meas"
settled=$(value locked "$SIGNOFF_DIR/loop_settle.meas")
vctrl_locked=$(value vctrl_mean_v "$SIGNOFF_DIR/loop_settle.meas")
period_locked=$(value lock_period_ns "$SIGNOFF_DIR/loop_settle.meas")
vctrl_step=$(value vctrl_step_mv "$SIGNOFF_DIR/loop_settle.meas")

# Threshold divider start for the characterisation's ramp decks. When the ramps start, the
# latch's kickback and the ramps' supply current move VTH and VLO by about
# 2 mV, which then settles with the divider's 80 ns, far longer than the run.
# VTHI and VLO start offset from their operating point by the settling run's
# own excursion, so that its free decay cancels the one that follows, and
# every other divider node gets its share (failure note 5.18). The whole
# divider is set because a preset of the two taps alone sent the ff_cold
# operating point into ngspice's transient op.
"$HMEAS" preset "$SIGNOFF_DIR/loop_settle_wave.txt" "$vdd" "v(xcore.xramp.vthi)" > "$SIGNOFF_DIR/loop_preset_vthi.meas"
"$HMEAS" preset "$SIGNOFF_DIR/loop_settle_wave.txt" "$vdd" "v(xcore.vlo)" > "$SIGNOFF_DIR/loop_preset_vlo.meas"
divider_ic=$SIGNOFF_DIR/loop_divider.ic
divider_nodes='^v[(]xcore[.](vth|vlo|xramp[.](vthi|vramp|du[0-9]+|dl[0-9]+|xr[lu][0-9]+[.]rb))[)]$'
awk -v divider="$divider_nodes" -v vthi="$(value preset_v "$SIGNOFF_DIR/loop_preset_vthi.meas")" \
    -v vlo="$(value preset_v "$SIGNOFF_DIR/loop_preset_vlo.meas")" '
    $1 == ".ic" && $2 ~ divider { op[$2] = $4 }
    END {
        top = op["v(xcore.xramp.vthi)"]; low = op["v(xcore.vlo)"]; supply = op["v(xcore.xramp.vramp)"]
        if (top == "" || low == "" || supply == "" || length(op) < 60) exit 1
        for (name in op) {
            if (name == "v(xcore.xramp.vramp)") continue
            v = op[name]

            # Offsets fall linearly along each leg to VRAMP and VSS
            if (name == "v(xcore.vth)" || v == top) d = vthi - top
            else if (v > top) d = (vthi - top) * (supply - v) / (supply - top)
            else if (v >= low) d = vlo - low + (vthi - top - vlo + low) * (v - low) / (top - low)
            else d = (vlo - low) * v / low
            printf ".ic %s = %.9g\n", name, v + d
        }
    }' "$SIGNOFF_DIR/loop_settle_op.ic" > "$divider_ic" ||
    { echo "loop: threshold divider not found in the settling run's operating point" >&2; exit 1; }

# The transistor run starts the ramp's supply filter, the whole threshold
# divider, the phase flops and the two ramp capacitors in the state of a running
# ramp: vramp and every divider node at their operating point scaled by VTHI's
# running level over its operating point (the divider is resistive, so one ratio
# serves all), ramp A connected and both capacitors empty, as the ramp decks of
# the characterisation start. In schematic runs at tt this left VTH 0.08 mV off
# its running level in the sixth whole CKR period and 0.03 mV in the eighth,
# against 0.13 and 0.05 mV with the excursion preset above (failure note 5.29).
transistor_ic=$SIGNOFF_DIR/loop_transistor.ic
awk -v divider="$divider_nodes" -v level="$(value preset_level_v "$SIGNOFF_DIR/loop_preset_vthi.meas")" \
    -v start="$(value preset_start_v "$SIGNOFF_DIR/loop_preset_vthi.meas")" -v vdd="$vdd" '
    $1 == ".ic" && $2 ~ divider {
        printf ".ic %s = %.9g\n", $2, $4 * level / start; count++ }
    END {
        if (count < 60 || start <= 0) exit 1
        split("s qt qbt pha phb pfa pfb xf.m xg.m a b", node, " ")
        split("0.317 0 1 1 0 1 0 1 0 0 0", share, " ")
        for (i = 1; i <= 11; i++) printf ".ic v(xcore.xramp.%s) = %.6g\n", node[i], share[i] * vdd
    }' "$SIGNOFF_DIR/loop_settle_op.ic" > "$transistor_ic" ||
    { echo "loop: no running-level start for the transistor run" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Ramp, latch and pump figures for the model
# ----------------------------------------------------------------------------
# characterise.sh has a flip_search of its own, so it is sourced in a
# subshell, away from bench/flip.sh's. Its ramp decks start the threshold
# divider from the transistor run's preset, renamed to the ramp cell's nodes,
# which put the ff_cold flips within 1.6 ps of the transistor loop's own
# (failure note 8.12).
model_params=$SIGNOFF_DIR/model_params.txt
ramp_preset=$SIGNOFF_DIR/ramp_divider.ic
model_start=$(date +%s)
sed -e 's/v(xcore\.xramp\./v(xr./' -e 's/v(xcore\.\(vth\|vlo\))/v(\1)/' "$divider_ic" > "$ramp_preset"
! grep -q xcore "$ramp_preset" || { echo "loop: divider preset not renamed for the ramp cell" >&2; exit 1; }
(
    RAMP_PRESET=$ramp_preset
    source bench/characterise.sh
    [ "$MODEL_PARAMS" = "$model_params" ] || { echo "loop: model parameters written to $MODEL_PARAMS" >&2; exit 1; }
    characterise_begin
    characterise_ramp
    characterise_window
    characterise_pump
)
model_wall=$(( $(date +%s) - model_start ))

# The model reads a file with osc points, so the characterised flip is taken
# with the osc deck's points of the band
flip_params=$SIGNOFF_DIR/model_flip_params.txt
{ cat "$model_params"; awk -v band="$band" 'NR > 1 && $1 == band { printf "osc         %s %s %s\n", $1, $2, $3 }' "$TABLE"; } \
    > "$flip_params"
model_flip=$(value flip_ns <("$MODEL" flip "$flip_params" "$trim_code"))
settle_offset_pct=$(awk -v p="$period_locked" -v f="$model_flip" 'BEGIN { printf "%.4g", (p / f - 1) * 100 }')

# ----------------------------------------------------------------------------
# Transistor run: every block, started a few decision steps fast
# ----------------------------------------------------------------------------
# One decision moves the frequency by Kvco times the settled loop's VCTRL
# step. The start is counted from the settling run's lock, a number of steps a
# corner that puts the first judged period about six steps slow of the
# transistor loop's own turn. The characterised flip was tried as the origin
# and landed 21 steps fast at tt (failure note 5.27). The run of 20 periods
# covers a first judged period up to about twelve steps fast of the loop's own
# turn; a start judged further out fails lock, never passes it (failure notes
# 5.19, 5.21 and 5.25).

# start_target KVCO_MHZ_PER_V: decision step and start frequency
start_target() {
    awk -v kvco="$1" -v step="$vctrl_step" -v period="$period_locked" -v n="$transistor_steps" '
        BEGIN {
            lock = 32 / (period * 1e-9)
            relative = kvco * 1e6 * step * 1e-3 / lock
            if (kvco <= 0 || relative <= 0) exit 1
            printf "%.6g %.9g\n", relative, lock * (1 + n * relative)
        }'
}

# The twin's law places the start. Three loaded points 30 mV apart about it
# then give the tuning gain and the start itself, and hold the slew that
# follows (failure note 5.26).
law_kvco=$(awk -v law="$law" -v v="$vctrl_locked" 'BEGIN {
    count = split(law, field, " ")
    for (i = 1; i < count; i++) if (field[i + 1] == "=") value[field[i]] = field[i + 2]
    printf "%.6g\n", (value["twin_kvco"] + 2 * value["twin_k2"] * (v - 0.9)) * 1e-6 }')
read -r decision_step target_hz <<< "$(start_target "$law_kvco")"
[ -n "$target_hz" ] || { echo "loop: no start for the transistor run" >&2; exit 1; }
vctrl_guess=$(awk -v v="$vctrl_locked" -v f="$target_hz" -v kvco="$law_kvco" -v p="$period_locked" '
    BEGIN { printf "%.5f\n", v + (f - 32 / (p * 1e-9)) / (kvco * 1e6) }')
read -r vctrl_below vctrl_above < <(awk -v v="$vctrl_guess" 'BEGIN { printf "%.5f %.5f\n", v - 0.03, v + 0.03 }')
loaded loop_osc_start "$band:$vctrl_below" "$band:$vctrl_guess" "$band:$vctrl_above"
awk -v band="$band" 'NR > 1 && $1 == band { printf "osc         %s %s %s\n", $1, $2, $3 }' \
    "$LOADED_TABLE" >> "$model_params"

kvco_start=$(value gain_mhz_per_v <("$HMEAS" osc_gain "$LOADED_TABLE" "$band" "$vctrl_guess"))
read -r decision_step target_hz <<< "$(start_target "$kvco_start")"
[ -n "$target_hz" ] || { echo "loop: no start for the transistor run" >&2; exit 1; }
vctrl_transistor=$("$HMEAS" osc_control "$LOADED_TABLE" "$band" "$target_hz" 2> /dev/null) ||
    vctrl_transistor=$(awk -v b="$band" -v v="$vctrl_guess" -v f="$target_hz" -v kvco="$kvco_start" '
        NR > 1 && $1 == b && $2 == v { printf "%.5f\n", v + (f - $3) / (kvco * 1e6) }' "$LOADED_TABLE")
[ -n "$vctrl_transistor" ] || { echo "loop: no start VCTRL for the transistor run" >&2; exit 1; }
osc_offset=$(awk -v f="$target_hz" -v p="$period_locked" 'BEGIN { printf "%.6g", (f * p * 1e-9 / 32 - 1) * 100 }')

transistor_stop=$(awk -v n="$transistor_periods" 'BEGIN { printf "%.6g", n * 10e-9 }')
start=$(date +%s.%N)
run loop_transistor "$transistor_cells" "$trim_code" "$band" "$vctrl_transistor" 1 "$transistor_stop" 6.25p \
    ".include $transistor_ic"
end=$(date +%s.%N)
"$HMEAS" correction "$SIGNOFF_DIR/loop_transistor_wave.txt" "$vdd" "${period_locked}e-9" "$decision_step" \
    "$transistor_skip" "$LOADED_TABLE" "$band" > "$SIGNOFF_DIR/loop_transistor.meas"
count_ok=$(value transistor_count_ok "$SIGNOFF_DIR/loop_transistor.meas")
correction_ok=$(value transistor_correction_ok "$SIGNOFF_DIR/loop_transistor.meas")
tuning_ok=$(value transistor_tuning_ok "$SIGNOFF_DIR/loop_transistor.meas")
start_error_pct=$(value transistor_start_error_pct "$SIGNOFF_DIR/loop_transistor.meas")
judged=$(value transistor_periods "$SIGNOFF_DIR/loop_transistor.meas")
power=$(value analog_power_mw "$SIGNOFF_DIR/loop_transistor.log")
cpu=$(awk -v s="$start" -v e="$end" -v n="$transistor_periods" 'BEGIN { printf "%.4g", (e - s) / (n * 10e-3) }')
offset_pct=$(awk -v o="$settle_offset" 'BEGIN { print o * 100 }')
step_ppm=$(awk -v s="$decision_step" 'BEGIN { printf "%.4g", s * 1e6 }')

# ----------------------------------------------------------------------------
# Lock figures
# ----------------------------------------------------------------------------
# locked: the settling run locked, and the transistor run held the count,
# corrected both ways and followed VCTRL at the loaded points' gain
locked=$(( settled == 1 && count_ok == 1 && correction_ok == 1 && tuning_ok == 1 ? 1 : 0 ))
echo "locked = $locked"
sed 's/^/settling_/' "$SIGNOFF_DIR/loop_settle.meas"
echo "settling_vctrl_start_v = $vctrl_start"
echo "settling_start_offset_pct = $offset_pct"
echo "settling_lock_from_flip_pct = $settle_offset_pct"
cat "$SIGNOFF_DIR/loop_transistor.meas"
echo "transistor_vctrl_start_v = $vctrl_transistor"
echo "transistor_target_offset_pct = $osc_offset"
echo "transistor_vctrl_guess_v = $vctrl_guess"
echo "kvco_start_mhz_per_v = $kvco_start"
echo "decision_step_ppm = $step_ppm"
echo "analog_power_mw = $power"
echo "cpu_s_per_us = $cpu"
echo "trim_code = $trim_code"
echo "flip_code = $flip_code"
echo "flip_ns = $flip_ns"
echo "band = $band"
echo "model_flip_ns = $model_flip"
sed 's/^/vthi_/' "$SIGNOFF_DIR/loop_preset_vthi.meas"
sed 's/^/vlo_/' "$SIGNOFF_DIR/loop_preset_vlo.meas"

# ----------------------------------------------------------------------------
# Model against the transistor run
# ----------------------------------------------------------------------------
# Same band, trim code, VCTRL and relative error from the mean flip. The A and
# B flips are the transistor run's own, because the characterised ones
# differed from the loop's by several ps, with the divider preset too
# (failure note 8.12). The model's first period is judged by the ramp that
# judges the transistor run's first judged period.
prediction_params=$SIGNOFF_DIR/model_prediction_params.txt
# A run that settles into the period-two alternation from one side leaves one
# ramp's flip unknown, and both lie within the alternation's span of a few
# tenths of a ps, so the prediction then takes A and B as equal
if grep -q '^transistor_ab_ps ' "$SIGNOFF_DIR/loop_transistor.meas"; then
    transistor_ab=$(value transistor_ab_ps "$SIGNOFF_DIR/loop_transistor.meas")
else
    transistor_ab=0
fi
characterised_ab=$(awk '$1 == "ab_ps" { print $2 }' "$model_params")
awk -v ab="$transistor_ab" '$1 == "ab_ps" { printf "%-11s %s\n", $1, ab; next } { print }' "$model_params" \
    > "$prediction_params"
model_mean=$(value flip_ns <("$MODEL" flip "$prediction_params" "$trim_code"))
model_start_hz=$(awk -v p="$model_mean" -v e="$start_error_pct" 'BEGIN { printf "%.9g", 32 / (p * 1e-9) * (1 + e / 100) }')
"$MODEL" predict "$prediction_params" "$band" "$trim_code" "$vctrl_transistor" "$model_start_hz" "$judged" \
    > "$SIGNOFF_DIR/loop_model.txt"
"$HMEAS" agreement "$SIGNOFF_DIR/loop_transistor_wave.txt" "$vdd" "$transistor_skip" "$SIGNOFF_DIR/loop_model.txt" \
    > "$SIGNOFF_DIR/loop_model.meas"
cat "$SIGNOFF_DIR/loop_model.meas"
echo "model_characterised_ab_ps = $characterised_ab"
echo "model_ab_ps = $transistor_ab"

# ----------------------------------------------------------------------------
# Run time
# ----------------------------------------------------------------------------
echo "model_params_wall_s = $model_wall"
bench_time
