#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# tempco.sh : trim at 27 C, then flip period over temperature and supply
# ----------------------------------------------------------------------------
source bench/lib.sh
source bench/search.sh

target=10e-9
tolerance=0.5e-12

# Flip searches walk out from a guess and then halve; a step just under 2^n
# tolerances ends after n halvings.
step_fine=1.96e-12
step_mid=3.92e-12
step_wide=7.84e-12

# Expected flip ratios, used only for guesses: -40 and 125 C against 27 C, and
# 1.71 and 1.89 V against 1.8 V, means of the three corners' runs.
expected_cold=1.0044
expected_hot=0.9970
expected_low=1.0007
expected_high=0.9996

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# crossings RUN FIRST LAST MSB_PAIRS: crossing runs at 27 C and 1.8 V
crossings() {
    spice "$1" bench/decks/ramp_trim.sp ".temp 27" ".param vdd = 1.8" \
        ".csparam code_first = $2" ".csparam code_last = $3" ".csparam msb_pairs = $4" \
        ".csparam vdd_value = 1.8"
}

# flip_at RUN CODE TEMP VDD GUESS STEP: flip period of the ramp judged at edge 3
flip_at() {
    flip "$1" "$2" "$4" "$5" "$6" "$tolerance" 3 ".temp $3" ".param vdd = $4"
}

# ----------------------------------------------------------------------------
# Trim at 27 C and 1.8 V
# ----------------------------------------------------------------------------
# The seven MSB transitions locate the code; the flip search then fixes the
# offset between crossing and flip, and the nearest of two codes is kept. The
# flip runs 0.79 to 0.96 ns longer than the crossing (tt, ss_hot, ff_cold): the
# steering switch hands its channel charge back to the held ramp when it opens.
# The offset holds within a picosecond between codes of one MSB segment but
# moves by up to 60 ps across a segment wrap (ff_cold, codes 108 and 112), so
# a second code in another segment gets a wider first step.
lag=0.8e-9
crossings tempco_msb 0 -1 1
table=$SIGNOFF_DIR/tempco_msb_table.txt
msb_files=("$SIGNOFF_DIR"/ramp_code_*.txt)
"$HMEAS" ramp-steps msb 0.9 "$table" "${msb_files[@]}" > /dev/null

pick=$("$HMEAS" ramp-pick "$table" "$target" "-$lag")
code=$(figure code "$pick")
predicted=$(figure crossing "$pick")
first=$(flip_at tempco_trim_a "$code" 27 1.8 "$(awk -v c="$predicted" -v l="$lag" 'BEGIN { print c + l }')" 62.72e-12)
offset=$(awk -v c="$predicted" -v f="$first" 'BEGIN { print c - f }')
declare -A found=([$code]=$first)

pick=$("$HMEAS" ramp-pick "$table" "$target" "$offset")
better=$(figure code "$pick")
if [ "$better" != "$code" ]; then
    first_step=$step_fine
    (( better / 16 == code / 16 )) || first_step=31.36e-12
    code=$better
    first=$(flip_at tempco_trim_b "$code" 27 1.8 \
        "$(awk -v c="$(figure crossing "$pick")" -v o="$offset" 'BEGIN { print c - o }')" "$first_step")
    found[$code]=$first
fi

# Crossings of the code +-5, for the neighbour's guess and the trim step
low=$(( code > 5 ? code - 5 : 0 ))
high=$(( code < 122 ? code + 5 : 127 ))
crossings tempco_near "$low" "$high" 0
near_files=()
for ((c = low; c <= high; c++)); do near_files+=("$SIGNOFF_DIR/ramp_code_$c.txt"); done

