#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# osc.sh : band sweep of the LC oscillator
# ----------------------------------------------------------------------------
# Every band at VCTRL 0.3 and 1.5 V, then 0.6, 0.9 and 1.2 V in the bands that
# hold 3.2 GHz for the local gain. Writes osc_bands.txt (band, vctrl, freq_hz,
# amplitude_v) in $SIGNOFF_DIR for the loop design.

source bench/lib.sh
source bench/osc_lib.sh

# Shorter runs than the loop's. The tail and the tank's common mode are held at
# their running voltages until the kick (bench/decks/osc_hold.sp), then the run
# settles for 3.5 ns and an even count of at least 8 periods is read over the
# next 3.5 ns. A point whose period still drifts by more than 0.05% there is
# run again with the loop's settings (failure notes 1.11 and 1.12).
LONG_SETTLE=$SETTLE
LONG_STOP=$STOP
LONG_T_FROM=$T_FROM
LONG_MIN_CYCLES=$MIN_CYCLES
SETTLE=3.5n
STOP=7n
T_FROM=3.5e-9
MIN_CYCLES=8
SHORT_DRIFT_PCT=0.05

# The first point of a chain has no running voltages to start from, so it
# runs free from the operating point for 6 ns before its 3.5 ns window
FREE_SETTLE=6n
FREE_STOP=9.5n
FREE_T_FROM=6e-9

# ----------------------------------------------------------------------------
# Held runs
# ----------------------------------------------------------------------------
# lane RUN BAND:VCTRL:HOLD ...: one ngspice process for the points in turn.
# HOLD is "free" for a run from the operating point, "chain" for the running
# voltages measured in the point before, or TAIL/CM in volts.
lane() {
    local run=$1 point band vctrl hold bit level settle stop name
    shift
    local control=$SIGNOFF_DIR/$run.ctl
    {
        echo ".control"
        echo "set num_threads=1"
        echo "set wr_vecnames"
        echo "set wr_singlescale"
        for point in "$@"; do
            IFS=: read -r band vctrl hold <<< "$point"
            for bit in 0 1 2 3 4; do
                if (( (band >> bit) & 1 )); then level=0; else level=$VDD; fi
                echo "alter vbit$bit dc = $level"
            done
            echo "alter vctl dc = $vctrl"
            settle=$SETTLE stop=$STOP
            case $hold in
                free) echo "alter vhold dc = 0"; settle=$FREE_SETTLE stop=$FREE_STOP ;;
                chain) echo "alter vhold dc = 1" ;;
                *) echo "alter vhold dc = 1"; echo "alter vtail dc = ${hold%/*}"; echo "alter vcm dc = ${hold#*/}" ;;
            esac
            echo "tran $STEP $stop $settle"
            echo "wrdata $(wave_file "$band" "$vctrl") v(oscp) v(lp) v(ln) i(vosc) i(vbuf) $PLATES"

            # Running voltages for the next point. alter is given the vector
            # itself, because a $& substitution fails in alter after a transient.
            name=$(point_name "$band" "$vctrl")
            echo "meas tran tail_$name avg v(xosc.tail) from=$settle to=$stop"
            echo "meas tran lp_$name avg v(lp) from=$settle to=$stop"
            echo "meas tran ln_$name avg v(ln) from=$settle to=$stop"
            echo "let cm_$name = (lp_$name + ln_$name) / 2"
            echo "print cm_$name"
            echo "alter vtail dc = tail_$name"
            echo "alter vcm dc = cm_$name"
            echo "destroy all"
        done
        echo ".endc"
    } > "$control"
    spice "$run" bench/decks/osc.sp ".include $ROOT/$BIAS" ".include $ROOT/$DIV2" \
        ".include $ROOT/bench/decks/osc_hold.sp" ".include $control"
}

point_name() { printf 'b%02d_%s' "$1" "${2/./p}"; }

# lanes NAME "POINT ..." "POINT ...": two lanes side by side
lanes() {
    local part points pid pids=() status=0
    for part in a b; do
        if [ $part = a ]; then points=$2; else points=$3; fi
        [ -n "$points" ] || continue
        lane "${1}_$part" $points &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    return $status
}

