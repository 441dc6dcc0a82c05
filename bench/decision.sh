#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# decision.sh : frozen-mux offset, A/B mismatch and latch speed
# ----------------------------------------------------------------------------
source bench/lib.sh
source bench/search.sh

vdd=$SIGNOFF_VDD

# Held difference at the running flip less the sampler's own offset at tt,
# from the nominal run of this bench (held_flip_mv -0.255 mV less
# latch_offset_mv -0.025 mV, schematic)
held_over_offset=-0.230e-3

# sampler_offset RUN: RACT - VTH at which the sampler alone flips
sampler_offset() {
    spice "$1" bench/decks/decision_offset.sp ".param per = 10n high = 4.97n" \
        ".csparam vdd_value = $vdd" ".csparam offset_span = 12.8e-3" ".csparam offset_tol = 60e-6" || return 1
    value offset "$SIGNOFF_DIR/$1.log"
}

# ----------------------------------------------------------------------------
# A and B under mismatch, one sample a run
# ----------------------------------------------------------------------------
# signoff runs the bench once for each sample of row decision_ab, with the
# kit's mismatch switched on and the sample's seed in the header, so that
# `signoff sim --seed` draws other samples. Such a run measures its own sample
# and nothing else. Six crossing runs place a code near 10 ns, because the
# fourteen MSB transitions cost a minute a sample.
#
# The flip moves with the sampler's offset and with the ramp's own mismatch.
# The coarse walk at edge 3 is guided to the period where the held difference
# reaches the sample's offset plus held_over_offset, and the pair search starts
# on whole 0.98 ps steps from the code's predicted flip, so its brackets do
# not depend on where the coarse walk ended. Ramp A is judged at edge 5 and
# ramp B at edge 6 of the same trial, so one search finds both flips. A at
# edge 5 came 1.5 to 3.5 ps below the coarse flip, and B 0 to 8 ps below A, so
# A's walk starts about 1.96 ps lower and B's 4.9 ps below A's bracket.
if [ -n "${SIGNOFF_SEED:-}" ]; then
    grep -q '^\.param MC_MM_SWITCH=1' "$SIGNOFF_HEADER" ||
        { echo "decision: sample $SIGNOFF_SEED has no mismatch in its header" >&2; exit 1; }
    run_codes decision_codes 0:19.5n 32:19.5n 63:19.5n 64:19.5n 96:19.5n 127:19.5n
    "$HMEAS" ramp-steps pick "$(scale "$vdd" 0.5)" "$SIGNOFF_DIR/decision_code_table.txt" \
        "$SIGNOFF_DIR"/ramp_code_{0,32,63,64,96,127}.txt > /dev/null
    pick=$("$HMEAS" ramp-pick "$SIGNOFF_DIR/decision_code_table.txt" 10e-9 -0.8e-9)
    code=$(figure code "$pick")
    start=$(awk -v c="$(figure crossing "$pick")" 'BEGIN { printf "%.10g", c + 0.8e-9 }')
    echo "code = $code"

    offset=$(sampler_offset decision_offset)
    echo "latch_offset_mv = $(scale "$offset" 1e3)"
    expected=$(awk -v o="$offset" -v c="$held_over_offset" 'BEGIN { printf "%.6g", o + c }')
    coarse=$(flip decision_coarse "$code" "$vdd" "$start" 3.92e-12 4e-12 3 \
        ".control" "set flip_offset = $expected" ".endc")
    guess=$(awk -v c="$coarse" -v s="$start" 'BEGIN {
        k = (c - 1.96e-12 - s) / 0.98e-12
        k = k < 0 ? -int(-k + 0.5) : int(k + 0.5)
        printf "%.10g", s + k * 0.98e-12 }')
    pair decision_ab "$code" "$vdd" "$guess" 0.98e-12 4.9e-12 1e-12 5 0
    ab=$("$HMEAS" ramp-pair ab "$SIGNOFF_DIR/decision_ab.trials")
    awk -v w="$(figure ab_width_ps "$ab")" 'BEGIN { exit !(w <= 1) }' ||
        { echo "decision: the mismatch search ended wider than 1 ps" >&2; exit 1; }
    first=$(figure ab_first "$ab")
    second=$(figure ab_second "$ab")
    echo "flip_a_ns = $(scale "$first" 1e9)"
    echo "flip_b_ns = $(scale "$second" 1e9)"
    echo "ab_diff_ps = $(awk -v a="$first" -v b="$second" 'BEGIN { printf "%.4g", (a - b) * 1e12 }')"
    echo "ab_ps = $(figure ab_ps "$ab")"
    bench_time
    exit 0
