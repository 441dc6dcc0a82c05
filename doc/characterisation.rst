.. ----------------------------------------------------------------------------
.. characterisation.rst : block figures for the loop model
.. ----------------------------------------------------------------------------

=========================================
hammock-clock: model parameter extraction
=========================================

1. Design
=========

The loop model takes every figure of its plant from transistor runs of the same corner and the same bench
run. bench/characterise.sh holds one shell function for each part of the plant. Each runs short decks
through the corner's header and the cells that signoff supplies, and appends its records to
model_params.txt in the bench's run folder. bench/model.sh calls them all and then runs
`hammock_model figures` on the file. Nothing is typed in and nothing is carried over from another bench,
so a change to a block reaches the model's rows in the same CI run.

2. Records
==========

The records, the decks that give them and the method are given in the following table. All decks run on
the schematics with their estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Record
     - Deck
     - Method
   * - ramp_law, ramp_code
     - ramp_trim.sp, ramp_flip_pair.sp
     - Crossing times of codes 0 and 127 and of the code picked nearest 10 ns with an assumed offset of
       0.8 ns. The flips of ramps A and B at that code are both found to 1 ps from one set of trials of
       the CKR period, each trial judging A at edge 3 and B at edge 4 (section 3). Should that search
       fail, each ramp is bisected on its own in tempco_flip.sp over 2.5% about the guess, then 8%. The
       mean flip minus the crossing is the sampler's offset, because the model places A and B half of
       ab_ps either side of the law. The law is the least-squares geometric fit of crossing plus offset
       over the three codes, and the picked code's mean flip is written as a measured point.
   * - ab_ps
     - ramp_flip_pair.sp
     - Flip of ramp A (edge 3) minus that of ramp B (edge 4), both at the picked code. The bench checks
       that the two edges saw opposite PH levels in every trial.
   * - window_ps
     - latch_noise.sp
     - Input-referred noise of the decision latch from .noise, divided by the ramp's slope at VTH for the
       picked code (section 4).
   * - q_up_fc, q_dn_fc, q_up_hi_fc, q_dn_hi_fc, ripple_mv
     - pump_charge.sp
     - Alternating UP and DN pulses at VCTRL 0.9 V, as wide as the sampler's own pulses in latch_noise.sp,
       into the pump and the filter. The charge per decision is the pump current integrated over each
       decision's window, mean of four of each kind after the first. ripple_mv is the largest spike above
       the new staircase with HI low.
   * - c_total_pf, pre_v
     - pump_charge.sp
     - Capacitance of a second filter at 1 MHz from an AC run, and VCTRL at the operating point with PRE
       high and the pump disabled.
   * - vctrl_min_v, vctrl_max_v
     - pump_rails.sp
     - DC sweep of the pump output with DN or UP held. A rail is the VCTRL at which the held current falls
       to half its value at 0.9 V.
   * - osc
     - osc.sp (bench/osc_lib.sh)
     - Runs of the osc bench, each settled for 6 ns and measured over the next 8 ns (at least 21
       cycles) where that bench takes 8 ns and 9 ns. The band nearest 3.2 GHz at 0.9 V is found by bisection over
       the bands at 0.9 V, because the frequency falls as the band rises, and the bench fails if the
       measured points do not fall. That band and its two neighbours add 0.3 to 1.5 V in 0.2 V steps, so
       that the model locks on measured points and finds the peak local gain near lock. Any other band
       is run at 0.9 V only when the model reads it (below), and the model holds it flat across VCTRL.
   * - start_us
     - coldstart.sp
     - Enable to the first of four steady CKR periods in a 300 ns run of the analog core, with
       hammock_ctrl compiled by Icarus into the run folder and driving its SETTLE codes through d_cosim.

The band search of the logic tries one band for each of the five bits, so most bands are never read.
bench/model.sh runs `hammock_model figures` on the file, and a run that reads a band the file lacks exits with
status 3 and names the band. The bench then runs that band at 0.9 V, adds its record and starts the model
again. The figures are therefore those of a full table, and a band the model never reads is never run. The CI
run's full tables, replayed this way at tt, ss_hot and ff_cold, gave the same figures to the last digit with
27, 24 and 24 of their 50 points, and the bench runs of section 5 read the same points.

