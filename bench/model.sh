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
start=$(date +%s)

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
"$MODEL" figures "$MODEL_PARAMS" > "$SIGNOFF_DIR/model_figures.txt"
cat "$SIGNOFF_DIR/model_figures.txt"
for figure in lock_time_us bandwidth_mhz stall_periods pj_dither_ps; do
    value "$figure" "$SIGNOFF_DIR/model_figures.txt" > /dev/null
done
times > "$SIGNOFF_DIR/model_times.txt"
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "cpu_s = %.4g\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' \
    "$SIGNOFF_DIR/model_times.txt"
echo "wall_s = $(( $(date +%s) - start ))"
