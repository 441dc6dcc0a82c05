.. ----------------------------------------------------------------------------
.. failures.rst : design failures met during bring-up
.. ----------------------------------------------------------------------------

=================================
hammock-clock: design failure log
=================================

Each entry gives what failed, its cause and the fix. Figures are from schematic runs of the named bench.

1. Oscillator, coil and buffer
==============================

1.1 Varactor tuning curve folded back
   With source, drain and well all on VCTRL, the PMOS varactor inverted at high VCTRL and the frequency peaked
   at 0.9 V at ss_hot (bench osc). The diffusions now sit on VSS with the well on VCTRL, so the channel never
   inverts and the curve is monotonic.

1.2 Standard-threshold pairs left no tail headroom
   A PMOS threshold near 0.9 V left the tail in triode. Both cross-coupled pairs are now low-threshold devices.

1.3 Band 31 did not start at ss_hot
   The bank switches' on-resistance at ss_hot was 2.5 times the estimate, which loaded the tank, and gm was low.
   The switches were doubled, the pairs widened and the bank range moved up. The worst small-signal start-up
   ratio is now about 1.6 (band 31, ss_hot).

1.4 Two-stage buffer too weak
   At ss_hot OSCP never crossed VDD/2 with a two-stage buffer. A third stage was added.

1.5 Frequency crept by 0.6% over 60 ns
   The tail's 3 pF of gate sat directly on VBN, a 25 ns time constant. A local reference at ten times the
   current now drives the tail, which also keeps the oscillator's start-up off the pump's bias line.

1.6 Buffer self-bias settled too slowly
   The 100 kOhm feedback resistor settled in 6.5 ns and left 0.2% of drift in the measurement window at ss.
   It is now 37 kOhm, and the bench settles for 8 ns.

1.7 Core power over budget with the real bias
   2.65 mA of tail current gave 4.8 mW. The tail was cut from 200 to 150 mirror units (4.28 mW at tt).

1.8 Bench carried on with a missing figure
   The measurement tool was rebuilt during a run and some figures came out empty without stopping the
   bench. Every value is now read before use, so a missing figure stops the bench.

1.9 Off bank switches above the thin-oxide rating
   The off plates were held at VDD through 37 kOhm and followed the tank swing, so at ff_cold (-40 C, band 0,
   VCTRL 1.5 V) a plate reached 2.49 V with the switch's gate at 0 V, against 1.95 V (single osc deck, the
   earlier netlist). The off plates are now biased from a VDD / 2 divider (VMID) and swing between about 0.35
   and 1.55 V. The osc bench prints the largest voltage across any two terminals of a bank switch
   (osc.switch_stress_v, row bank_switch_stress) and of the tank devices (osc.tank_stress_v).

1.10 On bank switches 1.953 V across the oxide at ff, 125 C
   With the VMID bias the osc bench at ff_cold failed bank_switch_stress at 125 C: 1.953 V across the bit-4
   switch in band 16 at VCTRL 1.5 V. When the tank's swing grows its common mode drops by tens of mV, and an
   on plate, tied to VSS through 37 kOhm alone, recovered with a time constant of about 30 ns. It sat up to
   77 mV below VSS for the whole run with its gate at VDD. Two small NMOS per bit now tie an on bit's plates to
   VSS, which settles them within about 1 ns. The same bench then gave 1.919 V at 125 C and 1.914 V at
   -40 C, and at most 1.823 V at tt and 1.732 V at ss_hot. The band rows still hold at all three corners
   (least margin 0.90%, least overlap 3.28%, both ff_cold at -40 C).

2. Bias, charge pump and loop filter
====================================

2.1 PMOS reference copied 22% low
   A plain diode reference with its drain at 0.55 V against the pump's 0.2 V gave a short-channel error. Each
   reference is now diode-connected through its own cascode and a copy of the pump switch.

2.2 Copies made with fingers were 6 mV off
   The kit's narrow-width term uses the total width, so copies scaled with nf had another threshold. Copies are
   now identical units scaled with m.

2.3 A net named gnd was tied to ground
   ngspice joins a net called gnd to node 0, so the pump's dump switch never conducted. The net was renamed.

2.4 Start-up pull-up fell into a bad model bin
   The pull-up at W 0.42, L 20 hit a bin with a negative Pclm at ss and stopped the run. L = 15 was chosen
   after checking every corner.

