.. ----------------------------------------------------------------------------
.. loop_model.rst : the C++ loop model and the logic bench
.. ----------------------------------------------------------------------------

==========================
hammock-clock: loop model
==========================

1. Design
=========

The loop model is an event-driven C++ simulation of the bang-bang loop. One event is one CKR rising edge,
at which the judged ramp is decided, the Verilated hammock_ctrl is clocked and the pump moves VCTRL. The
CKR falling edge and the serial port's pin changes are events of their own between the rising edges. The
plant (ramp, sampler, pump, filter and oscillator) is a set of equations in model/src/plant.cpp, fed by the
block figures of one corner in a parameter file. The logic is the RTL itself, compiled by Verilator, so the
model and the logic bench run the same state machine that is synthesised.

2. Plant
========

Each period of the loop is computed from the equations in the following table. T is the reference period
of 32 LC cycles at the frequency set at the edge that started it, and n is a standard Gaussian drawn from
a seeded std::mt19937_64.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Part
     - Equation
     - Notes
   * - Ramp law
     - T_flip(code) = P0 r^code
     - a measured ramp_code point replaces the law at its code
   * - Ramp A and B
     - T_A = T_flip + ab / 2, T_B = T_flip - ab / 2
     - PH alternates A and B at every edge
   * - Decision
     - UP when T + sigma n > T_flip of the judged ramp
     - P(UP) = Phi((T - T_flip) / sigma), sigma = window_ps
   * - Pump and filter
     - dV = +q_up / C or -q_dn / C, clamped to the rails
     - the _hi charges with HI, no step while cpen is low
   * - Preset
     - V -> pre_v + (V - pre_v) exp(-t / 120 ns)
     - in continuous time while PRE is high, also before CKR starts
   * - Oscillator
     - f(band, V) linear between the band's table points
     - the end segments continue past the table
   * - Reference period
     - T = 32 / f(band, V)
     -

The ramp released at one edge is judged at the next, with the trim code in force while it charged. The
pump acts with the cpen and HI that the logic sets at the same edge, because the pulse lasts the CKR high
phase. The logic's flops sample DEC, ALIVE and PH before the latch resolves, so the logic sees each
judgement one edge later. GATED follows the gate request at the next CKR falling edge, which stands for
outdiv's wrap.

3. Cold start
=============

The bias, the oscillator and the dividers run from en AND rst_n alone. CKR starts start_us after both pins
are high and stops at once when either falls, whatever the logic does. The first edge judges a ramp that
was never released, so it reads DN with ALIVE low. Verilator resets flops only on a reset edge, so the
model raises en and rst_n and drops them again before time zero.

4. Parameter file
=================

The parameter file is plain text with one record a line, and # starts a comment. An unknown key, a missing
key, a key given twice, a value that is not a finite number and a band of the osc table with two points
are errors. A band of three or more points is linear between them, and its end segments continue past the
table. A band of one point is flat in VCTRL with no gain, so the band search can read it at the preset
VCTRL, but a loop left in it never locks and lock_time reports the full run. A band may be left out. A run
that reads it stops, prints `missing_band = N` and exits with status 3, so that the model bench can run
that band and start again. The keys are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Key
     - Values
     - Meaning
   * - corner
     - name
     - corner of the run that wrote the file
   * - vdd_v
     - V
     - supply
   * - ramp_law
     - P0_NS RATIO
     - flip period at code 0 and its geometric ratio a code
   * - ramp_code
     - CODE PERIOD_NS
     - measured flip period at one code (optional, repeated)
   * - ab_ps
     - ps
     - flip of ramp A minus ramp B
   * - window_ps
     - ps
     - decision sigma, latch noise over the ramp slope
   * - q_up_fc, q_dn_fc
     - fC
     - charge into and out of VCTRL per decision, tracking
   * - q_up_hi_fc, q_dn_hi_fc
     - fC
     - the same with HI
   * - c_total_pf
     - pF
     - C1 + C2 as seen by the pump
   * - ripple_mv
     - mV
     - peak VCTRL spike of one decision
   * - pre_v
     - V
     - VCTRL during PRE
   * - vctrl_min_v, vctrl_max_v
     - V
     - rails of the pump output
   * - osc
     - BAND VCTRL_V FREQ_HZ
     - one point of the oscillator table (repeated)
   * - start_us
     - us
     - enable to steady CKR

5. Figures
==========

