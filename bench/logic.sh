#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh : reset test, flop reset count and Verilator logic bench
# ----------------------------------------------------------------------------
set -euo pipefail
shopt -s inherit_errexit

: "${SIGNOFF_DIR:?run this bench through signoff}"
start=$(date +%s)

# Probes: reset test, cold start's logic check, flop reset count, gate watch
bash tests/logic/reset_probe.sh >&2
bash tests/logic/settle_probe.sh >&2
bash tests/logic/unreset_probe.sh >&2
bash tests/logic/gate_probe.sh >&2

# Reset test
bash bench/logic/reset_test.sh rtl/hammock_ctrl.sv "$SIGNOFF_DIR/reset"

# Flops without a reset
bash bench/logic/reset_flops.sh rtl/hammock_ctrl.sv "$SIGNOFF_DIR/flops" | grep '^unreset_flops = '

# Self-checking bench around the model
if ! make -s logic-bench > "$SIGNOFF_DIR/logic_bench_build.log" 2>&1; then
    echo "make logic-bench failed, see $SIGNOFF_DIR/logic_bench_build.log" >&2
    tail -n 20 "$SIGNOFF_DIR/logic_bench_build.log" >&2
    exit 1
fi
[ -x build/bin/logic_bench ] || { echo "build/bin/logic_bench was not built" >&2; exit 1; }

status=0
build/bin/logic_bench > "$SIGNOFF_DIR/logic_bench.log" 2>&1 || status=$?
last=$(tail -n 1 "$SIGNOFF_DIR/logic_bench.log")
if [[ ! $last =~ ^failures\ =\ ([0-9]+)$ ]]; then
    echo "logic_bench ended without a failures line (exit $status), see $SIGNOFF_DIR/logic_bench.log" >&2
    tail -n 20 "$SIGNOFF_DIR/logic_bench.log" >&2
    exit 1
fi
failures=${BASH_REMATCH[1]}

# A nonzero exit must come with failed checks, never with a clean count
if [ "$status" -ne 0 ] && [ "$failures" -eq 0 ]; then
    echo "logic_bench exited with $status but reported no failures" >&2
    exit 1
fi
grep -E '^ *FAIL ' "$SIGNOFF_DIR/logic_bench.log" | head -n 20 >&2 || true
echo "failures = $failures"

# Bench time, counted as bench_time in bench/lib.sh counts it
times > "$SIGNOFF_DIR/bench_times.txt"
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "cpu_s = %.4g\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' \
    "$SIGNOFF_DIR/bench_times.txt"
echo "wall_s = $(( $(date +%s) - start ))"