2.5 Start-up pull-down too weak
   With a long constant-gm resistor the start-up node stayed high and the injector stayed on. The pull-down is
   now W 4, L 0.5.

2.6 Oversized PMOS cascode slowed the current
   A 64/1 cascode loaded its source with 0.7 pF, the current took 2.5 ns to rise and the first pulse after an
   idle period gave 73 fC instead of 91 fC. The cascode is now 32/1.

2.7 NMOS and PMOS references 2.3% apart
   Different drain voltages in the core mirrors caused it. VBP's current is now drawn by a copy of the pump's
   sink unit.

2.8 Hold leakage read falsely high
   Pump nodes that start far from their working level draw charge for tens of microseconds, which read as
   0.28 nA of leakage at tt. The hold run now starts from the preset level.

2.9 PRE preset slow and offset
   PRE landed 84 mV low because the divider's two switches had unequal on-resistance, and was 28 mV short
   at 640 ns. The switches now match, the legs are 3.3 kOhm and the transmission gate is larger.

3. Ramp and sampler
===================

3.1 A and B ramps 28 ps apart
   One phase was an inverter later than the other. The two phases now come from identical retime flops.

3.2 Charge leaked between the ramps
   The mux overlapped and the discharge acted while the mux still held the ramp. A NOR pair now breaks before
   it makes, and the discharge waits for the mux to let go.

3.3 Supply sensitivity of 0.35%
   The latch judged a ramp that was still charging. The steering switch is now the sampler: a ramp charges from
   the opening of the other ramp's switch to the opening of its own, both from mirrored paths (0.04% now).

3.4 Drift of +80 ps at 125 C
   Junction and channel effects, mostly linear. The generic-poly share of the divider's upper leg was retuned.

3.5 res_xhigh_po's temperature coefficient is absent in ngspice
   Its resistance expression depends on the terminal voltages, and ngspice then ignores the body tc, so the
   simulated tc is about zero against -2.47e-3/K in the model card. The lower leg uses short res_high_po
   pieces whose tc-free heads dominate instead, so the row is not met on a simulator artefact.

3.6 Bench settling and numerical noise
   VTH took about 100 ns to settle, and decisions moved by 3 ps between runs. The divider taps now carry
   capacitors in their own resistive ratio, the decks precondition with .ic, and chgtol is 1e-15.

3.7 A/B mismatch far above the estimate
   Five of eight mismatch samples at tt gave A minus B of -115 to +120 ps against an estimate of 2 to 3 ps, so
   R3's shelf was back under mismatch. Sample 1 (A minus B +85 ps from a flip search of both ramps) was split by
   source outside the project, in a local copy of the kit's device models whose mismatch term takes a switch
   for each instance, so one group of devices at a time carried its own draw of the full sample. Two causes
   came out. The 1 um mux switches alone gave over +100 ps: the latch's kickback reaches RACT through the
   judged ramp's own mux switch, and a threshold sigma near 36 mV makes their resistance differ by several
   percent between A and B, which turns into millivolts at the latch input while it decides. The phase flops
   alone made the two charge times differ by 25 ps, and the steering NANDs and drivers by 7 ps, since each
   ramp was cut off through its own flop. The mux switches are now 16 um (about 75 ohm). Each ramp is now cut
   off by one shared clock (ckc) through a NAND with the phase retimed on CKR falling, so only three sized
   gates differ between the two cut-off paths, and the phase flops only reconnect the next ramp. Sample 1
   went to +4 ps and sample 2 to below 0.5 ps (flip searches at tt, schematic). With the changes of 3.8 and
   3.9 as well, the decision bench at tt gives 0 to 8.8 ps over its eight samples, and in none of them does B
   flip at the longer period, so about 5 ps of it is common to all samples and not mismatch (row
   decision_ab). That common part was not traced.

3.8 Ramps not discharged at ss_hot
   After the mux grew, the nominal A and B held voltages at ss_hot differed by 0.8 mV (13 ps) at the latch,
   against 0.1 mV at tt. The 4 um discharge switch, whose discharge waits for the mux swap after the CKR fall,
   left a residue of a few millivolts at ss_hot that differed between the ramps. The discharge switches are
   now 10 um, and the difference is 0.13 mV (2 ps).

