# ----------------------------------------------------------------------------
# characterise.sh : block figures for the loop model at this corner
# ----------------------------------------------------------------------------
# Sourced after bench/lib.sh and bench/osc_lib.sh. Each characterise_* call
# runs its decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and appends its
# records to $MODEL_PARAMS. The window needs the ramp's results, and the pump
# needs the window's, so those three run in that order.

MODEL_PARAMS=$SIGNOFF_DIR/model_params.txt
LOCK_PERIOD=10e-9
RAMP_TABLE=$SIGNOFF_DIR/model_ramp_table.txt
HALF_VDD=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# A bench that has run the loop may set RAMP_PRESET to a file of .ic lines
# that start the threshold divider against its own start-up excursion, as
# the loop bench's transistor run starts (failure note 8.12)
RAMP_PRESET=${RAMP_PRESET:-}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# record KEY VALUE...: one line of the parameter file
record() {
    local key=$1
    shift
    printf '%-11s %s\n' "$key" "$*" >> "$MODEL_PARAMS"
}

characterise_begin() {
    : > "$MODEL_PARAMS"
    record corner "$SIGNOFF_CORNER"
    record vdd_v "$SIGNOFF_VDD"
}

calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }

# ramp_crossings RUN CODE: crossing time of one trim code, as the ramp bench runs it
ramp_crossings() {
    spice "$1" bench/decks/ramp_trim.sp ".csparam code_first = $2" ".csparam code_last = $2" \
        ".csparam msb_pairs = 0" ".csparam vdd_value = $SIGNOFF_VDD"
}

# ramp_flip_search RUN CODE JUDGE LOW HIGH: flip period of the ramp judged at edge
# JUDGE to 1 ps, printed with the PH level seen at that edge
ramp_flip_search() {
    local run=$1 code=$2 judge=$3 low=$4 high=$5
    local -a bits
    mapfile -t bits < <(code_bits "$code")
    spice "$run" bench/decks/tempco_flip.sp ".param per = 10n high = 4.97n" "${bits[@]}" \
        ${RAMP_PRESET:+".include $RAMP_PRESET"} \
        ".csparam vdd_value = $SIGNOFF_VDD" ".csparam p_lo = $low" ".csparam p_hi = $high" \
        ".csparam p_tol = 1e-12" ".csparam judge = $judge" ".csparam freeze_on = 0" || return 1
    awk -v half="$HALF_VDD" '
        $1 == "trial" {
            up = $3 > half; dn = $4 > half
            if (up == dn) { print "undecided trial at " $2 > "/dev/stderr"; exit 1 }
            print $2, up
        }' "$SIGNOFF_DIR/$run.log" > "$SIGNOFF_DIR/$run.trials" || return 1
    local flip phase
    flip=$("$HMEAS" ramp-flip flip "$SIGNOFF_DIR/$run.trials" | awk '$1 == "flip" { print $3 }')
    phase=$(awk -v half="$HALF_VDD" '$1 == "trial" { ph = $5 > half } END { print ph + 0 }' "$SIGNOFF_DIR/$run.log")
    [ -n "$flip" ] || return 1
    echo "$flip $phase"
}

# ramp_flip_either RUN CODE JUDGE GUESS: a bracket of 2.5% about the guess,
# which holds the sampler's offset at every corner so far, then 8%
ramp_flip_either() {
    local run=$1 code=$2 judge=$3 guess=$4
    ramp_flip_search "$run" "$code" "$judge" "$(calc "$guess * 0.975")" "$(calc "$guess * 1.025")" 2> /dev/null ||
        ramp_flip_search "${run}_wide" "$code" "$judge" "$(calc "$guess * 0.92")" "$(calc "$guess * 1.08")"
}

# ramp_flip_pair RUN CODE GUESS SLOPE: flips of ramp A (edge 3) and ramp B
# (edge 4) to 1 ps from one set of trials, which starts at the guess and stays
# within 2.5% of it
ramp_flip_pair() {
    local run=$1 code=$2 guess=$3 slope=$4
    local -a bits
    mapfile -t bits < <(code_bits "$code")
    spice "$run" bench/decks/ramp_flip_pair.sp ".param per = 10n high = 4.97n" "${bits[@]}" \
        ${RAMP_PRESET:+".include $RAMP_PRESET"} \
        ".csparam vdd_value = $SIGNOFF_VDD" ".csparam p_guess = $guess" ".csparam p_tol = 1e-12" \
        ".csparam p_span = 0.025" ".csparam slope = $slope" || return 1
    awk -v half="$HALF_VDD" '
        $1 == "pair" {
            up_a = $4 > half; dn_a = $5 > half; up_b = $7 > half; dn_b = $8 > half
            if (up_a == dn_a || up_b == dn_b) { print "undecided trial at " $2 " ps" > "/dev/stderr"; exit 1 }
            if (($6 > half) == ($9 > half)) { print "edges 3 and 4 judged the same ramp at " $2 " ps" > "/dev/stderr"; exit 1 }
            printf "%.9e %d %d\n", ($2 + $3) * 1e-12, up_a, up_b
        }' "$SIGNOFF_DIR/$run.log" > "$SIGNOFF_DIR/$run.trials" || return 1
    local flips
    flips=$("$HMEAS" ramp-pair flip "$SIGNOFF_DIR/$run.trials") || return 1
    echo "$(value flip_first <(echo "$flips")) $(value flip_second <(echo "$flips"))"
}

