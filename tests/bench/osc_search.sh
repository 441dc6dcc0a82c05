#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# osc_search.sh : nearest-band bisection of the model bench
# ----------------------------------------------------------------------------
# Run from the project's root after make tools. The oscillator runs are
# replaced by a table of known frequencies, so no ngspice runs.

set -uo pipefail

ROOT=$(pwd)
WORK=$(mktemp -d "${TMPDIR:-/tmp}/hammock_osc_search_XXXXXX")
trap 'rm -rf "$WORK"' EXIT
failures=0

fail() {
    echo "FAILED $1" >&2
    failures=$((failures + 1))
}

: > "$WORK/header.spice"
: > "$WORK/cells.spice"

# A bench that bisects on FREQUENCY_LAW (awk of band b and vctrl v), then
# asks for EXTRA, a band the model would read
cat > "$WORK/bench.sh" <<'BENCH'
source bench/lib.sh
source bench/osc_lib.sh 2> /dev/null
source bench/characterise.sh
simulate() { echo "$*" >> "$SIGNOFF_DIR/simulated.txt"; }
measure() {
    local point band vctrl
    for point in "$@"; do
        band=${point%:*}
        vctrl=${point#*:}
        awk -v b="$band" -v v="$vctrl" "BEGIN { printf \"%d %s %.9g 1.0\n\", b, v, $FREQUENCY_LAW }" \
            >> "$SIGNOFF_DIR/osc_rows.txt"
    done
}
characterise_begin
characterise_osc
if [ -n "${EXTRA:-}" ]; then characterise_band "$EXTRA"; fi
echo "nearest = $("$HMEAS" osc_nearest "$TABLE" 0.9 "$F0")"
echo "points = $(grep -c '^osc ' "$MODEL_PARAMS")"
BENCH

# run_bench NAME LAW [EXTRA]: the bench's exit status; its output in $WORK/NAME.out
run_bench() {
    mkdir -p "$WORK/$1"
    (cd "$ROOT" && SIGNOFF_DIR="$WORK/$1" SIGNOFF_HEADER="$WORK/header.spice" SIGNOFF_NETLIST="$WORK/cells.spice" \
        SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt FREQUENCY_LAW="$2" EXTRA="${3:-}" \
        bash -e -o pipefail "$WORK/bench.sh" > "$WORK/$1.out" 2> "$WORK/$1.err")
}

figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$WORK/$2.out"; }

# ----------------------------------------------------------------------------
# Falling law: band 16 is nearest 3.2 GHz, 5 probes and a grid of 3 bands
# ----------------------------------------------------------------------------
falling='3.398e9 - b * 12.5e6 + (v - 0.9) * 1e8'
if run_bench falling "$falling"; then
    [ "$(figure nearest falling)" = 16 ] || fail "falling law: nearest band $(figure nearest falling), 16 expected"
    [ "$(figure points falling)" = 24 ] || fail "falling law: $(figure points falling) points, 24 expected"
    grep -q '^osc  *17 1.5 ' "$WORK/falling/model_params.txt" || fail "falling law: band 17 at 1.5 V not recorded"
    ! grep -q '^osc  *0 ' "$WORK/falling/model_params.txt" || fail "falling law: band 0 run without being read"
else
    fail "falling law: the bench stopped ($(tail -n 1 "$WORK/falling.err"))"
fi

# Nearest on the other side of the boundary, and at either end of the bands
if run_bench upper '3.201e9 - (b - 15) * 12.5e6'; then
    [ "$(figure nearest upper)" = 15 ] || fail "upper side: nearest band $(figure nearest upper), 15 expected"
else
    fail "upper side: the bench stopped"
fi
if run_bench high '3.0e9 - b * 12.5e6'; then
    [ "$(figure nearest high)" = 0 ] || fail "all bands slow: nearest band $(figure nearest high), 0 expected"
else
    fail "all bands slow: the bench stopped"
fi
if run_bench low '3.9e9 - b * 12.5e6'; then
    [ "$(figure nearest low)" = 31 ] || fail "all bands fast: nearest band $(figure nearest low), 31 expected"
else
    fail "all bands fast: the bench stopped"
fi

# ----------------------------------------------------------------------------
# Probes that must stop the bench
# ----------------------------------------------------------------------------
# band 12 faster than band 8, so the bisection cannot be trusted
if run_bench order '3.398e9 - b * 12.5e6 + (b == 12) * 2e8'; then
    fail "a band order that does not fall passed"
fi
grep -q 'does not fall' "$WORK/order.err" || fail "no order message"

# the model asks for a band that the table holds already
if run_bench twice "$falling" 16; then
    fail "a band run twice passed"
fi
grep -q 'in the table already' "$WORK/twice.err" || fail "no message for a band run twice"

# a band the table lacks is run and recorded once
if run_bench extra "$falling" 24; then
    [ "$(figure points extra)" = 25 ] || fail "extra band: $(figure points extra) points, 25 expected"
else
    fail "extra band: the bench stopped"
fi

if ((failures)); then
    echo "bench osc_search: $failures failed" >&2
    exit 1
fi
echo "bench osc_search: passed"