3.9 Release of the next ramp moved VTH before the latch fired
   Running and frozen flips differed by 4.4 ps at tt (R2). The next ramp's release raises the string current
   by about 40 uA while the judged ramp is held, and the 25 ohm supply resistor turned that into a 1 mV step
   on VRAMP, of which VTH follows about a third before the latch fires. The resistor is now 2.5 ohm, and the
   flips differ by 0.25 ps at tt (row decision_frozen).

3.10 Crossing measurement depended on the start state
   The ramp bench looked for the crossing from 0.3 ns after the CKR fall and required RACT below VTH there.
   The mux swap takes up to 0.9 ns at ss_hot, and the first netlist passed only because its falling-edge flop
   settled into the other state at power-up, so RACT showed the fresh ramp from the start. The measurement now
   waits for the fresh ramp to appear on RACT, up to 2 ns after the CKR fall.

3.11 First judged ramp depended on the operating point
   With the cut-offs gated by pfa and pfb from two flops, the tempco bench's flip at edge 3 came out 171 ps
   late at 27 C and 1.89 V, while edge 5 was within 1 ps of nominal. The decks set the flops' outputs with
   .ic but not their masters, whose state the operating point picks freely; when pfb started high, ramp B
   could not be connected in the first CKR high phase, and the short ramp that followed passed the error on
   through S to the ramp judged at edge 3. The decks now also set the masters (xfm, xgm), and edge 3 agrees
   with edge 5 within 1.4 ps at 1.8 and 1.89 V.

3.12 Trim step of 0.537% at ss_hot
   The largest step was the wrap from code 15 to 16, where the LSB bank starts again on the next MSB tap. After
   the changes of 3.7 to 3.9, with the LSB split untouched, the 128 crossing runs (made before the fix of 3.11) of the ramp deck give 0.489%
   at ss_hot (the same wrap; largest LSB step 0.463%), 0.466% at tt (an LSB step; largest wrap 0.396%) and
   0.479% at ff_cold (an LSB step at code 64). Which of those changes moved the ss_hot wrap was not isolated.
   The split is now limited from both sides: a larger LSB unit would shrink the ss_hot wrap but grow the
   ff_cold LSB steps by the same fraction, so about 2% of margin is left at either end.

3.13 Frequency error margin after the A/B changes
   The tempco bench gives -0.73 to +0.38% at tt (before: -0.64 to +0.23%) and -0.95 to +0.60% at ss_hot
   (before: -0.61 to +0.33%) and -0.62 to +0.69% at ff_cold (before: -0.50 to +0.26%), so freq_error is
   still met but with 0.05% left at ss_hot. At 27 C the supply
   now moves the flip by 0.2% at ss_hot over 1.71 to 1.89 V. A likely share is the channel charge of the
   16 um mux switch, which follows VDD and the threshold into the ramp it joins, but that was not split out.
   At ff the bench's first trim searches missed their brackets, because the flip runs about 0.96 ns after
   the crossing there (0.8 ns assumed); each now gets one wider search.

3.14 Decision bench over its share of the CI budget
   The decision bench took 28.6 CPU minutes at tt, and 31.4 after the fix of 3.11, against a target of 12 (review
   finding F14). Almost all of it is spent in flip searches. A trial of one ramp pair takes about 14 s and a
   trial of the running and frozen copies 33 s, and each search needs 9 bisection steps down to 1 ps (0.25 ps for
   the frozen row) plus a few more once the A and B brackets separate. The latch sweep takes 3 s and the code
   pick about 1 minute. Three cheaper settings were tried on mismatch sample 2 at code 60 against the bench's own
   search (A and B both at 10.068 ns, 124 s). Judging at edges 3 and 4 moved A by 2.9 ps and B by 4.9 ps. A
   reltol of 1e-3 halved the trial time but moved A by 18 ps and B by 23 ps, giving 41 ps of A minus B. Gear
   integration gave the same decisions and took longer. The first brackets save no step unless halved. A halved
   A/B bracket would miss sample 4, which flipped 1.6% above the running flip in the earlier run. The frozen flip
   came 0.52% and 0.24% above its estimate in the two runs, so a halved frozen bracket (0.3%) would save one 33 s
   trial at the risk of a wider second search. The bench was left as it was, and the target is not met with the
   same samples and resolution.

