#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# coldstart.sh : divided clock from enable, on transistors
# ----------------------------------------------------------------------------
source bench/lib.sh

# Band 16 with VCTRL preset to 0.9 V puts the LC near 3.2 GHz at every corner
ckr_period=10e-9
enable=20e-9

# The run ends at the twelfth CKR edge after enable (coldstart_edges.sp), three
# more than the start check needs. A clock that never gets there is bounded
# by the cold_start_time limit of 2 us plus those twelve periods.
max_periods=212
t_stop=$(awk -v e="$enable" -v n="$max_periods" -v p="$ckr_period" 'BEGIN { printf "%.6g", e + n * p }')

cells=$SIGNOFF_DIR/coldstart_cells.spice
cp "$SIGNOFF_NETLIST" "$cells"
echo ".include $ROOT/analog/hammock.sp" >> "$cells"

# Logic for d_cosim
if ! iverilog -g2012 -o "$SIGNOFF_DIR/hammock_cosim.vvp" bench/logic/cosim_top.sv rtl/hammock_ctrl.sv \
        > "$SIGNOFF_DIR/hammock_cosim.log" 2>&1; then
    echo "iverilog failed, see $SIGNOFF_DIR/hammock_cosim.log" >&2
    exit 1
fi

SIGNOFF_NETLIST=$cells spice coldstart bench/decks/coldstart.sp ".csparam t_stop = $t_stop" \
    ".include $ROOT/bench/decks/coldstart_edges.sp"
"$HMEAS" start "$SIGNOFF_DIR/coldstart_wave.txt" "$SIGNOFF_VDD" "$enable" "$ckr_period"
echo "stop_ns = $(awk 'NR > 1 { t = $1 } END { printf "%.1f", t * 1e9 }' "$SIGNOFF_DIR/coldstart_wave.txt")"

# Logic released and counting SETTLE, with SETTLE's codes on the pins
awk -v vdd="$SIGNOFF_VDD" -f bench/logic/settle_check.awk "$SIGNOFF_DIR/coldstart_logic.txt"
bench_time
