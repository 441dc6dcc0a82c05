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

# held RUN PERIOD: "period lead_a lead_b", A's lead the mean of its two edges
held() {
    local run=$1 period=$2 high
    high=$(calc "$period / 2 - 30e-12")
    spice "$run" bench/decks/ramp_held.sp ".param per = $period high = $high" "${bits[@]}" "$state" \
        ".csparam period = $period" ".csparam vdd_value = $vdd" ".csparam settle = $settle" || return 1
    awk -v half="$HALF_VDD" '
        $1 == "held" {
            found = 1
            a1 = $7 > half; b = $8 > half; a2 = $9 > half
            if (a1 == b || a1 != a2) { print "ramp_flip: judged edges do not alternate A and B" > "/dev/stderr"; exit 1 }
            # PH high at an edge judges ramp A
            if (a1) printf "%.9e %.6e %.6e\n", ($2 + $3) * 1e-12, ($4 + $6) / 2e6, $5 / 1e6
            else    printf "%.9e %.6e %.6e\n", ($2 + $3) * 1e-12, $5 / 1e6, ($4 + $6) / 2e6
        }
        END { if (!found) { print "ramp_flip: no held line" > "/dev/stderr"; exit 1 } }' "$SIGNOFF_DIR/$run.log"
}

# ----------------------------------------------------------------------------
# Two runs, the second a Newton step from the first
# ----------------------------------------------------------------------------
first=$(held flip_first "$guess")
second_period=$(echo "$first" | awk -v s="$slope" '{ printf "%.6e", $1 - ($2 + $3) / 2 / s }')
second=$(held flip_second "$second_period")

# Each ramp's flip where its chord between the two runs crosses zero. The
# latch's own offset moves both flips alike and is left out.
printf '%s\n%s\n' "$first" "$second" | awk '
    NR == 1 { p1 = $1; a1 = $2; b1 = $3 }
    NR == 2 { p2 = $1; a2 = $2; b2 = $3 }
    END {
        if (p2 == p1) { print "ramp_flip: both runs at one period" > "/dev/stderr"; exit 1 }
        sa = (a2 - a1) / (p2 - p1); sb = (b2 - b1) / (p2 - p1)
        if (sa <= 0 || sb <= 0 || sa > 2 * sb || sb > 2 * sa) {
            printf "ramp_flip: held slopes %.4g and %.4g V/s do not agree\n", sa, sb > "/dev/stderr"; exit 1
        }
        fa = p1 - a1 / sa; fb = p1 - b1 / sb
        printf "flip_a_ns = %.6f\n", fa * 1e9
        printf "flip_b_ns = %.6f\n", fb * 1e9
        printf "slope_mv_ns = %.4g\n", (sa + sb) / 2 * 1e-6
        printf "ab_ps = %.3f\n", (fa - fb) * 1e12
    }'
bench_time
