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
     - Bench decision, row decision_frozen (at most 1 ps): the running ramp's flip against a copy in which
       nothing else switches at the judging edge. Before the ramp supply resistor went from 25 to 2.5 ohm
       they differed by 3.5 ps at tt, 0.5 ps at ss_hot and 5.7 ps at ff_cold (failure note 3.9). The row
       runs at tt only (0.245 ps). The frozen part of the bench, run once outside CI on the present ramp,
       gave 0.735 ps at ss_hot and 0 ps at ff_cold (failure note 3.19). Those two corners stay listed in
       signoff/pending until CI can afford them.
   * - R3
     - Two separate 14 kOhm strings differ by 23 to 59 ps (1 sigma), so a dead zone wider than the
       decision window set the lock point.
     - misses freq_error
     - One resistor string steered to the charging MIM.
     - Bench decision, row decision_ab: A minus B flip on 8 fixed-seed mismatch samples at tt, at most
       10 ps. Five of eight samples first gave -115 to +120 ps, which F7 below traces and fixes.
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
       every corner. Model test bandwidth_of_review_r9 gives 4.0 and 6.4 MHz for the finding's case from
       the linearised gain, and 3.56 and 5.32 MHz from the fitted step response, which includes the
       period's wander in lock (failure note 8.7). The older case that held the fitted figure within 10% of
       the review's stays in as a listed miss.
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

3. Findings on the first loop
=============================

