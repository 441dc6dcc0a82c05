# ----------------------------------------------------------------------------
# loop_settings.sh : run lengths and start offsets of the loop bench
# ----------------------------------------------------------------------------

settle_periods=120         # settling run, reference periods
settle_offset=0.003        # settling run start above the flip frequency
transistor_periods=18      # transistor run, reference periods
transistor_skip=4          # periods left unjudged while the LC and ramps leave the operating point
transistor_steps=5         # transistor run start above the settling run's lock, in decision steps