3. Flips of both ramps
======================

Each trial of ramp_flip_pair.sp sets one CKR period, starts from the state that tempco_flip.sp uses, and
reads the decision on ramp A at edge 3 and on ramp B at edge 4 of the same transient. A trial also reads
how far RACT lies above VTH when the latch clock starts to fall (the held difference). The judged ramp has
been cut off by then, so RACT is held, and the difference grows with the period at about the ramp's slope. Each trial therefore gives an
estimate of both flips as well as a decision on each.

The first trial is at the crossing plus 0.8 ns. The estimates then follow the secant of each ramp's held
difference from the first trial to the second. The latch flips with RACT 0.135 mV, 0.25 mV and 0.05 mV below VTH at
tt, ss_hot and ff_cold (3.0, 6.1 and 1.1 ps of ramp), the same for both ramps within 0.02 mV. The search
takes that difference as 3 ps of slope until the first bracket is closed, and as the mean held difference
of that bracket after. A ramp known on one side only steps just past its estimate, or by a step that doubles from 0.9 ps,
whichever is further. A bracket takes the nearest of the estimate plus or minus 0.45, 1.35, 3.15 ps and so
on that lies inside it, and is halved when none does. The narrower bracket is searched first, and each
trial narrows every bracket that it falls in. The search stops when both brackets are under 1 ps, and each
flip is the middle of its bracket. It fails on a trial with neither UP nor DN, on decisions that are not
monotonic in the period, on edges 3 and 4 that saw the same PH level, on a trial beyond 2.5% of the first,
and after 40 trials.

The searches of the bench runs in section 5 took 6 trials at tt, 9 at ss_hot and 8 at ff_cold. The
separate bisections took 9 trials for each ramp, and a trial of ramp A alone ends at edge 3, 30% shorter.

Both decks start the threshold divider from its operating point, so the excursion that the latch's start
puts on VTH (failure note 5.18) is still decaying at edges 3 and 4, and the flips come out about 0.26% long
at ff_cold. The loop bench therefore sets RAMP_PRESET to the divider preset of its transistor run, renamed to
the ramp cell's nodes, and both decks start from it. The model bench has no settling run to take a preset
from, and its decks start from the operating point (failure note 8.12).

4. Decision window
==================

A transient carries no device noise, so the window is computed from .noise with the default sparse solver.
The sampler alone is driven by CKR through the usual inverter pair, with RACT and VTH from sources at the
ramp's VTH level. A 1 mV transient decision gives the resolution time t_res from the latch clock to a
split of half the supply between the latch outputs, and the mean level of the input pair's drains over
that time. For the noise run CKR is held high, RACT equals VTH and both drains are held at that level
through noiseless 100 ohm resistors. At the latch's own DC balance the input pair sits in triode with
almost no gain, which reads as tens of millivolts of input noise.

The input noise is integrated from 1 MHz to 1/(2 t_res). Noise below the loop bandwidth acts as a slow
offset that the loop follows. Taking the whole resolution time as the integration time gives the narrowest
noise band, so the window errs small and the loop gain errs high, which is the safe side for the bandwidth
row. The window is this noise divided by the slope of RACT at VTH for the picked code.

5. Results
==========

