.. ----------------------------------------------------------------------------
.. crossings.rst : block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

=============================================
hammock-clock: block benches at the crossings
=============================================

1. Crossings
============

CI runs every bench at three corners. ss_hot pairs slow transistors with 1.71 V, 125 C and high passives,
and ff_cold pairs fast transistors with 1.89 V, -40 C and low passives. The specification's ranges also
allow the four crossings in the following table. The shortest bench of each block outside the ramp and
sampler, and the model bench, were run once at each of them, outside CI, on the schematic. The coil's spread (coil_scale) follows the transistors, 1.03 with ss and 0.97
with ff.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 8 10 48

   * - Crossing
     - Transistors
     - VDD
     - Temp
     - Res, cap
     - Run
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - ``signoff sim signoff/hammock.toml BENCH --corner ss_hot --at temp=-40``
   * - ff_hot_low
     - ff
     - 1.71 V
     - 125 C
     - low
     - ``signoff sim signoff/hammock.toml BENCH --corner ff_cold --at temp=125 --at vdd=1.71``
   * - ss_hot_rc_low
     - ss
     - 1.71 V
     - 125 C
     - low
     - ``signoff sim bench/crossings.toml BENCH --corner ss_hot_rc_low --at temp=125``
   * - ff_cold_rc_high
     - ff
     - 1.89 V
     - -40 C
     - high
     - ``signoff sim bench/crossings.toml BENCH --corner ff_cold_rc_high --at temp=-40``

Every run also takes ``--samples 0 -j 1``, which leaves out the mismatch rows and keeps a run to two
ngspice processes. ``--at`` moves only the supply, the temperature and the corner's parameters, so
bench/crossings.toml adds the two crossings of passives against transistors as corners of the sign-off
configuration, and signoff writes their headers with the other rescap pair. It lies outside signoff/ so
that CI does not run it. ``make -k crossings`` reruns the whole table, one crossing at a time, into
build/crossings.

2. Results
==========

The figures in the following table come from one run of each bench at each crossing, on commit 1b3a8ec
with the oscillator, osc deck and cold-start bench of failure notes 1.14, 1.15 and 2.14. The view is the
schematic, and the model bench's figures come from the loop model with parameters from the same run. A
figure that holds its row at every crossing is given in the order of table 1.

