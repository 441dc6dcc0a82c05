#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# outdiv.sh : output divider and buffer through ratio and gate changes
# ----------------------------------------------------------------------------

source bench/lib.sh

VDD=${SIGNOFF_VDD:?run this bench through signoff}
WAVE=$SIGNOFF_DIR/outdiv_wave.txt

# Settled and gated from 15 ns; steady /8 from 35 to 51 ns
FROM=15e-9
STOP=258e-9
STEADY_FROM=35e-9
STEADY_TO=51e-9

# The nominal run steps at up to 20 ps, which moved its high and low times by
# under 2 ps from 10 ps steps. The samples keep 10 ps, because their duty
# moved by up to 0.06% at 20 ps (failure note 4.11).
STEP=20p
SAMPLE_STEP=10p

# ----------------------------------------------------------------------------
# Mismatch sample: the duty alone
# ----------------------------------------------------------------------------
# A sample run stops after its steady /8 window, because the samples' row
# reads only the duty, and prints no other measured figure. Its stimulus is
# the nominal run's, moved 10 ns earlier, one /32 frame, so that every change
# keeps its phase. Its window is as long as the nominal run's but starts three
# /8 periods sooner after the gate opens, which gave every sample the same
# duty to the last digit at tt (failure note 4.13).
SAMPLE_SHIFT=10n
SAMPLE_STOP=34.5e-9
SAMPLE_FROM=17.5e-9
SAMPLE_TO=33.5e-9
if [ -n "${SIGNOFF_SEED:-}" ]; then
    echo "outdiv: mismatch sample $SIGNOFF_SEED, duty only, stimulus 10 ns earlier" >&2
    spice outdiv bench/decks/outdiv.sp ".csparam outdiv_step = $SAMPLE_STEP" ".csparam outdiv_stop = $SAMPLE_STOP" \
        ".param shift = $SAMPLE_SHIFT"
    "$HMEAS" clock_duty "$WAVE" "v(out)" "$VDD" "$SAMPLE_FROM" "$SAMPLE_TO"
    bench_time
    exit 0
fi

spice outdiv bench/decks/outdiv.sp ".csparam outdiv_step = $STEP" ".csparam outdiv_stop = $STOP" ".param shift = 0"

# ----------------------------------------------------------------------------
# High and low times, duty, gate, power
# ----------------------------------------------------------------------------
# The run must show every ratio's high time (1.25, 2.5 and 5 ns)
"$HMEAS" clock_widths "$WAVE" "v(out)" "$VDD" "$FROM" "$STOP" 1.25 2.5 5
"$HMEAS" clock_duty "$WAVE" "v(out)" "$VDD" "$STEADY_FROM" "$STEADY_TO"

# GATED may rise only after the output's last fall, and falls before it restarts
"$HMEAS" clock_gated "$WAVE" "v(out)" "v(gated)" "$VDD" "$FROM" "$STOP"

"$HMEAS" clock_power "$WAVE" "$VDD" "$STEADY_FROM" "$STEADY_TO" power_mw "i(vdiv)" "i(vbuf)"
"$HMEAS" clock_power "$WAVE" "$VDD" "$STEADY_FROM" "$STEADY_TO" div_mw "i(vdiv)"
"$HMEAS" clock_power "$WAVE" "$VDD" "$STEADY_FROM" "$STEADY_TO" buf_mw "i(vbuf)"

# ----------------------------------------------------------------------------
# Setup margin of every synchronous flop
# ----------------------------------------------------------------------------
# The master node of each flop (TSPC first stage, or the retime flop's master
# inverter) against the clock that captures it
FLOPS=()
for node in j0a j1a j2a j3a p2a p6a e8a e16a; do FLOPS+=("v(xdut.clk):v(xdut.$node)"); done
FLOPS+=("v(xdut.ck8):v(xdut.t16a)" "v(xdut.ck16):v(xdut.t32a)" "v(xdut.gclk):v(xdut.rtm2)")
for node in h8a h16a h32a; do FLOPS+=("v(xdut.ckh):v(xdut.$node)"); done
for node in g2a r02a r12a; do FLOPS+=("v(xdut.cks):v(xdut.$node)"); done
"$HMEAS" clock_setup "$WAVE" "$VDD" "$FROM" "$STOP" "${FLOPS[@]}"
bench_time