The block records and the loop figures of the model bench at each corner are given in the following
table. They come from `signoff sim signoff/hammock.toml model --corner NAME` (schematic, with estimated
wire loads) at commit 9693296. Earlier runs of the same code at 31c8884 and 5825a44 gave the same figures.
Failure note 8.8 compares them with the CI run of commit 654241e, made before the pair search and the
shorter oscillator points. The band and VCTRL of the bandwidth run are those of the osc table's steepest
segment, which lies in the nearest band or a neighbour. The period_jitter row reads model.pj_rms_ps, which is not printed until the random parts of
the jitter are estimated, so only the dither and ripple share is given here. The bandwidth figure falls
smoothly as ab_ps grows, by about 0.36 MHz a picosecond at ff_cold and 0.08 MHz at tt, so the 1 ps
resolution of each flip leaves it uncertain by about 0.2 MHz (failure note 8.7). The spread figure is the
linearised loop's (section 5.2 of the loop model document).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ff_cold
   * - Oscillator points run
     -
     - 24
     - 24
     - 24
   * - Trim code picked
     -
     - 59
     - 19
     - 110
   * - Flip at that code
     - ns
     - 10.0056
     - 10.0602
     - 10.0759
   * - Trim law ratio a code
     -
     - 1.00413
     - 1.00417
     - 1.00402
   * - Flip A minus flip B
     - ps
     - 1.3
     - -11.8
     - 7.2
   * - Decision window sigma
     - ps
     - 6.02
     - 8.44
     - 5.35
   * - Charge up / down
     - fC
     - 90.3 / 87.2
     - 92.1 / 89.1
     - 94.8 / 91.1
   * - Charge up / down with HI
     - fC
     - 180.2 / 174.1
     - 183.5 / 178.0
     - 189.3 / 181.9
   * - Filter capacitance
     - pF
     - 44.2
     - 49.5
     - 39.2
   * - Spike of one decision
     - mV
     - 0.92
     - 0.90
     - 1.05
   * - Enable to steady CKR
     - us
     - 0.154
     - 0.184
     - 0.124
   * - Lock time
     - us
     - 4.45
     - 4.56
     - 4.42
   * - Loop bandwidth, HI on
     - MHz
     - 4.74
     - 2.85
     - 4.28
   * - Loop bandwidth, spread gain
     - MHz
     - 4.72
     - 2.91
     - 4.51
   * - Band and VCTRL of that run
     -
     - 15, 1.2 V
     - 9, 0.8 V
     - 21, 1.4 V
   * - Peak local Kvco
     - MHz/V
     - 177
     - 210
     - 158
   * - Stall to flag
     - periods
     - 7
     - 7
     - 7
   * - Period jitter, dither and ripple alone
     - ps rms
     - 0.51
     - 0.67
     - 0.45

6. Run time
===========

The cost of the bench is given in the following table. CPU time is the bench's own cpu_s, which counts
every ngspice and measurement process, run at most two at a time. The CI run of commit 654241e ran eight
benches at once on a machine of 8 cores, and the runs of section 5 were made while other runs kept the
same machine at a load of 5 to 7.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Wall, CI run (min)
     - CPU, CI run (min)
     - Wall, section 5 (min)
     - CPU, section 5 (min)
   * - tt
     - 6.4
     - 6.8
     - 3.6
     - 4.0
   * - ss_hot
     - 6.2
     - 6.3
     - 3.1
     - 3.5
   * - ff_cold
     - 7.6
     - 8.0
     - 4.1
     - 4.7

The bench before the pair search took 6.0 CPU minutes at tt at a load of 5 to 6. Earlier runs of the
same code at a load of 6 to 7 took 4.2, 4.9 and 4.9 CPU minutes. In the runs of section 5 the cold start
took 96, 53 and 79 s of wall time at tt, ss_hot and ff_cold, the oscillator points 93, 51 and 69 s, the
flip search 40, 72 and 92 s, and the crossing, latch, pump and rail runs 24, 37 and 42 s. Each start of the model takes about 1 s. The bench stays above the target of 3.5 CPU minutes
a corner except at ss_hot (failure notes 8.8 to 8.10).

7. Planted fault
================

tests/faults/lpf_c1_small.patch draws the filter's C1 at 4 pF for 40 pF. With it applied to a copy of the
tree at commit 31c8884, the bench at tt measured 8.1 pF of filter capacitance. The step response reached
0.86 of its final value in the first period, and model.bandwidth_mhz came out at 51.1 MHz, the Nyquist
frequency (band 15, 1.2 V, schematic), so the loop_bandwidth row fails, as it did at tt in the CI run of
commit 654241e (51.1 MHz). The model read the same 24 oscillator points as without the fault. Lock time
and stall detection still passed. The run took 3.4 CPU minutes and 2.9 minutes of wall time
(`signoff sim signoff/hammock.toml model --corner tt` on the patched copy). The other corners were not run
with the patch on this revision, and in the CI run of 654241e the fault gave 42.6 MHz at ss_hot and
51.4 MHz at ff_cold.