.. list-table::
   :header-rows: 1
   :widths: 10 10 30 32 10 8

   * - Block
     - Bench
     - Figure
     - Value at ss_cold, ff_hot_low, ss_hot_rc_low, ff_cold_rc_high
     - Limit
     - Result
   * - osc, coil, lcbuf
     - osc
     - band_margin (osc.band_margin_pct)
     - 1.3247, 1.3431, 1.1922, 0.96844%
     - 0.5% min
     - pass
   * -
     - osc
     - band_overlap (osc.band_overlap_pct)
     - 3.5222, 3.8894, 3.8031, 2.6934%
     - 0.1% min
     - pass
   * -
     - osc
     - bank_switch_stress (osc.switch_stress_v)
     - 1.7278, 1.736, 1.7335, 1.9127 V
     - 1.95 V max
     - pass
   * -
     - osc
     - tank_stress (osc.tank_stress_v)
     - 1.71, 1.71, 1.71, 1.89 V (VDD, no tank voltage above it)
     - 1.95 V max
     - pass
   * - div2, div16
     - div
     - div_count (div.miscount), 2.9 to 3.8 GHz
     - 0, 0, 0, 0 (every run also divides from 2.9 to 4.6 GHz)
     - 0
     - pass
   * - outdiv, outbuf
     - outdiv
     - high_time (outdiv.high_min_ns)
     - 1.2514, 1.2587, 1.2445, 1.2556 ns
     - 1.19 ns min
     - pass
   * -
     - outdiv
     - low_time (outdiv.low_min_ns)
     - 1.2391, 1.2404, 1.2505, 1.2431 ns
     - 1.19 ns min
     - pass
   * - bias, cp, lpf
     - ripple
     - decision_ripple (ripple.swing_mv)
     - 1.737, **4.7574**, **4.7424**, 1.8081 mV
     - 3 mV max
     - miss at ff_hot_low and ss_hot_rc_low
   * -
     - ripple
     - Pump tracking current (ripple.icp_up_ua, no row)
     - 12.801, 30.386, 30.95, 12.956 uA
     -
     -
   * -
     - ripple
     - gain_step_up (ripple.icp_hi_up_ratio)
     - 1.9949, 1.9813, 1.9922, 1.9957
     - 1.8 to 2.2
     - pass
   * -
     - ripple
     - gain_step_dn (ripple.icp_hi_dn_ratio)
     - 1.9973, 2.0065, 2.0000, 1.9988
     - 1.8 to 2.2
     - pass
   * -
     - ripple
     - bias_start (ripple.bias_start_us)
     - 0.24003, 0.11771, 0.13763, 0.18244 us
     - 1 us max
     - pass
   * - bias to div16, logic
     - coldstart
     - cold_start (coldstart.started)
     - 1, 1, 1, 1
     - 1
     - pass
   * -
     - coldstart
     - cold_start_time (coldstart.start_us)
     - 0.2502, 0.12099, 0.13813, 0.18186 us
     - 2 us max
     - pass
   * -
     - coldstart
     - cold_start_logic (coldstart.logic_settle)
     - 1, 1, 1, 1
     - 1
     - pass
   * - loop
     - model
     - loop_bandwidth (model.bandwidth_mhz)
     - 3.923 (by hand), 4.0969, 6.5017, 3.2011 MHz
     - 10 MHz max
     - pass
   * -
     - model
     - lock_time (model.lock_time_us)
     - 5.2192 (by hand), 4.4191, 4.4552, 5.1732 us
     - 20 us max
     - pass
   * -
     - model
     - stall_detect (model.stall_periods)
     - 7 (by hand), 7, 7, 7 periods
     - 16 max
     - pass
   * - ramp, sampler
     - ramp
     - trim_step (ramp.trim_step_pct)
     - 0.496 (run f-ramp-ss_cold), 0.479, stopped, 0.466%
     - 0.5% max
     - miss at ss_hot_rc_low
   * -
     - ramp
     - ckc_gating (ramp.ckc_margin_ps)
     - not read at ss_cold, 38.3, stopped, 40.0 ps
     - 25 ps min
     - miss at ss_hot_rc_low
   * -
     - tempco
     - trim reach at the passive crossings (tempco.cross_spare_codes)
     - in CI as row trim_reach_crossing
     - 2 codes min
     - see CI
   * -
     - tempco, decision
     - freq_error, decision_ab, decision_frozen
     - not run for this table
     -
     - not run

The model bench stops at ss_cold, because its cold start (characterise_start) still runs the cold-start
deck to a fixed 300 ns and CKR starts at 0.25 us there (failure note 2.16). Its figures at ss_cold come from
a copy of the project whose cold start takes the edge count and bound of the coldstart bench, run by hand
with the same command. Every model run also reports period_jitter as not measured, which signoff/pending
lists.

3. Misses
=========

The ramp rows come from the revised ramp (commit b8a76b7 and its merge). The ramp bench at ss_cold was run
with ``signoff sim signoff/hammock.toml ramp --corner ss_hot --at temp=-40``, and the other three with the
commands of table 1 on the merged tree, schematic. At ss_hot_rc_low the ramp bench stops with "RACT shows no
fresh ramp within 1 ns of the mux swap". The fastest codes there cross VTH before CKR falls, so the ramp
read through the mux is already above VTH when it appears on RACT. This is the measurement gap of failure
note 3.31, wider at this crossing, and it is listed in signoff/pending (review.ramp_swap_crossing) until the
crossing is read on the ramp itself. The tempco and decision benches were not run at the crossings.

Row decision_ripple misses at the two crossings of 125 C with low passives. The constant-gm bias gives
the pump 2.4 times more current there than at ss_cold, and one decision's staircase step on the low filter
capacitance is over the limit by itself (failure note 2.15). The miss is listed in signoff/pending, because
a fix changes the loop's gain at every corner. The loop model at the same crossings holds loop_bandwidth,
at most 6.5 MHz with the pump at 31 uA.

4. CPU time
===========

The following table gives the CPU seconds of each bench at each crossing, as the benches print them, with
three to six of the machine's eight cores busy.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - osc
     - 204.5
     - 197.0
     - 169.3
     - 198.8
   * - div
     - 42.6
     - 40.1
     - 32.6
     - 54.8
   * - outdiv
     - 119.3
     - 118.2
     - 121.6
     - 144.9
   * - ripple
     - 80.8
     - 78.2
     - 68.6
     - 87.1
   * - coldstart
     - 106.2
     - 55.9
     - 61.6
     - 76.4
   * - model
     - 315.3 (copy)
     - 220.1
     - 214.2
     - 284.2
