# ----------------------------------------------------------------------------
# loop_settings.sh : run lengths and start offsets of the loop bench
# ----------------------------------------------------------------------------

settle_periods=120         # settling run, reference periods
settle_offset=0.003        # settling run start above the flip frequency
transistor_periods=20      # transistor run, reference periods
transistor_skip=6          # periods left unjudged while the LC and ramps leave the operating point

# Transistor run start above the settling run's lock, in decision steps. The
# transistor loop settles short of that lock, by 7.5, 4.3 and 11.9 ps at tt,
# ss_hot and ff_cold in the third attempt's runs, and its first periods move
# the LC by a different amount at each corner, so each corner has its own
# offset. These put the first judged period about six steps slow of the
# transistor loop's own flip, so that four or more decisions come before the
# crossing (failure notes 5.27 and 5.29).
case ${SIGNOFF_CORNER:-} in
    ss_hot)  transistor_steps=2 ;;
    ff_cold) transistor_steps=9 ;;
    *)       transistor_steps=3 ;;
esac
