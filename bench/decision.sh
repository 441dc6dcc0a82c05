#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# decision.sh : frozen-mux offset, A/B mismatch and latch speed
# ----------------------------------------------------------------------------
source bench/lib.sh
source bench/search.sh

vdd=$SIGNOFF_VDD
samples=8

# ----------------------------------------------------------------------------
# Code nearest 10 ns at this corner
# ----------------------------------------------------------------------------
spice decision_msb bench/decks/ramp_trim.sp ".csparam code_first = 0" ".csparam code_last = -1" \
    ".csparam msb_pairs = 1" ".csparam vdd_value = $vdd"
"$HMEAS" ramp-steps msb "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" "$SIGNOFF_DIR/decision_msb_table.txt" \
    "$SIGNOFF_DIR"/ramp_code_*.txt > /dev/null
pick=$("$HMEAS" ramp-pick "$SIGNOFF_DIR/decision_msb_table.txt" 10e-9 -0.8e-9)
code=$(figure code "$pick")
guess=$(awk -v c="$(figure crossing "$pick")" 'BEGIN { print c + 0.8e-9 }')
echo "code = $code"

# ----------------------------------------------------------------------------
# Frozen against running, two copies in one deck
# ----------------------------------------------------------------------------
# In the frozen copy FRZ keeps ramp B's steering switch open at the judging
# edge, so ramp A is sampled and judged with nothing else switching: no B
# release, no mux swap and no discharge (those two wait for CKR falling in
# both copies). Every steering NAND of both copies gets a third input, tied
# high except B's in the frozen copy, so the copies differ only in FRZ.
frozen_cells=$SIGNOFF_DIR/decision_frozen_cells.spice
third_input() {
    awk -v copy="$1" -v frozen="$2" '
        tolower($1) == ".subckt" && tolower($2) == "ramp" { inside = 1; if (frozen) $2 = copy }
        !inside && frozen { next }
        inside && ($1 == "XMngapb" || $1 == "XMngbpb") {
            side = substr($1, 5, 1); third = (frozen && side == "b") ? "frzb" : "VDD"
            print; $1 = "XMng" side "pc"; $3 = third; print
            next
        }
        inside && ($1 == "XMnganb" || $1 == "XMngbnb") {
            side = substr($1, 5, 1); third = (frozen && side == "b") ? "frzb" : "VDD"
            $4 = "ng" side "y"; print
            $1 = "XMng" side "nc"; $2 = "ng" side "y"; $3 = third; $4 = "VSS"; print
            next
        }
        inside && tolower($1) == ".ends" {
            input = frozen ? "frz" : "VSS"
            print "XMfzip    frzb   " input "    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
            print "XMfzin    frzb   " input "    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
            inside = 0
            if (frozen) { print ".ends " copy; next }
        }
        { print }' "$SIGNOFF_NETLIST"
}
{
    echo ".global frz"
    third_input ramp 0
    third_input ramp_frozen 1
} > "$frozen_cells"
[ "$(grep -c '^XMng[ab][pn]c' "$frozen_cells")" -eq 8 ] && [ "$(grep -c ' frzb ' "$frozen_cells")" -ge 4 ] ||
    { echo "decision: frozen copy not built" >&2; exit 1; }

frozen_pair() {
    local run=$1 guess=$2 step=$3
    SIGNOFF_NETLIST=$frozen_cells pair "$run" "$code" "$vdd" "$guess" "$step" 0 0.25e-12 5 1 \
        "Xrf   vddr 0 ckr t0 t1 t2 t3 t4 t5 t6 ractf ridlf vthf vlof phf ramp_frozen" \
        "Xsf   vdds 0 ckr ractf vthf ridlf vlof upf dnf decf alivef sampler" \
        "XMlfu lfu upf vddx vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "XMlfd lfu upf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "XMlgu lfd dnf vddx vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "XMlgd lfd dnf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "Cwfu  upf 0 5f" "Cwfd  dnf 0 5f" "Cwfph phf 0 5f" \
        ".ic v(xrf.s)={0.317*vdd} v(xrf.qt)=0 v(xrf.qbt)={vdd} v(xrf.pha)={vdd} v(xrf.phb)=0" \
        "+ v(xrf.pfa)={vdd} v(xrf.pfb)=0 v(xrf.xf.m)={vdd} v(xrf.xg.m)=0"
}

