#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ramp_flip.sh : A minus B flip from two short runs
# ----------------------------------------------------------------------------
source bench/lib.sh
source bench/characterise.sh
shopt -s inherit_errexit

# Code 64 holds the middle tap and an empty bank. Ramp A is judged on both
# sides of ramp B and its two held differences are averaged, so a VTH that
# still drifts linearly after the settling periods cancels. Four settling
# periods gave A minus B 0.24 ps from twelve on the schematic at tt (-2.42
# against -2.18 ps) in half the time.
code=64
settle=4

# First period and the slope of the held difference for the second, read from
# the ramp's schematic at code 64 (10.27 ns and about 50 mV/ns at tt)
guess=10.27e-9
slope=5e7

# The extracted netlist is flat and names a flop's inner node xf_m where the
# schematic has xf.m, so the .ic line takes the separator that the netlist holds
flop=.
grep -qiw 'xf_m' "$SIGNOFF_NETLIST" && flop=_
vdd=$SIGNOFF_VDD
state=".ic v(xr.s)=$(calc "0.317 * $vdd") v(xr.qt)=0 v(xr.qbt)=$vdd v(xr.pha)=$vdd v(xr.phb)=0"
state="$state v(xr.pfa)=$vdd v(xr.pfb)=0 v(xr.xf${flop}m)=$vdd v(xr.xg${flop}m)=0"
state="$state$(bank_ic xr "$code" "$(calc "0.317 * $vdd")")"
mapfile -t bits < <(code_bits "$code")

# held RUN PERIOD: the run's row "period lead1 lead2 lead3 ph1 ph2 ph3" in V
held() {
    local run=$1 period=$2 high
    high=$(calc "$period / 2 - 30e-12")
    spice "$run" bench/decks/ramp_held.sp ".param per = $period high = $high" "${bits[@]}" "$state" \
        ".csparam period = $period" ".csparam vdd_value = $vdd" ".csparam settle = $settle" || return 1
    awk '$1 == "held" { found = 1; printf "%.9e %.6e %.6e %.6e %s %s %s\n", ($2 + $3) * 1e-12, $4 / 1e6, $5 / 1e6, $6 / 1e6, $7, $8, $9 }
        END { if (!found) { print "ramp_flip: no held line" > "/dev/stderr"; exit 1 } }' "$SIGNOFF_DIR/$run.log"
}

# ----------------------------------------------------------------------------
# Two runs, the second a Newton step from the first
# ----------------------------------------------------------------------------
runs=$SIGNOFF_DIR/flip_runs.txt
held flip_first "$guess" > "$runs"
second=$(awk -v s="$slope" '{ printf "%.6e", $1 - ($2 + $3 + $4) / 3 / s }' "$runs")
held flip_second "$second" >> "$runs"
"$HMEAS" ramp-held "$runs" "$HALF_VDD"
bench_time
