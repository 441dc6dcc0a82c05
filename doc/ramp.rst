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
every corner. The schematic runs of commit bf89d22 give the margins in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 30

   * - Corner
     - Falling side (ps)
     - Rising side (ps)
     - Run
   * - tt
     - 53.9
     - 4682
     - signoff sim of the ramp bench, schematic
   * - ss_hot
     - 78.5
     - 4547
     - signoff sim of the ramp bench, schematic
   * - ff_cold
     - 38.8
     - 4735
     - signoff sim of the ramp bench, schematic

The margin is set by the ckc edge against the flops, and a wire on ckc slows only the former. In schematic
trials of the power run with a capacitor added on ckc, 10 fF took 18 ps off the margin at tt and 15 ps at
ff_cold, and 20 fF took 34 ps and 28 ps. On the schematic, the row's minimum of 25 ps leaves room for a ckc
wire of about 12 fF, twice the 6 fF that ckn and ckp carry. A longer ckc wire in the layout needs a later retiming clock for the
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

The release of the next ramp raises the string current by about 40 uA before the latch fires. The ramp
supply resistor is 2.5 ohm, so this moves VTH by about 0.03 mV (failure note 3.9). VRAMP is decoupled by
3.6 pF and follows VDD up to about 18 GHz, where the plan filtered it from VDD.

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
     - Met with 0.05% left (failure note 3.13).
   * - Running against frozen flip is held at tt only.
     - misses R2's test
     - Listed in signoff/pending for ss_hot and ff_cold.
   * - VRAMP is no longer filtered from VDD, so supply noise in step with CKR reaches VTH. No bench drives a
       noisy supply.
     - degrades margin
     - Open, listed in signoff/pending.
   * - ckc gating relies on pfa and pfb changing only while ckc is low (about one flop delay of margin), and
       no bench asserts it at the corners.
     - degrades margin
     - Met on the schematic by row ckc_gating at every corner, with 38.8 ps at ff_cold against 25 ps (section
       1). The ckc wire is the layout's.
   * - The new timing nodes (ckc, ka, kb, pfa, pfb, ma, mb, na, nb) carry no estimated wire loads.
     - degrades margin
     - Open until the ramp is drawn (the layout's issue).
