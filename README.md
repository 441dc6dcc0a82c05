# hammock-clock

hammock-clock is a crystal-less 3.2 GHz clock generator IP for the fabric clock of a network-on-chip die,
built in SKY130 at 1.8 V (1.71 to 1.89 V) for -40 to 125 C. An on-chip RC ramp is the frequency reference.
The LC oscillator's clock, divided by 32, restarts the ramp at 100 MHz, and a strong-arm latch judges at the
next divided edge whether the ramp has crossed its threshold. The decision, widened into an up or a down
pulse, drives a charge pump into the varactors, so the bang-bang loop locks the LC oscillator to 32 times the
RC constant's frequency. An output divider of 8, 16 or 32 delivers 400, 200 or 100 MHz into 200 fF.

## 1. Block diagram

```
              UP/DN  +------+  VCTRL  +------------------+ 3.2 GHz +------+ 1.6 GHz +-------+ 100 MHz CKR
      +------------> |  cp  |-------->| osc + coil       |-------->| div2 |-------->| div16 |-----+
      |              | lpf  |         | 5-bit MIM bank   |  lcbuf  +------+         +-------+     |
      |              +------+         +------------------+    |                                   |
      |                                        ^ band         +--> outdiv /8 /16 /32 --> outbuf --> clk_out
      |  +---------+  RACT, VTH   +--------+   |                       ^ ratio, gate               |
      +--| sampler |<-------------|  ramp  |<--------------- CKR ------+---------------------------+
         +---------+  RIDL, VLO   +--------+
              | DEC, ALIVE             ^ trim[6:0], PH
              +------------> hammock_ctrl (logic: band search, lock and stall judges, serial registers)
```

## 2. Results

