#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# osc.sh : band sweep of the LC oscillator
# ----------------------------------------------------------------------------
# Every band at VCTRL 0.3 and 1.5 V, then 0.6, 0.9 and 1.2 V in the bands that
# hold 3.2 GHz for the local gain, and each bank bit on and off at 0.9 V for
# the switch stress. Writes osc_bands.txt (band, vctrl, freq_hz,
# amplitude_v) in $SIGNOFF_DIR for the loop design.

source bench/lib.sh
source bench/osc_lib.sh

# Shorter runs than the loop's: 6 ns to settle after the kick, then an even
# count of at least 8 periods in 3.5 ns. A point whose period still drifts by
# more than 0.05% there is run again with the loop's settings (failure note 1.11).
LONG_SETTLE=$SETTLE
LONG_STOP=$STOP
LONG_T_FROM=$T_FROM
LONG_MIN_CYCLES=$MIN_CYCLES
SETTLE=6n
STOP=9.5n
T_FROM=6e-9
MIN_CYCLES=8
SHORT_DRIFT_PCT=0.05

# sweep NAME BAND:VCTRL ...: short runs, then long ones where needed
sweep() {
    local name=$1 point wave drift settled=() slow=()
    shift
    simulate "$name" "$@"

    # Screening only: a drift up to 10% is read here so that it can be judged
    for point in "$@"; do
        wave=$(wave_file "${point%:*}" "${point#*:}")
        "$HMEAS" osc_wave "$wave" "$VDD" "$T_FROM" "$MIN_CYCLES" 10 > "${wave%.txt}.meas"
        drift=$(value drift_pct "${wave%.txt}.meas")
        if awk -v d="$drift" -v limit="$SHORT_DRIFT_PCT" 'BEGIN { exit !(d > limit || d < -limit) }'; then
            slow+=("$point")
        else
            settled+=("$point")
        fi
    done
    if [ ${#settled[@]} -gt 0 ]; then measure "${settled[@]}"; fi

    if [ ${#slow[@]} -gt 0 ]; then
        echo "osc: ${slow[*]} still drifting after $SETTLE, run again to $LONG_STOP" >&2
        SETTLE=$LONG_SETTLE STOP=$LONG_STOP simulate "${name}_long" "${slow[@]}"
        T_FROM=$LONG_T_FROM MIN_CYCLES=$LONG_MIN_CYCLES measure "${slow[@]}"
    fi
    write_table
}

# ----------------------------------------------------------------------------
# Every band at both ends of the control range
# ----------------------------------------------------------------------------
rm -f "$SIGNOFF_DIR/osc_rows.txt"
ends=()
for (( band = 0; band < BANDS; band++ )); do ends+=("$band:0.3" "$band:1.5"); done
sweep osc_ends "${ends[@]}"

# ----------------------------------------------------------------------------
# Inner points of the bands that hold 3.2 GHz
# ----------------------------------------------------------------------------
picked=$("$HMEAS" osc_pick "$TABLE" "$F0")
inner=()
for band in $picked; do inner+=("$band:0.6" "$band:0.9" "$band:1.2"); done
sweep osc_inner "${inner[@]}"

# ----------------------------------------------------------------------------
# Mid-range points for the switch stress
# ----------------------------------------------------------------------------
# The swing, and with it the stress on the bank switches, peaks near the
# middle of the control range, so every bit is also run on and off there.
stress=()
for band in 0 1 2 4 8 16 31; do
    [ -f "$(wave_file "$band" 0.9)" ] || stress+=("$band:0.9")
done
if [ ${#stress[@]} -gt 0 ]; then sweep osc_stress "${stress[@]}"; fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
waves=()
for point in "${ends[@]}" "${inner[@]}" "${stress[@]}"; do waves+=("$(wave_file "${point%:*}" "${point#*:}")"); done
"$HMEAS" osc_bands "$TABLE" "$F0" "$BANDS" | tee "$SIGNOFF_DIR/osc_bands.meas"
"$HMEAS" osc_stress "$VDD" 5 "${waves[@]}"
lock=$(value lock_band "$SIGNOFF_DIR/osc_bands.meas")
lock_wave=$(wave_file "$lock" 0.9)
if [ ! -f "$lock_wave" ]; then
    sweep osc_lock "$lock:0.9"
fi
for figure in power_mw core_mw lcbuf_mw amplitude_v; do
    number=$(value "$figure" "${lock_wave%.txt}.meas")
    echo "$figure = $number"
done
bench_time
