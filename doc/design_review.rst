.. ----------------------------------------------------------------------------
.. design_review.rst : review findings, fixes and their tests
.. ----------------------------------------------------------------------------

=====================================
hammock-clock: design review findings
=====================================

1. Findings on the plan
=======================

The plan was reviewed before circuit work by reviewers who read only the requirements and the plan. Each
finding below was worked as a concrete case by hand, the plan was fixed, and the fix is held by the test or
run named in the last column. Severity is one of: blocks the design, misses a row, degrades margin. Every
figure quoted in the tables comes from a schematic run of the bench named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A threshold divider of res_high_po and res_generic_po at k = 0.5 leaves at least +0.24e-3/K of
       ramp drift, about +-2.2% over -40 to 125 C after the best centring.
     - blocks the design
     - The divider's lower leg has the lower tc (see the ramp's own file for the composition chosen).
     - Bench tempco at tt, ss_hot and ff_cold, -40 to 125 C and 1.71 to 1.89 V, on the schematic.
   * - R2
     - The sampling edge also swapped and discharged the judged ramp, so close decisions read DN and the
       lock point moved with corner-dependent delays.
     - blocks the design
     - Release on CKR rising, mux swap and discharge on CKR falling, latch clock and ramp release from one
       CKR buffer.
     - Bench decision (run by hand; it has no row yet, so CI does not run it): decision curve against CKR
       period in 2 ps steps, mux frozen and running. Running and frozen flips differ by 3.5 ps at tt, 0.5 ps
       at ss_hot and 5.7 ps at ff_cold against 1 ps, so R2 is still open and listed.
   * - R3
     - Two separate 14 kOhm strings differ by 23 to 59 ps (1 sigma), so a dead zone wider than the
       decision window set the lock point.
     - misses freq_error
     - One resistor string steered to the charging MIM.
     - Bench decision on 8 mismatch samples (run by hand, as for R2). Five of eight samples at tt gave A
       minus B of -115 to +120 ps, far above the 2 to 3 ps estimate, so R3 is still open and listed.
   * - R4
     - A reset switch of 1 kOhm tied the ramp to VRAMP in reset, moving the crossing by -1 ns and by +5%
       of frequency at 125 C.
     - misses freq_error
     - Charge path open in reset, steering switch of 25 Ohm or less, counted in the tempco bench.
     - Bench tempco at ss_hot and ff_cold with the switches in.
   * - R5
     - The logic powered the analog blocks down in reset, so CKR never ran and reset was never released.
     - blocks the design
     - Analog enables from en AND rst_n with no flop; the logic's outputs in reset equal SETTLE's.
     - Bench coldstart (rows cold_start, cold_start_time and cold_start_logic): transistor start from en
       low through bias, oscillator and dividers at every corner, with hammock_ctrl in Icarus through
       d_cosim leaving reset on the transistor CKR and entering SETTLE. Bench ripple (row bias_start). Bench
       logic (rows logic_reset and reset_settle): the Icarus reset test with X on every input that reset
       does not fix. The loop model starts CKR only while the bias is enabled (model test
       ckr_only_while_bias_enabled).
   * - R6
     - One dead ramp of the pair was never flagged, because ALIVE alternated 1, 0, 1, 0.
     - misses stall_detect
     - ALIVE judged for each ramp by PH.
     - Bench logic (row logic_bench): cases with ramp A and ramp B alone stuck low and stuck high, each
       flagged with the pump tri-stated within 16 periods. Bench model (row stall_detect,
       model.stall_periods). The planted fault stall_other_ramp (the judge compares the other ramp's slot)
       fails logic_bench.
   * - R7
     - Loss of lock changed band and VCTRL before the output gate had closed, giving 1.18 ns high time at
       ff_cold.
     - misses high_time
     - Lock drops and the gate closes with band, PRE and pump held; SETTLE follows GATED.
     - Bench logic (row logic_bench): case loss_of_lock asserts that band and PRE never change while the
       gate is open. The outdiv bench runs no band step, because with band and PRE held while the
       gate is open none reaches the output; its ratio changes and gate releases are held by rows
       high_time and low_time.
   * - R8
     - Ripple taps of the output divider lagged by up to five stage delays, giving a 0.94 ns low time at a
       /32 to /8 change and a metastable retime flop.
     - misses high_time and low_time
     - Synchronous taps at 3.2 GHz with select and gate changed on the decoded wrap.
     - Bench outdiv through every ratio change and gating release at tt, ss_hot, ff_cold and 8 mismatch
       samples (rows high_time and low_time), with each tap's setup margin printed.
   * - R9
     - A 4x gain step took the loop bandwidth to 9.5 to 10 MHz at ff_cold.
     - misses loop_bandwidth
     - 2x gain step (40 uA with HI); the osc bench reports the peak local Kvco.
     - Bench ripple holds each side's HI ratio to 2x (rows gain_step_up and gain_step_dn). Bench model
       (row loop_bandwidth) simulates a small frequency step with HI on at the VCTRL of peak local Kvco at
       every corner. Model test bandwidth_of_review_r9 gives 4.0 and 6.4 MHz for the finding's case.
   * - R10
     - Icp R plus Q / (C1 + C2) was 4.8 mV against the 3 mV ripple rule.
     - degrades margin
     - Filter resistor of 56 Ohm or less.
     - Bench ripple (row decision_ripple): VCTRL spike plus step of one decision, 2.77 to 2.97 mV over the
       corners. The spur bench waits for the model.

2. Cases from a second review
=============================

A second reading of the plan raised the cases below. Each was run or placed as stated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - An untrimmed chip reaches FAIL about 47 us after enable, and reset reloads TRIM from the fuses, so
       a trim written in FAIL is lost.
     - misses the trim flow
     - A TRIM or CTRL write in FAIL clears cal_fail and the timeout count and restarts from SETTLE with the
       registers kept (a rule for hammock_ctrl).
     - Bench logic (row logic_bench): case trim_write_in_fail starts from an unreachable trim code,
       reaches FAIL, takes a TRIM write and locks.
   * - 2
     - The shared string's steering switch opens on the edge at which the latch judges the ramp, and its
       charge moves RACT while the decision is made.
     - misses freq_error
     - The single string is kept, because two strings bring back R3's dead zone. The effect is larger than the
       case's estimate: in a transistor run of ramp and sampler at tt with a 10.4 ns clock, the held ramp
       dropped by about 36 mV when its steering switch opened, before the latch fired. It is a fixed offset
       that the trim removes at 27 C, and its drift is inside the tempco bench's figure (-0.64 to +0.33%
       over the three corners).
     - Bench tempco finds the CKR period at which the decision flips, after both ramps have run; the loop
       bench finds its lock period the same way.
   * - 3
     - The error bench reported a chance trim residual instead of the worst trim step.
     - misses freq_error
     - The tempco bench removes the residual at 27 C and widens each point by half the largest trim step
       that it measures.
     - Bench tempco.
