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

Every figure below comes from the schematic (no block is drawn yet). Each names its bench and corner and the
run that made it: "CI" is the partial `.ci/run` on a clean clone of this revision, stopped by the session's end
after the osc, ramp and outdiv benches had finished; "sim" is `signoff sim signoff/hammock.toml BENCH
--corner CORNER`; "tempco runs" are signoff sim runs of the tempco bench at each corner. Limits are the
specification's unless marked as the plan's.

| Figure | Value | Limit | Bench, corner, run |
|---|---|---|---|
| lock_typical (loop.locked) | 1 | 1 | loop, tt, sim |
| Settling run locked (twin oscillator and dividers) | 1, settled in 0.11 us from +0.11% | 1 | loop, tt, sim |
| Transistor run: LC cycles in each of 11 judged periods | 32 in every period | 32 | loop, tt, sim |
| Transistor run: VCTRL step follows each decision | every period | every period | loop, tt, sim |
| Transistor power, logic not counted | 8.73 mW | 20 mW | loop, tt, sim |
| CPU time of the whole transistor deck | 3400 to 4160 s a simulated us (the second on a loaded machine) | | loop, tt, sim |
| lock_corners at ss_hot and ff_cold | not reached: the bench's trim search stops there | 1 | loop, sim (see signoff/pending) |
| Band margin around 3.2 GHz +-1% | 1.00% worst (ff_cold at -40 C) | 0.5% min | osc, every corner at -40 and 125 C, CI |
| Band overlap | 3.25% worst (ff_cold at -40 C) | 0.1% min | osc, every corner at -40 and 125 C, CI |
| Peak local Kvco | 208 MHz/V (ss_hot at 125 C) | | osc, CI |
| Largest trim step | 0.472% tt, 0.537% ss_hot, 0.477% ff_cold | 0.5% max | ramp, CI (ss_hot unmet) |
| Trim span in RC | 1.76 | 1.75 min (plan) | ramp, tt, CI |
| Frequency error after trim, step included | -0.64 to +0.23% tt, -0.61 to +0.33% ss_hot, -0.50 to +0.26% ff_cold | +-1.0% (+-0.5% stretch) | tempco, tempco runs |
| Least output high and low time | 1.243 ns (ff_cold) | 1.19 ns min | outdiv, every corner, CI |
| Output duty error under mismatch (stretch) | 0.29% (ff_cold) | 1% | outdiv, CI |
| VCTRL spike plus step of one decision | 2.77 mV tt, 2.87 ss_hot, 2.97 ff_cold | 3 mV (plan, R10) | ripple, sim |
| Pump current, tracking (up, down) | 19.3, 18.7 uA | 20 uA (plan) | ripple, tt, sim |
| HI gain step | 1.997 | 2x (plan, R9) | ripple, sim |
| Enable to steady CKR | 0.156 us tt, 0.183 us ss_hot, 0.127 us ff_cold | 2 us (R5) | coldstart, sim |

## 3. Closed loop

The whole transistor deck costs about 2100 to 2300 CPU seconds a simulated microsecond (loop, transistor run
at tt and ss_hot), so a run from enable to lock would take well over an hour a corner. The loop bench therefore
uses the specification's two-run form at every corner, and the loop model covers the rest.

1. Trim. Sweeps of a behavioural clock across the decision flip find the trim code nearest 10 ns: a wide pass
   at code 64 from 6.5 to 15 ns, then a fine pass of 5% either side at the code that the trim law picks. A pass
   that sees one kind of decision only moves its window toward the flip, up to three times.
2. Band and oscillator law. The transistor oscillator runs in every band at 0.9 V, then around the settled
   VCTRL in the band nearest 32 times the flip frequency.
3. Settling run. Bias, ramp, sampler, pump and filter are transistors, the oscillator and dividers are the
   fitted twin (bench/behav). The loop starts 0.3% above lock and runs 120 reference periods. It counts as
   locked when, over the last 64 decisions, 16 to 48 are up, VCTRL stays inside 0.3 to 1.5 V and drifts less
   than eight decision steps between the window's halves, and the frequency has stayed within 0.1% of the
   window's mean since before the window.
