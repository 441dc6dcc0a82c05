#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# coldstart.sh : divided clock from enable, on transistors
# ----------------------------------------------------------------------------
source bench/lib.sh

# CKR starts last at ss_hot, where the ninth edge after enable, the least
# that the start check takes, comes at about 289 ns (failure note 2.11)
t_stop=300n

# Band 16 with VCTRL preset to 0.9 V puts the LC near 3.2 GHz at every corner
ckr_period=10e-9

cells=$SIGNOFF_DIR/coldstart_cells.spice
cp "$SIGNOFF_NETLIST" "$cells"
echo ".include $ROOT/analog/hammock.sp" >> "$cells"

# Logic for d_cosim
if ! iverilog -g2012 -o "$SIGNOFF_DIR/hammock_cosim.vvp" bench/logic/cosim_top.sv rtl/hammock_ctrl.sv \
        > "$SIGNOFF_DIR/hammock_cosim.log" 2>&1; then
    echo "iverilog failed, see $SIGNOFF_DIR/hammock_cosim.log" >&2
    exit 1
fi

SIGNOFF_NETLIST=$cells spice coldstart bench/decks/coldstart.sp ".csparam t_stop = $t_stop"
"$HMEAS" start "$SIGNOFF_DIR/coldstart_wave.txt" "$SIGNOFF_VDD" 20e-9 "$ckr_period"

# Logic released and counting SETTLE, with SETTLE's codes on the pins
awk -v vdd="$SIGNOFF_VDD" -f bench/logic/settle_check.awk "$SIGNOFF_DIR/coldstart_logic.txt"
bench_time