# screen POINT ...: measures the settled points and runs the others again
# with the loop's settings
screen() {
    local point band vctrl hold wave drift from slow=()
    for point in "$@"; do
        IFS=: read -r band vctrl hold <<< "$point"
        from=$T_FROM
        if [ "$hold" = free ]; then from=$FREE_T_FROM; fi
        # Screening only: a drift up to 10% is read here so that it can be judged
        wave=$(wave_file "$band" "$vctrl")
        "$HMEAS" osc_wave "$wave" "$VDD" "$from" "$MIN_CYCLES" 10 > "${wave%.txt}.meas"
        drift=$(value drift_pct "${wave%.txt}.meas")
        if awk -v d="$drift" -v limit="$SHORT_DRIFT_PCT" 'BEGIN { exit !(d > limit || d < -limit) }'; then
            slow+=("$band:$vctrl")
        else
            T_FROM=$from measure "$band:$vctrl"
        fi
    done

    if [ ${#slow[@]} -gt 0 ]; then
        echo "osc: ${slow[*]} still drifting, run again to $LONG_STOP" >&2
        SETTLE=$LONG_SETTLE STOP=$LONG_STOP simulate osc_long_$((++long_runs)) "${slow[@]}"
        T_FROM=$LONG_T_FROM MIN_CYCLES=$LONG_MIN_CYCLES measure "${slow[@]}"
    fi
    write_table
}
long_runs=0

# held BAND VCTRL: TAIL/CM for a point between the band's ends, on the lines
# through the voltages measured there
held() {
    local node low high voltages=()
    for node in tail cm; do
        low=$(value "${node}_$(point_name "$1" 0.3)" "$SIGNOFF_DIR/osc_ends_a.log")
        high=$(value "${node}_$(point_name "$1" 1.5)" "$SIGNOFF_DIR/osc_ends_b.log")
        voltages+=("$(awk -v a="$low" -v b="$high" -v v="$2" 'BEGIN { printf "%.4f", a + (b - a) * (v - 0.3) / 1.2 }')")
    done
    echo "${voltages[0]}/${voltages[1]}"
}

# ----------------------------------------------------------------------------
# Every band at both ends of the control range
# ----------------------------------------------------------------------------
# One lane walks the bands at 0.3 V and the other at 1.5 V, each point held at
# the running voltages of the band before
rm -f "$SIGNOFF_DIR/osc_rows.txt"
low=("0:0.3:free") high=("0:1.5:free")
for (( band = 1; band < BANDS; band++ )); do low+=("$band:0.3:chain"); high+=("$band:1.5:chain"); done
lanes osc_ends "${low[*]}" "${high[*]}"
screen "${low[@]}" "${high[@]}"

# ----------------------------------------------------------------------------
# Inner points of the bands that hold 3.2 GHz
# ----------------------------------------------------------------------------
picked=$("$HMEAS" osc_pick "$TABLE" "$F0")
inner=()
for band in $picked; do
    for vctrl in 0.6 0.9 1.2; do inner+=("$band:$vctrl:$(held "$band" "$vctrl")"); done
done
first=() second=()
for (( i = 0; i < ${#inner[@]}; i++ )); do
    if (( i % 2 )); then second+=("${inner[i]}"); else first+=("${inner[i]}"); fi
done
lanes osc_inner "${first[*]}" "${second[*]+"${second[*]}"}"
screen "${inner[@]}"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
waves=()
for point in "${low[@]}" "${high[@]}" "${inner[@]}"; do
    IFS=: read -r band vctrl hold <<< "$point"
    waves+=("$(wave_file "$band" "$vctrl")")
done
"$HMEAS" osc_bands "$TABLE" "$F0" "$BANDS" | tee "$SIGNOFF_DIR/osc_bands.meas"
"$HMEAS" osc_stress "$VDD" 5 "${waves[@]}"
lock=$(value lock_band "$SIGNOFF_DIR/osc_bands.meas")
lock_wave=$(wave_file "$lock" 0.9)
if [ ! -f "$lock_wave" ]; then
    point="$lock:0.9:$(held "$lock" 0.9)"
    lane osc_lock "$point"
    screen "$point"
fi
for figure in power_mw core_mw lcbuf_mw amplitude_v; do
    number=$(value "$figure" "${lock_wave%.txt}.meas")
    echo "$figure = $number"
done
bench_time