4. Transistor run. Every block is a transistor, started two decision steps fast from the settled VCTRL, for
   20 reference periods (the first four are not judged). Each judged period must hold exactly 32 LC cycles and lie within 0.6% of the settled lock
   period. VCTRL must step in the direction of each decision, every decision must oppose an error larger than
   one decision step, and at least one UP must follow the error's change of sign.
5. Model agreement. From the same run's ramp, sampler and pump figures (bench/characterise.sh) and the
   oscillator points of step 2, the loop model predicts the transistor run period by period from the same
   band, trim, VCTRL and error. loop.model_err_pct is the largest difference in the frequency correction of
   any judged period before the transistor run first crosses its flip, in percent of the transistor run's
   correction over those periods. The difference in the total correction is printed as
   loop.model_total_err_pct and is never larger.

loop.locked is 1 only when the settling run locked and the transistor run passed every check. The bench prints
the transistor blocks' supply power as loop.analog_power_mw. The lock transient plot below is the settling
run at tt (`make plot-lock` draws it from the last `make` run), made before the ramp's timing change.

![Lock transient](doc/lock_transient.png)

## 4. Logic and loop model

hammock_ctrl (rtl/hammock_ctrl.sv, doc/logic.rst) is synthesisable SystemVerilog clocked by CKR. The logic
bench closes it, Verilated, around the C++ loop model (model/, doc/loop_model.rst) with parameter sets of its
own in tests/cases, and counts failed assertions: cold start to lock, each ramp alone stuck low and stuck
high, an unreachable band, a TRIM write in FAIL, loss of lock with band and PRE held while the gate is open,
a band write in TRACK, and serial writes and reads at a slow and a fast sck. The reset test runs the logic in
Icarus with X on every input that reset does not fix. The coldstart bench runs the logic in Icarus through
d_cosim on the transistor CKR.

The model bench measures the ramp, sampler, pump, filter, oscillator and cold start of its own corner
(doc/characterisation.rst) and runs the model from enable through band search, acquisition and tracking.

## 5. Use

`make` runs the main job: the closed loop at typical, printing its figures. `make test` runs what CI runs: the
unit tests of the measurement code and of the loop model, the bench error tests, then
`signoff run signoff/hammock.toml`, whole. `make plot-lock` draws the lock transient (it needs gnuplot).

The project needs these tools: `signoff`, the sign-off command of this machine, which judges every row of
signoff/hammock.toml against the specification's locked limits, and whose last line is the verdict (only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending);
ngspice 45 with d_cosim; the SKY130 kit under $PDK_ROOT; Icarus Verilog; Verilator; g++ and make. .ci/run
installs g++, make, gawk, Icarus and Verilator where they are missing and stops if ngspice or signoff is not
installed.

Rows that are not met and parts that are not built yet are listed, with their reasons, in signoff/pending,
which CI prints. The design review's findings and the tests that cover them are in doc/design_review.rst, the
failures met during bring-up in doc/failures.rst, and the ramp's timing in doc/ramp.rst.

## 6. CI time

CI_TIME_TEXT

## 7. Files

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block on kit devices, and hammock.sp, the analog core that joins them |
| analog/gen/ | the scripts that write ramp.sp, sampler.sp, outdiv.sp and outbuf.sp from their sizes (`make netlists`); those four files say so in their first lines |
| rtl/ | hammock_ctrl, the control logic |
| model/ | the C++ loop model around the Verilated logic, its logic bench and its unit tests |
| bench/ | command benches (NAME.sh), their decks (decks/), the logic's test files (logic/) and the behavioural twins used only by benches (behav/) |
| meas/ | C++ measurement code (hmeas) and its unit tests |
| tests/ | the model's parameter sets (cases/, written by model_params.py), the planted faults (faults/) and the bench error tests |
| signoff/ | hammock.toml, the locked hammock.limits.toml (a copy, never edited) and pending |
| doc/ | datasheets of the logic, the loop model, the characterisation and the ramp timing, the design review table, failure notes, plot scripts and plots |