`hammock_model figures PARAMS` prints the figures in the following table, each as `name = number`.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Method
   * - lock_time_us
     - Enable to the lock flag from a cold start, band search included, with the trim code whose flip lies
       nearest 10 ns. Worst of seeds 1 to 4 with VCTRL starting at each rail and at pre_v. A run that does
       not lock within 20,000 CKR periods reports its full length.
   * - bandwidth_mhz
     - The plant alone with the pump on and HI high, in the band and at the VCTRL of the osc table's
       steepest segment (kvco_peak_mhz_per_v, bandwidth_vctrl_v). Both flips step by half the window, up
       and down in turn, and the figure is the larger of the two -3 dB frequencies of section 5.2.
   * - stall_periods
     - From lock, each ramp alone stuck low and stuck high, the stall starting before either ramp's slot.
       CKR periods from the stall to the edge at which stall is high and cpen low, worst of the eight
       cases. A case that is not flagged within 4096 periods reports 4096.
   * - pj_dither_ps
     - RMS deviation of the 400 MHz output period over 8192 reference periods in lock, worst of seeds 1
       to 4. Each reference period holds two output periods in the CKR high phase, at VCTRL plus or minus
       ripple_mv with the sign of the decision, and two at the staircase VCTRL. Holding the spike's peak
       for the whole high phase bounds the ripple's share from above.
   * - lock_split_pct
     - The plant alone from TRACK conditions at the nominal trim code, started 0.5% fast and 0.5% slow.
       The mean frequency over 2048 periods after 1024 periods of slewing, fast start minus slow start, in
       percent of the reference. A and B flips apart by ab leave a zone in which the ramps read opposite
       ways, and with matched pumps each start stops about three window sigmas inside the near edge of it.

`hammock_model predict PARAMS BAND TRIM VCTRL_V START_FREQ_HZ PERIODS` runs the plant alone from TRACK
conditions (pump on, HI low, PRE off) with the oscillator offset so that it starts at START_FREQ_HZ, and
prints `period INDEX FREQ_HZ DECISION` for each reference period, with DECISION 1 for UP and 0 for DN.
Its decisions carry no window noise, because the transistor run it is compared with has none.
`hammock_model flip PARAMS TRIM` prints the flip period of a trim code (flip_ns, the mean of ramps A and B)
and that of each ramp (flip_a_ns, flip_b_ns).
Both commands read the file in its prediction scope, in which window_ps, q_up_hi_fc, q_dn_hi_fc,
ripple_mv, pre_v and start_us may be left out and only the bands that are given need three osc points.

5.1 Comparison with the transistor run
--------------------------------------

The loop bench compares the model with the transistor run of the same corner (model_agreement). The
model's parameters come from that bench run: ramp, window and pump records from bench/characterise.sh,
and the osc points of the run's band from the loop bench's own oscillator runs with the loop filter and the
idle pump on VCTRL. The ab_ps record is replaced by the difference of the transistor run's own flips, each
found from the decisions of the periods that its ramp judges, and the model's ramp A is the one that judges
the transistor run's first judged period. The flip-pair deck of the characterisation gave differences
several ps away from the loop's own, of the other sign at ff_cold (failure note 8.12), and an earlier
comparison with a 6 ps difference in the model and an error counted from the wrong ramp gave 52% at
ff_cold (failure note 5.13). The prediction starts in the same band, trim code and VCTRL, at the relative
error of the transistor run's first judged period against the midpoint of its two flips, counted from the
model's mean flip, so that each ramp starts as far from its own flip in both runs. It lasts as many periods
as were judged.

The correction of judged period k is (f0 - fk) / f0, signed positive toward the flip. Both runs are
compared over the periods before the transistor run first crosses its flip, because after that both
dither about their own flip and their totals agree whatever the model's step. The figures are given in
the following table (`hmeas agreement`).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - model_err_pct
     - largest difference of the two corrections over the compared periods, in percent of the transistor
       run's correction at the last of them
   * - model_total_err_pct
     - the same at the last compared period alone, the difference in total correction
   * - model_compared_periods
     - judged periods before the transistor run's crossing
   * - model_decisions
     - decisions whose effect is compared, one less than the compared periods
   * - model_transistor_slew_pct, model_slew_pct
     - correction at the last compared period, transistor and model, in percent

A model with twice the transistor's step gives 60% on a slew of five steps, and one with a quarter more
gives 25%. A transistor run that never turns, or that crosses in its first judged period, stops the bench.

5.2 Loop bandwidth
------------------

The loop bandwidth is the -3 dB frequency of a first-order loop whose step response reaches 1 - 1/e of
its final value at the same time tau as the model's. The per-period gain of that loop is
g = 1 - exp(-T / tau) at the reference period T, and the figure is the -3 dB frequency of g / (z - (1 - g)).
It reads at most 2% above 1 / (2 pi tau) up to 8 MHz and 3% above it at 10 MHz. Its gain is printed as
bandwidth_gain.

