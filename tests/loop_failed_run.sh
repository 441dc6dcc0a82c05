#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# loop_failed_run.sh : a failing deck must stop the loop bench
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=$(mktemp -d "${TMPDIR:-/tmp}/hammock_loop_XXXXXX")
trap 'rm -rf "$folder"' EXIT

# Broken deck and a stale wave
# The header names a model file that does not exist, so the first flip sweep
# fails inside a command substitution. A wave file left by an earlier run lies
# where that sweep would write its own, so a bench that carried on would
# measure it.
echo ".include $folder/missing_models.spice" > "$folder/header.spice"
echo "* no cells" > "$folder/cells.spice"
printf 'time v(ckr)\n0 0\n1e-9 1.8\n' > "$folder/loop_wave.txt"

status=0
(cd "$root" && SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
    SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt bash bench/loop.sh > "$folder/out.txt" 2> "$folder/err.txt") ||
    status=$?

# Verdict
failures=0
fail() { echo "loop_failed_run: $1" >&2; failures=$((failures + 1)); }
[ "$status" -ne 0 ] || fail "the bench exited 0"
[ -f "$folder/flip_wide_0.sp" ] || fail "the first flip sweep never ran"
grep -q "ngspice .* on flip_wide_0" "$folder/err.txt" || fail "no ngspice failure reported for the first sweep"
[ -f "$folder/loop_wave.txt" ] || fail "the stale wave was moved as if it were the sweep's"
! grep -q " = " "$folder/out.txt" || fail "figures printed: $(grep -c ' = ' "$folder/out.txt")"
if [ "$failures" -ne 0 ]; then
    sed 's/^/  bench: /' "$folder/err.txt" >&2
    exit 1
fi
echo "loop_failed_run: the bench stopped at the failed sweep (exit $status)"