A review of the first loop as it landed raised the findings below. Each is held by the test or run in the
last column, and every figure there is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Decisions stuck at UP at the lock period, every decision UP with the LC 0.15% fast, and every decision
       DN with the LC 5% fast all passed the transistor run's correction check.
     - check cannot fail
     - The transistor run starts a few decision steps fast, so its error changes sign inside the run. It needs
       DN decisions while the error is above one step, an UP after the crossing, VCTRL stepping with each
       decision, every judged period within 0.6% of the settled lock period and 32 LC cycles a period.
     - Unit test correction_probes_of_a_broken_loop_fail keeps the three probes and decisions stuck at DN as
       cases that must fail, and correction_needs_a_crossing_and_a_reversal and
       correction_needs_vctrl_to_follow keep the other rules, and the cases of one ramp stuck at DN and of
       ramps four steps apart fail too. Bench loop (rows lock_typical and lock_corners) at every corner, with
       the transistor run started five decision steps fast of the settling run's lock for 18 periods, the
       first four unjudged, and its error counted from the midpoint of the two ramps' own flips (failure
       notes 5.19, 5.21 and 5.25).
   * - F2
     - CKR running from 60 to 160 ns and then low until 400 ns gave coldstart.started = 1.
     - check cannot fail
     - The last CKR edge must fall within two periods of the run's end, and the period near 10 ns.
     - Unit tests a_clock_that_stops_is_not_started, a_clock_far_from_its_expected_period_is_not_started and
       start_command_known_answer_and_the_review_probe. Row cold_start at every corner.
   * - F3
     - HI that keeps UP at 20 uA and triples DN to 60 uA gave a summed ratio of exactly 2.
     - check cannot fail
     - Each side is judged alone.
     - Rows gain_step_up and gain_step_dn (1.8 to 2.2). Unit test gain_step_is_judged_on_each_side. The planted
       fault hi_sink_mirror (HI sink slice of six units) gives gain_step_dn = 3.70 at tt and fails its row.
   * - F4
     - A failed ngspice run inside a command substitution still had its old wave file measured, and LOOP_*,
       COLDSTART_STOP and DECISION_SAMPLES changed a signed-off run from the environment.
     - figure from a failed run
     - Every bench sets inherit_errexit and returns on a failed command. The environment knobs are gone, and
       run lengths are fixed in the benches.
     - tests/loop_failed_run.sh (make bench-tests) runs the loop bench on a failing deck with a stale wave file
       in place and expects it to stop. tests/bench/errexit.sh checks the bench library on a broken deck.
   * - F5
     - loop.power_mw held the transistor blocks alone while the power row states the whole IP.
     - figure untrue
     - The loop bench prints the transistor blocks as loop.analog_power_mw, and the power row stays pending
       until the loop bench makes the logic's estimate in its own run.
     - Bench loop prints loop.analog_power_mw. Row power is listed in signoff/pending with that figure.
   * - F6
     - lock, correction, crossing, flip, start, osc_bands, ramp-tempco, ramp-steps, ramp-pick and clock_gated
       had no known-answer tests, and the tests wrote fixed files in the system's temporary folder.
     - missing test
     - Tests with known answers, both orders and garbled input, each in its own temporary folder (test::Folder).
     - meas/tests: test_lock (lock, correction), test_flip (flip), test_start (start), test_osc (osc_bands,
       osc_stress, osc_wave and the preset commands), test_ramp (ramp-tempco, ramp-steps, ramp-pick,
       ramp-trim, ramp-pair), test_clock (clock_gated, clock_miscount). The crossing command was removed with
       the loop bench's trim search.
   * - F7
     - A minus B flip of -115 to +120 ps in 5 of 8 mismatch samples at tt, a dead zone of up to +-0.6%.
     - misses freq_error
     - The mux switches are 16 um, since the latch's kickback reached RACT through the selected switch (over
       100 ps alone in sample 1). Each ramp is cut off by one shared clock gated by its retimed phase, since
       each ramp's own phase flop made 25 ps (failure note 3.7). The discharge switches are 10 um (note 3.8).
       This changes the ramp's timing from the plan, and the plan's text in the ramp timing document follows
       it, with the open points of its reading against the plan. The part common to all samples came from
       bank plates started charged on ramp A alone and from ckc driven by the flops' ckn. The decks now start
       the plates uncharged and ckc has its own first stage (note 3.45). A remainder of 3.9 to 5.9 ps in the
       latch searches is listed as review.ramp_common_ab.
     - Row decision_ab (decision.ab_ps, 8 fixed-seed mismatch samples at tt, at most 10 ps) and row
       decision_frozen (decision.frozen_ps, at most 1 ps, R2) in bench decision. Unit tests of ramp-pair
       with a stuck decision as a case that must fail. Row flip_ab of the drawn ramp's configuration (bench
       flip, at most 2 ps) with unit tests of ramp-held in which a stopped phase, a dead ramp and a one-sided
       ramp must fail.
   * - F8
     - The kit's res_high_po head has no tc, and the temperature cancellation leans on it. The earlier head
       model's tc would move the frequency by an estimated +3.9% and -2.6%.
     - risk to freq_error
     - None yet. The cancellation is built from the heads' share (about half of the string and of the
       divider's lower leg), so longer pieces alone would also remove the divider's temperature slope, and
       the head share must fall below about 3% for the earlier tc to stay inside the row. The dependency is
       stated beside freq_error in README.
     - Sensitivity run outside CI (failure note 3.15): the tempco bench at tt, once on the kit and once with
       the earlier head tc in a local copy of the resistor file. freq_error goes from -0.73 to +0.38% to
       -8.22 to +0.34%. Listed in signoff/pending.
   * - F9
     - At ss, -40 C and 1.71 V the dividers gave CKR of 7.44 ns instead of 8.64 ns at 3.7 GHz.
     - degrades margin
     - Stronger TSPC precharge in div2 and div16.
     - Row div_count (div.miscount, 0 allowed): every 100 MHz point from 2.9 to 3.8 GHz at every corner and at
       -40 and 125 C. Unit tests of clock_miscount, where a divider that stops counts as a miscount.
   * - F10
     - An off bank plate held at VDD reached 2.49 V at ff_cold, -40 C, band 0 (one osc deck). With the plates
       moved to mid-supply, an on plate 77 mV below VSS gave 1.953 V across the bit-4 switch at ff, 125 C.
     - degrades reliability
     - Off plates are biased at VDD / 2 from a divider, and two small NMOS per bit tie an on bit's plates to
       VSS, so they recover from the tank's common-mode step in about 1 ns.
     - Row bank_switch_stress (1.95 V), osc bench at every corner at -40 and 125 C: 1.919 V worst (ff_cold,
       125 C). The osc bench prints the highest plate voltage (1.485 V at ff_cold). Unit tests
       switch_stress_known_answer_in_either_order and switch_stress_refuses_missing_or_garbled_input.
   * - F11
     - Ramp and sampler carried no wire loads, and devices with nf carried single-finger junction areas.
     - figure optimistic
     - Estimated Cw capacitors on A, B, S, RACT, VTH, RIDL and the clock lines of ramp and sampler until they
       are drawn, and junction areas that follow nf in every block.
     - Every bench that uses ramp or sampler runs with these loads. They are replaced by extraction when the
       two blocks are drawn (the layout's issue).
   * - F12
     - Four netlists are written by scripts, and the loop model had no folder of its own.
     - style
     - The measurement tool moved to meas/, and model/ holds the loop model alone. The hand-written ramp and
       sampler proved equal by netgen come with their layout, and the output path last, so this part is
       deferred to the layout's issue and the last issue. The sampler is now hand-written and netgen matched
       it to the generated netlist device for device (failure note 9.1).
     - The netgen comparison of failure note 9.1 for the sampler. Not covered yet for outdiv and outbuf
       (listed in signoff/pending).
   * - F13
     - The loop bench stopped at ss_hot and ff_cold, because its crossing runs left the 12 ns clock's window.
     - misses lock_corners
     - Flip sweeps of the twin clock that move their window toward the flip when they see one kind of decision
       only, so no corner can leave every window.
     - Bench loop at tt, ss_hot and ff_cold (row lock_corners). Unit tests flip_sides_when_the_sweep_misses
       and flip_counts_misses. The trim search no longer stops. The threshold divider's start-up excursion,
       traced to a charge put onto the divider when the ramps and the latch start, is cancelled by starting
       the divider from the settling run's own fitted excursion (failure note 5.18), and the loop locks at
       tt, ss_hot and ff_cold in single sim runs (model_err_pct 16.4, 17.2 and 6.2%).
   * - F14
     - CI took about 40 minutes before the logic, model, decision, spur and layout benches existed.
     - degrades the project
     - Each bench's and fault's wall time and CPU minutes are given in README, and faults are aimed at short
       benches.
     - README section 6 gives each bench's wall time and CPU minutes from the CI run, where every bench
       prints its own cpu_s, and the run's total from /usr/bin/time. The benches were cut with their row
       figures kept within a tenth of their margins, except model_agreement at tt, which moved from 16.74 to
       17.09% with the characterisation's pair flip search (a tenth of its margin is 0.33%, failure note
       5.25), and the cuts tried and taken out are recorded too
       (failure notes 1.11, 1.12, 2.10, 2.11, 3.16, 3.18 to 3.25, 4.11 to 4.14, 5.22 to 5.25, 8.5 and 8.8
       to 8.11). The CI run of commit 0b60fa0 took 181.5 CPU minutes in `signoff run` (262.7 before), and a
       second run of the same benches at commit 26b374a took 175.6, so the budget of 180 is met by one run and
       missed by the other. After the rows of section 6 were added, the CI run of commit af48018 took 192.7
       CPU minutes with signoff starting half as many benches as cores, under the ceiling of 210 and over
       the aim. The CI run of commit 314d87f, alone on the machine, took 270.4 CPU minutes, with the benches
       that had not changed at 1.28 to 1.5 times their minutes of af48018, and F14 stays open and listed in
       signoff/pending.