The step response is the mean over 8000 seeded runs of the frequency after the step minus that of a twin
run. The twin is a copy of the run at the step that keeps the old reference and draws the same window
noise. Half of the runs take the step before an A period and half before a B period. The ramps answer in
alternate periods, and with ab near the window the locked loop zigzags in step with PH, so a response
taken from one phase alone climbs in stairs, and its 1 - 1/e point jumped by a whole period when ab moved
by a fraction of a picosecond (failure note 8.6). The difference with the twin removes the zigzag and
the dither, and the two phases average the stairs. The response y is normalised to the change of the
lock frequency, because both flips move by exactly the step. It starts at zero, and tau is interpolated
between periods on ln(1 - y), which is exact for a first-order response.

A response that reaches its final value in the period in which it crosses 1 - 1/e has its pole at or
below zero, and g is taken as one (the Nyquist frequency). A response that crosses in its first period is
read from that period alone, because the wander of such a loop can be far wider than the step. Any later
crossing counts only when the last quarter of the 64 periods lies within a quarter of the step of the
final value. A response that fails that test, or never reaches 1 - 1/e, stops the model with an error.

Linearised about the flip, the gain per period is g0 = 2 K dV T / (f sigma sqrt(2 pi)), with K the local
Kvco, dV the mean of the up and down steps of VCTRL, f the LC frequency and sigma the window. Two effects
hold the fitted gain below g0. In lock the period wanders about the flip by about dT / sqrt(2 g), where
dT = T K dV / f is the period change of one decision, so the decisions see a window of
sigma_s = sqrt(sigma^2 + dT^2 / (2 g)). Each ramp is also judged ab / 2 from the mean flip, where the
Gaussian is flatter by exp(-ab^2 / (8 sigma_s^2)). The spread gain

   g_s = g0 (sigma / sigma_s) exp(-ab^2 / (8 sigma_s^2))

is solved by iteration and printed as bandwidth_spread_gain, with its -3 dB frequency as
bandwidth_spread_mhz. With the parameter files of the three corners it lies within 5% of the fitted figure
at each corner's own ab, and within 9% at ab of 0, 2, 4, 6, 8 and 10 ps. The review's 4.0 and 6.4 MHz for
R9 are the -3 dB frequencies of g0, and the fitted figure for those loops is 11% and 17% lower. For the
plan's loop at a window of 5 ps and ab of 4 ps, a sinusoidal reference at the fitted frequency passes the
model at 0.71 of its amplitude within 0.06.

`hammock_model bandwidth PARAMS` prints the bandwidth figures alone, as the figures command does.

6. Faults
=========

The faults of the following table are set on the plant by the benches and the unit tests.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Fault
     - Effect
   * - ramp A or B stuck low
     - ALIVE low in that ramp's slots, decision DN
   * - ramp A or B stuck high
     - ALIVE low in that ramp's slots, decision UP
   * - reference lost
     - both ramps stuck low
   * - decision stuck
     - DEC stuck at UP or DN with both ramps alive
   * - osc_scale
     - every band's frequency scaled, so that no band reaches the reference
   * - trim_offset
     - codes added ahead of the ramp law, so that a trim code is out of reach

7. Logic bench
==============

build/bin/logic_bench (make logic-bench) closes hammock_ctrl around the model with the parameter sets of
tests/cases and prints PASS or MISS for each case, the misses, and `failures = N` last. Every case also
checks at each CKR edge that band and PRE change only while outdiv reports the output gate closed. The
cases are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Case
     - Checks
   * - cold_start_to_lock
     - outputs in reset equal SETTLE's, lock within 20 us, frequency within 0.3% of the reference
   * - ramp_a_stuck_low and three more
     - each ramp alone stuck low or high, stall flagged with cpen low within 16 periods
   * - stall_held
     - band, PRE and VCTRL held in HOLD
   * - unreachable_band
     - cal_fail rises, the gate never opens, the pump is off, lock never rises
   * - trim_write_in_fail
     - from the unreachable fuse code 0, a TRIM write clears cal_fail and the loop locks within 20 us
   * - loss_of_lock
     - a TRIM step of 20 codes drops lock, closes the gate and locks again in another band
   * - band_write_in_track
     - a forced band written in TRACK passes through a relock in that band
   * - registers_slow_sck, registers_fast_sck
     - reads of the pin values, writes of TRIM and DIV reaching the CKR domain, STATUS read in lock, at
       sck of 1 us and 4 ns
