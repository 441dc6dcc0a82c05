.. ----------------------------------------------------------------------------
.. ramp.rst : ramp and sampler timing
.. ----------------------------------------------------------------------------

======================================
hammock-clock: ramp and sampler timing
======================================

1. Ramp timing
==============

The two ramps (A and B) take turns on one resistor string. A flop pair clocked on CKR rising connects the
next ramp to the string. A ramp charges until the following CKR rising edge, when a clock taken from the
ramp's CKR buffer (ckc) opens its steering switch. That clock is gated by the ramp's phase retimed on the
previous CKR falling edge (pfa, pfb), so both ramps are cut off by the same clock edge, and only the last
three sized gates of each cut-off path differ between them.

The phase flops switch about one flop delay after ckc falls, so each cut-off NAND sees a steady phase for as
long as ckc is high. A phase that moved while ckc was high would send a runt cut-off pulse to a steering
switch. The ramp bench measures the margin in its power run near lock, over the four CKR periods that the
power is averaged over. On the falling side it is the time from ckc crossing VDD/2 to the first of pfa and
pfb leaving its rail (10% of the swing). On the rising side it is the time from a phase reaching its new
rail (90%) to the next ckc rise, which is nearly half a CKR period. Row ckc_gating holds the least of both at
every corner. The schematic runs of the revised ramp (commit b8a76b7, with the estimated wire loads of
section 3) give the margins in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 30

   * - Corner
     - Falling side (ps)
     - Rising side (ps)
     - Run
   * - tt
     - 55.1
     - 4632
     - signoff sim of the ramp bench, schematic (run f-ramp-tt)
   * - ss_hot
     - 80.3
     - 4470
     - signoff sim of the ramp bench, schematic (run f-ramp-ss_hot)
   * - ff_cold
     - 40.0
     - 4671
     - signoff sim of the ramp bench, schematic (run f-ramp-ff_cold)

The margin is set by the ckc edge against the flops, and a wire on ckc slows only the former. In schematic
trials of the power run with a capacitor added on ckc, 10 fF took 18 ps off the margin at tt and 15 ps at
ff_cold, and 20 fF took 34 ps and 28 ps. The schematic carries the 3 fF estimated for the planned ckc wire
(section 3), and the row's minimum of 25 ps leaves room for about 9 fF more. A longer ckc wire in the layout needs a later retiming clock for the
phase flops.

The next ramp is connected a few gate delays after the judged ramp is cut off, so the string never drives
both capacitors at once. During this gap the string charges only the common node, and that charge passes
to the next ramp when it is connected. The release therefore enters the charge time with a weight of about
0.3, and the cut-off with a weight of one.

The sampler has its own copy of the clock buffer on the same CKR net. Its latch fires about 0.7 ns after CKR
rises at typical, after the cut-off. The mux that selects RACT and the discharge of the judged ramp act only
after CKR falls, so RACT is held while the latch resolves. The mux switches are 16 um, because the latch's
kickback reaches RACT through the selected switch and a smaller switch turns its threshold mismatch into an
A/B difference (failure note 3.7).

The release of the next ramp raises the string current by about 40 uA about 0.2 ns before the latch fires.
VRAMP is filtered from VDD by 80 ohm and 124 pF (10 ns), so the release moves VRAMP by about 0.07 mV before
the latch fires, and VTH by a third of that (failure notes 3.9 and 3.32). The filter keeps supply bounce in step
with CKR off VTH while a ramp is held (section 4). Its capacitor (61,800 um2 of MIM) is the largest part of
the ramp's area and is to be placed in the layout.

After power-up the phase and select flops are valid after one CKR rising edge and one falling edge. The
decisions made before then fall inside SETTLE and are not used.

2. Reading of the change against the plan
=========================================

The shared cut-off clock changes the ramp's timing from the plan, where each ramp was cut off through its
own phase path. The change was read against the plan, the specification and the design review after it was
built and before it was merged. That reading covered the netlists of ramp and sampler, the decision bench
and the failure notes, and it ran no simulation. It found that the plan's timing rules hold (release on CKR
rising, mux swap and discharge after CKR falling, one string) and that no port or locked limit changes. Its
open points are given in the following table, with estimates from hand calculation, not from runs.

