#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# unreset_probe.sh : flop reset count must fail unreset mutants
# ----------------------------------------------------------------------------
set -euo pipefail
shopt -s inherit_errexit

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

command -v patch > /dev/null || { echo "patch not found" >&2; exit 1; }

names=(state count judge_on retried leaving bit_index alive_low ph_repeat)
misses=0
for name in "${names[@]}"; do
    patch_file=$root/tests/logic/mutants/unreset_$name.patch
    copy=$work/$name

    # Mutant copy of the RTL
    mkdir -p "$copy/rtl"
    cp "$root/rtl/hammock_ctrl.sv" "$copy/rtl/"
    if ! patch -d "$copy" -p1 -s --fuzz=0 --no-backup-if-mismatch < "$patch_file" > "$copy/patch.log" 2>&1; then
        echo "unreset probe: $patch_file does not apply" >&2
        cat "$copy/patch.log" >&2
        exit 1
    fi

    figures=$(bash "$root/bench/logic/reset_flops.sh" "$copy/rtl/hammock_ctrl.sv" "$copy/yosys")
    value=$(awk '$1 == "unreset_flops" { print $3 }' <<< "$figures")
    if [[ ! $value =~ ^[0-9]+$ ]]; then
        echo "unreset probe $name: no unreset_flops figure" >&2
        exit 1
    fi
    if [ "$value" -eq 0 ]; then
        echo "unreset probe $name: unreset_flops stayed 0" >&2
        misses=$((misses + 1))
    fi
done

[ "$misses" -eq 0 ] || exit 1
echo "unreset probe: ${#names[@]} unreset registers caught"