# ----------------------------------------------------------------------------
# Ramp: trim law, sampler offset and A/B difference
# ----------------------------------------------------------------------------
# The crossing times of codes 0 and 127 give the law's shape. The flip of the
# code nearest lock, less its crossing, is the sampler's offset, which the law
# takes for every code. Ramp A is judged at edge 3 and ramp B at edge 4.
characterise_ramp() {
    local status=0 pids=() pid
    ramp_crossings model_ramp_0 0 &
    pids+=($!)
    ramp_crossings model_ramp_127 127 &
    pids+=($!)
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    [ $status -eq 0 ] || { echo "characterise: ramp crossings failed" >&2; return 1; }
    "$HMEAS" model-crossings "$HALF_VDD" "$RAMP_TABLE" "$SIGNOFF_DIR"/ramp_code_{0,127}.txt > /dev/null

    # Code nearest lock
    local code
    code=$(value code <("$HMEAS" ramp-pick "$RAMP_TABLE" "$LOCK_PERIOD" -0.8e-9)) || return 1
    if [ "$code" -ne 0 ] && [ "$code" -ne 127 ]; then
        ramp_crossings "model_ramp_$code" "$code" || return 1
        "$HMEAS" model-crossings "$HALF_VDD" "$RAMP_TABLE" \
            "$SIGNOFF_DIR"/ramp_code_{0,127}.txt "$SIGNOFF_DIR/ramp_code_$code.txt" > /dev/null
    fi
    local crossing slope
    crossing=$(awk -v c="$code" '$1 == c { print $2 }' "$RAMP_TABLE")
    slope=$(awk -v c="$code" '$1 == c { print $3 }' "$RAMP_TABLE")
    [ -n "$crossing" ] && [ -n "$slope" ] || { echo "characterise: code $code missing from $RAMP_TABLE" >&2; return 1; }

    # Flips of both ramps, each on its own when the pair search fails
    local guess flip_a flip_b pair_file=$SIGNOFF_DIR/model_flip.txt
    guess=$(calc "$crossing + 0.8e-9")
    if ramp_flip_pair model_flip "$code" "$guess" "$slope" > "$pair_file"; then
        read -r flip_a flip_b < "$pair_file"
    else
        echo "characterise: pair search failed, searching each ramp on its own" >&2
        local a_file=$SIGNOFF_DIR/model_flip_a.txt b_file=$SIGNOFF_DIR/model_flip_b.txt
        ramp_flip_either model_flip_a "$code" 3 "$guess" > "$a_file" &
        pids=($!)
        ramp_flip_either model_flip_b "$code" 4 "$guess" > "$b_file" &
        pids+=($!)
        status=0
        for pid in "${pids[@]}"; do wait "$pid" || status=1; done
        [ $status -eq 0 ] || { echo "characterise: flip search failed" >&2; return 1; }
        local phase_a phase_b
        read -r flip_a phase_a < "$a_file"
        read -r flip_b phase_b < "$b_file"
        [ "$phase_a" != "$phase_b" ] || { echo "characterise: edges 3 and 4 judged the same ramp" >&2; return 1; }
    fi
    [ -n "$flip_a" ] && [ -n "$flip_b" ] || { echo "characterise: no flip found" >&2; return 1; }

    local offset law
    offset=$(calc "($flip_a + $flip_b) / 2 - $crossing")
    law=$("$HMEAS" model-law "$RAMP_TABLE" "$offset")
    echo "$law" > "$SIGNOFF_DIR/model_ramp_law.txt"
    record ramp_law "$(value law_p0_ns <(echo "$law"))" "$(value law_ratio <(echo "$law"))"
    record ramp_code "$code" "$(calc "($flip_a + $flip_b) / 2 * 1e9")"
    record ab_ps "$(calc "($flip_a - $flip_b) * 1e12")"

    RAMP_CODE=$code
    RAMP_SLOPE=$slope
    RAMP_VTH=$(value mean <("$HMEAS" model-mean "$SIGNOFF_DIR/ramp_code_$code.txt" "v(vth)" 5e-9 19e-9)) || return 1
    echo "characterise: code $code, crossing $crossing s, flip A $flip_a s, B $flip_b s, offset $offset s" >&2
}

