#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# div.sh : divider chain count over the bank range
# ----------------------------------------------------------------------------

source bench/lib.sh

VDD=${SIGNOFF_VDD:?run this bench through signoff}
F0=3.2e9

# The bank range in 100 MHz steps (band 0 reaches 3.72 GHz at ff_cold), then
# two points beyond it for the headroom
BANK=(2.9e9 3.0e9 3.1e9 3.2e9 3.3e9 3.4e9 3.5e9 3.6e9 3.7e9 3.8e9)
BEYOND=(4.2e9 4.6e9)
FREQUENCIES=("${BANK[@]}" "${BEYOND[@]}")

wave_file() { echo "$SIGNOFF_DIR/div_$1.txt"; }

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# 144 input periods each: 4.5 periods of CKR, the first quarter left to settle.
# Only the count is read away from 3.2 GHz, so those runs step at a 25th of
# the input period. The run at 3.2 GHz keeps a 40th, because its input
# capacitance moves by 5% at a 25th (failure notes 4.12 and 4.14).
CONTROL=$SIGNOFF_DIR/div.ctl
{
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_vecnames"
    echo "set wr_singlescale"
    for f in "${FREQUENCIES[@]}"; do
        awk -v f="$f" -v f0="$F0" 'BEGIN {
            period = 1 / f
            steps = f == f0 ? 40 : 25
            printf "alterparam per=%.6g\nreset\ntran %.4g %.4g\n", period, period / steps, 0.6e-9 + 144 * period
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
BANK_POINTS=()
for f in "${BANK[@]}"; do BANK_POINTS+=("$f:$(wave_file "$f")"); done
"$HMEAS" clock_miscount 32 "$VDD" "v(ck)" "v(ckr)" "${BANK_POINTS[@]}"

POINTS=()
for f in "${FREQUENCIES[@]}"; do POINTS+=("$f:$(wave_file "$f")"); done
"$HMEAS" clock_range 32 "$VDD" "$F0" "v(ck)" "v(ckr)" "${POINTS[@]}"

# At 3.2 GHz, over four whole CKR periods
NOMINAL=$(wave_file "$F0")
"$HMEAS" clock_cin "$NOMINAL" "i(vsense)" "$VDD" "$F0" 5e-9 45e-9
"$HMEAS" clock_power "$NOMINAL" "$VDD" 5e-9 45e-9 div2_mw "i(vd2)"
"$HMEAS" clock_power "$NOMINAL" "$VDD" 5e-9 45e-9 div16_mw "i(vd16)"
"$HMEAS" clock_duty "$NOMINAL" "v(ckr)" "$VDD" 5e-9 45.6e-9
bench_time
