#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reset_probe.sh : reset test must fail on a broken reset
# ----------------------------------------------------------------------------
# Each case changes one reset line in a copy of the RTL, and the named figure
# of the reset test must then be above zero.
set -euo pipefail
shopt -s inherit_errexit

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# figure|reset line|replacement (empty: the line is removed)
cases=(
    "reset_unknown|            stall       <= 1'b0;|"
    "reset_unknown|            sdo        <= 1'b0;|"
    "reset_wrong|            pre         <= 1'b1;|            pre         <= 1'b0;"
    "reset_wrong|            band        <= BAND_MID;|            band        <= 5'd0;"
)

misses=0
for index in "${!cases[@]}"; do
    IFS='|' read -r figure line replacement <<< "${cases[$index]}"
    copy=$work/case$index/hammock_ctrl.sv
    mkdir -p "$(dirname "$copy")"

    # Exactly one line must match, or the case no longer tests anything
    found=$(grep -cxF "$line" "$root/rtl/hammock_ctrl.sv" || true)
    if [ "$found" != 1 ]; then
        echo "probe case '$line' matches $found lines of the RTL" >&2
        exit 1
    fi
    awk -v line="$line" -v replacement="$replacement" '
        $0 == line { if (replacement != "") print replacement; next }
        { print }' "$root/rtl/hammock_ctrl.sv" > "$copy"

    figures=$(bash "$root/bench/logic/reset_test.sh" "$copy" "$work/case$index" 2> /dev/null)
    value=$(awk -v name="$figure" '$1 == name { print $3 }' <<< "$figures")
    if [[ ! $value =~ ^[0-9]+$ ]]; then
        echo "probe case '$line': no $figure figure" >&2
        exit 1
    fi
    if [ "$value" -eq 0 ]; then
        echo "probe case '$line': $figure stayed 0" >&2
        misses=$((misses + 1))
    fi
done

[ "$misses" -eq 0 ] || exit 1
echo "reset probe: ${#cases[@]} broken resets caught"