# the neighbour on the far side of 10 ns
neighbour=$(awk -v f="$first" -v c="$code" -v t="$target" 'BEGIN { print (f > t) ? c - 1 : c + 1 }')
near_table=$SIGNOFF_DIR/tempco_near_table.txt
"$HMEAS" ramp-steps near 0.9 "$near_table" "${near_files[@]}" > /dev/null
guess=$(awk -v f="$first" -v a="$code" -v b="$neighbour" '
    $1 == a { from = $2 } $1 == b { to = $2 }
    END { if (from == "" || to == "") exit 1; print f + to - from }' "$near_table")
if [ -n "${found[$neighbour]:-}" ]; then
    second=${found[$neighbour]}
else
    second=$(flip_at tempco_trim_c "$neighbour" 27 1.8 "$guess" "$step_fine")
fi
read -r code period <<< "$(awk -v c1="$code" -v f1="$first" -v c2="$neighbour" -v f2="$second" -v t="$target" '
    function abs(x) { return x < 0 ? -x : x }
    BEGIN { if (abs(f2 - t) < abs(f1 - t)) print c2, f2; else print c1, f1 }')"
echo "code = $code"
echo "period_ns_27c = $(awk -v p="$period" 'BEGIN { printf "%.6f", p * 1e9 }')"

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
# guesses come from the points already found.
rounds=(
    "27 1.71;27 1.89"
    "-40 1.71;125 1.89"
    "125 1.71;125 1.8"
    "70 1.89"
)
points=$SIGNOFF_DIR/tempco_points.txt
echo "27 1.8 $period" > "$points"

# predict TEMP VDD: a guess and a first step from the points in $points
predict() {
    awk -v temp="$1" -v vdd="$2" -v ref="$period" -v cold="$expected_cold" -v hot="$expected_hot" \
        -v low="$expected_low" -v high="$expected_high" -v fine="$step_fine" -v mid="$step_mid" \
        -v wide="$step_wide" '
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
            if (found) { print base * best, mid; exit }

            # else three or more temperatures at this supply: the curve through them
            n = 0
            for (t in temps) if ((t " " vdd) in period) { tk[n] = t + 0; pk[n] = period[t " " vdd]; n++ }
            if (n >= 3) { print quadratic(temp, n), fine; exit }

            # else the curve of another supply with three temperatures, scaled at 27 C
            if (("27 " vdd) in period)
                for (other in period) {
                    split(other, key, " ")
                    if (key[2] == vdd || !(("27 " key[2]) in period)) continue
                    n = 0
                    for (t in temps) if ((t " " key[2]) in period) { tk[n] = t + 0; pk[n] = period[t " " key[2]]; n++ }
                    if (n >= 3) { print quadratic(temp, n) * period["27 " vdd] / period["27 " key[2]], mid; exit }
                }

            # the expected curve through 27 C at this supply
            if (("27 " vdd) in period) base = period["27 " vdd]
            else base = ref * (vdd < 1.8 ? low : vdd > 1.8 ? high : 1)
            tk[0] = -40; pk[0] = base * cold; tk[1] = 27; pk[1] = base; tk[2] = 125; pk[2] = base * hot
            print quadratic(temp, 3), (temp == 27 ? mid : wide)
        }' "$points"
}

run_point() {
    local temp=$1 vdd=$2 run guess step result
    run=tempco_t${temp}_v${vdd}
    run=${run//-/m}
    run=${run//./p}
    read -r guess step <<< "$(predict "$temp" "$vdd")"
    result=$(flip_at "$run" "$code" "$temp" "$vdd" "$guess" "$step") || return 1
    echo "$temp $vdd $result"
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
    for ((i = 0; i < ${#round_points[@]}; i++)); do cat "$SIGNOFF_DIR/tempco_point_$i.txt" >> "$points"; done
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
extra=()
hot=$(turn 27 70 125 1.89 1) || { echo "tempco: a point of the hot turn is missing" >&2; exit 1; }
[ -z "$hot" ] || extra+=("$hot 1.89")
cold=$(turn -40 27 125 1.71 -1) || { echo "tempco: a point of the cold turn is missing" >&2; exit 1; }
[ -z "$cold" ] || extra+=("$cold 1.71")
if (( ${#extra[@]} > 0 )); then
    run_round "$(IFS=';'; echo "${extra[*]}")" || exit 1
fi

half=$(awk -v s="$step" 'BEGIN { print s / 2 }')
"$HMEAS" ramp-tempco "$points" 27 1.8 "$half"
bench_time