# A trial of the two copies costs about three times one of the single deck, so
# the single deck finds the running flip to 1 ps first. The flip lies 0.82 ns
# after the predicted crossing at tt, so that walk starts 19.6 ps after the
# 0.8 ns guess, a whole number of its 0.98 ps steps to keep its brackets where
# they were. At ff_cold, where the flip lies 0.96 ns after the crossing, the
# walk would take about 15 trials instead of 2. The frozen copy also loads CKR,
# which delays the running flip by 4.6 ps at tt (10.0035 ns alone, 10.0081 ns
# with the copy). The pair search starts that much later, with a step just
# under its tolerance, because both of its flips usually lie within one step of
# the start.
clock_load=4.6e-12
single=$(flip decision_running "$code" "$vdd" "$(awk -v g="$guess" 'BEGIN { printf "%.10g", g + 19.6e-12 }')" \
    0.98e-12 1e-12 5)
frozen_pair decision_frozen "$(awk -v s="$single" -v d="$clock_load" 'BEGIN { print s + d }')" 0.245e-12
frozen=$("$HMEAS" ramp-pair frozen "$SIGNOFF_DIR/decision_frozen.trials")
awk -v w="$(figure frozen_width_ps "$frozen")" 'BEGIN { exit !(w <= 0.25) }' ||
    { echo "decision: frozen search ended wider than 0.25 ps" >&2; exit 1; }
running=$(figure frozen_first "$frozen")
echo "flip_running_ns = $(scale "$running" 1e9)"
echo "flip_frozen_ns = $(scale "$(figure frozen_second "$frozen")" 1e9)"
echo "frozen_ps = $(figure frozen_ps "$frozen")"

# ----------------------------------------------------------------------------
# Latch resolution time
# ----------------------------------------------------------------------------
spice decision_latch bench/decks/decision_latch.sp ".csparam vdd_value = $vdd"
awk '$1 == "resolve" {
        name = sprintf("%.0f", $2 * 1e6)
        print "resolve_ps_" name "uv = " $3
        print "resolve_out_ps_" name "uv = " $4
    }' "$SIGNOFF_DIR/decision_latch.log"
[ "$(grep -c '^resolve ' "$SIGNOFF_DIR/decision_latch.log")" -eq 5 ] || { echo "decision: latch runs missing" >&2; exit 1; }

# ----------------------------------------------------------------------------
# A and B under mismatch
# ----------------------------------------------------------------------------
# sampler_offset RUN HEADER: RACT - VTH at which the sampler alone flips
sampler_offset() {
    SIGNOFF_HEADER=$2 spice "$1" bench/decks/decision_offset.sp ".param per = 10n high = 4.97n" \
        ".csparam vdd_value = $vdd" ".csparam offset_span = 12.8e-3" ".csparam offset_tol = 60e-6" || return 1
    value offset "$SIGNOFF_DIR/$1.log"
}

# held_trial RUN HEADER OFFSET: one single-deck trial at the running flip,
# judged at edge 3, printed as its held RACT - VTH and the flip estimated
# from it for the held difference OFFSET
held_trial() {
    local -a bits
    mapfile -t bits < <(code_bits "$code")
    SIGNOFF_HEADER=$2 spice "$1" bench/decks/tempco_flip.sp ".param per = 10n high = 4.97n" "${bits[@]}" \
        ".csparam vdd_value = $vdd" ".csparam p_lo = $running" ".csparam p_hi = $running" \
        ".csparam p_step = 0.98e-12" ".csparam p_tol = 1e-12" ".csparam judge = 3" \
        ".csparam freeze_on = 0" ".control" "set flip_once" "set flip_offset = $3" ".endc" || return 1
    awk '$1 == "held" { held = $4 } $1 == "flip_estimate_ps" && $2 == "=" { estimate = $3 }
        END { if (held == "" || estimate == "") exit 1; print held, estimate }' "$SIGNOFF_DIR/$1.log" ||
        { echo "decision: no held difference in $1.log" >&2; return 1; }
}

