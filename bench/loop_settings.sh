# ----------------------------------------------------------------------------
# loop_settings.sh : run lengths and start offsets of the loop bench
# ----------------------------------------------------------------------------

settle_periods=120         # settling run, reference periods
settle_offset=0.003        # settling run start above the flip frequency
transistor_periods=18      # transistor run, reference periods
transistor_skip=4          # periods left unjudged while the LC and ramps leave the operating point

# Transistor run start above the characterised flip, in decision steps. The
# first periods after the operating point move the LC by about +1 step at tt
# and -2.5 steps at ff_cold against that aim, so ff_cold starts further out
# to be judged about seven steps fast, as tt is (failure note 5.27).
case ${SIGNOFF_CORNER:-} in
    ff_cold) transistor_steps=10 ;;
    *)       transistor_steps=7 ;;
esac
