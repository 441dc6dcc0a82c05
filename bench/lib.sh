# ----------------------------------------------------------------------------
# lib.sh : shared steps of the command benches
# ----------------------------------------------------------------------------
# Sourced by bench/*.sh, which signoff runs from the project's root.

set -euo pipefail

# bash drops errexit inside $( ... ) unless told otherwise, and a failed run
# there would leave a stale wave file to be measured
shopt -s inherit_errexit

ROOT=$(pwd)
BENCH_START=$(date +%s)
HMEAS=$ROOT/build/bin/hmeas
: "${SIGNOFF_DIR:?run this bench through signoff}"
: "${SIGNOFF_HEADER:?run this bench through signoff}"
: "${SIGNOFF_NETLIST:?run this bench through signoff}"
[ -x "$HMEAS" ] || { echo "missing $HMEAS: run make tools" >&2; exit 1; }

# spice RUN BODY [LINE ...]
# Writes $SIGNOFF_DIR/RUN.sp from the corner's header, the cells, the given
# lines (.param, .csparam) and the bench body, runs it in $SIGNOFF_DIR and
# fails on any ngspice error or failed measurement.
spice() {
    local run=$1 body=$2
    shift 2
    local deck=$SIGNOFF_DIR/$run.sp log=$SIGNOFF_DIR/$run.log
    {
        echo "* $run : $(basename "$body") at corner ${SIGNOFF_CORNER:-?}"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        local line
        for line in "$@"; do echo "$line"; done
        echo ".include $ROOT/$body"
        echo ".end"
    } > "$deck"

    if ! (cd "$SIGNOFF_DIR" && ngspice -b "$deck" > "$log" 2>&1); then
        echo "ngspice failed on $run, see $log" >&2
        tail -n 20 "$log" >&2
        return 1
    fi
    # A failed gmin or source stepping is only a step of the operating point
    # search; its failure is caught by the lines that follow it.
    local errors
    errors=$(grep -Ei '^ *error|fatal|failed|unable to open|timestep too small|singular matrix|simulation interrupted' "$log" |
        grep -Eiv '(gmin|source) stepping failed' || true)
    # A deck that ends its transient at its own breakpoint (stop when) is
    # interrupted on purpose, once the breakpoint's condition has been met.
    if grep -q 'condition met: stop' "$log"; then
        errors=$(grep -v 'tran simulation interrupted' <<< "$errors" || true)
    fi
    if [ -n "$errors" ]; then
        echo "ngspice reported an error on $run, see $log" >&2
        head -n 10 <<< "$errors" >&2
        return 1
    fi
}

# code_bits CODE: the trim pins b0 to b6 as .param lines
code_bits() {
    local i
    for ((i = 0; i < 7; i++)); do echo ".param b$i = $(( ($1 >> i) & 1 ))"; done
}

# bank_ic CELL CODE LEVEL: .ic terms for the bank plates that CODE leaves
# floating, ramp A's at LEVEL and ramp B's at 0, which are the ramps' own
# starting levels. A floating plate keeps the charge it starts with for longer
# than any run, and the operating point gives it none, so ramp A, which starts
# on S, would carry charged plates and ramp B empty ones.
bank_ic() {
    local cell=$1 code=$2 level=$3 bit plate
    for ((bit = 0; bit < 4; bit++)); do
        plate=x
        (( (code >> bit) & 1 )) && plate=y
        printf ' v(%s.a%s%d)=%s v(%s.b%s%d)=0' "$cell" "$plate" "$bit" "$level" "$cell" "$plate" "$bit"
    done
}

# run_codes RUN CODE:STOP ...: crossing runs of the codes in turn in one
# ngspice process of ramp_codes.sp, each to its own stop time, written as
# ramp_code_CODE.txt
run_codes() {
    local run=$1 point code bit
    shift
    local control=$SIGNOFF_DIR/$run.ctl
    {
        echo ".control"
        echo "set num_threads=1"
        echo "set wr_vecnames"
        echo "set wr_singlescale"
        for point in "$@"; do
            code=${point%:*}
            for ((bit = 0; bit < 7; bit++)); do
                if (( (code >> bit) & 1 )); then echo "alter vb$bit = $SIGNOFF_VDD"; else echo "alter vb$bit = 0"; fi
            done
            echo "save v(ckr) v(ract) v(vth) v(xr.ga) v(xr.gb) v(xr.ma) v(xr.mb)"
            echo "tran 5p ${point#*:} 0 50p"
            echo "wrdata ramp_code_$code.txt v(ckr) v(ract) v(vth) v(xr.ga) v(xr.gb) v(xr.ma) v(xr.mb)"
            echo "destroy all"
        done
        echo ".endc"
    } > "$control"
    spice "$run" bench/decks/ramp_codes.sp ".include $control"
}

# value NAME LOG: the number that a deck printed as "NAME = number"
value() {
    local found
    found=$(awk -v name="$1" '$1 == name && $2 == "=" { v = $3 } END { if (v != "") print v }' "$2")
    [ -n "$found" ] || { echo "no value '$1' in $2" >&2; return 1; }
    echo "$found"
}

# bench_time: CPU seconds of the bench's finished runs and its wall time
bench_time() {
    times > "$SIGNOFF_DIR/bench_times.txt"
    awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "cpu_s = %.4g\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' \
        "$SIGNOFF_DIR/bench_times.txt"
    echo "wall_s = $(( $(date +%s) - BENCH_START ))"
}
