#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# errexit.sh : a failed run inside $( ... ) stops a bench
# ----------------------------------------------------------------------------
# Run from the project's root after make tools.

set -uo pipefail

ROOT=$(pwd)
WORK=$(mktemp -d "${TMPDIR:-/tmp}/hammock_errexit_XXXXXX")
trap 'rm -rf "$WORK"' EXIT
failures=0

fail() {
    echo "FAILED $1" >&2
    failures=$((failures + 1))
}

command -v ngspice > /dev/null || { echo "FAILED ngspice not found" >&2; exit 1; }
: > "$WORK/header.spice"
: > "$WORK/cells.spice"

# A bench that runs DECK inside a command substitution, then prints a figure
cat > "$WORK/bench.sh" <<'BENCH'
source bench/lib.sh
result=$(spice run "$DECK"; echo ran)
echo "result = 1"
BENCH

# run_bench DECK NAME: the bench's exit status; its output in $WORK/NAME.out
run_bench() {
    mkdir -p "$WORK/$2"
    (cd "$ROOT" && SIGNOFF_DIR="$WORK/$2" SIGNOFF_HEADER="$WORK/header.spice" SIGNOFF_NETLIST="$WORK/cells.spice" \
        DECK="$1" bash -e -o pipefail "$WORK/bench.sh" > "$WORK/$2.out" 2> "$WORK/$2.err")
}

# ----------------------------------------------------------------------------
# A deck that runs: the bench goes on and prints its figure
# ----------------------------------------------------------------------------
if run_bench tests/cases/errexit_good.sp good; then
    grep -q '^result = 1$' "$WORK/good.out" || fail "the good deck's bench printed no figure"
else
    fail "the good deck's bench stopped: $(tail -n 3 "$WORK/good.err")"
fi

# ----------------------------------------------------------------------------
# A deck that ngspice refuses: the bench stops before its figure
# ----------------------------------------------------------------------------
if run_bench tests/cases/errexit_broken.sp broken; then
    fail "the broken deck's bench exited 0"
fi
grep -q 'result =' "$WORK/broken.out" && fail "the broken deck's bench printed a figure"
grep -q 'nosuchcell' "$WORK/broken/run.log" || fail "ngspice did not report the broken deck's error"

# ----------------------------------------------------------------------------
# A deck stopped by its own breakpoint: the bench goes on
# ----------------------------------------------------------------------------
if run_bench tests/cases/errexit_breakpoint.sp breakpoint; then
    grep -q '^result = 1$' "$WORK/breakpoint.out" || fail "the breakpoint deck's bench printed no figure"
else
    fail "the breakpoint deck's bench stopped: $(tail -n 3 "$WORK/breakpoint.err")"
fi
grep -q 'simulation interrupted' "$WORK/breakpoint/run.log" || fail "the breakpoint deck was not interrupted"

if (( failures )); then exit 1; fi
echo "bench errexit: 3 passed"
