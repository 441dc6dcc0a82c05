#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# tempco.sh : trim at 27 C, then flip period over temperature and supply
# ----------------------------------------------------------------------------
source bench/lib.sh
source bench/search.sh

target=10e-9
tolerance=0.5e-12

# First walk steps just under 2^n tolerances, so a walk that brackets the
# flip at its first step ends after n halvings
walk_step=0.49e-12
walk_step_wide=0.98e-12

# Held difference at the flip (RACT - VTH at the latch's clock edge), used only
# to place trials: at 27 C and 1.8 V, its change per volt at 27 C, and its
# change per kelvin below and above 27 C at one supply. Means of the runs at
# tt, ss_hot and ff_cold (failure note 3.23).
offset_start=-0.16e-3
offset_per_volt=-0.3e-3
offset_per_kelvin_cold=-1.3e-6
offset_per_kelvin_hot=-1.55e-6

# Lag from the crossing to the flip, the middle of 0.79 to 0.96 ns (tt,
# ss_hot, ff_cold): the steering switch hands its channel charge back to the
# held ramp when it opens
lag=0.875e-9

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# crossings RUN FIRST LAST MSB_PAIRS: crossing runs at 27 C and 1.8 V
crossings() {
    spice "$1" bench/decks/ramp_trim.sp ".temp 27" ".param vdd = 1.8" \
        ".csparam code_first = $2" ".csparam code_last = $3" ".csparam msb_pairs = $4" \
        ".csparam vdd_value = 1.8"
}

# flip_at RUN CODE TEMP VDD GUESS STEP OFFSET: flip period of the ramp judged
# at edge 3, the walk guided by the expected held difference OFFSET; the held
# difference found at the flip goes to RUN.offset
flip_at() {
    local run=$1 result
    result=$(flip "$run" "$2" "$4" "$5" "$6" "$tolerance" 3 ".temp $3" ".param vdd = $4" \
        ".control" "set flip_offset = $7" ".endc") || return 1
    value held_offset "$SIGNOFF_DIR/$run.log" > "$SIGNOFF_DIR/$run.offset" || return 1
    echo "$result"
}

# probe RUN CODE PERIOD [OFFSET]: one trial of CODE at 27 C and 1.8 V, printed
# as its decision (1 for UP) and, given the held difference OFFSET expected at
# the flip, the flip estimated from the trial's held difference (0 without)
probe() {
    local run=$1 code=$2 period=$3 estimate=0
    local -a bits guide=()
    [ -z "${4:-}" ] || guide=("set flip_offset = $4")
    mapfile -t bits < <(code_bits "$code")
    spice "$run" bench/decks/tempco_flip.sp ".param per = 10n high = 4.97n" "${bits[@]}" \
        ".csparam vdd_value = 1.8" ".csparam p_lo = $period" ".csparam p_hi = $period" \
        ".csparam p_step = $walk_step" ".csparam p_tol = $tolerance" ".csparam judge = 3" \
        ".csparam freeze_on = 0" ".temp 27" ".param vdd = 1.8" \
        ".control" "set flip_once" "${guide[@]}" ".endc" || return 1
    decisions "$run" 1.8 1 7 || return 1
    if [ -n "${4:-}" ]; then
        estimate=$(value flip_estimate_ps "$SIGNOFF_DIR/$run.log") || return 1
    fi
    awk -v e="$estimate" 'NR == 1 { printf "%d %.12e\n", $2, e * 1e-12 } END { if (NR != 1) exit 1 }' \
        "$SIGNOFF_DIR/$run.trials"
}

# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------
# trim_search sets code, period and held (the held difference at its flip)
# from runs in $SIGNOFF_DIR on $SIGNOFF_HEADER. The seven MSB transitions and
# the lag locate a first code. One trial of it estimates its flip to about 2 ps
# from the held difference, and so the offset between crossing and flip. The
# offset holds within a picosecond between codes of one MSB segment (codes 16k
# to 16k + 15) but moves by up to 60 ps across a segment wrap (ff_cold, codes
# 108 and 112), so a code picked in a segment not yet tried gets a trial of its
# own. The code picked in a tried segment is then searched, and the neighbour
# on the far side of 10 ns is judged against it.
trim_search() {
    # Codes 0 and 127 close the table, so that a code beyond the outer wraps is
    # placed between measured codes and not from a wrap's step, which can be
    # less than half an LSB step
    crossings tempco_msb 0 0 1
    crossings tempco_top 127 127 0
    table=$SIGNOFF_DIR/tempco_msb_table.txt
    msb_files=("$SIGNOFF_DIR"/ramp_code_*.txt)
    "$HMEAS" ramp-steps msb 0.9 "$table" "${msb_files[@]}" > /dev/null

    declare -A estimates=() segment_offset=()
    pick=$("$HMEAS" ramp-pick "$table" "$target" "-$lag")
    code=$(figure code "$pick")
    crossing=$(figure crossing "$pick")
    guess=$(awk -v c="$crossing" -v l="$lag" 'BEGIN { print c + l }')
    settled=0
    for attempt in 1 2 3; do
        result=$(probe "tempco_probe_$code" "$code" "$guess" "$offset_start")
        estimates[$code]=${result#* }
        tried=$(( code / 16 ))
        segment_offset[$tried]=$(awk -v c="$crossing" -v f="${estimates[$code]}" 'BEGIN { print c - f }')
        pick=$("$HMEAS" ramp-pick "$table" "$target" "${segment_offset[$tried]}")
        code=$(figure code "$pick")
        if [ -n "${segment_offset[$(( code / 16 ))]:-}" ]; then
            # a code in a tried segment is picked again with that segment's offset
            pick=$("$HMEAS" ramp-pick "$table" "$target" "${segment_offset[$(( code / 16 ))]}")
            code=$(figure code "$pick")
            settled=1
        fi
        offset=${segment_offset[$(( code / 16 ))]:-${segment_offset[$tried]}}
        crossing=$(figure crossing "$pick")
        guess=$(awk -v c="$crossing" -v o="$offset" 'BEGIN { print c - o }')
        (( settled )) && break
    done
    (( settled )) || { echo "tempco: no trim code settled after three segments" >&2; return 1; }
    period=$(flip_at tempco_trim "$code" 27 1.8 "$guess" "$walk_step" "$offset_start")
    held=$(cat "$SIGNOFF_DIR/tempco_trim.offset")

    # Crossings of the code +-4, for the trim step and the neighbour's estimate
    low=$(( code > 4 ? code - 4 : 0 ))
    high=$(( code < 123 ? code + 4 : 127 ))
    crossings tempco_near "$low" "$high" 0
    near_table=$SIGNOFF_DIR/tempco_near_table.txt
    near_files=()
    for ((c = low; c <= high; c++)); do near_files+=("$SIGNOFF_DIR/ramp_code_$c.txt"); done
    "$HMEAS" ramp-steps near 0.9 "$near_table" "${near_files[@]}" > /dev/null

    # The neighbour is nearer when its flip lies between the code's flip and the
    # mirror period, as far beyond 10 ns as the code's flip is short of it. An
    # estimate more than 3 ps either way decides: the code's flip plus the
    # crossing step in one MSB segment, or the neighbour's own trial. Otherwise
    # one trial at the mirror period does: UP for code + 1, or DN for code - 1,
    # makes it nearer.
    neighbour=$(awk -v f="$period" -v c="$code" -v t="$target" 'BEGIN { print (f > t) ? c - 1 : c + 1 }')
    mirror=$(awk -v f="$period" -v t="$target" 'BEGIN { printf "%.12e", 2 * t - f }')
    nearer=""
    if (( neighbour < 0 || neighbour > 127 )); then
        nearer=0
    else
        estimate=${estimates[$neighbour]:-}
        if (( neighbour / 16 == code / 16 )); then
            estimate=$(awk -v f="$period" -v a="$code" -v b="$neighbour" '
                $1 == a { from = $2 } $1 == b { to = $2 }
                END { if (from == "" || to == "") exit 1; print f + to - from }' "$near_table")
        fi
        if [ -n "$estimate" ]; then
            nearer=$(awk -v f1="$period" -v f2="$estimate" -v t="$target" '
                function abs(x) { return x < 0 ? -x : x }
                BEGIN { gap = abs(f2 - t) - abs(f1 - t); if (gap > 3e-12) print 0; else if (gap < -3e-12) print 1 }')
        fi
    fi
    if [ -z "$nearer" ]; then
        result=$(probe tempco_mirror "$neighbour" "$mirror")
        up=${result%% *}
        nearer=$(( neighbour > code ? up : 1 - up ))
    fi
    if (( nearer )); then
        code=$neighbour
        period=$(flip_at tempco_trim_neighbour "$code" 27 1.8 "$mirror" "$walk_step" "$held")
        held=$(cat "$SIGNOFF_DIR/tempco_trim_neighbour.offset")

        # the code in use moved by one, so its +-4 needs one crossing run more
        if (( code < low + 4 && low > 0 )); then
            low=$(( low - 1 ))
            crossings tempco_near_extra "$low" "$low" 0
        elif (( code > high - 4 && high < 127 )); then
            high=$(( high + 1 ))
            crossings tempco_near_extra "$high" "$high" 0
        fi
    fi
}

# ----------------------------------------------------------------------------
# Second trims in folders of their own
# ----------------------------------------------------------------------------
# Each runs beside the corner's own trim, on a copy of the header in its own
# folder, and leaves "code period" in FOLDER.txt. At a corner with high or low
# passives, the crossing of passives against transistors takes the other pair.
# At tt, the head run takes the kit's per-device head model.
kit_head_model=$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po.model.spice

# second_trim NAME: trim_search in $SIGNOFF_DIR/NAME on NAME/header.spice
second_trim() {
    local folder=$SIGNOFF_DIR/$1
    SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice
    trim_search > /dev/null
    echo "$code $period" > "$folder.txt"
}

# cross_header FOLDER: the corner's header with the other pair of passives.
# The resistor and capacitor corners are set by the parameter files, so those
# are swapped with the rescap pair.
cross_header() {
    local from to
    case $SIGNOFF_RES in high) from=high to=low ;; low) from=low to=high ;; *) return 1 ;; esac
    [ "$SIGNOFF_CAP" = "$from" ] || { echo "tempco: res $SIGNOFF_RES with cap $SIGNOFF_CAP has no crossing" >&2; return 1; }
    mkdir -p "$1"
    sed -e "s#/continuous/parameters_res_$from\.spice#/continuous/parameters_res_$to.spice#" \
        -e "s#/continuous/parameters_cap_$from\.spice#/continuous/parameters_cap_$to.spice#" \
        -e "s#/rescap/res_${from}__cap_${from}\(__lin\)\{0,1\}\.spice#/rescap/res_${to}__cap_${to}\1.spice#" \
        "$SIGNOFF_HEADER" > "$1/header.spice"
    [ "$(grep -c -e "/parameters_res_$to\.spice" -e "/parameters_cap_$to\.spice" \
        -e "/rescap/res_${to}__cap_${to}\(__lin\)\{0,1\}\.spice" "$1/header.spice")" = 4 ] ||
        { echo "tempco: passive corner lines of $from not found in the header" >&2; return 1; }
}

