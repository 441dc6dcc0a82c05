#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# coldstart.sh : divided clock from enable, on transistors
# ----------------------------------------------------------------------------
source bench/lib.sh

t_stop=400n

# Band 16 with VCTRL preset to 0.9 V puts the LC near 3.2 GHz at every corner
ckr_period=10e-9

cells=$SIGNOFF_DIR/coldstart_cells.spice
cp "$SIGNOFF_NETLIST" "$cells"
echo ".include $ROOT/analog/hammock.sp" >> "$cells"

SIGNOFF_NETLIST=$cells spice coldstart bench/decks/coldstart.sp ".csparam t_stop = $t_stop"
"$HMEAS" start "$SIGNOFF_DIR/coldstart_wave.txt" "$SIGNOFF_VDD" 20e-9 "$ckr_period"
