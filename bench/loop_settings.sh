# ----------------------------------------------------------------------------
# loop_settings.sh : run lengths and start offsets of the loop bench
# ----------------------------------------------------------------------------

settle_periods=120         # settling run, reference periods
settle_offset=0.003        # settling run start above the flip frequency
transistor_periods=20      # transistor run, reference periods
transistor_skip=6          # periods left unjudged while the LC and ramps leave the operating point

# Transistor run start above the settling run's lock, in decision steps. The
# transistor loop settles short of that lock, by 5.1, 7.5 and 7.0 ps at tt,
# ss_hot and ff_cold, and its first periods move the LC by a different amount
# at each corner, so each corner has its own offset. These give four or more
# decisions before the first crossing (failure notes 5.27, 5.29 and 5.30).
case ${SIGNOFF_CORNER:-} in
    ss_hot)  transistor_steps=2 ;;
    ff_cold) transistor_steps=2 ;;
    *)       transistor_steps=1 ;;
esac
