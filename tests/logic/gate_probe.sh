#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# gate_probe.sh : logic bench must fail a TRACK exit without GATED
# ----------------------------------------------------------------------------
set -euo pipefail
shopt -s inherit_errexit

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
patch_file=$root/tests/logic/mutants/track_without_gated.patch
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

command -v patch > /dev/null || { echo "patch not found" >&2; exit 1; }

# Mutant copy of the RTL
mkdir -p "$work/copy/rtl"
cp "$root/rtl/hammock_ctrl.sv" "$work/copy/rtl/"
if ! patch -d "$work/copy" -p1 -s --fuzz=0 --no-backup-if-mismatch < "$patch_file" > "$work/patch.log" 2>&1; then
    echo "gate probe: $patch_file does not apply" >&2
    cat "$work/patch.log" >&2
    exit 1
fi

# Bench built on the mutant
if ! make -s -C "$root" logic-bench BUILD="$work/build" RTL="$work/copy/rtl/hammock_ctrl.sv" \
        > "$work/build.log" 2>&1; then
    echo "gate probe: build on the mutant failed" >&2
    tail -n 20 "$work/build.log" >&2
    exit 1
fi

status=0
"$work/build/bin/logic_bench" > "$work/bench.log" 2>&1 || status=$?
last=$(tail -n 1 "$work/bench.log")
if [[ ! $last =~ ^failures\ =\ ([0-9]+)$ ]]; then
    echo "gate probe: bench on the mutant ended without a failures line (exit $status)" >&2
    tail -n 20 "$work/bench.log" >&2
    exit 1
fi
failures=${BASH_REMATCH[1]}

# The gate watch itself must see it, not some other check
caught=$(grep -c '^  FAIL .*changed while the gate was open' "$work/bench.log" || true)
if [ "$failures" -eq 0 ] || [ "$caught" -eq 0 ]; then
    echo "gate probe: the mutant passed the logic bench (failures = $failures)" >&2
    exit 1
fi
echo "gate probe: mutant caught in $caught runs of a case at one phase"
