#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reset_flops.sh : Yosys count of flop bits without a reset
# ----------------------------------------------------------------------------
# Usage: reset_flops.sh RTL_FILE WORK_DIR
set -euo pipefail
shopt -s inherit_errexit

rtl=${1:?RTL file}
work=${2:?work folder}

command -v yosys > /dev/null || { echo "yosys not found" >&2; exit 1; }
[ -f "$rtl" ] || { echo "no RTL file $rtl" >&2; exit 1; }
mkdir -p "$work"
rm -f "$work/flops_total.txt" "$work/flops_reset.txt" "$work/flops_memory.txt"

# read_slang gives a reset flop as $aldff with a constant load value and a
# flop left out of the reset branch as $dff or $dffe. No opt pass runs before
# the count, because opt_dff turns an unreset flop with a constant input into
# a constant and it would vanish from the count. Latches count as unreset.
script="read_slang $rtl
hierarchy -top hammock_ctrl
proc
tee -q -o $work/flops_memory.txt select -count t:\$mem*
simplemap
tee -q -o $work/flops_total.txt select -count t:\$_*DFF*_ t:\$_*DLATCH*_ t:\$_SR_*
opt_dff -nodffe -nosdff -keepdc t:\$_ALDFF*
tee -q -o $work/flops_reset.txt select -count t:\$_DFF_[NP][NP][01]_ t:\$_DFFE_[NP][NP][01][NP]_ t:\$_SDFF_* t:\$_SDFFE_* t:\$_SDFFCE_* t:\$_DFFSR_* t:\$_DFFSRE_*"

if ! yosys -q -l "$work/flops.log" -p "$script" > /dev/null 2>&1; then
    echo "yosys failed on $rtl, see $work/flops.log" >&2
    tail -n 20 "$work/flops.log" >&2
    exit 1
fi

# Figures
count() {
    local value
    value=$(awk '$2 == "objects." { print $1 }' "$1" 2> /dev/null || true)
    [[ $value =~ ^[0-9]+$ ]] || { echo "no count in $1" >&2; return 1; }
    echo "$value"
}
memory=$(count "$work/flops_memory.txt")
total=$(count "$work/flops_total.txt")
reset=$(count "$work/flops_reset.txt")
[ "$memory" -eq 0 ] || { echo "$rtl infers $memory memories, whose bits this count cannot see" >&2; exit 1; }
[ "$total" -gt 0 ] || { echo "no flops found in $rtl" >&2; exit 1; }
[ "$reset" -le "$total" ] || { echo "more reset flops ($reset) than flops ($total)" >&2; exit 1; }

echo "flop_bits = $total"
echo "unreset_flops = $((total - reset))"
