#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# osc.sh : band sweep of the LC oscillator
# ----------------------------------------------------------------------------
# Every band at VCTRL 0.3 and 1.5 V, then 0.6, 0.9 and 1.2 V in the bands that
# hold 3.2 GHz for the local gain. Writes osc_bands.txt (band, vctrl, freq_hz,
# amplitude_v) in $SIGNOFF_DIR for the loop design.

source bench/lib.sh
source bench/osc_lib.sh

# Shorter runs than the loop's: 6 ns to settle after the kick, then an even
# count of at least 8 periods in 3.5 ns (failure note 1.11)
SETTLE=6n
STOP=9.5n
T_FROM=6e-9
MIN_CYCLES=8

# ----------------------------------------------------------------------------
# Every band at both ends of the control range
# ----------------------------------------------------------------------------
rm -f "$SIGNOFF_DIR/osc_rows.txt"
ends=()
for (( band = 0; band < BANDS; band++ )); do ends+=("$band:0.3" "$band:1.5"); done
simulate osc_ends "${ends[@]}"
measure "${ends[@]}"
write_table

# ----------------------------------------------------------------------------
# Inner points of the bands that hold 3.2 GHz
# ----------------------------------------------------------------------------
picked=$("$HMEAS" osc_pick "$TABLE" "$F0")
inner=()
for band in $picked; do inner+=("$band:0.6" "$band:0.9" "$band:1.2"); done
simulate osc_inner "${inner[@]}"
measure "${inner[@]}"
write_table

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
waves=()
for point in "${ends[@]}" "${inner[@]}"; do waves+=("$(wave_file "${point%:*}" "${point#*:}")"); done
"$HMEAS" osc_bands "$TABLE" "$F0" "$BANDS" | tee "$SIGNOFF_DIR/osc_bands.meas"
"$HMEAS" osc_stress "$VDD" 5 "${waves[@]}"
lock=$(value lock_band "$SIGNOFF_DIR/osc_bands.meas")
lock_wave=$(wave_file "$lock" 0.9)
if [ ! -f "$lock_wave" ]; then
    simulate osc_lock "$lock:0.9"
    measure "$lock:0.9"
    write_table
fi
for figure in power_mw core_mw lcbuf_mw amplitude_v; do
    number=$(value "$figure" "${lock_wave%.txt}.meas")
    echo "$figure = $number"
done