fi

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
        "+ v(xrf.pfa)={vdd} v(xrf.pfb)=0 v(xrf.xf.m)={vdd} v(xrf.xg.m)=0" \
        "+$(bank_ic xrf "$code" "$(scale "$vdd" 0.317)")"
}

# A trial of the two copies costs about three times one of the single deck, so
# the single deck finds the running flip to 1 ps first. Its walk starts a whole
# number of its 0.98 ps steps after the 0.8 ns guess, so its brackets stay
# where they were: the flip lay 28 ps after the guess at tt and 12 ps at ss_hot
# (schematic, with ckc's own stage). The frozen copy also loads CKR, which
# delayed the running flip by 5.4 ps at tt and 8.7 ps at ss_hot. The pair
# search starts that much later, with a step just under its tolerance, because
# both of its flips usually lie within one step of the start.
start_shift=27.44e-12
clock_load=5.4e-12
if [ "$SIGNOFF_CORNER" = ss_hot ]; then
    start_shift=12.74e-12
    clock_load=8.7e-12
fi

single=$(flip decision_running "$code" "$vdd" "$(awk -v g="$guess" -v l="$start_shift" 'BEGIN { printf "%.10g", g + l }')" \
    0.98e-12 1e-12 5)
frozen_pair decision_frozen "$(awk -v s="$single" -v d="$clock_load" 'BEGIN { print s + d }')" 0.245e-12
frozen=$("$HMEAS" ramp-pair frozen "$SIGNOFF_DIR/decision_frozen.trials")
awk -v w="$(figure frozen_width_ps "$frozen")" 'BEGIN { exit !(w <= 0.25) }' ||
    { echo "decision: frozen search ended wider than 0.25 ps" >&2; exit 1; }
running=$(figure frozen_first "$frozen")
echo "flip_running_ns = $(scale "$running" 1e9)"
echo "flip_frozen_ns = $(scale "$(figure frozen_second "$frozen")" 1e9)"
echo "frozen_ps = $(figure frozen_ps "$frozen")"

# Held difference at the running flip and the sampler's own offset, which
# give held_over_offset above. The mismatch samples run at tt alone, and the
# offset deck reads its decision 2.3 ns into its run, too early at ss_hot.
if [ "$SIGNOFF_CORNER" = tt ]; then
    offset=$(sampler_offset decision_offset)
    mapfile -t bits < <(code_bits "$code")
    spice decision_held bench/decks/tempco_flip.sp ".param per = 10n high = 4.97n" "${bits[@]}" \
        ".csparam vdd_value = $vdd" ".csparam p_lo = $running" ".csparam p_hi = $running" \
        ".csparam p_step = 0.98e-12" ".csparam p_tol = 1e-12" ".csparam judge = 3" \
        ".csparam freeze_on = 0" ".control" "set flip_once" ".endc"
    held=$(awk '$1 == "held" { held = $4 } END { if (held == "") exit 1; print held }' \
        "$SIGNOFF_DIR/decision_held.log") ||
        { echo "decision: no held difference in decision_held.log" >&2; exit 1; }
    echo "latch_offset_mv = $(scale "$offset" 1e3)"
    echo "held_flip_mv = $(scale "$held" 1e3)"
fi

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

bench_time
