#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# powerup.sh : output held low from a supply ramp, reset held
# ----------------------------------------------------------------------------
source bench/lib.sh

release=250e-9
ckr_period=10e-9

# The run ends at the 128th LC cycle after the release. A clock that never
# gets there is bounded by the cold_start_time limit of 2 us plus four CKR
# periods.
t_stop=$(awk -v r="$release" -v p="$ckr_period" 'BEGIN { printf "%.6g", r + 2e-6 + 4 * p }')

cells=$SIGNOFF_DIR/powerup_cells.spice
cp "$SIGNOFF_NETLIST" "$cells"
echo ".include $ROOT/analog/hammock.sp" >> "$cells"

# Steps of at most 50 ps. At tt, 6.25 ps gave the same largest CLK_OUT to 0.01%
# and the LC's 17th cycle 0.65 ns sooner, at 3.3 times the CPU (failure note
# 4.15).
SIGNOFF_NETLIST=$cells spice powerup bench/decks/powerup.sp ".param release = $release" \
    ".csparam t_step = 50p" ".csparam t_stop = $t_stop"
"$HMEAS" powerup "$SIGNOFF_DIR/powerup_wave.txt" "$SIGNOFF_VDD" "$release"
bench_time