.. list-table::
   :header-rows: 1
   :widths: 34 14 40

   * - Point
     - Severity
     - State
   * - The release path still enters each charge time with a weight of about 0.3, through minimum-size
       gates (about 4 ps of A/B difference estimated).
     - degrades margin
     - Open. Row decision_ab holds the total (8.84 ps at tt against 10 ps).
   * - About 5 ps of the A/B difference is common to all eight samples and was not traced.
     - degrades margin
     - Open (failure note 3.7).
   * - Channel charge of the steering and mux switches is a further mismatch path (about 3 ps estimated).
     - degrades margin
     - Open, inside row decision_ab.
   * - freq_error after the change: -0.95% at ss_hot against 1%.
     - degrades margin
     - Met with 0.05% left (failure note 3.13). On the revised divider the least margin is 0.09% at tt
       (section 5).
   * - Running against frozen flip is held at tt only.
     - misses R2's test
     - Listed in signoff/pending for ss_hot and ff_cold.
   * - VRAMP is no longer filtered from VDD, so supply noise in step with CKR reaches VTH. No bench drives a
       noisy supply.
     - degrades margin
     - Closed. VRAMP is filtered by 80 ohm and 124 pF, and row supply_bounce holds the shift at every corner
       (section 4).
   * - ckc gating relies on pfa and pfb changing only while ckc is low (about one flop delay of margin), and
       no bench asserts it at the corners.
     - degrades margin
     - Met on the schematic by row ckc_gating at every corner, with 38.8 ps at ff_cold against 25 ps (section
       1). The ckc wire is the layout's.
   * - The new timing nodes (ckc, ka, kb, pfa, pfb, ma, mb, na, nb) carry no estimated wire loads.
     - degrades margin
     - Estimated on the schematic from the planned floor plan (section 3). The drawn wires are the layout's.

3. Floor plan and wire loads
============================

The schematic carries wire loads of 0.1 fF per um of metal 1 or 2 over the planned floor plan. The digital
column (clock buffer, flops, cut-off and steering gates) lies between the two ramp capacitors and is mirrored
about its centre line, with the ckc inverter on that line and a cut-off NAND on either side. The mux and
discharge switches sit at the sampler's edge. The string and the divider lie in a resistor field beside the
capacitors, with the eight tap switches in a row along the string. Static nets (trim pins, decoder) carry no
load. The estimated lengths are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16

   * - Nets
     - Length (um)
     - Load (fF)
   * - ckc
     - 30
     - 3
   * - ka, kb, na, nb
     - 10
     - 1
   * - ga, gb, vthi
     - 30
     - 3
   * - pad, pbd, qt, qbt, pha, phb, ra, rb, T0 to T7
     - 20
     - 2
   * - pfa, pfb
     - 50
     - 5
   * - ma, mb, A, B, ckn, ckp
     - 60
     - 6
   * - S
     - 40
     - 4
   * - RACT, VTH, RIDL, VLO
     - 80
     - 8
   * - vramp
     - 300
     - 30

4. Threshold divider and supply bounce
======================================

The threshold VTH is k times VRAMP, with k = 0.3317 at tt. The kit's poly width bias widens res_high_po and
narrows res_generic_po at the slow transistor corner and does the opposite at the fast one, so a divider of
narrow pieces of the two kinds moved k by -4.0% at ss_hot and +3.0% at ff_cold, which the trim had to cover
on top of the RC spread (failure note 3.26). Both legs are now wide, and the upper leg mixes the two kinds.
The lower leg is 32 pieces of res_high_po 2.85 um wide and 2 um long (VLO at the 24th), and the upper leg is
two pieces of res_high_po 5.73 um wide and four of res_generic_po 3 um wide (11.9 and 23.9 kohm). The
following table gives k from operating points of the ramp alone at 27 C and 1.8 V (decks op_old and op_step4
under /tmp/hc-rampd/runs), and the 27 C trim code of the tempco bench with the codes left to the nearer end
of the range (rows trim_reach and trim_reach_crossing, at least 2). The runs named in this section and the
next are `signoff sim` run folders under /tmp/hc-rampd, on the schematic of commit b8a76b7 unless a failure
note says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 10 10 26

   * - Transistors, passives
     - k before
     - k now
     - Code
     - Spare
     - Run
   * - tt, typical
     - 0.3317
     - 0.3317
     - 60
     - 60
     - f-tempco-tt
   * - ss, high (ss_hot)
     - 0.3184
     - 0.3277
     - 10
     - 10
     - f-tempco-ss_hot
   * - ff, low (ff_cold)
     - 0.3418
     - 0.3321
     - 118
     - 9
     - f-tempco-ff_cold
   * - ss, low (crossing)
     -
     - 0.3289
     - 120
     - 7
     - f-tempco-ss_hot
   * - ff, high (crossing)
     -
     - 0.3308
     - 7
     - 7
     - f-tempco-ff_cold

