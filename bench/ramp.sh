#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ramp.sh : largest trim step, slope and power
# ----------------------------------------------------------------------------
source bench/lib.sh

vdd=$SIGNOFF_VDD
table=$SIGNOFF_DIR/ramp_table.txt

# ----------------------------------------------------------------------------
# Code pairs that can hold the largest step
# ----------------------------------------------------------------------------
# Bits 0 to 3 switch the MIM bank and bits 4 to 6 pick the string tap. Within a
# tap every step of one kind is largest where the bank is smallest, so each tap
# runs 0/1 (bit 0 alone), 1/2, 3/4 and 7/8 (the carries), and each wrap 15/16
# joins the next tap's run. Code 127 closes the span. 64 codes in 17 runs.
ranges=("0 4" "7 8")
for ((tap = 1; tap < 8; tap++)); do
    ranges+=("$((16 * tap - 1)) $((16 * tap + 4))" "$((16 * tap + 7)) $((16 * tap + 8))")
done
ranges+=("127 127")

# run_ranges "FIRST LAST" ...: one ngspice process for each range, in turn
run_ranges() {
    local range first last
    for range in "$@"; do
        read -r first last <<< "$range"
        spice "ramp_trim_$first" bench/decks/ramp_trim.sp ".csparam code_first = $first" \
            ".csparam code_last = $last" ".csparam msb_pairs = 0" ".csparam vdd_value = $vdd" || return 1
    done
}

# ----------------------------------------------------------------------------
# Crossing runs in two processes
# ----------------------------------------------------------------------------
# each range goes to the process with fewer codes so far
first_ranges=() second_ranges=()
first_codes=0 second_codes=0
for range in "${ranges[@]}"; do
    read -r first last <<< "$range"
    if ((first_codes <= second_codes)); then
        first_ranges+=("$range")
        first_codes=$((first_codes + last - first + 1))
    else
        second_ranges+=("$range")
        second_codes=$((second_codes + last - first + 1))
    fi
done
run_ranges "${first_ranges[@]}" &
first_lane=$!
run_ranges "${second_ranges[@]}" &
second_lane=$!
wait $first_lane || { echo "ramp: crossing runs failed" >&2; exit 1; }
wait $second_lane || { echo "ramp: crossing runs failed" >&2; exit 1; }

files=()
for range in "${ranges[@]}"; do
    read -r first last <<< "$range"
    for ((code = first; code <= last; code++)); do files+=("$SIGNOFF_DIR/ramp_code_$code.txt"); done
done
"$HMEAS" ramp-steps trim "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" "$table" "${files[@]}" \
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
    ".ic v(xr.s)={0.317*vdd} v(xr.qt)=0 v(xr.qbt)={vdd} v(xr.pha)={vdd} v(xr.phb)=0 v(xr.pfa)={vdd} v(xr.pfb)=0 v(xr.xfm)={vdd} v(xr.xgm)=0"
log=$SIGNOFF_DIR/ramp_power.log
echo "power_mw = $(value ramp_mw "$log")"
echo "sampler_power_mw = $(value sampler_mw "$log")"

# ----------------------------------------------------------------------------
# Cut-off gating over the averaged periods
# ----------------------------------------------------------------------------
"$HMEAS" ramp-gating "$SIGNOFF_DIR/ramp_gating.txt" "v(xr.ckc)" "$vdd" 60.5e-9 100.5e-9 "v(xr.pfa)" "v(xr.pfb)"
bench_time