3.15 Temperature cancellation rests on the resistor heads (F8, open)
   The ramp's temperature cancellation depends on the contact head of res_high_po, which has no tc in the
   kit's model. The tempco bench was run at tt on the schematic twice, outside CI, once on the kit as it is
   and once with the kit's earlier head tc (tc1 = -4.3e-4/K, tc2 = 1.2e-5/K2, tnom 30 C) added to the head
   model in a local copy of the resistor file, which a copy of the bench library put in the header's place.
   The trim code was 59 in both runs. freq_error moved from -0.73 to +0.38% to -8.22 to +0.34%, with both
   temperature ends slow (-7.9% at -40 C, -5.4% at 125 C). About half of the string and of the threshold
   divider's lower leg is head resistance, so the period moves by 0.9 times the head's change, which the
   runs confirm (0.89 to 0.94). No fix was made. The cancellation is built from the heads' share, so longer
   pieces alone would also remove the divider's temperature slope, and the head share would have to fall
   below about 3% for the earlier tc to stay inside the row.

4. Dividers, output divider and buffer
======================================

4.1 An internal node shorted to a port
   An internal clock named ck aliased the port CK, because ngspice ignores case, so the buffer fought the
   driver. The internal clock is now clk. A later latch node built as gc plus lk became gclk and shorted to the
   gated clock in the same way; it was renamed too.

4.2 Logic inside a TSPC first stage was too slow
   Three or four series PMOS could not pull up within the 156 ps low phase. All logic now sits in static gates
   ahead of plain TSPC stages.

4.3 Heavily loaded flop outputs at ss_hot
   The wrap-enable fan-out gave 160 to 300 ps from clock to output. That flop was removed, the selection
   registers moved to a 400 MHz clock and the fan-out is buffered.

4.4 Internal clock did not reach the rails at ss_hot
   The clock buffer was sized up with P/N 2.7, which also removed a 5% duty distortion.

4.5 Retime path about 1.1 cycles long at ss_hot
   It left 12 ps of margin. A delayed retime clock left 5 ps of hold at ff_cold, and stronger muxes gave only
   34 to 57 ps. The retime flop now runs on a gated clock and captures only into cycles 3 and 7, which gives
   three cycles of setup and one of hold.

4.6 Clock-gate latch never opened fully
   Its open window was about 50 ps at ss_hot, so its output never reached VDD, and an XOR-derived enable then
   came too late. The p2 and p6 decode flops now feed a two-stack latch through a NOR.

4.7 Slave keeper stopped the slave at ss_hot
   A keeper of L = 1 um held the slave node. It was removed; the node holds dynamically for 1.25 ns.

4.8 Divide-by-8 counted 9 cycles at the slow, cold crossing
   A 0.6 um precharge PMOS left node b at 0.9 V (ss, 1.71 V, -40 C). The TSPC precharge devices are now
   1.26 um, and the synchroniser clock moved to not-J0 to unload J1.

4.9 CKR duty error of 0.78%
   The last divide-by-16 stage was weak. Its later stages and the CKR buffer are stronger (0.30%).

4.10 A first divide-by-2 of the loop never toggled
   The test instance listed the pins in another order than the subcircuit, so the clock drove the supply pin.
   The pins now follow the block's port order (VDD VSS CK CK2).

5. Closed loop and its benches
==============================

5.1 Behavioural sampler never left the unknown state
   ngspice folds node names to lower case, so the twin's digital node "up" and its analog output "UP" were
   one node and the bridge always read unknown. Digital nodes of the twins now carry a d_ prefix.

5.2 Twin decisions counted twice
   The old decision glitched through the AND gate for a picosecond on each CKR edge, and an unknown latch
   state drove both pulses to mid-rail. The pulses are now gated by a delayed clock, the comparator bridge has
   a 0.2 mV window, and an unknown state maps to no pulse.

5.3 Decision pulses assigned to the wrong period
   A pulse that started with the CKR edge could land just before it and be counted in the previous period.
   The lock measurement now opens each period's window a quarter period early.

5.4 Whole transistor loop too slow for one run
   The cold-start run of the whole deck took 24 CPU minutes for 600 ns (about 40 minutes a simulated
   microsecond at tt), so a loop run to lock would take over 30 minutes a corner. The loop bench uses the
   two-run form (settling run with a behavioural oscillator and dividers, then a short run on transistors),
   and the cold-start bench runs only the blocks from enable to CKR.