4. Findings on the plan for the remaining work
==============================================

A reading of the plan for the logic, model and corner work raised the findings below before that work
started. Each was folded into the work as stated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A transistor run started 0.4% off lock passed a latch stuck at DN, because 13 judged periods correct
       only 0.09%.
     - check cannot fail
     - The run starts off lock so that its error changes sign, and it needs an UP after the crossing.
     - Unit test correction_probes_of_a_broken_loop_fail (decisions stuck at DN from either side). Bench loop
       starts five decision steps fast of the settling run's lock (failure notes 5.19 and 5.21).
   * - P2
     - A decision window read from a noiseless transient is as sharp as its sweep.
     - misses loop_bandwidth
     - The window comes from .noise of the latch over the ramp's slope, and the decision curve gives only
       the offset.
     - Bench model (latch_noise.sp in the characterisation).
   * - P3
     - CI time was stated two ways.
     - degrades the project
     - One budget of 180 CPU minutes, CPU minutes reported per bench and per fault, faults on short benches.
     - README section 6. The budget is not met yet (F14, signoff/pending).
   * - P4
     - Benches would have passed results to each other (logic estimate, model parameters).
     - figure from another run
     - The loop and model benches measure their own blocks, and the logic bench uses its own parameter sets
       in tests/cases.
     - Benches loop, model and logic. The power row stays pending until the loop bench makes the logic's
       estimate in its own run.
   * - P5
     - The A/B limit was half the budget.
     - misses a row
     - decision_ab allows 10 ps, a dead zone of +-5 ps or 0.05%.
     - Row decision_ab.