# head_header FOLDER: the header with the combined models' res_high_po head
# given the temperature coefficients of the kit's per-device model
head_header() {
    local models tc
    [ -r "$kit_head_model" ] || { echo "tempco: missing $kit_head_model" >&2; return 1; }
    tc=$(awk '
        $1 == ".model" { inside = ($2 == "rhead_model"); next }
        inside && $1 == "+" && match($0, /tc1 *= *[^ ]+ +tc2 *= *[^ ]+ +tnom *= *[^ ]+/) {
            print substr($0, RSTART, RLENGTH); exit
        }' "$kit_head_model")
    [ -n "$tc" ] || { echo "tempco: no head tc in $kit_head_model" >&2; return 1; }
    models=$(awk '$1 == ".include" && $2 ~ /continuous\/models_resistors\.spice$/ { print $2 }' "$SIGNOFF_HEADER")
    [ -n "$models" ] || { echo "tempco: no models_resistors.spice in the header" >&2; return 1; }
    mkdir -p "$1"
    awk -v tc="$tc" '
        $1 == ".subckt" { inside = ($2 == "sky130_fd_pr__res_high_po") }
        { print }
        inside && $1 == ".model" && $2 == "rhead_model" { head = 1; next }
        head && $1 == "+" && $2 == "rsh" { print "+ " tc; added++; head = 0 }
        END { if (added != 1) exit 1 }' "$models" > "$1/models_resistors.spice" ||
        { echo "tempco: head model of res_high_po not found in $models" >&2; return 1; }
    awk -v models="$models" -v copy="$1/models_resistors.spice" '
        $1 == ".include" && $2 == models { $2 = copy }
        { print }' "$SIGNOFF_HEADER" > "$1/header.spice"
    echo "$tc" > "$1/head_tc.txt"
}

second=""
if [ "$SIGNOFF_CORNER" = tt ]; then
    second=head
    head_header "$SIGNOFF_DIR/head"
elif [ "${SIGNOFF_RES:-}" = high ] || [ "${SIGNOFF_RES:-}" = low ]; then
    second=cross
    cross_header "$SIGNOFF_DIR/cross"
fi
if [ -n "$second" ]; then
    second_trim "$second" &
    second_pid=$!
fi

# ----------------------------------------------------------------------------
# Trim at 27 C and 1.8 V
# ----------------------------------------------------------------------------
trim_search
echo "code = $code"
echo "period_ns_27c = $(awk -v p="$period" 'BEGIN { printf "%.6f", p * 1e9 }')"
"$HMEAS" ramp-spare trim_spare_codes "$code"
(( code > 0 && code < 127 )) || { echo "tempco: trim code $code at an end of the range" >&2; exit 1; }
awk -v f="$period" -v t="$target" 'BEGIN { exit !(f > 0.99 * t && f < 1.01 * t) }' ||
    { echo "tempco: code $code flips at $period s, over 1% from $target s" >&2; exit 1; }
if [ -n "$second" ]; then
    wait "$second_pid" || { echo "tempco: the $second trim failed" >&2; exit 1; }
fi

# ----------------------------------------------------------------------------
# Trim steps: the code in use +-4 and the seven MSB transitions
# ----------------------------------------------------------------------------
step_files=("${msb_files[@]}")
for ((c = (code > 4 ? code - 4 : 0); c <= (code < 123 ? code + 4 : 127); c++)); do
    step_files+=("$SIGNOFF_DIR/ramp_code_$c.txt")
done
steps=$("$HMEAS" ramp-steps trim 0.9 "$SIGNOFF_DIR/tempco_step_table.txt" "${step_files[@]}")
step=$(figure trim_step_pct "$steps")
echo "trim_step_pct = $step"
echo "trim_step_code = $(figure trim_step_code "$steps")"

# ----------------------------------------------------------------------------
# Flip period over temperature and supply, two runs at a time
# ----------------------------------------------------------------------------
# The grid is the earlier one (-40, 10, 27, 70 and 125 C at 1.71, 1.8 and
# 1.89 V) less points that never held an extreme in its runs at tt, ss_hot and
# ff_cold. The 10 C flips lay between those of -40 and 27 C on a monotonic curve
# at every corner and supply. At -40 C every flip was at least 0.37% longer than
# any at 70 or 125 C, and 1.71 V gave the longest, so 1.8 and 1.89 V go. At 70 C
# 1.71 V was 6 to 18 ps slower than 1.89 V and 1.8 V lay between them or equal
# to 1.89 V. 70 C is the grid point nearest the turn at tt, and at 125 C the
# three supplies lay within 0.5 ps at ff_cold, so all three stay. Each round's
# guesses come from the points already found, and 125 C at 1.8 V comes last so
# that its held difference lies between two known supplies.
rounds=(
    "27 1.71;27 1.89"
    "-40 1.71;125 1.89"
    "70 1.89;125 1.71"
)
points=$SIGNOFF_DIR/tempco_points.txt
offsets=$SIGNOFF_DIR/tempco_offsets.txt
echo "27 1.8 $period" > "$points"
echo "27 1.8 $held" > "$offsets"

# predict TEMP VDD: a guess of the flip from the points in $points
predict() {
    awk -v temp="$1" -v vdd="$2" -v ref="$period" '
        function abs(x) { return x < 0 ? -x : x }
        # quadratic through the three temperatures nearest t, from the arrays tk and pk
        function quadratic(t, n,    i, j, used, best, pick, sum, term, m) {
            for (m = 0; m < 3; m++) {
                best = -1
                for (i = 0; i < n; i++)
                    if (!(i in used) && (best < 0 || abs(tk[i] - t) < abs(tk[best] - t))) best = i
                used[best] = 1; pick[m] = best
            }
            sum = 0
            for (i = 0; i < 3; i++) {
                term = pk[pick[i]]
                for (j = 0; j < 3; j++) if (j != i) term *= (t - tk[pick[j]]) / (tk[pick[i]] - tk[pick[j]])
                sum += term
            }
            return sum
        }
        { period[$1 " " $2] = $3; temps[$1] = 1 }
        END {
            # another supply at this temperature: its ratio from the other temperatures
            for (t in temps) if ((t " " vdd) in period)
                for (other in period) {
                    split(other, key, " ")
                    if (key[1] == temp && key[2] != vdd && ((t " " key[2]) in period)) {
                        ratio = period[t " " vdd] / period[t " " key[2]]
                        if (!found || abs(t - temp) < abs(nearest - temp)) { found = 1; nearest = t; base = period[other]; best = ratio }
                    }
                }
            if (found) { print base * best; exit }

            # else three or more temperatures at this supply: the curve through them
            n = 0
            for (t in temps) if ((t " " vdd) in period) { tk[n] = t + 0; pk[n] = period[t " " vdd]; n++ }
            if (n >= 3) { print quadratic(temp, n); exit }

            # else the curve of another supply with three temperatures, scaled at 27 C
            if (("27 " vdd) in period)
                for (other in period) {
                    split(other, key, " ")
                    if (key[2] == vdd || !(("27 " key[2]) in period)) continue
                    n = 0
                    for (t in temps) if ((t " " key[2]) in period) { tk[n] = t + 0; pk[n] = period[t " " key[2]]; n++ }
                    if (n >= 3) { print quadratic(temp, n) * period["27 " vdd] / period["27 " key[2]]; exit }
                }

            # the expected curve through 27 C at this supply, +0.44% at -40 C
            # and -0.30% at 125 C, means of the three corners
            if (("27 " vdd) in period) base = period["27 " vdd]
            else base = ref * (vdd < 1.8 ? 1.0007 : vdd > 1.8 ? 0.9996 : 1)
            tk[0] = -40; pk[0] = base * 1.0044; tk[1] = 27; pk[1] = base; tk[2] = 125; pk[2] = base * 0.9970
            print quadratic(temp, 3)
        }' "$points"
}

# predict_offset TEMP VDD: the held difference expected at the flip, from the
# points in $offsets, and the walk's first step. The wider step goes with the
# two guesses that missed by up to 0.04 mV (0.8 ps) in the runs at the three
# corners: 125 C from 27 C at one supply, and a supply's change at 27 C taken
# over to 125 C.
predict_offset() {
    awk -v temp="$1" -v vdd="$2" -v per_volt="$offset_per_volt" -v cold="$offset_per_kelvin_cold" \
        -v hot="$offset_per_kelvin_hot" -v fine="$walk_step" -v wide="$walk_step_wide" '
        function abs(x) { return x < 0 ? -x : x }
        # the line through the two entries of x[] nearest u, with y[] its values
        function line(u, n,    i, a, b) {
            a = -1; b = -1
            for (i = 0; i < n; i++) if (a < 0 || abs(x[i] - u) < abs(x[a] - u)) a = i
            for (i = 0; i < n; i++) if (i != a && (b < 0 || abs(x[i] - u) < abs(x[b] - u))) b = i
            return y[a] + (u - x[a]) * (y[b] - y[a]) / (x[b] - x[a])
        }
        { held[$1 " " $2] = $3; temps[$1] = 1; supplies[$2] = 1 }
        END {
            # supplies found at this temperature
            n = 0
            for (v in supplies) if ((temp " " v) in held) { x[n] = v + 0; y[n] = held[temp " " v]; n++ }
            if (n >= 2) { print line(vdd, n), fine; exit }
            if (n == 1) {
                # the change per volt across the supplies of the nearest
                # temperature that has two
                slope = per_volt; nearest = ""
                for (t in temps) {
                    low = ""; high = ""
                    for (v in supplies) if ((t " " v) in held) {
                        if (low == "" || v + 0 < low) low = v + 0
                        if (high == "" || v + 0 > high) high = v + 0
                    }
                    if (high > low && (nearest == "" || abs(t - temp) < abs(nearest - temp))) {
                        nearest = t; slope = (held[t " " high] - held[t " " low]) / (high - low)
                    }
                }
                print y[0] + slope * (vdd - x[0]), nearest == "" ? fine : wide
                exit
            }

            # else temperatures found at this supply
            for (t in temps) if ((t " " vdd) in held) { x[n] = t + 0; y[n] = held[t " " vdd]; n++ }
            if (n >= 2) { print line(temp, n), fine; exit }
            if (n == 1 && temp < x[0]) { print y[0] + cold * (temp - x[0]), fine; exit }
            if (n == 1) { print y[0] + hot * (temp - x[0]), wide; exit }
            exit 1
        }' "$offsets"
}

run_point() {
    local temp=$1 vdd=$2 run guess expected result
    run=tempco_t${temp}_v${vdd}
    run=${run//-/m}
    run=${run//./p}
    guess=$(predict "$temp" "$vdd") || return 1
    expected=$(predict_offset "$temp" "$vdd") || return 1
    result=$(flip_at "$run" "$code" "$temp" "$vdd" "$guess" "${expected#* }" "${expected% *}") || return 1
    echo "$temp $vdd $result $(cat "$SIGNOFF_DIR/$run.offset")"
}

# run_round "TEMP VDD;TEMP VDD": the points of one round side by side
run_round() {
    local -a round_points pids=()
    local i
    IFS=';' read -r -a round_points <<< "$1"
    for ((i = 0; i < ${#round_points[@]}; i++)); do
        run_point ${round_points[i]} > "$SIGNOFF_DIR/tempco_point_$i.txt" &
        pids+=($!)
    done
    for ((i = 0; i < ${#round_points[@]}; i++)); do
        wait "${pids[i]}" || { echo "tempco: flip search failed at ${round_points[i]}" >&2; return 1; }
    done
    for ((i = 0; i < ${#round_points[@]}; i++)); do
        awk '{ print $1, $2, $3 }' "$SIGNOFF_DIR/tempco_point_$i.txt" >> "$points"
        awk '{ print $1, $2, $4 }' "$SIGNOFF_DIR/tempco_point_$i.txt" >> "$offsets"
    done
}

# turn T1 T2 T3 VDD KIND: the temperature where the parabola through the three
# points turns, a minimum (KIND 1) or maximum (KIND -1) of the period, when it
# lies inside their span and beyond every point by more than 1 ps
turn() {
    awk -v t1="$1" -v t2="$2" -v t3="$3" -v vdd="$4" -v kind="$5" '
        { period[$1 " " $2] = $3 }
        END {
            y1 = period[t1 " " vdd]; y2 = period[t2 " " vdd]; y3 = period[t3 " " vdd]
            if (y1 == "" || y2 == "" || y3 == "") exit 1
            d1 = (y2 - y1) / (t2 - t1); d2 = (y3 - y2) / (t3 - t2)
            a = (d2 - d1) / (t3 - t1); b = d1 - a * (t1 + t2)
            if (a * kind <= 0) exit
            vertex = int(-b / (2 * a) + 0.5)
            if (vertex <= t1 || vertex >= t3) exit
            y = y2 + (vertex - t2) * (d1 + a * (vertex - t1))
            for (t in period) if (kind * (period[t] - y) < 1e-12) exit
            print vertex
        }' "$points"
}

for round in "${rounds[@]}"; do run_round "$round" || exit 1; done

# The fast extreme was at 1.89 V and the slow one at 1.71 V at every corner
# except the flat 125 C end of ff_cold. At tt the curve turns near 96 C at 1.89
# V, about 2 ps below the 70 C point, so a turn that falls between the grid's
# temperatures gets its own point.
last=("125 1.8")
hot=$(turn 27 70 125 1.89 1) || { echo "tempco: a point of the hot turn is missing" >&2; exit 1; }
[ -z "$hot" ] || last+=("$hot 1.89")
cold=$(turn -40 27 125 1.71 -1) || { echo "tempco: a point of the cold turn is missing" >&2; exit 1; }
[ -z "$cold" ] || last+=("$cold 1.71")
run_round "$(IFS=';'; echo "${last[*]:0:2}")" || exit 1
if (( ${#last[@]} > 2 )); then run_round "${last[2]}" || exit 1; fi

half=$(awk -v s="$step" 'BEGIN { print s / 2 }')
"$HMEAS" ramp-tempco "$points" 27 1.8 "$half" "$target"

# ----------------------------------------------------------------------------
# Crossing of passives against transistors
# ----------------------------------------------------------------------------
if [ "$second" = cross ]; then
    read -r cross_code cross_period < "$SIGNOFF_DIR/cross.txt"
    echo "cross_code = $cross_code"
    echo "cross_period_ns_27c = $(awk -v p="$cross_period" 'BEGIN { printf "%.6f", p * 1e9 }')"
    "$HMEAS" ramp-spare cross_spare_codes "$cross_code"
fi

# ----------------------------------------------------------------------------
# Head model with its temperature coefficient, at tt
# ----------------------------------------------------------------------------
# Trimmed at 27 C like the corner, then -40 and 125 C at 1.8 V. About half of
# the string and of the divider's lower leg is head resistance, so a guess
# moves the corner's own curve by 0.9 of the head's change, which held within
# 0.89 to 0.94 when this was first run outside the bench.
if [ "$second" = head ]; then
    head_dir=$SIGNOFF_DIR/head
    read -r head_code head_period < "$head_dir.txt"
    read -r tc1 tc2 tnom < <(awk '{ print $3, $6, $9 }' "$head_dir/head_tc.txt")
    echo "head_tc1 = $tc1"
    echo "head_code = $head_code"

    head_point() {
        local temp=$1 guess expected
        guess=$(awk -v p="$head_period" -v main="$(predict "$temp" 1.8)" -v ref="$period" -v t="$temp" \
            -v a="$tc1" -v b="$tc2" -v n="$tnom" '
            function head(x) { return a * (x - n) + b * (x - n) ^ 2 }
            BEGIN { printf "%.12e", p * main / ref * (1 + 0.9 * head(t)) / (1 + 0.9 * head(27)) }')
        expected=$(predict_offset "$temp" 1.8)
        SIGNOFF_DIR=$head_dir SIGNOFF_HEADER=$head_dir/header.spice \
            flip_at "head_t${temp/-/m}" "$head_code" "$temp" 1.8 "$guess" "${expected#* }" "${expected% *}"
    }
    head_point -40 > "$head_dir/cold.txt" &
    cold_pid=$!
    head_point 125 > "$head_dir/hot.txt" &
    hot_pid=$!
    wait "$cold_pid" || { echo "tempco: head run at -40 C failed" >&2; exit 1; }
    wait "$hot_pid" || { echo "tempco: head run at 125 C failed" >&2; exit 1; }
    {
        echo "27 1.8 $head_period"
        echo "-40 1.8 $(cat "$head_dir/cold.txt")"
        echo "125 1.8 $(cat "$head_dir/hot.txt")"
    } > "$head_dir/points.txt"

    head_steps=("$head_dir"/ramp_code_{15,16,31,32,47,48,63,64,79,80,95,96,111,112}.txt)
    for ((c = (head_code > 4 ? head_code - 4 : 0); c <= (head_code < 123 ? head_code + 4 : 127); c++)); do
        head_steps+=("$head_dir/ramp_code_$c.txt")
    done
    head_step=$(figure head_step_pct "$("$HMEAS" ramp-steps head 0.9 "$head_dir/step_table.txt" "${head_steps[@]}")")
    echo "head_tc_step_pct = $head_step"
    "$HMEAS" ramp-tempco "$head_dir/points.txt" 27 1.8 "$(awk -v s="$head_step" 'BEGIN { print s / 2 }')" "$target" |
        awk '$1 ~ /^(err|centre)_/ && $2 == "=" { $1 = "head_tc_" $1 } { print }'
fi
bench_time