# ----------------------------------------------------------------------------
# Window: latch input noise over the ramp's slope
# ----------------------------------------------------------------------------
# The noise comes from .noise on the sampler alone, CKR held high, RACT equal
# to the ramp's VTH, the input pair's drains held at their mean level over the
# resolution time t_res of a 1 mV decision, from 1 MHz to 1/(2 t_res). Taking
# the whole resolution time as the integration time gives the narrowest noise
# band, so the window errs small and the loop gain high.
characterise_window() {
    : "${RAMP_SLOPE:?characterise_ramp must run first}"
    local vlo
    # VLO only feeds the ALIVE latches; it is set near its place on the divider
    vlo=$(calc "$RAMP_VTH * 0.75")
    spice model_latch bench/decks/latch_noise.sp ".param vth_level = $RAMP_VTH" \
        ".param vlo_level = $vlo" ".csparam vdd_value = $SIGNOFF_VDD" || return 1
    local log=$SIGNOFF_DIR/model_latch.log noise
    noise=$(value noise_rms_v "$log") || return 1
    record window_ps "$(value window_ps <("$HMEAS" model-window "$noise" "$RAMP_SLOPE"))"
    LATCH_WIDTH=$(calc "($(value up_width_s "$log") + $(value dn_width_s "$log")) / 2")
    echo "characterise: latch noise $noise V rms, t_res $(value resolve_s "$log") s, pulse $LATCH_WIDTH s" >&2
}

# ----------------------------------------------------------------------------
# Pump: charge per decision, capacitance, preset and rails
# ----------------------------------------------------------------------------
characterise_pump() {
    : "${LATCH_WIDTH:?characterise_window must run first}"
    local hi pids=() pid status=0
    for hi in 0 1; do
        spice "model_pump_hi$hi" bench/decks/pump_charge.sp ".param hion = $hi" \
            ".param width = $LATCH_WIDTH" ".csparam vdd_value = $SIGNOFF_VDD" \
            ".csparam statics = $((1 - hi))" ".csparam hi_tag = $hi" &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    [ $status -eq 0 ] || { echo "characterise: pump runs failed" >&2; return 1; }
    spice model_rails bench/decks/pump_rails.sp ".csparam vdd_value = $SIGNOFF_VDD" || return 1

    local tracking high
    tracking=$("$HMEAS" model-charge "$HALF_VDD" "$SIGNOFF_DIR/pump_charge_hi0.txt")
    high=$("$HMEAS" model-charge "$HALF_VDD" "$SIGNOFF_DIR/pump_charge_hi1.txt")
    echo "$tracking" > "$SIGNOFF_DIR/model_pump_hi0.meas"
    echo "$high" > "$SIGNOFF_DIR/model_pump_hi1.meas"
    record q_up_fc "$(value q_up_fc "$SIGNOFF_DIR/model_pump_hi0.meas")"
    record q_dn_fc "$(value q_dn_fc "$SIGNOFF_DIR/model_pump_hi0.meas")"
    record q_up_hi_fc "$(value q_up_fc "$SIGNOFF_DIR/model_pump_hi1.meas")"
    record q_dn_hi_fc "$(value q_dn_fc "$SIGNOFF_DIR/model_pump_hi1.meas")"
    record c_total_pf "$(calc "$(value cap_total_f "$SIGNOFF_DIR/model_pump_hi0.log") * 1e12")"
    record ripple_mv "$(value spike_mv "$SIGNOFF_DIR/model_pump_hi0.meas")"
    record pre_v "$(value pre_v "$SIGNOFF_DIR/model_pump_hi0.log")"
    record vctrl_min_v "$(value vctrl_min_v "$SIGNOFF_DIR/model_rails.log")"
    record vctrl_max_v "$(value vctrl_max_v "$SIGNOFF_DIR/model_rails.log")"
}

# ----------------------------------------------------------------------------
# Oscillator table
# ----------------------------------------------------------------------------
# The band search reads a band at the preset VCTRL alone, which the model holds
# flat, so a band gets its 0.9 V point only once the model reads it (model.sh
# calls characterise_band for each). The band nearest 3.2 GHz at 0.9 V is found
# by bisection, because the frequency falls as the band rises. It and its two
# neighbours, where the search ends, add 0.3 to 1.5 V in 0.2 V steps, so that
# the model finds the peak local gain near lock.