5. Findings during the work
===========================

The work on the corners and the CI budget raised the findings below. Each is held by the test or run in
the last column, and every figure there is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The bandwidth fit landed on the staircase of the two ramps' answers. With only ab_ps changed in the
       ff_cold parameter file, 7.95 ps gave 5.82 MHz and 8.0 ps gave 8.39 MHz, and the figure read 22 to
       48% above the -3 dB point of a sinusoidal reference.
     - check misreads
     - The step response is the mean over both ramp phases, each run against an unstepped copy of itself,
       and the 1 - 1/e crossing is interpolated on ln(1 - y) (failure notes 8.6 and 8.7).
     - Model tests bandwidth_is_smooth_in_ab_at_ff_cold and bandwidth_is_the_minus_3_db_point. Bench model
       at tt, ss_hot and ff_cold (4.70, 2.85 and 4.41 MHz in single sim runs).
   * - W2
     - The ramps' shared cut-off clock ckc is gated by pfa and pfb, and a phase that moves while ckc is
       high would send a runt cut-off pulse to a steering switch. No bench measured the margin.
     - degrades margin
     - None needed on the schematic. The margin is 53.9, 78.5 and 38.8 ps at tt, ss_hot and ff_cold, which
       leaves room for about 12 fF of ckc wire (failure note 3.17).
     - Row ckc_gating (ramp.ckc_margin_ps, at least 25 ps) in bench ramp at every corner. Unit tests of
       hmeas ramp-gating keep a phase moving while ckc is high, a stopped ckc and phases that never move as
       cases that must fail.
   * - W3
     - Row bank_switch_stress was read at VCTRL 0.3 and 1.5 V in every band and at 0.9 V only in the bands
       holding 3.2 GHz, while the swing, and the stress with it, peaks mid-range (ff_cold, 125 C: band 16
       gave 1.91874 V at 0.9 V against 1.91492 V at the range ends).
     - check misreads
     - The osc bench also runs bands 0, 1, 2, 4, 8, 16 and 31 at 0.9 V, so that every bank bit is judged on
       and off at mid-range (failure note 1.13).
     - Row bank_switch_stress in bench osc at every corner, -40 and 125 C: 1.91958 V at ff_cold, 125 C
       (band 8 at 0.9 V) in sim run osc_ff against 1.95 V.
   * - W4
     - The transistor run's start is counted from the settling run's lock, which moved by 7 decision steps
       at tt when only the settling run's start changed (9.9816 to 9.9884 ns), while the transistor loop's
       own turn stayed within 1.1 to 1.7 ps. With the flip sweeps replaced by the characterised flips, the
       run landed 16 steps fast of its turn and locked read 0 at tt (failure note 5.22).
     - degrades margin
     - None yet. The sweeps, the 120-period settling run and the five-step start stay, and the 18-period
       run leaves about four steps of room at tt (failure note 5.25). A start aimed from the transistor
       loop's own turn is left open (signoff/pending, review.loop_start).
     - Bench loop at every corner (rows lock_typical and lock_corners).
   * - W5
     - A loop held between the flips of ramps A and B, UP and DN in turn, fails the transistor run's
       correction check as a dead ramp does (ss_hot with a 104-period settling run, failure note 5.24).
     - check misreads
     - None yet. The settling run keeps 120 periods, so no corner starts there today (signoff/pending,
       review.correction_hold).
     - Bench loop at every corner. Unit tests of hmeas correction keep one ramp stuck and ramps four steps
       apart as cases that must fail.
   * - W6
     - The band sweep's frequencies depend on how each run starts, because the off-plate bias VMID settles
       with an 84 ns time constant: up to 0.08% (band 1 at 0.3 V, tt, -40 C).
     - minor
     - None, because band_margin keeps at least 0.39% of margin and every run starts the same way (failure
       note 1.12).
     - Rows band_margin and band_overlap in bench osc at every corner, -40 and 125 C.
   * - W7
     - CLK_OUT at VDD from 130 ns of a 200 ns supply ramp, reset held, until the LC's first output frame.
     - misses a row
     - EN resets the output divider's gate, selection and retime flops (failure note 4.15).
     - Bench powerup (output_held_low, powerup_gated).

