#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# settle_probe.sh : known answers of the cold-start logic check
# ----------------------------------------------------------------------------
set -euo pipefail
shopt -s inherit_errexit

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
check=$root/bench/logic/settle_check.awk
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# table FILE RELEASE_NS SETTLE_NS PRE_DROP_NS CPEN_RISE_NS
# 200 rows at 2 ns, en high from 20 ns; a time of 0 leaves that event out.
table() {
    awk -v release="$2" -v settle="$3" -v drop="$4" -v rise="$5" 'BEGIN {
        print "time v(en) v(ckr) v(lrel) v(lset) v(pre) v(cpen) v(b0) v(b1) v(b2) v(b3) v(b4)"
        for (n = 0; n < 200; n++) {
            t = n * 2
            en   = t >= 20 ? 1.8 : 0
            rel  = (release > 0 && t >= release) ? 1.8 : 0
            set  = (settle > 0 && t >= settle) ? 1.8 : 0
            pre  = (drop > 0 && t >= drop) ? 0 : 1.8
            cpen = (rise > 0 && t >= rise) ? 1.8 : 0
            printf "%e %e %e %e %e %e %e 0 0 0 0 1.8\n", t * 1e-9, en, (n % 5 < 2) * 1.8, rel, set, pre, cpen
        }
    }' > "$1"
}

failures=0

# expect NAME FILE ANSWER: ANSWER is the printed logic_settle, or "error"
expect() {
    local got
    if got=$(awk -v vdd=1.8 -f "$check" "$2" 2> /dev/null | awk '$1 == "logic_settle" { print $3 }'); then
        [ -n "$got" ] || got=error
    else
        got=error
    fi
    if [ "$got" != "$3" ]; then
        echo "settle probe $1: expected $3, got $got" >&2
        failures=$((failures + 1))
    fi
}

table "$work/good.txt" 180 230 0 0
expect released_and_settling "$work/good.txt" 1

table "$work/stuck.txt" 0 0 0 0
expect never_released "$work/stuck.txt" 0

table "$work/hold.txt" 180 230 300 0
expect pre_dropped "$work/hold.txt" 0

table "$work/pump.txt" 180 230 0 250
expect pump_enabled "$work/pump.txt" 0

head -n 50 "$work/good.txt" > "$work/short.txt"
expect short_table "$work/short.txt" error

sed '120s/.*/1.2e-07 1.8 garbage/' "$work/good.txt" > "$work/garbled.txt"
expect garbled_line "$work/garbled.txt" error

cut -d ' ' -f 1-4 "$work/good.txt" > "$work/columns.txt"
expect missing_columns "$work/columns.txt" error

expect missing_file "$work/none.txt" error

# Release time in microseconds: 180 ns less the enable at 20 ns
release=$(awk -v vdd=1.8 -f "$check" "$work/good.txt" | awk '$1 == "logic_release_us" { print $3 }')
if [ "$release" != "0.1600" ]; then
    echo "settle probe release_time: expected 0.1600, got ${release:-none}" >&2
    failures=$((failures + 1))
fi

[ "$failures" -eq 0 ] || exit 1
echo "settle probe: 9 known answers"