VRAMP is filtered from VDD by 80 ohm and 124 pF (10 ns), and the divider's taps carry capacitors in their
own ratio, so VTH follows the filtered VRAMP at once. Supply bounce in step with CKR therefore reaches VTH at a
small fraction while a ramp is held, as it reaches the ramp through its own RC. Before, VRAMP was decoupled
by 2.5 ohm and 3.6 pF (9 ps) and VTH followed VDD at once. The following table gives row supply_bounce (a 1 ns pulse
on the ramp's and sampler's VDD through 1 ohm, at its worst phase, at most 0.01% of the period per mV), from
the bounce bench on the schematic, before on the earlier ramp with the bench of commit 6435416.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 30

   * - Corner
     - Before (%/mV)
     - Now (%/mV)
     - Run now
   * - tt
     - 0.0612
     - 0.0040
     - s9-bounce-tt
   * - ss_hot
     - 0.0693
     - 0.0031
     - f-bounce-ss_hot
   * - ff_cold
     - 0.0569
     - 0.0041
     - f-bounce-ff_cold

The filter's capacitor also holds the release step of section 1 off the decision. The decision bench gives
decision_frozen 0.245 ps at tt (run f-decision-tt) and 0.245 ps at ss_hot (the bench run by hand without
mismatch samples, folder /tmp/hc-rampd/fd-ss_hot), against 1 ps, and decision_ab 5.88 ps over its eight
samples at tt (run f-decision-tt), against 10 ps.

5. Temperature cancellation and the resistor heads
==================================================

The period is cancelled over temperature by the tc-free contact heads of res_high_po, which make up about half
of the string and 31% of the divider's lower leg. The bodies of the two resistors alone cannot cancel it, so
freq_error depends on the kit's head model. The combined models that the sign-off header loads give the head no
tc, and the kit's per-device model gives it tc1 = -4.3e-4/K and tc2 = 1.2e-5/K2. The share of res_high_po in
the divider's upper leg (45%) sets how far the two models' results lie apart. With the upper leg all
res_generic_po, the error with the head tc would fall to about 5.4% but the period's curvature over temperature
would grow to about 0.75% (both from the kit's resistor formulas, not from runs), which with the trim step and
the supply leaves freq_error no margin (failure note 3.29). The following table gives freq_error (tempco bench,
schematic) on both head models.

.. list-table::
   :header-rows: 1
   :widths: 26 24 24 26

   * - Head model, corner
     - Before (%)
     - Now (%)
     - Run now
   * - combined, tt
     - -0.73 to +0.41
     - -0.91 to +0.07
     - f-tempco-tt
   * - combined, ss_hot
     - -0.94 to +0.60
     - -0.77 to +0.31
     - f-tempco-ss_hot
   * - combined, ff_cold
     - -0.62 to +0.69
     - -0.67 to +0.21
     - f-tempco-ff_cold
   * - per-device head tc, tt
     - -8.22 to +0.34
     - -6.74 to +0.34
     - f-tempco-tt (row freq_error_head_tc)

The figures before come from the tempco bench as it was (failure notes 3.15 and 3.23), which added half a
trim step to the curve. The figures now count the trimmed flip's own offset from 10 ns as well, which at tt is
+0.20% (code 60 flips at 10.020 ns), near the most a trim can leave. The curve itself spans +0.36% at -40 C and
+0.49% at 125 C and 1.71 V against 27 C at tt.