# Each point settles 6 ns and is measured over the next 8 ns, 21 cycles at the
# lowest band of any corner (2.73 GHz), where the osc bench takes 8 and 9 ns
# (failure note 8.9).
OSC_SETTLE=6n
OSC_STOP=14n
OSC_FROM=6e-9

# osc_row BAND VCTRL: the measured frequency of a point, empty when not run
osc_row() {
    awk -v b="$1" -v v="$2" '$1 == b && $2 == v { print $3 }' "$SIGNOFF_DIR/osc_rows.txt"
}

# osc_add NAME BAND:VCTRL ...: runs the points and records them
osc_add() {
    local name=$1 point
    shift
    SETTLE=$OSC_SETTLE STOP=$OSC_STOP simulate "$name" "$@" || return 1
    T_FROM=$OSC_FROM measure "$@"
    for point in "$@"; do record osc "${point%:*} ${point#*:} $(osc_row "${point%:*}" "${point#*:}")"; done
    write_table

    # the bisection holds only while the frequency falls with the band
    awk '$2 == 0.9 { if (seen && $3 >= last) bad = 1; last = $3; seen = 1 } END { exit bad }' \
        <(tail -n +2 "$TABLE") || { echo "characterise: 0.9 V frequency does not fall with the band" >&2; return 1; }
}

# characterise_band BAND: the 0.9 V point of a band the model reads
characterise_band() {
    [ -z "$(osc_row "$1" 0.9)" ] || { echo "characterise: band $1 is in the table already" >&2; return 1; }
    osc_add "model_osc_b$1" "$1:0.9"
}

characterise_osc() {
    : > "$SIGNOFF_DIR/osc_rows.txt"

    # First band below F0 at 0.9 V
    local low=0 high=$BANDS middle
    while ((low < high)); do
        middle=$(( (low + high) / 2 ))
        if [ -z "$(osc_row "$middle" 0.9)" ]; then characterise_band "$middle" || return 1; fi
        if awk -v f="$(osc_row "$middle" 0.9)" -v f0="$F0" 'BEGIN { exit !(f < f0) }'; then
            high=$middle
        else
            low=$((middle + 1))
        fi
    done
    local band
    for band in $((low - 1)) $low; do
        if ((band >= 0 && band < BANDS)) && [ -z "$(osc_row "$band" 0.9)" ]; then
            characterise_band "$band" || return 1
        fi
    done

    # Full VCTRL grid about the nearest band
    local nearest vctrl inner=()
    nearest=$("$HMEAS" osc_nearest "$TABLE" 0.9 "$F0")
    [ -n "$nearest" ] || { echo "characterise: no band nearest $F0 Hz" >&2; return 1; }
    for ((band = nearest - 1; band <= nearest + 1; band++)); do
        ((band >= 0 && band < BANDS)) || continue
        for vctrl in 0.3 0.5 0.7 0.9 1.1 1.3 1.5; do
            if [ -z "$(osc_row "$band" "$vctrl")" ]; then inner+=("$band:$vctrl"); fi
        done
    done
    osc_add model_osc_near "${inner[@]}" || return 1
    echo "characterise: full VCTRL grid in bands $((nearest - 1)) to $((nearest + 1))" >&2
}

# ----------------------------------------------------------------------------
# Start: enable to a steady CKR, from the cold-start deck
# ----------------------------------------------------------------------------
characterise_start() {
    local cells=$SIGNOFF_DIR/model_start_cells.spice
    cp "$SIGNOFF_NETLIST" "$cells"
    echo ".include $ROOT/analog/hammock.sp" >> "$cells"
    iverilog -g2012 -o "$SIGNOFF_DIR/hammock_cosim.vvp" bench/logic/cosim_top.sv rtl/hammock_ctrl.sv \
        > "$SIGNOFF_DIR/hammock_cosim.log" 2>&1 || { echo "characterise: iverilog failed" >&2; return 1; }
    SIGNOFF_NETLIST=$cells spice coldstart bench/decks/coldstart.sp ".csparam t_stop = 300n" || return 1

    # ngspice carries on when d_cosim finds no logic, with the pins left open
    if grep -q 'Unable to open\|mismatched XSPICE/co-simulator' "$SIGNOFF_DIR/coldstart.log"; then
        echo "characterise: the logic did not load in the cold-start run" >&2
        return 1
    fi
    "$HMEAS" start "$SIGNOFF_DIR/coldstart_wave.txt" "$SIGNOFF_VDD" 20e-9 "$LOCK_PERIOD" \
        > "$SIGNOFF_DIR/model_start.meas" || return 1
    [ "$(value started "$SIGNOFF_DIR/model_start.meas")" = 1 ] || { echo "characterise: CKR never started" >&2; return 1; }
    record start_us "$(value start_us "$SIGNOFF_DIR/model_start.meas")"
}