6. Findings on the logic, model and corners
===========================================

A review of the revision that closed the loop at every corner read the netlists, benches, model and logic,
ran a clean-clone CI run and short block runs at the crossings, and probed the loop check and the logic with
mutants. A later reading of the ramp's revision corrected the first fixes of G1 to G3 before they were built
(trim span from the divider's width bias, the bodies' limit on the cancellation, the release step under a
long filter). The findings and their tests are given in the following table. Figures are from the
schematic runs named in the failure notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The 27 C trim needed code 126 of 127 at ss, 1.71 V, 125 C with res and cap low, and code 0 at ff,
       1.89 V, -40 C with res and cap high, where the flip was still 10.012 ns. The divider's ratio k moved
       from 0.318 to 0.342 with the poly width bias, and the tempco bench accepted any trim within 1% of 10 ns.
     - misses freq_error once drawn, check cannot fail
     - Wide divider legs, the upper one of both poly kinds, so that k stays within 1.3% over every corner
       and crossing, and a string ratio of 1.07246 a tap (failure notes 3.26 to 3.28). The tempco bench
       counts the trimmed flip's own offset from 10 ns and stops at code 0 or 127 (3.41, 3.42).
     - Rows trim_reach (every corner) and trim_reach_crossing (ss_hot and ff_cold with the other passives),
       at least two codes to spare, in bench tempco. Unit tests of ramp-spare and ramp-tempco.
   * - G2
     - With the kit's per-device head tc of res_high_po, freq_error at tt read -8.22 to +0.34%.
     - design risk
     - Head shares chosen again for the least sensitivity that still holds freq_error (failure note 3.29).
       The bodies of the two specified resistors cannot cancel the drift alone, so the dependency is reduced
       and shown, not removed.
     - Stretch row freq_error_head_tc in bench tempco at tt, the head model read from the kit at run time.
       Listed as review.F8 in signoff/pending.
   * - G3
     - A 1 ns supply pulse over the latch edge moved the flip by 0.061, 0.069 and 0.057% per mV at tt,
       ss_hot and ff_cold, because VTH followed VDD at once while the ramp low-passed it.
     - degrades margin
     - VRAMP filtered by 80 ohm and 124 pF (10 ns), a capacitor sized for the next ramp's release step as
       well (failure notes 3.30, 3.32, 3.40).
     - Row supply_bounce (at most 0.01% per mV, every corner) in bench bounce, with unit-test probes of a
       threshold that follows VDD, a pulse that never arrives and a swapped sign. Row decision_frozen at tt
       and ss_hot.
   * - G4
     - The tank reached 1.944 V at ff_cold (band 0, VCTRL 1.5 V) against 1.95 V, and no row read it.
     - degrades margin
     - 16 ohm in the PMOS pair's supply lowers the tank's peak (failure notes 1.14 to 1.16).
     - Row tank_stress (osc.tank_stress_v, at most 1.95 V, every corner at -40 and 125 C) in bench osc, and
       a unit-test probe of a tank peaking at 1.98 V.
   * - G5
     - An LC deaf to VCTRL drifting 0.3 to 0.6 decision steps a period, and a wrong-sign LC drifting 2 steps
       a period, passed every check of the transistor run.
     - check cannot fail
     - Each judged period's frequency change is fitted against the change of its mean VCTRL. The gain must
       lie within 25% of the loaded Kvco, the drift under 0.25 step a period and the error within three
       steps after the first crossing (failure note 5.28).
     - Rows lock_typical and lock_corners (loop.locked needs the fit). Unit tests of the deaf, inverted and
       resistor-fed LC and of stuck decisions, which must fail, and of a ramp held at DN in the period-two
       alternation, where the error's zero comes from both ramps' decisions (failure note 5.29).
   * - G6
     - model_agreement compared one decision at ff_cold, with A/B from the flip-pair deck and Kvco from an
       oscillator run without the loop's VCTRL network.
     - weak evidence
     - A start offset a corner, Kvco and band points from loaded oscillator runs, and A/B from the
       transistor run's own flips. The flip-pair deck's disagreement is explained in failure note 8.12.
     - Rows model_agreement and model_decisions (at least four decisions before the crossing) in bench
       loop at every corner. The start remains listed as review.loop_start.
   * - G7
     - The model raised GATED half a period after the request, so a logic that leaves TRACK on the next
       edge passed all twelve cases of the logic bench.
     - check cannot fail
     - GATED comes from a model of outdiv's gate synchroniser and frame load at 32 phases, and every band
       or PRE change is judged against it (failure note 7.4).
     - Row logic_bench. The mutant that leaves TRACK at once must fail it (gate probe in bench logic), and
       model test gated_answers_at_the_frame_load.
   * - G8
     - Removing the reset of any of eight control registers left the reset test at zero.
     - check cannot fail
     - A Yosys count of flop bits without a reset (failure note 7.5).
     - Row reset_flops in bench logic. The eight unreset mutants must read above zero (unreset probe).
   * - G9
     - TRIM 58 written at 30 us ended in cal_fail at 42.7 us with band 0.
     - misses the trim flow
     - A TRIM write restarts SETTLE, SEARCH and ACQUIRE as a CTRL write does (failure note 6.3).
     - Logic bench cases trim_write_at_2us and trim_write_at_30us, lock within 20 us of the write.
   * - G10
     - With the LC stopped ten edges after lock, lock stays 1 and the gate stays open for 10 us.
     - misses a safety function
     - None yet. A CKR-loss detector is a function beyond the specification, to be built once the
       specification stands.
     - Listed as review.G10 in signoff/pending.
   * - G11
     - The ramp bench stopped at ss, -40 C on a shallow dip of RACT - VTH. The coldstart bench stopped at
       300 ns, before CKR starts at ss, -40 C. The decision bench drew its own seeds.
     - check cannot run
     - The mux swap is read from the mux gates (failure note 3.43). The cold-start run ends at the twelfth
       CKR edge (2.14). The decision samples come from signoff's seeds (3.44).
     - Rows cold_start, cold_start_time and cold_start_logic at -40 and 125 C. Row decision_ab with
       samples. Unit tests of the swap and of the start window. The ramp bench at ss, -40 C outside CI
       (crossing.trim_step_ss_cold in signoff/pending).
   * - G12
     - lpf.sp used a res_high_po width the kit does not have, the osc deck loaded the wrong tank side,
       coldstart.sp held GATED open, and loop_bandwidth was never run at the crossings.
     - minor
     - Kit width of 1.41 um, loads as in the core, GATED closed (failure notes 1.15, 2.12, 2.13).
     - Benches ripple and osc. The crossings table (doc/crossings.rst) gives loop_bandwidth of 3.2 to 6.5 MHz
       at the crossings. Its misses are listed as review.crossing_ripple and review.crossing_model_start.
