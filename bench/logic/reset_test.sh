#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reset_test.sh : Icarus reset test of one hammock_ctrl source
# ----------------------------------------------------------------------------
# Usage: reset_test.sh RTL_FILE WORK_DIR
set -euo pipefail
shopt -s inherit_errexit

rtl=${1:?RTL file}
work=${2:?work folder}
bench_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

command -v iverilog > /dev/null || { echo "iverilog not found" >&2; exit 1; }
command -v vvp > /dev/null || { echo "vvp not found" >&2; exit 1; }
[ -f "$rtl" ] || { echo "no RTL file $rtl" >&2; exit 1; }
mkdir -p "$work"

# Compile and run
if ! iverilog -g2012 -o "$work/reset_tb.vvp" "$bench_dir/reset_tb.sv" "$rtl" > "$work/reset_compile.log" 2>&1; then
    echo "iverilog failed on $rtl, see $work/reset_compile.log" >&2
    tail -n 20 "$work/reset_compile.log" >&2
    exit 1
fi
if ! vvp -n "$work/reset_tb.vvp" > "$work/reset_run.log" 2>&1; then
    echo "vvp failed, see $work/reset_run.log" >&2
    tail -n 20 "$work/reset_run.log" >&2
    exit 1
fi

# Figures
for name in reset_wrong reset_unknown; do
    value=$(awk -v name="$name" '$1 == name && $2 == "=" { v = $3 } END { if (v != "") print v }' "$work/reset_run.log")
    [[ $value =~ ^[0-9]+$ ]] || { echo "no figure $name in $work/reset_run.log" >&2; exit 1; }
    echo "$name = $value"
done
grep -E '^(unknown output bits|reset outputs differ)' "$work/reset_run.log" >&2 || true