Every figure below comes from the schematic (the drawn sampler passes its DRC, LVS and decision_offset row in
signoff/sampler.toml, but every bench of signoff/hammock.toml still simulates the schematic). The benches' figures come from the CI
run of commit 314d87f (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/hammock.toml`), in
which the loop locked at every corner. "sim" is `signoff sim signoff/hammock.toml BENCH --corner CORNER`, and "by
hand" is a run outside CI whose failure note gives the method. Model figures come from the loop model with
parameters measured by the same bench run on the schematic. Limits are the specification's unless marked as
the plan's or the project's. Corners are tt, ss_hot and ff_cold, in that order.

| Row (figure) | Value | Limit | Bench, run, view |
|---|---|---|---|
| band_margin (osc.band_margin_pct) | 1.16, 1.32, 0.87% (worst of -40 and 125 C) | 0.5% min | osc, CI, schematic |
| band_overlap (osc.band_overlap_pct) | 3.43, 3.44, 3.36% | 0.1% min | osc, CI, schematic |
| bank_switch_stress (osc.switch_stress_v) | 1.824, 1.731, 1.920 V (each bank bit also at 0.9 V) | 1.95 V max (project) | osc, CI, schematic |
| tank_stress (osc.tank_stress_v) | 1.8, 1.71, 1.910 V (VDD where no tank voltage exceeds it) | 1.95 V max (project) | osc, CI, schematic |
| Highest off-plate voltage (osc.plate_max_v) | 1.44, 1.42, 1.48 V | | osc, CI, schematic |
| Peak local Kvco | 188, 214, 173 MHz/V (125 C) | | osc, CI, schematic |
| trim_step (ramp.trim_step_pct) | 0.466, 0.465, 0.480%; met on the schematic; missed on the drawn ramp and sampler, which the specification names (signoff/pending layout.ramp, layout.sampler) | 0.5% max | ramp, CI, schematic |
| ckc_gating (ramp.ckc_margin_ps) | 85.5, 114.6, 67.1 ps | 25 ps min (project) | ramp, CI, schematic |
| freq_error (tempco.err_pct) | -0.77 to +0.32, -0.67 to +0.49, -0.35 to +0.44%; met on the schematic; missed on the drawn ramp and sampler, which the specification names (signoff/pending layout.ramp, layout.sampler) | +-1.0% | tempco, CI, schematic |
| freq_error_stretch (tempco.err_pct) | missed at every corner (same figures) | +-0.5% (stretch) | tempco, CI, schematic |
| trim_reach (tempco.trim_spare_codes) | 58, 8, 11 codes | 2 min (project, G1) | tempco, CI, schematic |
| trim_reach_crossing (tempco.cross_spare_codes) | 8 (ss, res and cap low), 5 (ff, res and cap high) | 2 min (project, G1) | tempco, CI, schematic |
| freq_error_head_tc (tempco.head_tc_err_pct) | -6.85 to +0.16% (tt) | +-1.0% (project, stretch, G2) | tempco, CI, schematic |
| supply_bounce (bounce.shift_pct_per_mv) | 0.0037, 0.0033, 0.0043% per mV | 0.01 max (project, G3) | bounce, CI, schematic |
| decision_ab (decision.ab_ps) | 5.88 ps (worst of 8 mismatch samples drawn by signoff, tt, 0 to 5.88 ps; each difference known to about +-1 ps) | 10 ps max (project) | decision, CI, schematic |
| decision_frozen (decision.frozen_ps) | 0.245, 0.245 ps (tt, ss_hot) | 1 ps max (project) | decision, CI, schematic |
| lock_typical (loop.locked) | 1 (tt) | 1 | loop, CI, schematic |
| lock_corners (loop.locked) | 1, 1, 1 | 1 | loop, CI, schematic |
| model_agreement (loop.model_err_pct) | 14.8, 16.4, 10.7% (failure note 5.30) | 20% max | loop, CI, schematic and model |
| model_decisions (loop.model_decisions) | 4, 7, 5 | 4 min (project, G6) | loop, CI, schematic |
| Transistor blocks' power (loop.analog_power_mw) | 8.83, 7.98, 10.02 mW | power row: 20 mW for the whole IP (pending) | loop, CI, schematic |
| lock_time (model.lock_time_us) | 4.52, 4.56, 4.42 us | 20 us max | model, CI, model |
| loop_bandwidth (model.bandwidth_mhz) | 4.45, 3.84, 4.51 MHz | 10 MHz max | model, CI, model |
| stall_detect (model.stall_periods) | 7, 7, 7 periods | 16 max | model, CI, model |
| Period jitter from dither and ripple alone (model.pj_dither_ps) | 0.54, 0.68, 0.51 ps | period_jitter row pending | model, CI, model |
| high_time (outdiv.high_min_ns) | 1.251, 1.244, 1.256 ns | 1.19 ns min | outdiv, sim runs f_od_CORNER of commit 95b7eab, schematic |
| low_time (outdiv.low_min_ns) | 1.248, 1.250, 1.243 ns | 1.19 ns min | outdiv, sim runs f_od_CORNER of commit 95b7eab, schematic |
| duty_stretch (outdiv.duty_err_pct) | 0.37% worst of 8 samples (tt, CI run of commit 8d0e97c) | 1% (stretch) | outdiv, CI, schematic |
| div_count (div.miscount) | 0 at every corner, -40 and 125 C | 0 (project) | div, CI, schematic |
| decision_ripple (ripple.swing_mv) | 2.77, 2.87, 2.97 mV | 3 mV (plan, R10) | ripple, CI, schematic |
| gain_step_up, gain_step_dn (ripple.icp_hi_up_ratio, _dn_ratio) | 1.995 and 1.998, 1.992 and 1.999, 1.995 and 1.999 | 1.8 to 2.2 (plan, R9) | ripple, CI, schematic |
| bias_start (ripple.bias_start_us) | 0.150, 0.178, 0.121 us | 1 us (plan, R5) | ripple, CI, schematic |
| cold_start, cold_start_time (coldstart.started, start_us) | 1 at every corner and temperature, and 0.176 and 0.142, 0.250 and 0.184, 0.124 and 0.103 us (-40 and 125 C) | 1, 2 us (R5) | coldstart, CI, schematic |
| cold_start_logic (coldstart.logic_settle) | 1 at every corner, -40 and 125 C | 1 (R5) | coldstart, CI, schematic and Icarus |
| output_held_low (powerup.out_high_pct) | 10.7, 14.9, 10.0% of VDD (during the ramp near 0.5 V; 0 V once VDD is in range) | 25% max (project) | powerup, sim runs f_pu_CORNER of commit 95b7eab and the CI run of commit 8d0e97c, schematic |
| powerup_gated, powerup_frames (powerup.gated_low_ns, lc_frames) | 0, 0, 0 ns and 4, 3, 3 frames | 0 ns max, 2 min (project) | powerup, sim runs f_pu_CORNER of commit 95b7eab and the CI run of commit 8d0e97c, schematic |
| logic_bench, logic_reset, reset_settle, reset_flops | 0, 0, 0, 0 | 0 | logic, CI, Verilator, Icarus and Yosys |

The frequency error holds with the kit's combined res_high_po model, whose contact heads have no temperature
coefficient. With the head coefficients of the kit's per-device model (tc1 = -4.3e-4/K, tc2 = 1.2e-5/K2) it
is -6.85 to +0.16% at tt (row freq_error_head_tc), because the cancellation needs the heads' share of the
string and of the divider's lower leg. The bodies of the two resistors cannot cancel the drift alone, so the
head shares were chosen for the least sensitivity that still holds freq_error (ramp timing, section 5). The
design depends on the kit's head model for this row.

## 3. Closed loop

The whole transistor deck costs about 2400 to 2700 CPU seconds a simulated microsecond on a busy machine
(loop, transistor run at each corner, CI run of commit 0b60fa0; about 3300 with every core busy), so a run from enable to lock would take well over an hour a corner. The loop bench therefore
uses the specification's two-run form at every corner, and the loop model covers the rest.

1. Trim. Sweeps of a behavioural clock across the decision flip find the trim code nearest 10 ns: a wide pass
   at code 64 from 6.5 to 15 ns, then a fine pass of 5% either side at the code that the trim law picks. A pass
   that sees one kind of decision only moves its window toward the flip, up to three times.
2. Band and oscillator law. A bisection of the transistor oscillator at 0.9 V finds the band nearest 32
   times the flip frequency (bands 0 and 31 are run only when the bisection stops beside one of them), and
   that band is then run at 0.6 and 1.2 V and around the settled VCTRL.
3. Settling run. Bias, ramp, sampler, pump and filter are transistors, the oscillator and dividers are the
   fitted twin (bench/behav). The loop starts 0.3% above lock and runs 120 reference periods. It counts as
   locked when, over the last 64 decisions, 16 to 48 are up, VCTRL stays inside 0.3 to 1.5 V and drifts less
   than eight decision steps between the window's halves, and the frequency has stayed within 0.1% of the
   window's mean since before the window.
4. Transistor run. Every block is a transistor, started a number of decision steps a corner from the
   settling run's lock (one at tt, two at ss_hot and two at ff_cold, failure note 5.30), for 20
   reference periods (the first six are not judged). The start VCTRL comes from oscillator runs with the loop
   filter and the idle pump on VCTRL (failure note 5.26). The ramp's supply filter and threshold divider start
   at their running levels, ramp A connected and both ramp capacitors empty (failure note 5.29). Each judged
   period must hold exactly 32 LC cycles and lie within 0.6% of the settled lock period. VCTRL must step in
   the direction of each decision, every decision must oppose an error larger than one decision step, and at
   least one decision must turn back after the error's change of sign. The error is counted from the
   midpoint of the flips of ramps A and B when each ramp's own decisions turn in the judged periods. A loop
   that reaches its flip from one side and settles into the period-two alternation leaves one ramp on the
   decision it came in with; the error is then counted from the flip of both ramps' decisions together, and
   each ramp must have given both decisions somewhere in the run, which a stuck ramp never does. A
   least-squares line through each period's frequency change against the change of its mean VCTRL must give
   a gain within 25% of the loaded oscillator points' Kvco at the run's mean VCTRL and a drift under 0.25
   decision step a period, and the error must stay within three decision steps from its first change of sign
   on (failure note 5.28).
5. Model agreement. From the same run's ramp, sampler and pump figures (bench/characterise.sh), the loaded
   oscillator points of step 4 and the A and B flips of the transistor run itself (equal, when one ramp did not
   turn), the loop model predicts the
   transistor run period by period from the same band, trim, VCTRL and error. loop.model_err_pct is the
   largest difference in the frequency correction of any judged period before the transistor run first
   crosses its flip, in percent of the transistor run's correction over those periods, and
   loop.model_decisions is the number of decisions compared. The difference in the total correction is
   printed as loop.model_total_err_pct and is never larger.

loop.locked is 1 only when the settling run locked and the transistor run passed every check. The bench prints
the transistor blocks' supply power as loop.analog_power_mw. The lock transient plot below is the settling
run at tt (`make plot-lock` draws it from the last `make` run), made before the ramp's timing change.

![Lock transient](doc/lock_transient.png)

## 4. Logic and loop model

hammock_ctrl (rtl/hammock_ctrl.sv, doc/logic.rst) is synthesisable SystemVerilog clocked by CKR. The logic
bench closes it, Verilated, around the C++ loop model (model/, doc/loop_model.rst) with parameter sets of its
own in tests/cases, and counts failed assertions: cold start to lock, each ramp alone stuck low and stuck
high, an unreachable band, a TRIM write in FAIL, in SEARCH and in ACQUIRE, loss of lock and a band write in
TRACK with band and PRE held until GATED (from a model of outdiv's gate synchroniser, at 32 phases of its
frame), and serial writes and reads at a slow and a fast sck. The reset test runs the logic in Icarus with X
on every input that reset does not fix, and Yosys counts the flop bits without a reset. Patched copies of
the RTL that leave TRACK without GATED or leave a control flop unreset must fail these checks. The coldstart
bench runs the logic in Icarus through d_cosim on the transistor CKR.

The model bench measures the ramp, sampler, pump, filter, oscillator and cold start of its own corner
(doc/characterisation.rst) and runs the model from enable through band search, acquisition and tracking.

## 5. Use

`make` runs the main job: the closed loop at typical, printing its figures. `make test` runs what CI runs: the
unit tests of the measurement code and of the loop model, the bench error tests, the drawn sampler's GDS
and `signoff run signoff/sampler.toml` (its DRC, LVS, extraction and decision_offset row, about 20 s), then
`signoff run signoff/hammock.toml`, whole, under /usr/bin/time. A unit test case that fails and stays in
is printed as a listed miss with its reason, and is listed in signoff/pending. `make plot-lock` draws the lock transient (it needs gnuplot).
`make -k crossings` runs the block benches once at the four crossings of the specification's ranges, outside CI
(doc/crossings.rst).

The project needs these tools: `signoff`, the sign-off command of this machine, which judges every row of
signoff/hammock.toml against the specification's locked limits, and whose last line is the verdict (only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending);
ngspice 45 with d_cosim; the SKY130 kit under $PDK_ROOT; Magic and Netgen with the kit's setup files;
Icarus Verilog; Verilator; Yosys; g++ and make ($PYTHON_EXE with the klayout module only for the layout
PNGs). .ci/run installs g++, make, gawk, GNU time, Icarus and Verilator where they are missing and stops if
ngspice, Yosys, Magic, Netgen or signoff is not installed.

Rows that are not met and parts that are not built yet are listed, with their reasons, in signoff/pending,
which CI prints. The design review's findings and the tests that cover them are in doc/design_review.rst, the
failures met during bring-up in doc/failures.rst, and the ramp's timing in doc/ramp.rst.

## 6. CI time

CI ran on a machine of 8 cores, with `signoff run -j 4` (benches run two or three ngspice processes each). The
table below gives each bench's wall time and CPU minutes at each corner from the CI run of commit 314d87f
(`.ci/run` on a clean clone with an empty HOME, nothing else running), from the cpu_s and wall_s that every
bench prints, summed over a corner's temperatures and mismatch samples. A fault reruns its row's bench at
every corner.

| Bench | Wall, tt / ss_hot / ff_cold (min) | CPU, tt / ss_hot / ff_cold (min) |
|---|---|---|
| osc (-40 and 125 C runs at each corner) | 3.7 / 3.8 / 4.4 | 7.2 / 7.2 / 8.3 |
| ramp | 2.8 / 2.8 / 3.4 | 4.7 / 4.9 / 5.8 |
| tempco (with the head-tc run at tt and the crossing trims at ss_hot and ff_cold) | 6.4 / 5.9 / 5.9 | 11.5 / 10.2 / 10.9 |
| bounce | 1.6 / 1.6 / 1.8 | 2.8 / 2.7 / 3.1 |
| decision (tt with 8 mismatch samples, ss_hot without) | 36.5 / 4.3 / - | 36.6 / 4.3 / - |
| outdiv (tt with 8 mismatch samples) | 6.5 / 2.1 / 3.0 | 6.1 / 2.1 / 3.0 |
| div (-40 and 125 C runs) | 1.4 / 1.4 / 1.5 | 1.4 / 1.4 / 1.4 |
| ripple | 1.6 / 1.4 / 1.6 | 1.7 / 1.4 / 1.6 |
| coldstart (-40 and 125 C runs) | 3.2 / 3.3 / 2.5 | 3.2 / 3.3 / 2.5 |
| powerup (CI run of commit 8d0e97c) | 6.4 / 3.8 / 4.2 | 6.3 / 3.8 / 4.2 |
| model | 4.7 / 4.3 / 4.6 | 5.4 / 4.9 / 5.3 |
| loop | 26.3 / 26.2 / 27.8 | 26.6 / 26.5 / 28.1 |
| logic (no corners) | 0.7 | 0.8 |
| fault lpf_c1_small (model at every corner) | 3.8 / 4.1 / 4.5 | 4.4 / 4.7 / 5.3 |
| fault hi_sink_mirror (ripple at every corner) | 1.4 / 1.4 / 1.4 | 1.4 / 1.4 / 1.4 |
| fault stall_other_ramp (logic) | 0.4 | 0.5 |

`signoff run signoff/hammock.toml` took 65.5 minutes of wall time and 266.8 CPU minutes (15850.9 s user and
154.8 s system, from /usr/bin/time in the CI log), and the whole `.ci/run` 68.8 minutes and 270.4 CPU minutes,
with the build, the unit tests and signoff/sampler.toml. The CI run of commit 8d0e97c, with the powerup bench,
took 60.5 minutes and 244.8 CPU minutes for `signoff run` (14572.7 s user, 116.2 s system) and 62.9 minutes
and 247.5 CPU minutes for the whole `.ci/run`. The CI run of commit b96269e took 50.5 minutes and 208.9 CPU
minutes for `signoff run` (12436.8 s user, 97.6 s system) and 54.0 minutes and 212.8 CPU minutes for the
whole `.ci/run`, still over the ceiling. That is over the ceiling of 210 CPU minutes, so review
finding F14 stays listed in signoff/pending. The run of commit af48018 took 192.7 CPU minutes. Benches whose
circuits and decks did not change since then took 1.28 to 1.5 times their CPU minutes of that run (outdiv 11.4
against 7.6, coldstart 8.9 against 6.6, ripple 4.6 against 3.6), so this machine ran ngspice about a third
slower than then. The loop bench alone takes 81 CPU minutes and the decision bench 41.

## 7. Files

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block on kit devices, and hammock.sp, the analog core that joins them |
| analog/gen/ | the scripts that write outdiv.sp and outbuf.sp from their sizes (`make netlists`); those two files say so in their first lines |
| layout/ | Magic Tcl layout scripts of the drawn blocks (sampler.tcl, ramp.tcl) and the PNG renderer; `make layout-sampler` and `make layout-ramp` write the .mag and GDS (the sampler's LVS netlist too) into build/layout and the PNGs into doc/ |
| rtl/ | hammock_ctrl, the control logic |
| model/ | the C++ loop model around the Verilated logic, its logic bench and its unit tests |
| bench/ | command benches (NAME.sh), their decks (decks/), the logic's test files (logic/) and the behavioural twins used only by benches (behav/) |
| meas/ | C++ measurement code (hmeas) and its unit tests |
| tests/ | the model's parameter sets (cases/, written by model_params.py), the planted faults (faults/) and the bench error tests |
| signoff/ | hammock.toml, the locked hammock.limits.toml (a copy, never edited), sampler.toml and ramp.toml (the drawn blocks as blocks of their own; CI runs sampler.toml) and pending |
| doc/ | datasheets of the logic, the loop model, the characterisation and the ramp timing, the design review table, failure notes, plot scripts and plots |