# The flips of a sample move with the sampler's offset and with the ramp's own
# mismatch. The sampler alone gives the first, and one trial at the running
# flip gives the held difference, which grows about 0.048 mV a picosecond. The
# nominal header calibrates the held difference at which the sampler flips.
offset_nominal=$(sampler_offset decision_offset "$SIGNOFF_HEADER")
read -r held_nominal _ < <(held_trial decision_held "$SIGNOFF_HEADER" 0)
[ -n "$held_nominal" ] || { echo "decision: nominal held difference missing" >&2; exit 1; }

# Each sample is a header with the kit's mismatch switched on and its own seed.
# Ramp A is judged at edge 5 and ramp B at edge 6 of the same trial, so one
# search finds both flips. The first cycles after the initial state move a
# flip by a few picoseconds, which edges 5 and 6 leave below one.
sample() {
    local seed=$1 header=$SIGNOFF_DIR/decision_header_$1.spice offset estimate start coarse
    if [ -n "${SIGNOFF_SEED:-}" ]; then
        header=$SIGNOFF_HEADER
    else
        sed -e 's/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/' -e "s/^\.option seed=.*/.option seed=$seed/" \
            "$SIGNOFF_HEADER" > "$header"
        grep -q '^\.param MC_MM_SWITCH=1' "$header" || { echo "decision: no mismatch switch in the header" >&2; return 1; }
    fi

    # flip estimate
    offset=$(sampler_offset "decision_mc${seed}_offset" "$header") || return 1
    read -r _ estimate < <(held_trial "decision_mc${seed}_held" "$header" \
        "$(awk -v h="$held_nominal" -v o="$offset" -v n="$offset_nominal" 'BEGIN { printf "%.6g", h + o - n }')")
    [ -n "$estimate" ] || return 1

    # The coarse search keeps to 3.92 ps steps from the running flip and the
    # pair search to 0.98 ps steps from its rounded result, so where the coarse
    # walk starts does not move any bracket. The estimate came 0.6 to 5 ps
    # above the middle of the coarse bracket in trial runs, so the walk starts
    # at the step at or below the estimate less 0.98 ps, or at the running
    # flip when the estimate lies more than 400 ps away. A at edge 5 came 1.5
    # to 3.5 ps below the coarse flip, and B 0 to 8 ps below A, so A's walk
    # starts 1.96 ps lower and B's 4.9 ps below A's bracket.
    start=$(awk -v r="$running" -v e="$estimate" 'BEGIN {
        d = e * 1e-12 - r
        if (d > 400e-12 || d < -400e-12) d = 0.98e-12
        x = (d - 0.98e-12) / 3.92e-12
        m = int(x)
        if (m > x) m -= 1
        printf "%.10g", r + m * 3.92e-12 }')
    coarse=$(SIGNOFF_HEADER=$header flip "decision_mc${seed}_coarse" "$code" "$vdd" "$start" 3.92e-12 4e-12 3) ||
        return 1
    SIGNOFF_HEADER=$header pair "decision_mc$seed" "$code" "$vdd" \
        "$(awk -v c="$coarse" 'BEGIN { printf "%.10g", c - 1.96e-12 }')" 0.98e-12 4.9e-12 1e-12 5 0
}

if [ -n "${SIGNOFF_SEED:-}" ]; then
    seeds=("$SIGNOFF_SEED")
else
    mapfile -t seeds < <(seq 1 "$samples")
fi
# two samples at a time, the next as soon as either ends
declare -A active=()
finish_one() {
    local ended
    wait -n -p ended "${!active[@]}" || { echo "decision: mismatch sample ${active[$ended]} failed" >&2; exit 1; }
    unset "active[$ended]"
}
for seed in "${seeds[@]}"; do
    (( ${#active[@]} < 2 )) || finish_one
    sample "$seed" &
    active[$!]=$seed
done
while (( ${#active[@]} > 0 )); do finish_one; done
files=()
for seed in "${seeds[@]}"; do files+=("$SIGNOFF_DIR/decision_mc$seed.trials"); done
ab=$("$HMEAS" ramp-pair ab "${files[@]}")
awk -v w="$(figure ab_width_ps "$ab")" 'BEGIN { exit !(w <= 1) }' ||
    { echo "decision: a mismatch search ended wider than 1 ps" >&2; exit 1; }
awk '$1 ~ /^ab_diff_ps_/ { sub("ab_diff_ps_", "", $1); print "ab_ps_sample" $1 " = " $3 }' <<< "$ab"
echo "ab_ps = $(figure ab_ps "$ab")"
bench_time