5.5 Loop preset missed the lock point
   The preset taken from the ramp's crossing time left the loop 2% to 8% from lock, because the held ramp
   drops by about 36 mV when its steering switch opens, after the crossing and before the latch fires. The
   bench now finds the flip period with a swept behavioural clock and trims to it.

5.6 Figures ignored by signoff
   signoff files each printed figure under its bench and ignores names that carry a dot, so "loop.locked"
   was lost. Figures are now printed without the bench's name.

5.7 Operating-point steps read as errors
   ngspice reports a failed gmin stepping before it succeeds with another method, and the bench library took
   that line for a failure. Those lines are now ignored; a real failure still stops the run.

5.8 Trim search of the loop bench stops at ss_hot and ff_cold (open)
   The crossing runs at codes 32 and 96 use a 12 ns clock, and the mux shows a ramp only after CKR falls, so a
   crossing must land between 6 and 12 ns. At ss_hot code 96 crosses after 12 ns and at ff_cold code 32 crosses
   before 6 ns, and the bench stops. The fix is a wide flip sweep at one code in place of the two crossing
   runs; it is not made yet, and lock_corners stays pending.

5.9 Flip sweeps in place of the crossing runs
   The loop bench now finds the trim code with two sweeps of the twin clock across the decision flip, which
   closes 5.8. A wide pass at code 64 runs from 6.5 to 15 ns, and a fine pass of 5% either side runs at the code
   that the trim law picks from it. A pass that sees only one kind of decision moves its window by its own
   width toward the flip, up to three times, so the RC spread of a corner cannot put the flip outside every
   window. The functions are in bench/flip.sh for the other benches that trim.

5.10 A failed run inside a command substitution did not stop the bench
   bash drops set -e inside $( ... ), so a sweep whose ngspice run failed still had its old wave file measured.
   The loop bench sets inherit_errexit, and each of its functions returns on the first failed command, so it
   stops either way. tests/loop_failed_run.sh (make bench-tests) runs the bench on a deck that fails, with a
   stale wave file in place, and expects it to stop at that run with no figure printed.

5.11 Transistor run that never turned
   At tt and ss_hot the transistor run, started six decision steps above the settling run's lock, gave DN in
   all 11 judged periods and failed its correction check. The settling run, with twin oscillator and
   dividers, locked at 9.9948 ns at tt, and the transistor run still read DN at 9.9985 ns, so the transistor
   loop turns at least four steps (0.04%) away from it. At ff_cold the same start crossed in period 9 of 11.
   A start counted from the flip of the ramp and sampler deck of bench/characterise.sh was tried at tt
   (5.12) and dropped, because that deck puts the flip 0.19% longer than the transistor run found it at
   ff_cold. The run now starts two steps fast and lasts 20 periods, so that 16 judged periods cover a start that lands up to a
   dozen steps off. Why the twin loop locks away from the transistor loop is not found.

5.12 Transistor start missed by the fitted oscillator law
   A tt transistor run aimed 35 mV below the settled VCTRL started 0.27% slow, because the law fitted through
   0.6, 0.9 and 1.2 V put the oscillator 8 MHz too high at 0.722 V, as a run of the oscillator deck there
   confirmed. The start VCTRL is now run once on the oscillator deck and moved along the secant through the
   settled point.

5.13 Model error counted from the mean flip
   The first comparison of the model with the transistor run gave model_err_pct = 52% at ff_cold. The
   prediction started at the transistor run's error counted from the mean flip of ramps A and B, but a loop
   slewing from fast turns at the shorter of the two, 3.1 ps (3.5 decision steps) earlier at the 6.2 ps A/B
   difference of that corner. Counted from that ramp's flip, the same transistor wave and parameters give
   4.4%.

5.14 Threshold still settling in the transistor run at ff_cold (open)
   In the ff_cold loop run with a 20-period transistor run, the loop turned UP after six judged periods and
   then gave UP for eight periods while the LC rose from 3.1979 to 3.2004 GHz, past frequencies at which it
   had given DN, so the correction check failed. VTH fell by 1.9 mV over the run (0.6571 V at 5 ns, 0.6553 V
   at 195 ns), settling from its operating point toward its running level. At the ramp's slope of about
   60 mV/ns that moves the flip by about 30 ps (0.3%), faster at first than the loop's slew of one step a
   period. The fix is to start the transistor run with the ramp's divider and supply nodes at the levels
   that the settling run reached with the same transistor ramp and sampler. It is not made yet, and
   lock_corners stays unmet at ff_cold.

