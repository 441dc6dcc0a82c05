#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ramp_flip.sh : A minus B flip after a settling run
# ----------------------------------------------------------------------------
source bench/lib.sh
source bench/characterise.sh

# Code 64 holds the middle tap and an empty bank. The judged pair follows
# twelve periods of clock, because the threshold divider's slow mode (about
# 25 ns) still moves VTH between edges 3 and 4.
code=64
settle=12

# The search starts from 10 ns and a slope of RACT at VTH of 50 mV/ns, and
# may walk 60% either way, because code 64 is not the trim code at the outer
# corners and the drawn ramp flips about 14% later than its schematic at tt
# (near 14.5 ns at ss_hot).
guess=10e-9
slope=5e7

# The extracted netlist is flat and names a flop's inner node xf_m where the
# schematic has xf.m, so the .ic line takes the separator that the netlist holds
flop=.
grep -qiw 'xf_m' "$SIGNOFF_NETLIST" && flop=_
vdd=$SIGNOFF_VDD
state=".ic v(xr.s)=$(calc "0.317 * $vdd") v(xr.qt)=0 v(xr.qbt)=$vdd v(xr.pha)=$vdd v(xr.phb)=0"
state="$state v(xr.pfa)=$vdd v(xr.pfb)=0 v(xr.xf${flop}m)=$vdd v(xr.xg${flop}m)=0"

# ----------------------------------------------------------------------------
# Flips of both ramps from one set of trials
# ----------------------------------------------------------------------------
mapfile -t bits < <(code_bits "$code")
spice flip_late bench/decks/ramp_flip_late.sp ".param per = 10n high = 4.97n" "${bits[@]}" "$state" \
    ".csparam vdd_value = $SIGNOFF_VDD" ".csparam p_guess = $guess" ".csparam p_tol = 1e-12" \
    ".csparam p_span = 0.6" ".csparam slope = $slope" ".csparam settle = $settle"
awk -v half="$HALF_VDD" '
    $1 == "pair" {
        up_a = $4 > half; dn_a = $5 > half; up_b = $7 > half; dn_b = $8 > half
        if (up_a == dn_a || up_b == dn_b) { print "undecided trial at " $2 " ps" > "/dev/stderr"; exit 1 }
        if (($6 > half) == ($9 > half)) { print "both judged edges saw one ramp at " $2 " ps" > "/dev/stderr"; exit 1 }
        printf "%.9e %d %d\n", ($2 + $3) * 1e-12, up_a, up_b
    }' "$SIGNOFF_DIR/flip_late.log" > "$SIGNOFF_DIR/flip_late.trials"
flips=$("$HMEAS" ramp-pair flip "$SIGNOFF_DIR/flip_late.trials")
flip_a=$(value flip_first <(echo "$flips"))
flip_b=$(value flip_second <(echo "$flips"))
[ -n "$flip_a" ] && [ -n "$flip_b" ] || { echo "ramp_flip: no flip found" >&2; exit 1; }

echo "flip_a_ns = $(calc "$flip_a * 1e9")"
echo "flip_b_ns = $(calc "$flip_b * 1e9")"
echo "ab_ps = $(calc "($flip_a - $flip_b) * 1e12")"
