#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ramp.sh : crossing time of every trim code, slope and power
# ----------------------------------------------------------------------------
source bench/lib.sh

vdd=$SIGNOFF_VDD
table=$SIGNOFF_DIR/ramp_table.txt

# ----------------------------------------------------------------------------
# Trim table, 128 codes in two processes
# ----------------------------------------------------------------------------
start=$(date +%s)
spice ramp_trim_low bench/decks/ramp_trim.sp ".csparam code_first = 0" \
    ".csparam code_last = 63" ".csparam msb_pairs = 0" ".csparam vdd_value = $vdd" &
low=$!
spice ramp_trim_high bench/decks/ramp_trim.sp ".csparam code_first = 64" \
    ".csparam code_last = 127" ".csparam msb_pairs = 0" ".csparam vdd_value = $vdd" &
high=$!
wait $low || { echo "ramp: trim table, codes 0-63, failed" >&2; exit 1; }
wait $high || { echo "ramp: trim table, codes 64-127, failed" >&2; exit 1; }

files=()
for ((code = 0; code < 128; code++)); do files+=("$SIGNOFF_DIR/ramp_code_$code.txt"); done
summary=$("$HMEAS" ramp-trim 10e-9 "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" "$table" "${files[@]}")
echo "$summary"

# ----------------------------------------------------------------------------
# Power at 100 MHz near lock
# ----------------------------------------------------------------------------
# The loop locks where the held ramp reaches VTH, about 0.8 ns after the
# crossing measured above (the tempco bench finds the exact code).
pick=$("$HMEAS" ramp-pick "$table" 10e-9 -0.8e-9)
lock=$(awk '$1 == "code" { print $3 }' <<< "$pick")
[ -n "$lock" ] || { echo "ramp: no code near lock" >&2; exit 1; }
echo "code_lock_estimate = $lock"
bits=()
for ((i = 0; i < 7; i++)); do bits+=(".param b$i = $(( (lock >> i) & 1 ))"); done
spice ramp_power bench/decks/ramp_power.sp ".param per = 10n high = 4.97n" "${bits[@]}" \
    ".csparam vdd_value = $vdd" \
    ".ic v(xr.s)={0.317*vdd} v(xr.qt)=0 v(xr.qbt)={vdd} v(xr.pha)={vdd} v(xr.phb)=0 v(xr.pfa)={vdd} v(xr.pfb)=0 v(xr.xfm)={vdd} v(xr.xgm)=0"
log=$SIGNOFF_DIR/ramp_power.log
echo "power_mw = $(value ramp_mw "$log")"
echo "sampler_power_mw = $(value sampler_mw "$log")"
echo "wall_s = $(( $(date +%s) - start ))"
