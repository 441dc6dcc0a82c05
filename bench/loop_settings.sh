# ----------------------------------------------------------------------------
# loop_settings.sh : run lengths and start offsets of the loop bench
# ----------------------------------------------------------------------------

settle_periods=120         # settling run, reference periods
settle_offset=0.003        # settling run start above the flip frequency
transistor_periods=18      # transistor run, reference periods
transistor_skip=4          # periods left unjudged while the LC and ramps leave the operating point

# Transistor run start above the settling run's lock, in decision steps. The
# transistor loop turns a different number of steps from that lock at each
# corner, and its first periods move the LC by a different amount, so each
# corner has its own offset, aimed to be judged about seven steps fast of the
# loop's own turn (failure note 5.27). On the revised ramp the offsets of 7, 8
# and 12 steps put the first judged period 11.7, 12.7 and 14.1 steps from the
# settling run's lock, and no corner turned within the run (failure note 5.29).
case ${SIGNOFF_CORNER:-} in
    ss_hot)  transistor_steps=3 ;;
    ff_cold) transistor_steps=6 ;;
    *)       transistor_steps=2 ;;
esac
