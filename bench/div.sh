#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# div.sh : divider chain range, input capacitance and supply current
# ----------------------------------------------------------------------------

source bench/lib.sh

VDD=${SIGNOFF_VDD:?run this bench through signoff}
F0=3.2e9

# Input frequencies around the bank range (2.9 to 3.5 GHz) and far beyond it
FREQUENCIES=(0.002e9 0.005e9 0.01e9 0.02e9 0.05e9 0.1e9 0.2e9 0.5e9 1e9 2e9 2.9e9 3.2e9 3.5e9 4e9 4.5e9 5e9 5.5e9 6e9 6.5e9 7e9)

wave_file() { echo "$SIGNOFF_DIR/div_$1.txt"; }

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# 144 input periods each: 4.5 periods of CKR, the first quarter left to settle
CONTROL=$SIGNOFF_DIR/div.ctl
{
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_vecnames"
    echo "set wr_singlescale"
    for f in "${FREQUENCIES[@]}"; do
        awk -v f="$f" 'BEGIN {
            period = 1 / f
            printf "alterparam per=%.6g\nreset\ntran %.4g %.4g\n", period, period / 40, 0.6e-9 + 144 * period
        }'
        echo "wrdata $(wave_file "$f") v(ck) v(ckr) i(vsense) i(vd2) i(vd16)"
        echo "destroy all"
    done
    echo ".endc"
} > "$CONTROL"

spice div bench/decks/div.sp ".include $CONTROL"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
POINTS=()
for f in "${FREQUENCIES[@]}"; do POINTS+=("$f:$(wave_file "$f")"); done
"$HMEAS" clock_range 32 "$VDD" "$F0" "v(ck)" "v(ckr)" "${POINTS[@]}"

# At 3.2 GHz, over four whole CKR periods
NOMINAL=$(wave_file "$F0")
"$HMEAS" clock_cin "$NOMINAL" "i(vsense)" "$VDD" "$F0" 5e-9 45e-9
"$HMEAS" clock_power "$NOMINAL" "$VDD" 5e-9 45e-9 div2_mw "i(vd2)"
"$HMEAS" clock_power "$NOMINAL" "$VDD" 5e-9 45e-9 div16_mw "i(vd16)"
"$HMEAS" clock_duty "$NOMINAL" "v(ckr)" "$VDD" 5e-9 45.6e-9
