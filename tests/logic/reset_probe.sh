#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reset_probe.sh : reset test must fail on an unreset output
# ----------------------------------------------------------------------------
# Each case deletes one output's reset line from a copy of the RTL. The reset
# test must then count at least one unknown output bit.
set -euo pipefail
shopt -s inherit_errexit

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

cases=(
    "stall       <= 1'b0;"
    "sdo        <= 1'b0;"
)

misses=0
for index in "${!cases[@]}"; do
    line=${cases[$index]}
    copy=$work/case$index/hammock_ctrl.sv
    mkdir -p "$(dirname "$copy")"

    # Exactly one line must match, or the case no longer tests anything
    found=$(grep -cxF "            $line" "$root/rtl/hammock_ctrl.sv" || true)
    if [ "$found" != 1 ]; then
        echo "probe case '$line' matches $found lines of the RTL" >&2
        exit 1
    fi
    grep -vxF "            $line" "$root/rtl/hammock_ctrl.sv" > "$copy"

    figures=$(bash "$root/bench/logic/reset_test.sh" "$copy" "$work/case$index" 2> /dev/null)
    unknown=$(awk '$1 == "reset_unknown" { print $3 }' <<< "$figures")
    if [[ ! $unknown =~ ^[0-9]+$ ]]; then
        echo "probe case '$line': no reset_unknown figure" >&2
        exit 1
    fi
    if [ "$unknown" -eq 0 ]; then
        echo "probe case '$line': unreset output not caught" >&2
        misses=$((misses + 1))
    fi
done

[ "$misses" -eq 0 ] || exit 1
echo "reset probe: ${#cases[@]} unreset outputs caught"
