#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh : Icarus reset test and Verilator logic bench
# ----------------------------------------------------------------------------
set -euo pipefail
shopt -s inherit_errexit

: "${SIGNOFF_DIR:?run this bench through signoff}"

# Probes of the reset test and of the cold start's logic check
bash tests/logic/reset_probe.sh >&2
bash tests/logic/settle_probe.sh >&2

# Reset test
bash bench/logic/reset_test.sh rtl/hammock_ctrl.sv "$SIGNOFF_DIR/reset"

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
