# ----------------------------------------------------------------------------
# osc_lib.sh : oscillator runs shared by the osc and loop benches
# ----------------------------------------------------------------------------
# Sourced after bench/lib.sh. Each point BAND:VCTRL is one transient of the
# oscillator, coil and buffer under their divider loads (bench/decks/osc.sp).

VDD=${SIGNOFF_VDD:?run this bench through signoff}
F0=3.2e9
BANDS=32
STEP=5p
SETTLE=8n
STOP=17n
T_FROM=8e-9
MIN_CYCLES=20
TABLE=$SIGNOFF_DIR/osc_bands.txt

# Bank switch terminals, for the stress on the thin-oxide switches
PLATES=$(for (( bit = 0; bit < 5; bit++ )); do printf 'v(xosc.a%d) v(xosc.n%d) v(b%d) ' "$bit" "$bit" "$bit"; done)

# ----------------------------------------------------------------------------
# Neighbour blocks, or bench stand-ins until they hold transistors
# ----------------------------------------------------------------------------
has_transistors() { grep -Eqi '^ *x.*sky130_fd_pr__(n|p)fet' "analog/$1.sp" 2>/dev/null; }

if has_transistors bias; then BIAS=bench/decks/osc_bias.sp; else BIAS=bench/decks/osc_bias_fixture.sp; fi
if has_transistors div2; then DIV2=bench/decks/osc_div2.sp; else DIV2=bench/decks/osc_div2_load.sp; fi
echo "osc: tail bias from $BIAS, OSCP loaded by $DIV2" >&2

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
wave_file() { printf '%s/osc_b%02d_v%s.txt' "$SIGNOFF_DIR" "$1" "$2"; }

# write_control FILE BAND:VCTRL ...: one transient per point
write_control() {
    local control=$1 point band vctrl bit level
    shift
    {
        echo ".control"
        echo "set num_threads=1"
        echo "set wr_vecnames"
        echo "set wr_singlescale"
        for point in "$@"; do
            band=${point%:*}
            vctrl=${point#*:}
            # The bench inverters drive the bits, so their inputs are inverted
            for bit in 0 1 2 3 4; do
                if (( (band >> bit) & 1 )); then level=0; else level=$VDD; fi
                echo "alter vbit$bit dc = $level"
            done
            echo "alter vctl dc = $vctrl"
            echo "tran $STEP $STOP $SETTLE"
            echo "wrdata $(wave_file "$band" "$vctrl") v(oscp) v(lp) v(ln) i(vosc) i(vbuf) $PLATES"
            echo "destroy all"
        done
        echo ".endc"
    } > "$control"
}

# simulate NAME BAND:VCTRL ...: the points split over two ngspice processes
simulate() {
    local name=$1 i=0 point status=0
    shift
    local first=() second=() pids=()
    for point in "$@"; do
        if (( i++ % 2 )); then second+=("$point"); else first+=("$point"); fi
    done
    local part points
    for part in a b; do
        if [ "$part" = a ]; then points=("${first[@]+"${first[@]}"}"); else points=("${second[@]+"${second[@]}"}"); fi
        [ ${#points[@]} -gt 0 ] || continue
        write_control "$SIGNOFF_DIR/${name}_$part.ctl" "${points[@]}"
        spice "${name}_$part" bench/decks/osc.sp ".include $ROOT/$BIAS" ".include $ROOT/$DIV2" \
            ".include $SIGNOFF_DIR/${name}_$part.ctl" &
        pids+=($!)
    done
    local pid
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    return $status
}

# measure BAND:VCTRL ...: adds each run's frequency and amplitude to the rows
measure() {
    local point band vctrl wave frequency amplitude
    for point in "$@"; do
        band=${point%:*}
        vctrl=${point#*:}
        wave=$(wave_file "$band" "$vctrl")
        "$HMEAS" osc_wave "$wave" "$VDD" "$T_FROM" "$MIN_CYCLES" > "${wave%.txt}.meas"
        frequency=$(value freq_hz "${wave%.txt}.meas")
        amplitude=$(value amplitude_v "${wave%.txt}.meas")
        echo "$band $vctrl $frequency $amplitude" >> "$SIGNOFF_DIR/osc_rows.txt"
    done
}

write_table() {
    { echo "band vctrl freq_hz amplitude_v"; sort -k1,1n -k2,2g "$SIGNOFF_DIR/osc_rows.txt"; } > "$TABLE"
}