5.15 Threshold divider started from the settling run (tried, taken out)
   The settling run wrote its node voltages at its end (ngspice wrnodev), and the transistor run started the
   103 nodes of the threshold divider (VTH, VLO, the tap nodes and the resistors' internal nodes) at those
   levels. In loop runs at tt, ss_hot and ff_cold on the merged ramp (schematic, commit 1b5818f), VTH then
   moved by only 0.20 to 0.25 mV over the transistor run, against 1.9 mV before. It still started about
   0.3 mV above the settling run's end level at every corner (ff_cold: 0.65741 V in the first full period,
   0.65711 V in the settling run's last) and fell toward it. The cause of that offset was not traced.
   With the preset, ss_hot locked. At ff_cold the loop crossed in judged period 4 and then dithered, until an
   UP in the last judged period came 116 ppm (1.3 steps) above the run's own flip. At tt the first judged
   decision was DN at 144 ppm (1.5 steps) below it, while VTH was still 0.15 mV above its final level, and
   the transistor loop flipped 0.066% (7 steps) shorter than the settling run's lock period. Both failed the
   correction check on that one decision. At ss_hot the frequency at which the loop dithered fell by about
   16 ppm a period while VTH fell slightly, which would raise it, so a second drift of the flip remains
   there. Its source was not found, since the run saves only VTH and RACT of the ramp.
   Without the preset, on the same tree, the bench locked at tt and ss_hot, with VTH falling by 1.3 mV and
   1.2 mV over the transistor run. Those runs started 0.14% from their flip and crossed in judged periods 13
   and 10, so the moving flip met few decisions after the crossing. The preset was taken out again because
   it lost the lock at tt, and 5.14 stays open.

5.16 Model error with and without the divider preset
   With the preset of 5.15, model_err_pct was 5.8% at ff_cold, 20.1% at ss_hot and 240% at tt. At ss_hot the
   transistor run slewed 0.0597% over its four compared DN steps and the model 0.0477%. The transistor's DN
   steps averaged 478 kHz and its UP steps just before them about 340 kHz, against the model's 381 kHz either
   way, which points to the drift of the transistor loop in 5.15 rather than to the model's step. At tt the
   first judged period lay only 144 ppm from the run's flip, so the compared slew was 0.012%, and the largest
   difference of the two corrections came to 2.4 times that (total error 9.9%). Without the preset the
   errors were 17.2% at tt and 18.8% at ss_hot, both with ramp_code and the law's offset taken from the mean
   of the A and B flips.

5.17 Transistor operating point at ff_cold without the divider preset
   In the CI run of the merged tree, the ff_cold transistor run failed gmin and source stepping and fell back to
   ngspice's transient operating point, which was still running after 30 CPU minutes, while tt and ss_hot went
   through. The divider preset of 5.15 gave that run a quick operating point, so the .ic it wrote is the likely
   fix, once it returns in a form that also passes tt. Until then the loop bench can reach its time limit at
   ff_cold, where lock_corners and model_agreement are listed in signoff/pending.

5.18 Threshold divider traced, and started against its own excursion
   Probe runs at ff_cold (schematic, the loop deck with VTHI, VLO, VRAMP and two divider taps saved, run by
   hand without signoff's ngspice settings) traced the settling of 5.14. VRAMP fell from 1.8898 V at the
   operating point to a running mean of 1.8875 V, because the ramps draw about 0.9 mA through the 2.5 ohm
   supply resistor against 85 uA at rest. The divider's running mean follows its resistor ratio (VTHI was
   0.34773 of VRAMP within 1 uV at the end of the settling run), and its capacitors carry that step at once,
   except for 0.04 mV from their ratio (0.331 against 0.348 for the resistors at -40 C). The slow part is a
   charge put onto the divider when the ramps and the latch start. In the first period VTHI rose 1.7 mV
   above its running level and VLO 1.4 mV, and both offsets then decayed as one pole of 82 ns, with VLO at
   0.81 of VTHI throughout. That ratio is close to the 0.76 of a charge put in at VTHI alone, which points
   to the latch's kickback through the VTH pass switch, starting from an operating point where the latch is
   idle. No run with the sampler taken out was made, so the share of the ramps' release is not measured.
   This is the circuit, not the bench. In the part the SETTLE state lasts 64 reference periods (640 ns),
   which is 4.3 time constants at ss_hot (148 ns, the slowest corner), so about 25 uV of the excursion, under
   half a decision step, is left when the band search starts.
   The preset of 5.15 took node levels at the settling run's last time point, where VTHI ripples by about
   2 mV within a period, and the excursion after the start came on top of them, which can account for its
   0.3 mV offset. The transistor run now starts from its operating point offset by the settling run's own
   excursion, since both runs start the same ramp and sampler from the same operating point. hmeas preset
   reads each node's offset from its running level in periods 2 and 3 and in periods 6 and 7 of the
   settling run, fits the decay and gives the start level whose free decay cancels the excursion. VTHI and
   VLO start there, and the other 101 divider nodes take the offsets spread along their legs. A preset of
   the two taps alone sent the ff_cold operating point into ngspice's transient op in a probe, so the whole
   divider is set. In the loop bench at commit af4d60e the settling runs gave time constants of 83 ns at
   ff_cold and 110 ns at tt (148 ns at ss_hot in a later run), and over the judged periods of the transistor runs VTHI moved by 43 uV at
   ff_cold and 18 uV at tt (1.9 mV before), 10 to 55 uV above the settling run's level. Both operating
   points went through true gmin stepping. tt locked, and ff_cold failed its correction check on one
   decision (5.19).

5.19 Correction check against the flips of ramps A and B
   In the ff_cold run of 5.18 one DN came 106 ppm slow of the run's flip, beyond one decision step (87 ppm),
   and failed the correction check. Taken apart by ramp, the decisions of the even and the odd periods turned
   1.1 ps apart at tt and at ff_cold (ramps A and B, which judge alternate periods), and the check's single
   threshold had fallen at the flip of one ramp, so correct decisions of the other counted against the
   error. The check now finds each ramp's flip from its own decisions and puts the zero midway between
   them. Every rule of the check stays as it was, and a ramp whose decisions never turn fails it. On the
   waves of 5.18, tt and ff_cold pass. Unit tests cover ramps 1.3 steps apart (passes), one ramp stuck at DN
   and ramps 4 steps apart (both fail).
   The same runs put the transistor loop's flip 2.8 decision steps (0.024 to 0.026%) short of the settling
   run's lock at both corners. The first three decisions after the operating point were UP while the LC
   amplitude built up, and the LC rose by about 6 steps between the first two periods, so a start aimed
   0.8 steps slow of the run's own flip was judged 7 steps fast at tt and 1.6 steps fast at ff_cold. The
   start is now 5 steps fast of the settling run's lock, so that every corner starts fast of its own flip.
   With both changes (commit 23f4bf8) ff_cold and ss_hot locked. Their first judged periods lay 4.5 and 5.6
   steps fast of their own flips, the loops crossed in judged period 5, and ramps A and B flipped 1.4 ps
   apart. model_err_pct was 6.2% at ff_cold and 17.2% at ss_hot.

5.20 Loop bench CPU time above its 11-minute aim
   The loop bench took 19 to 20 CPU minutes a corner on a shared machine (commits af4d60e and 23f4bf8,
   1144 s at tt, 1155 s at ss_hot, 1214 s at ff_cold). At tt the parts were the 20-period transistor run
   (486 s, 40 CPU minutes a simulated microsecond), the 120-period settling run (280 s), the two flip sweeps
   (153 s), the characterisation of bench/characterise.sh with the oscillator point at the settled VCTRL
   (about 180 s) and seven oscillator runs (37 s). The divider preset added about 4 s. None of these was
   shortened. The transistor run must cover a start judged up to about 10 steps from its own flip, its
   crossing and a reversal, which takes 24 periods since 5.21. The settling run's lock window of 64 periods
   starts after up to 32 periods of settling from its 0.3% start. The transistor run's operating point at
   ff_cold no longer falls back to the transient op of 5.17, which had made that corner the longest.

5.21 Transistor run too short for the five-step start at tt
   In the tt run at commit fde1513 the first judged period lay 12.9 steps fast of the settling run's lock
   (about 10 steps fast of the transistor loop's own flip), because the LC rose by 6 steps between its first
   two periods and the first four decisions were UP. The loop had not crossed its flip by the last of 14
   judged periods, so lock_typical and lock_corners failed at tt, while ff_cold locked in the same batch.
   The same start aimed 2 steps fast had been judged 7 steps fast at tt in run af4d60e, and 1.6 steps fast
   at ff_cold, so the startup adds 8 steps at tt and 2.4 at ff_cold. The transistor run now lasts 24
   periods (18 judged), which covers a crossing in judged period 13 and the reversal after it. At commit
   977f28e tt locked (judged 10.5 steps fast of its own flip, crossing in judged period 9, 6 reversals,
   model_err_pct 16.4%) and so did ff_cold (crossing in period 5, model_err_pct 6.2%). The two runs took
   1526 and 1533 CPU seconds and 24.5 minutes of wall time each, on a machine with a load near 8.

6. Logic
========

6.1 Serial-domain flops stayed unknown after reset
   In the first Icarus run en and rst_n were low from time zero, so the combined reset never fell and the sck
   flops, which get no clock during reset, stayed unknown. The reset test now starts its reset pins unknown and
   then drives them low, as a power-up does.

6.2 Serial frames ran together in the testbench
   csn rose and fell again in the same time step, so the frame counter was never cleared and every write after
   the first was lost. The testbench holds csn high for 40 ns between frames, and the datasheet asks for at
   least one sck period.

7. Loop model
=============

7.1 Logic flops started unreset in the model
   Verilator acts on reset edges only, and en and rst_n started low, so no flop of hammock_ctrl was reset.
   PRE stayed low, the first band search ran at VCTRL 0.2 V and ended in band 11 instead of band 15, and
   ACQUIRE sat at the rail until it timed out, so lock took 28.5 us on the nominal set. The model now raises
   en and rst_n and drops them before time zero, and lock takes 4.4 to 5.1 us.

7.2 Lock after a slow TRIM write timed from the frame's start
   At an sck period of 1 us a write frame lasts 17 us, and the logic bench counted that time into the lock
   after the TRIM write in FAIL (21.4 us against 20 us). The lock time now runs from the edge at which
   cal_fail clears (4.9 us).

7.3 Bandwidth fit stopped on a ringing loop
   With the loop filter's C1 a decade small, the linearised gain per period is 1.44 and the ensemble step
   response swings about its final value from the first period. The fit of the 1 - 1/e point then threw,
   and the whole model bench failed instead of printing a bandwidth. A response that passes that point in
   its first period, or passes its final value by half the step where it crosses it, is now taken as a gain
   of one, which gives the Nyquist frequency (56 MHz for band 0 at 1.2 V at tt).

8. Characterisation for the model
=================================

8.1 Cold start ran without its logic
   The model bench ran coldstart.sp without compiling hammock_cosim.vvp into its own folder. d_cosim printed
   "Unable to open input file" and the run went on with the logic's pins open, and the error filter of
   bench/lib.sh does not match that line, so the run passed. The bench now compiles the logic first and
   fails when the log shows that d_cosim loaded nothing.

8.2 Shortened oscillator runs drifted at ss_hot
   To save time the oscillator table was run for 12 ns with 4 ns of start-up instead of the osc bench's
   17 ns and 8 ns. At tt the frequencies stayed within 0.02% of the long runs, but at ss_hot the period was
   still drifting by 0.11% (the buffer's self-bias needs about 6.5 ns there, note 1.6), and hmeas stopped
   the bench. The table now uses the osc bench's run lengths.

8.3 Flip search named like the loop bench's
   bench/flip.sh and the first characterisation script both defined flip_search with different arguments,
   so a bench that sources both would call the wrong one. The characterisation's helpers are now named
   ramp_crossings, ramp_flip_search and ramp_flip_either.

8.4 Flip bracket missed at ss_hot
   The first flip search used a bracket of 1% about the code's crossing plus 0.8 ns. At ss_hot the
   sampler's offset is 0.92 ns, so the flip lay 1.2% from the guess, and both ramps fell back to the 8%
   search, which cost about 2.7 CPU minutes. The first bracket is now 2.5%, and the bench took 9.7 CPU
   minutes at ss_hot instead of 13.2.
