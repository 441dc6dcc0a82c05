#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ramp.sh : largest trim step, slope and power
# ----------------------------------------------------------------------------
source bench/lib.sh

vdd=$SIGNOFF_VDD
table=$SIGNOFF_DIR/ramp_table.txt
level=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# ----------------------------------------------------------------------------
# Code pairs that can hold the largest step
# ----------------------------------------------------------------------------
# Bits 0 to 3 switch the MIM bank and bits 4 to 6 pick the string tap. Within a
# tap every step of one kind is largest where the bank is smallest, so each tap
# runs 0/1 (bit 0 alone), 1/2, 3/4 and 7/8 (the carries), and each wrap 15/16
# joins the next tap's run. Code 127 closes the span, 64 codes in all.
ranges=("0 4" "7 8")
for ((tap = 1; tap < 8; tap++)); do
    ranges+=("$((16 * tap - 1)) $((16 * tap + 4))" "$((16 * tap + 7)) $((16 * tap + 8))")
done
ranges+=("127 127")
codes=()
for range in "${ranges[@]}"; do
    read -r first last <<< "$range"
    for ((code = first; code <= last; code++)); do codes+=("$code"); done
done

# run_lanes RUN "CODE:STOP ..." RUN "CODE:STOP ...": two processes side by side
run_lanes() {
    local first second status=0
    run_codes "$1" $2 &
    first=$!
    run_codes "$3" $4 &
    second=$!
    wait $first || status=1
    wait $second || status=1
    [ $status = 0 ] || { echo "ramp: crossing runs failed" >&2; exit 1; }
}

# ----------------------------------------------------------------------------
# Both ends of the trim range, run to 19.5 ns
# ----------------------------------------------------------------------------
run_lanes ramp_low "0:19.5n 1:19.5n" ramp_high "127:19.5n"
"$HMEAS" ramp-steps ends "$level" "$SIGNOFF_DIR/ramp_ends.txt" "$SIGNOFF_DIR"/ramp_code_{0,1,127}.txt > /dev/null
lowest=$(awk '$1 == 0 { print $2 }' "$SIGNOFF_DIR/ramp_ends.txt")
highest=$(awk '$1 == 127 { print $2 }' "$SIGNOFF_DIR/ramp_ends.txt")
[ -n "$lowest" ] && [ -n "$highest" ] || { echo "ramp: no crossing for code 0 or 127" >&2; exit 1; }

# ----------------------------------------------------------------------------
# The other codes, each stopped soon after its crossing
# ----------------------------------------------------------------------------
# The crossing grows faster than linearly with the code (0.52 ns from code 0
# to 16 and 0.81 ns from 96 to 112 at tt), so the line through codes 0 and 127
# lies above every code's crossing. The 1.5 ns past that line hold the release
# after the CKR edge (0.9 ns at tt) and the 0.2 ns read after the crossing. A
# code that still crosses later fails its measurement and stops the bench.
# Each code goes to the lane with less simulated time so far.
first_lane="" second_lane=""
first_time=0 second_time=0
for code in "${codes[@]}"; do
    case $code in 0 | 1 | 127) continue ;; esac
    stop=$(awk -v a="$lowest" -v b="$highest" -v c="$code" 'BEGIN { printf "%.4g", a + (b - a) * c / 127 + 1.5e-9 }')
    if awk -v a="$first_time" -v b="$second_time" 'BEGIN { exit !(a <= b) }'; then
        first_lane+=" $code:$stop"
        first_time=$(awk -v a="$first_time" -v s="$stop" 'BEGIN { print a + s }')
    else
        second_lane+=" $code:$stop"
        second_time=$(awk -v a="$second_time" -v s="$stop" 'BEGIN { print a + s }')
    fi
done
run_lanes ramp_codes_a "$first_lane" ramp_codes_b "$second_lane"

files=()
for code in "${codes[@]}"; do files+=("$SIGNOFF_DIR/ramp_code_$code.txt"); done
"$HMEAS" ramp-steps trim "$level" "$table" "${files[@]}" \
    > "$SIGNOFF_DIR/ramp_steps.txt"
cat "$SIGNOFF_DIR/ramp_steps.txt"
pairs=$(value trim_step_pairs "$SIGNOFF_DIR/ramp_steps.txt")
[ "$pairs" = 47 ] || { echo "ramp: $pairs adjacent pairs measured, 47 expected" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Power at 100 MHz near lock
# ----------------------------------------------------------------------------
# The loop locks where the held ramp reaches VTH, about 0.8 ns after the
# crossing measured above (the tempco bench finds the exact code).
pick=$("$HMEAS" ramp-pick "$table" 10e-9 -0.8e-9)
lock=$(awk '$1 == "code" { print $3 }' <<< "$pick")
[ -n "$lock" ] || { echo "ramp: no code near lock" >&2; exit 1; }
echo "code_lock_estimate = $lock"
mapfile -t bits < <(code_bits "$lock")
spice ramp_power bench/decks/ramp_power.sp ".param per = 10n high = 4.97n" "${bits[@]}" \
    ".csparam vdd_value = $vdd" \
    ".ic v(xr.s)={0.317*vdd} v(xr.qt)=0 v(xr.qbt)={vdd} v(xr.pha)={vdd} v(xr.phb)=0 v(xr.pfa)={vdd} v(xr.pfb)=0 v(xr.xf.m)={vdd} v(xr.xg.m)=0"
log=$SIGNOFF_DIR/ramp_power.log
echo "power_mw = $(value ramp_mw "$log")"
echo "sampler_power_mw = $(value sampler_mw "$log")"

# ----------------------------------------------------------------------------
# Cut-off gating over the averaged periods
# ----------------------------------------------------------------------------
"$HMEAS" ramp-gating "$SIGNOFF_DIR/ramp_gating.txt" "v(xr.ckc)" "$vdd" 60.5e-9 100.5e-9 "v(xr.pfa)" "v(xr.pfb)"
bench_time
