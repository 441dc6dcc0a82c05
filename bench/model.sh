#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# model.sh : loop model figures from this corner's blocks
# ----------------------------------------------------------------------------
source bench/lib.sh
shopt -s inherit_errexit
source bench/osc_lib.sh
source bench/characterise.sh

MODEL=$ROOT/build/bin/hammock_model
[ -x "$MODEL" ] || { echo "missing $MODEL: run make tools" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------
characterise_begin
characterise_ramp
characterise_window
characterise_pump
characterise_start
characterise_osc

# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------
# A band the model reads and the table lacks is run at 0.9 V (exit status 3
# names it), and the model starts again.
figures=$SIGNOFF_DIR/model_figures.txt
for ((pass = 0; ; pass++)); do
    ((pass <= BANDS)) || { echo "model: more passes than bands" >&2; exit 1; }
    status=0
    "$MODEL" figures "$MODEL_PARAMS" > "$figures" || status=$?
    [ $status -ne 0 ] || break
    [ $status -eq 3 ] || { echo "model: hammock_model failed" >&2; exit 1; }
    band=$(value missing_band "$figures")
    echo "model: band $band read by the model, running it" >&2
    characterise_band "$band"
done
echo "osc_points = $(grep -c '^osc ' "$MODEL_PARAMS")"
cat "$figures"
for figure in lock_time_us bandwidth_mhz stall_periods pj_dither_ps; do
    value "$figure" "$figures" > /dev/null
done
bench_time
