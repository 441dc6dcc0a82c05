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

1.11 Band sweep over its share of the CI budget
   The osc bench took 10.0, 10.4 and 12.5 CPU minutes at tt, ss_hot and ff_cold for its two temperatures,
   against a target of 6 (review finding F14). Almost all of it went into 88 to 97 transients a temperature,
   each 17 ns long, of which the first 8 ns grew the swing from a 50 fC kick and settled. The kick is now
   1 pC, which starts the tank near its full swing, and the osc bench runs each point for 9.5 ns and measures
   from 6 ns. The frequency is now taken over an even number of periods, because div2 loads alternate rising
   edges, so odd and even periods differ slightly and a short window with an odd count would read part of
   that difference. The loop and model benches keep their 17 ns runs, with the same kick and the even count.
   A point whose period drifts by more than 0.05% between the halves of its short window is run again for
   17 ns and measured from 8 ns. At ss_hot, -40 C, this reruns bands 28 to 31 at VCTRL 0.3 V, whose swing
   rings for about 10 ns after the start.

   A first cut to 4 ns of settling and a 4 ns window moved every ff_cold figure by under 0.01%. At tt, -40 C,
   however, the frequencies read up to 0.07% low and the band margin fell by 0.056%, more than a tenth of its
   margin (0.051%), and at ss_hot, -40 C, band 1 at 1.5 V still drifted by 0.104% and stopped the bench.
   After the swing has grown, the tail and the tank's common mode settle with a time constant of 1.5 to 2 ns,
   which no kick size removed (0.5, 3, 5, 10 and 20 mA for 100 ps were tried in runs by hand at ss_hot and
   ff_cold). Those runs by hand lacked the hsa compatibility mode that signoff sets for the kit, so only their
   trends were used. A 10 mA kick settled fastest at both corners.

   The following table compares the bench's figures with the CI run, each from `signoff sim` of the schematic
   at one corner with both temperatures (runs osc3_tt, osc3_ss_hot and osc3_ff_cold).

   ============  =========================  ===========================  ==========================
   Corner        band_margin_pct, -40/125   band_overlap_pct, -40/125    switch_stress_v, -40/125
   ============  =========================  ===========================  ==========================
   tt, CI        1.0122 / 1.5256            3.3328 / 3.6650              1.8173 / 1.8229
   tt            0.9934 / 1.5225            3.3369 / 3.6684              1.8171 / 1.8229
   ss_hot, CI    1.4478 / 1.4291            3.4403 / 3.4425              1.7297 / 1.7323
   ss_hot        1.4597 / 1.4222            3.4669 / 3.4469              1.7298 / 1.7323
   ff_cold, CI   0.8953 / 1.2866            3.2819 / 3.8925              1.9142 / 1.9187
   ff_cold       0.8988 / 1.2909            3.2863 / 3.8884              1.9142 / 1.9187
   ============  =========================  ===========================  ==========================

   No point's frequency moved by more than 0.03%. The bench then took 5.3, 5.5 and 6.7 CPU minutes, and 7.3
   at ff_cold in a repeat with the same figures. Other benches kept six to eight of the machine's eight cores
   busy during these runs, so the times are high, but ff_cold is above the target either way.

1.12 Band sweep at a held start (tried, taken out)
   The osc bench took 7.0, 7.0 and 7.8 CPU minutes at tt, ss_hot and ff_cold in the CI run of commit 654241e,
   against a target of 4 (review finding F14). A point costs its 9.5 ns of transient at the 5 ps step, which
   the frequency needs, and 6 ns of that is settling. Two ways to shorten the settling were tried and neither
   was kept, so the bench runs as in note 1.11.

   Stepping VCTRL within one run, so that a band's second point starts from a running tank, was tried by hand
   on band 16 at tt, -40 C. After the step from 0.3 to 1.5 V the period was still 0.2% off after 1.9 ns and
   0.01% after 6 ns, as slow as after a kick, because the swing changes with VCTRL and the tail node of the
   cross-coupled pairs follows it with a time constant of about 1.5 ns.

   Holding that tail node at its running voltage until the kick, through 1 S that carries no current from
   then on, settled the same point to 0.01% in about 4 ns instead of 7.5 ns. Each lane walked the bands at one
   control voltage and held every point at the voltages measured in the band before, and the runs settled
   for 3.5 ns and read 3.5 ns. Holding the tail alone (run osc2_tt) read the frequencies 0.025% low on average
   and up to 0.064% low, and raised the switch stress of inner points by up to 3.6 mV at 125 C. The held tail
   lifted the operating point's tank common mode by 150 mV, and its step down at the kick pushed charge
   through the off plates into VMID, which then sat 4 mV lower than after a free start for the rest of the
   run, because its divider and 1.8 pF give a time constant of 84 ns. Band 1 at VCTRL 0.3 V, tt, -40 C,
   settled at 3.45686 GHz held and at 3.45966 GHz free over 12 to 20 ns. Holding the tank's common mode at
   its running voltage as well kept VMID within 0.1 mV of 0.9 V. At tt that version (run osc3_tt) moved no
   point's frequency by more than 0.043% and no point's switch stress by more than 0.07 mV, and the row
   figures by at most 0.017%. Its runs of the 0.3 V ends took 64 s of CPU against 83 s for the free runs,
   both repeated side by side at a load of 6.
   At ss_hot (run osc4_ss_hot), however, 130 of the 169 held points still drifted by more than 0.05% after
   3.5 ns and were run again for 17 ns, and the bench took 13.8 CPU minutes against 6.1 for the free runs
   (run osc0_ss_hot). There the swing grows more slowly after the kick and sets the settling. Band 13 at
   0.9 V, ss_hot, 125 C, was 0.07% off after 4 ns held and 0.08% free, and 0.018% and 0.037% off after
   5.2 ns. A held start with 5 ns of settling would save about a tenth and was not tried.

   Note that VMID also moves after a free start (by 2 mV in 20 ns for band 1 above), so each frequency of the
   band sweep carries a few hundredths of a percent that depend on how the run starts.

   The bench as kept gave the same figures as the runs of note 1.11 at all three corners (runs fin_osc_tt,
   fin_osc_ss_hot and fin_osc_ff_cold, commit 29ebee1) in 5.7, 5.8 and 4.8 CPU minutes. The same bench had
   taken 6.9, 6.1 and 8.1 CPU minutes an hour earlier (runs osc0_tt, osc0_ss_hot and osc0_ff_cold), also with
   other runs keeping the load at 5 to 7, so a bench's CPU time on this machine varies by more than a third
   from run to run. On the final commit 4b6edd2 it took 5.3, 4.1 and 6.0 CPU minutes (runs f7_osc_tt,
   f7_osc_ss_hot and f7_osc_ff_cold), again with the same figures.

1.13 Switch stress read where the swing is smallest
   Row bank_switch_stress read every band at VCTRL 0.3 and 1.5 V, and 0.9 V only in the bands that hold
   3.2 GHz. The swing peaks near the middle of the control range, so the bands outside that set were judged
   below their worst (ff_cold, 125 C: band 16 at 0.9 V gave 1.91874 V against 1.91492 V at the range ends).
   The osc bench now also runs bands 0, 1, 2, 4, 8, 16 and 31 at 0.9 V, so that every bank bit is judged on
   and off at mid-range. In sim run osc_ff at commit 5166814 the row read 1.9142 V at -40 C and 1.91958 V at
   125 C (bit 3, band 8 at 0.9 V), against 1.9187 V before, with 1.95 V allowed. The new points cost about
   7 runs of 9.5 ns a temperature.

1.14 Tank peak 1.944 V above VSS at ff, -40 C
   The osc bench printed osc.tank_stress_v, the largest voltage across the varactor's gate and diffusions,
   the NMOS pair's drain and body and the PMOS pair, and no row read it (review finding G4). At ff_cold,
   -40 C, LP reached 1.9433 V in band 0 at VCTRL 1.5 V (`signoff sim`, run osc0_ffc), against 1.95 V. The
   tank's common mode sat at 1.236 V, VDD less the PMOS pair's Vsg, and the swing reached 0.71 V either side
   of it, so the peak was 53 mV above VDD.

   A smaller tail lowered the swing, but the common mode rose by almost as much. With 130 mirror units in
   place of 150 the peak was 1.931 V, and band 0 moved by +0.9% (runs by hand of that point with the header
   of run osc0_ffc). A 16 Ohm res_generic_po (0.33 squares) now feeds the PMOS pair's sources from VDD. It
   drops about 40 mV, so the common mode and the peak fall together while the swing stays within 1%. In
   the same runs by hand it gave 1.903 V, with band 0 moved by -0.2%, and 8 Ohm gave 1.924 V. A 5 pF MIM
   on the new node moved band 0 by a further +0.4% and was left out. At ss_hot, 125 C, band 31 at VCTRL
   0.3 V grew from a 50 fC kick as before (0.528 against 0.532 V after 6 ns), and at ss, -40 C the tail
   node stayed above 0.44 V.

   Row tank_stress now reads the figure at -40 and 125 C, with the same 1.95 V as bank_switch_stress. The
   following table gives the osc bench's figures before (the CI run of commit 0b60fa0 and, for tank_stress
   at ff_cold, run osc0_ffc) and after, from `signoff sim` of the schematic at each corner (runs osc1_tt,
   osc1_ss_hot and osc1_ff_cold). The after runs also carry the new clock loads of note 1.15. A tank stress
   equal to VDD means that no tank voltage exceeded the supply.

   =========  ======================  =====================  =====================  =====================
   Corner     band_margin_pct         band_overlap_pct       switch_stress_v        tank_stress_v
   =========  ======================  =====================  =====================  =====================
   tt         0.99 to 1.1553          3.34 to 3.4263         1.823 to 1.8244        1.8 (VDD)
   ss_hot     1.42 to 1.3247          3.45 to 3.4356         1.732 to 1.7311        1.71 (VDD)
   ff_cold    0.90 to 0.86719         3.29 to 3.3644         1.920 to 1.9197        1.9433 to 1.9101
   =========  ======================  =====================  =====================  =====================

   Each figure is the worst of -40 and 125 C. The bench took 7.1, 7.6 and 7.1 CPU minutes at tt, ss_hot and
   ff_cold for both temperatures, with other benches keeping four to six cores busy.

1.15 Osc bench clock loads on the wrong buffer outputs
   The osc deck hung the output divider's clock (two inverters of 6 by 3 um and 15 fF) on OSCP beside div2,
   and one small inverter on OSCN, while the analog core clocks div2 from OSCP and outdiv from OSCN. OSCP
   now carries div2 and 5 fF of wire, and OSCN a copy of outdiv's clock buffer (6.75 by 2.5 um into 20.25
   by 7.5 um, with 85 fF on the second for its flops, clock gates and wire) and 10 fF, as in the core. The
   cold-start deck's OSCN load is the same copy. The loop and model benches run the osc deck too. At
   ff_cold, -40 C the buffer's power (osc.lcbuf_mw) fell from 1.79 to 1.50 mW (runs osc0_ffc and
   osc1_ff_cold).

1.16 Loop bench lost lock at tt after the changes of notes 1.14 and 1.15 (open)
   The loop bench at tt on this revision gave locked = 0 (`signoff sim`, run loop_tt, schematic): the
   settling run locked, and the 18-period transistor run failed its correction check because the decisions
   of one ramp never turned. The same command on the revision before (run loop_base_tt, commit f49f7b6)
   locked. The settling run's lock lay 0.244% below the flip against 0.172% before, and the transistor run
   started 0.090% from the flip against 0.072%, about two decision steps further, with one reversal of the
   error's sign against four. model_agreement read 11.4% against 17.1%. This is the sensitivity of the
   transistor run's start listed as review.loop_start (failure note 5.22), which the loop bench has to
   remove. A copy of this revision with the osc and cold-start decks of commit f49f7b6, so with the supply
   resistor of note 1.14 alone, also gave locked = 0 (run loop_rtop_tt: settling lock 0.231% below the
   flip, transistor start 0.114% from it, one reversal). The resistor moves the oscillator's frequency by
   0.1 to 0.3%, and the loop bench's start does not follow it. Each of the three runs took 18 to 21 CPU
   minutes, with other benches keeping four to seven cores busy.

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

2.10 Ripple bench over its share of the CI budget
   The ripple bench took 2.3 to 2.4 CPU minutes a corner in CI, and as much again in the fault hi_sink_mirror,
   which reruns it at every corner (review finding F14). Six pulse runs of 32 decisions, 360 ns each at steps of
   up to 20 ps, took about 13 s each, and the 2.5 us hold run about 40 s. Preset and bias start took about 1 s
   each. The largest swing is always the last DN of a ten-decision DN burst, at 0.3 V at tt (2.77065 mV) and
   ss_hot (2.86872 mV) and at 1.5 V at ff_cold (2.96979 mV). At ff_cold the 0.9 V burst and the alternating
   part at 1.5 V both come within 9 uV of it, which is three times the tenth of that row's margin, so every
   tracking run keeps its DN burst. The gain steps read the two runs at 0.9 V, which must share a pattern.

   Four changes were made. The HI runs at 0.3 and 1.5 V are gone, since only vctrl_hi_mv and mismatch_pct read
   them and no row reads either. The UP burst is gone at 0.9 V, where it only lifted VCTRL by 20 mV before the
   DN burst, and at 1.5 V, where it came after the DN burst. The decisions start at 10 ns instead of 40 ns,
   because VCTRL moved by at most 0.22 uV over the first 40 ns of any run (ss_hot, and under 10 nV at tt and
   ff_cold). The hold run steps at up to 400 ps instead of 100 ps. In runs of the hold deck by hand with the
   header and .spiceinit that signoff wrote, this moved leak_na by under 0.1% at every corner, and the bench
   runs after the change agree (0.0098605 against 0.0098609 nA at tt, 0.54788 against 0.54803 nA at ss_hot,
   0.00020392 against 0.00020400 nA at ff_cold).

   A hold window of 0.5 to 1.5 us, taken from the same waves cut short, was rejected. It read 0.850 nA at
   ss_hot instead of 0.548 nA, because the pump's nodes are still settling there, so the hold run keeps its
   2.5 us.

   The following table compares the rows' figures and the CPU seconds of `signoff sim` of the bench at each
   corner on the schematic, before (runs b0_ripple_CORNER under /tmp/hc-small) and after the change (runs
   f_ripple_CORNER), with the load average of the machine at the start of each run.

   ========= ================= ================== ================== =============== ===================
   Corner    swing_mv          icp_hi_up_ratio    icp_hi_dn_ratio    bias_start_us   CPU s (load)
   ========= ================= ================== ================== =============== ===================
   tt        2.77065, 2.77065  1.99523, 1.99459   1.99841, 1.99845   0.150289, same  124 (4.7), 85 (5.2)
   ss_hot    2.86872, 2.86872  1.99492, 1.99240   1.99919, 1.99932   0.178313, same  114 (4.5), 95 (6.1)
   ff_cold   2.96979, 2.96979  1.99481, 1.99540   1.99933, 1.99921   0.121106, same  111 (5.1), 85 (6.0)
   ========= ================= ================== ================== =============== ===================

   The largest move of a gain step is 0.0025 at ss_hot, against a tenth of the margin of 0.0195. The CPU time of
   a run rose with the load, so both benches were also run at the same time at tt (runs p_before_ripple_tt and
   p_after_ripple_tt), which took 158 and 93 s at a load of 6.9 to 7.8. In earlier runs of the same bench at
   loads of 4.8 to 5.7 (t2_ripple_tt and t2_ripple_ff_cold) it took 55 s at tt and at ff_cold. The fault
   hi_sink_mirror still fails gain_step_dn, with 3.6922 at tt against 3.6951 before (a copy of each commit with
   the patch applied, runs f_fault_ripple_tt and b0_fault_ripple_tt).

   Figures that no row reads moved with the runs that were dropped. vctrl_hi_mv now comes from 0.9 V alone
   (1.648 to 1.525 mV at tt), and the mean UP currents at 0.9 and 1.5 V now count five decisions instead of
   fifteen.

2.11 Cold-start bench over its share of the CI budget
   The coldstart bench took 1.9 to 2.4 CPU minutes a corner in CI (review finding F14). Its one run steps at
   a fixed 6.25 ps, so its cost follows its length of 400 ns. CKR starts at 174, 204 and 144 ns at tt,
   ss_hot and ff_cold, and the logic counts SETTLE from 226, 258 and 194 ns. The start check needs nine CKR
   edges after enable, and at ss_hot the ninth comes at 289 ns. The run now stops at 300 ns, as the cold
   start of the model bench already does. A stop at 280 ns, tried on the waves of the 400 ns runs cut short,
   left eight edges at ss_hot and gave started = 0, so a third of the time cannot be saved this way.

   The following table compares the figures and the CPU seconds of `signoff sim` of the bench on the
   schematic, before (runs b0_coldstart_CORNER under /tmp/hc-small) and after (runs f_coldstart_CORNER), with
   the load average at the start of each run.

   ========= ========= ================= ============== ================== ===================
   Corner    started   start_us          logic_settle   ckr_mhz (no row)   CPU s (load)
   ========= ========= ================= ============== ================== ===================
   tt        1, 1      0.154208, same    1, 1           99.648, 99.428     89 (4.7), 83 (5.2)
   ss_hot    1, 1      0.184219, same    1, 1           95.209, 94.826     71 (5.1), 82 (6.1)
   ff_cold   1, 1      0.123848, same    1, 1           102.972, 102.877   97 (5.1), 88 (5.9)
   ========= ========= ================= ============== ================== ===================

   ckr_mhz is the mean of the last four periods, which now lie earlier in the clock's settling. The run writes
   48,090 time points instead of 64,142, but the later runs were made at a higher load. Run at the same time at
   tt (p_before_coldstart_tt and p_after_coldstart_tt), the bench took 98 and 72 s at a load of 6.8 to 7.6.

2.12 Preset divider resistors at a width the kit does not draw
   The preset divider of lpf.sp used res_high_po at w = 1 um, which is not one of the kit's widths (0.35,
   0.69, 1.41, 2.85 and 5.73 um). Both legs are now 1.41 by 13.13 um. Operating points by hand with the
   bench headers gave 3302 against 3303 Ohm at tt, 2766 against 2779 Ohm at ff_cold, -40 C and 3941
   against 3924 Ohm at ss_hot, 125 C. The ripple bench at tt (`signoff sim`, run rip1_tt) gave the same
   swing (2.7706 mV), gain steps (1.9946 and 1.9985) and bias start (0.15029 us) as the CI run of commit
   0b60fa0.

2.13 Cold start held GATED open
   The cold-start deck tied the logic's GATED pin to 0 V, which reports the output gate open, while its
   comment, the logic's reset value and the analog core all have it closed (outdiv raises GATED whenever
   no ratio is selected). It is now tied to VDD. SETTLE does not read GATED, so no row moved.

2.14 Cold-start window ended at a fixed 300 ns
   At ss, -40 C the divided clock starts at 0.25 us, and the ninth edge that the start check needs comes
   after 300 ns, so the coldstart bench reported a clock that runs as not started (review finding G11).
   The run now ends at the twelfth rising CKR edge after enable, three more than the check needs. An
   XSPICE ripple counter on the logic's CKR bridge, held in reset until enable, sets an ngspice breakpoint
   (stop when). The transient is bounded at 212 expected periods after enable, the 2 us of cold_start_time
   plus twelve periods, so a clock that starts before that limit is seen. spice() in bench/lib.sh accepts
   the "simulation interrupted" that a breakpoint leaves only when the log shows the breakpoint's condition
   met. The three cold-start rows now run at -40 and 125 C.

   The following table gives the figures from `signoff sim` of the schematic (runs cs2_tt, cs2_ss_hot and
   cs2_ff_cold), with the time at which each run stopped and its CPU seconds.

   =========  ======  ========  ==========  =============  ========  ======
   Corner     Temp    started   start_us    logic_settle   Stop      CPU
   =========  ======  ========  ==========  =============  ========  ======
   tt         -40 C   1         0.17612     1              306 ns    64 s
   tt         125 C   1         0.14187     1              264 ns    65 s
   ss_hot     -40 C   1         0.2502      1              383 ns    99 s
   ss_hot     125 C   1         0.18426     1              320 ns    74 s
   ff_cold    -40 C   1         0.12384     1              251 ns    84 s
   ff_cold    125 C   1         0.10279     1              222 ns    55 s
   =========  ======  ========  ==========  =============  ========  ======

   The bench took 2.1, 2.9 and 2.3 CPU minutes at tt, ss_hot and ff_cold for both temperatures, against 83,
   82 and 88 CPU seconds for one temperature after note 2.11, so about 3.1 CPU minutes more in all. The model bench's cold start runs the same deck without the edge count and still stops at 300 ns.

2.15 Decision ripple over 3 mV at the hot crossings with low passives (open)
   At the crossings of 125 C with res and cap low, row decision_ripple read 4.757 mV at ff, 1.71 V and
   4.742 mV at ss, 1.71 V, against 3 mV (ripple bench, `make crossings`, schematic). The
   constant-gm bias gives a current near 1/(mobility x R^2), so the pump's tracking current rose to 30.4 and
   31.0 uA there, against 18.96 uA at tt and 12.8 uA at ss, -40 C with res high. On the low filter
   capacitance (39.2 pF) one decision's staircase step alone is 3.43 mV. Both gain steps, the bias start and
   the other crossings hold. The spike and the step both follow the current, so the row needs at most about
   19.5 uA there, while the slow, cold crossing already runs at 12.8 uA. That takes a reference with about
   two thirds of today's spread, or a filter of more than twice the capacitance. Either changes the loop's
   gain at every corner, so no fix was tried here and the miss stays listed.

2.16 Model bench's cold start stops at the slow, cold crossing (open)
   At ss, -40 C, 1.71 V with res and cap high (crossing ss_cold) the model bench stopped with "CKR never
   started" (`make crossings`, schematic). Its cold start runs the cold-start deck to a fixed 300 ns, and
   CKR starts there at 0.25 us, as in note 2.14. A copy of the project whose cold start includes
   bench/decks/coldstart_edges.sp with a bound of 2.14 us, run by hand with the same command, gave start_us
   0.2502 us, loop_bandwidth 3.923 MHz and lock_time 5.219 us. The bench itself is not changed here, so the
   stop stays listed.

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

3.16 Ramp bench over its share of the CI budget
   The ramp bench ran all 128 codes and took 8.7, 6.3 and about 7 CPU minutes at tt, ss_hot and ff_cold against
   a target of 5 (review finding F14). A code costs about 2.8 s of transient and each ngspice process about 1.8
   s more. In the 128-code tables of the CI run, each kind of step is largest where the MIM bank is smallest.
   The bit 0 step falls from 0.465% at 0/1 to 0.436% at 14/15 at tt, the first carries 1/2, 3/4 and 7/8 come
   within 0.011% of 0/1 (1/2 passes it by 0.001% in one tap at ff_cold), and the later carries of each kind are
   smaller again. Between taps a given step differs by at most 0.004% (ff_cold). The bench now runs, in every
   tap, codes 0 to 4 and 7 to 8 and the wrap into the next tap (15/16), plus code 127, which is 64 codes in 17
   runs and 47 adjacent pairs. The largest step is held by 0/1 of tap 6 at tt and ff_cold and by the wrap 15/16
   at ss_hot (note 3.12), and both stay measured. The new bench gives the same trim_step_pct to the last digit
   at all three corners (0.465656, 0.490737 and 0.472551%), the same lock code estimate and the same power, in
   4.3, 4.0 and 4.2 CPU minutes (signoff sim of the ramp bench at each corner, schematic). It no longer prints
   the span, reversal and nominal-code figures of the whole table, which no row reads.

3.17 Cut-off gating margin narrowest at ff_cold (open, layout)
   The new row ckc_gating is met on the schematic at every corner, with 53.9 ps at tt, 78.5 ps at ss_hot and 38.8
   ps at ff_cold against 25 ps (ramp bench, commit bf89d22). The margin is the phase flops' clock-to-output delay
   less the delay of the ckc inverter, both counted from ckn, so it shrinks with the gate delays and is least at
   ff_cold. A capacitor on ckc delays only the ckc edge. In trials of the power run with 10 fF on ckc the margin
   fell to 35.8 ps at tt and 23.6 ps at ff_cold, and with 20 fF to 20.3 and 10.4 ps, so a ckc wire much above 10
   fF fails the row at ff_cold. No change was made, because the schematic carries no ckc wire. If the drawn wire
   is longer, the phase flops should be clocked from a copy of ckc delayed by two inverters, so that they switch
   after the ckc edge that the cut-off NANDs see.

3.18 Tempco bench over its share of the CI budget
   The tempco bench took 16.4, 14.9 and 21.7 CPU minutes at tt, ss_hot and ff_cold against a target of 8
   (review finding F14). Each of its 14 flip points bisected a fixed bracket of +-0.6% about the 27 C flip, 8
   trials of about 5 s, and a flip outside it was found only after the bracket was spent, by a second search
   over +-5%. At ff_cold, where the flip runs 0.96 ns after the crossing instead of 0.8 ns, the trim missed the
   brackets of its first two codes and searched both again over +-5% and +-3% (50 trials for the trim alone).
   The neighbour code was searched over +-1.5% although its flip lies one trim step away.
   The searches now start from a guess and step outward, doubling, until the decision changes, then halve to
   the same 0.5 ps. The first step is just under a power of two of the tolerance, so a guess within it costs
   one walk trial and no more halvings than needed. The guesses come from the points already found: the supply
   ratio at another temperature, a parabola through three temperatures at the same supply, or, for the first
   points, an expected curve (+0.44% at -40 C and -0.30% at 125 C against 27 C). The neighbour's guess is
   its crossing step from the near crossing runs, and a flip that was already found is reused. The grid drops
   the 10 C points, 1.8 and 1.89 V at -40 C and 1.71 and 1.8 V at 70 C, none of which held an extreme in the
   full-grid runs at any corner (the comment in bench/tempco.sh gives the reason for each), and keeps 1.71
   and 1.89 V at 27 C and all three supplies at 125 C. A turn of the curve between the
   grid's temperatures now gets its own point when a parabola through 27, 70 and 125 C puts it more than
   1 ps beyond every point. At tt that is 96 to 97 C at 1.89 V, whose flip is 1.7 to 2.4 ps shorter than that
   at 70 C, so err_max_pct at tt rose by 0.02%.
   The search is one function in bench/search.sh for both flip decks, in place of the copies in the tempco and
   decision benches. The decks now also print the trial period in whole picoseconds and the rest, because
   echo keeps six digits, which is 0.1 ps at 10 ns. tempco_flip.sp keeps its bisection of a given bracket for
   the model bench's characterisation, which still calls it that way.
   The following table gives the figures (err_min_pct and err_max_pct, schematic) and CPU minutes of the CI
   run before and of one `signoff sim` run of the bench at each corner after, on a machine of 8 cores that
   other runs kept at a load of 5 to 6. Every flip is known to 0.5 ps as before, so a point can move by about
   that much (0.005%) with where its bracket falls.

   ========= ================== ================== ========== ========== ======== =======
   Corner    Error before (%)   Error after (%)    CPU before CPU after  Trials   Wall
   ========= ================== ================== ========== ========== ======== =======
   tt        -0.729 to +0.385   -0.731 to +0.409   16.4       7.9        58       6.2 min
   ss_hot    -0.947 to +0.603   -0.944 to +0.608   14.9       9.2        58       6.8 min
   ff_cold   -0.624 to +0.689   -0.621 to +0.694   21.7       9.4        68       7.5 min
   ========= ================== ================== ========== ========== ======== =======

   The target of 8 CPU minutes is met at tt only. At ss_hot the first points' guesses come from the expected
   curve and miss by up to 14 ps, and at ff_cold the trim's first code lies in another MSB segment than the
   final one, so the trim takes 25 trials. Each trial cost 7 to 8 s of CPU at that load against about
   4.6 s on an idle machine, and the 25 crossing runs about 75 s.

   Two cheaper trial settings were tried at tt on the 70 C, 1.8 V point. A largest time step of 100 ps
   instead of 50 ps gave 12% fewer time points and 7% less CPU and moved the flip by +0.1 ps. Reading the
   decision 1.2 ns after the judging edge instead of 4 ns left the first trial with neither UP nor DN, while
   2.5 ns gave the same decisions and saved 6%. Neither was taken, since the deck also serves the model
   bench's characterisation and each saves under a tenth.

3.19 Decision bench over its share of the CI budget
   After note 3.14 the bench took 31.4 CPU minutes at tt against a target of 14. Its searches now use the
   walk of note 3.18 with the same eight seeds and the same resolution (0.25 ps for the frozen pair, 1 ps for
   A and B). The running flip is found to 1 ps first by the single deck, judged at edge 5, at 12 s a trial
   against 27 s for the running and frozen copies together. The frozen copy also loads CKR, which delays the
   running flip by 4.6 ps (10.0035 ns alone, 10.0081 ns with the copy), and the pair search starts that much
   later. Each mismatch sample is first located to 4 ps by the single deck judged at edge 3 (about 6 s a
   trial), then searched as a pair from there, in 4 to 9 trials of 14 s against 9 to 15 before.
   One `signoff sim` run of the bench at tt took 23.7 CPU minutes and 15.5 minutes of wall time at a load of 5
   to 6 on 8 cores, so the target is not met. Most of it is the pair searches of the eight samples. A and B of one sample lie up to 9 ps apart,
   so each needs its own walk and halvings to 1 ps, and about 7 pair trials remain even from a good guess.
   The frozen pair needs 7 trials of 27 s for the same reason, because its two flips straddle the first trial.
   frozen_ps went from 0 to 0.245 ps and ab_ps from 8.795 to 7.84 ps (sample 2 in both). Those moves come from
   where the brackets fall, not from the circuit. A difference of two flips, each known to a 1 ps bracket, is
   known to +-1 ps, and the A minus B intervals of the two runs overlap for every sample (sample 2: 7.82 to
   9.77 ps before, 6.86 to 8.82 ps now). The margin of decision_ab (1.2 ps before) is of the order of that
   resolution.
   Outside CI, the frozen part of the bench alone (a copy that stops before the latch runs) was run once at
   ss_hot and once at ff_cold on the schematic. The running and frozen flips differ by 0.735 ps at ss_hot
   (code 19, 10.0677 and 10.0685 ns) and by 0 ps at ff_cold (code 110, both 10.0744 ns), against 1 ps. Each
   took about 7 CPU minutes.

3.20 Decision bench over its share of the CI budget, search paths
   The CI run of commit 654241e took 30.6 CPU minutes at tt against a target of 16 (review finding F14), with
   all 8 cores busy. Of its 1839 s of ngspice runs, the pair searches of the eight samples took 941 s (58 trials
   of about 16 s), their coarse single-deck searches 446 s (56 trials of about 8 s), the frozen pair 291 s (7
   trials of about 41 s), the running flip 95 s (8 trials), the code pick 63 s and the latch sweep 3 s.
   Every trial restarts from the same state, so its decisions depend on its period alone. A period of the CI
   run's sample 1 search, run again as the first trial of a new deck, gave the same latch voltages to every
   printed digit. A search whose trials stay on one lattice of periods therefore ends in the same bracket
   whatever path it takes. The bench's searches already kept to such lattices: 0.98 ps steps from the first
   guess for the running flip, 0.245 ps steps from its guess for the frozen pair, and for each sample 3.92 ps
   steps and then 0.98 ps steps from the rounded running flip. The walks now start nearer the flips and keep
   to the same lattices. The running flip lies 0.82 ns after the predicted crossing at tt, so its walk starts
   19.6 ps (20 steps) after the earlier guess and takes 2 trials instead of 8. The frozen pair walks in 0.245
   ps steps, because both of its flips lie within one step of its guess, and takes 3 trials instead of 7. A
   sample's pair search starts 1.96 ps below its coarse flip, since A at edge 5 came 1.5 to 3.5 ps below the
   coarse flip at edge 3, and walks in 0.98 ps steps. Once A is bracketed, B's first trial is 4.9 ps below A's
   bracket (B came 0 to 8 ps below A), and a halving that would leave the lattice takes the nearest lattice
   period. The eight pair searches now take 40 trials. The samples also run two at a time with the next
   started as soon as either ends, which saves wall time only. The coarse searches and the code pick are
   unchanged.
   The following table compares the CI run with one `signoff sim` run of the bench at tt on commit e567a61
   (run folder /tmp/hc-ramp/run1, schematic, load average 4.5 to 7.8 on 8 cores). A trial cost the same in
   both runs (16.4 s against 16.2 s a pair trial, 8.1 s against 8.0 s a coarse trial).

   ======================== ================================== ==================================
   Figure                   CI run, 654241e                    After, e567a61
   ======================== ================================== ==================================
   ab_ps                    7.84                               7.84
   ab_ps_sample1 to 8       3.92 7.84 6.86 6.86 2.94 6.86 0 0  3.92 7.84 6.86 6.86 2.94 6.86 0 0
   frozen_ps                0.245                              0.245
   flip_running_ns          10.008                             10.008
   flip_frozen_ns           10.0082                            10.0082
   resolve_ps_1000uv        406.01                             406.01
   Trials (run, frozen)     8, 7                               2, 3
   Trials (coarse, pair)    56, 58                             56, 40
   cpu_s                    1833                               1323
   wall_s                   1204                               826
   ======================== ================================== ==================================

   Every bracket, and so every figure, is the same, including the code and the ten latch figures. Of the
   ngspice time, 59 s were saved on the running flip, 150 s on the frozen pair and 286 s on the pair
   searches (1338 s against 1839 s). Two later runs of the same bench code, on commits d62713a and 8b2e0fd
   (run folders /tmp/hc-ramp/run3 and run4), gave the same figures in 1213 and 1008 CPU seconds, with a pair
   trial at 15.8 and 14.0 s, so the machine was less loaded then. At the CI run's cost of a trial the bench
   still takes 20 to 22 CPU minutes against 16, so the target is not met. About 450 s go to the coarse searches,
   which must place an offset of up to 1.7% to 3.92 ps, about 6.6 bits at one bit a trial, and about 650 s to
   the pair trials, of which each flip needs at least two unless B shares A's bracket.

3.21 Guesses of a sample's flip that did not pay
   Three cheaper guesses of a sample's flip were tried. The first two ran outside CI, on the CI run's netlist
   and mismatch headers with signoff's start-up file (note 3.22). The crossing time of code 59 under each sample's mismatch
   (ramp_trim.sp, 6 s a sample) did not follow the flips. The crossings moved by -109 to +112 ps and the flips
   by -106 to +164 ps, in no common order, so the spread of the flips comes from the sampler. The latch
   split (lup minus ldn) 150 ps after the latch clock falls is close to linear in the period over +-200 ps of
   a flip, with 0.195 to 0.201 mV/ps at edge 3 in all eight samples, but a line through two such trials missed
   the coarse flip by -27 to +62 ps, because the regenerating stage adds its own offset, so it saved no coarse
   trial. In the pair deck, B's first trial was taken from the two splits at A's bracket (commit e2141ef). The
   split is not linear within a few picoseconds of a flip, so that guess missed B by up to 5 steps, and the
   pair searches took 42 trials and the bench 1454 CPU seconds against 40 and 1323, with the same figures
   (run folder /tmp/hc-ramp/run2). None of the three was kept.

3.22 Mismatch samples differ outside signoff
   A decision deck of the CI run, run again outside signoff with the same header and netlist, decided sample
   1 the other way at 10.0335 ns, and even nominal trials differed in the last digits. signoff starts ngspice with
   a start-up file of its own (SPICE_USERINIT_DIR, holding set ngbehavior=hsa among others), and without it
   the kit's mismatch draws come out differently. Runs outside signoff must use the same start-up file. With
   it, trials run outside signoff matched the bench's to every printed digit.

3.23 Tempco bench over its share of the CI budget (second cut)
   After note 3.18 the bench took 9.8, 10.0 and 10.9 CPU minutes at tt, ss_hot and ff_cold in the CI run of
   commit 654241e, against a target of 6 (review finding F14). It ran 58, 58 and 68 flip trials and 25 crossing
   runs. A trial's decision only tells on which side of the flip its period lies, so each point took four to
   eight trials, and the trim searched up to three codes to 0.5 ps.
   Each trial of the tempco bench now also reads RACT - VTH at the falling edge of the latch's clock (the held
   difference). At tt, 27 C, it grows by 0.048 mV a picosecond of period, 7% faster than the ramp before the
   cut-off because the other ramp's period grows too, and stays within 0.1 ps of a line over 40 ps either
   side of the flip. At the flip it is a small offset of the latch that moves slowly with temperature and
   supply, from -0.03 to -0.39 mV over the grid at the three corners. The bench passes the offset it expects,
   and the deck moves the second trial to the period where the first trial's held difference would reach
   it, with a second jump when the flip still lies more than a step away. The walk then starts from there at
   0.49 ps, or 0.98 ps for the two guesses that missed by up to 0.8 ps (125 C from 27 C, and 125 C at 1.71 V
   from the supply change at 27 C), and halves as before. The held difference only places trials. The flip is
   still the middle of a bracket under 0.5 ps wide between a DN and an UP trial, so every point is known to
   the same tolerance. The expected offsets come from the points already found, and the first ones from the
   means of probe runs at the CI run's flips. The jumps landed within 0.25 ps of the flip in most searches
   and within 0.8 ps in all. A wrong expectation costs trials only: searches at tt, 27 C, with the expected
   offset 2.2 mV above and 2.8 mV below the flip's (about 45 and 60 ps) took 15 trials each and ended on
   the same flip within their 0.5 ps brackets.
   The trim now estimates a code's flip from a single trial, within 1 ps in these runs even from 130 ps
   away, and only the code picked in an MSB segment already tried is searched. The neighbour on the far side
   of 10 ns is judged by an estimate when that is more than 3 ps clear, and otherwise by one trial at the
   period as far beyond 10 ns as the code's flip is short of it. The estimate is the code's flip plus the
   crossing step when both lie in one MSB segment, or else the neighbour's own trial. The near crossing runs
   cover the searched code +-4 (9 codes instead of 11), which are the codes that the trim step reads, and one
   code more when the neighbour wins.
   Without the two new control variables the deck runs as before. The CI run's first trim search at each
   corner (a walk of 9, 9 and 11 trials) and the model bench's bisection at each corner (9 trials) were run
   again on the new deck and gave the same trials and decisions to the last printed digit.
   The following table gives the figures (err_min_pct and err_max_pct, schematic) and CPU minutes of the CI
   run before and of one `signoff sim` run of the bench at each corner after (commit ccee956, run folders
   /tmp/hc-charz/tc/g-tt, g-ss_hot and g-ff_cold), with the one-minute load of the 8-core machine during
   each run after. The code and trim_step_pct come out as before, the turn point at tt moved from 97 to 96 C
   at 1.89 V, and no figure moved by more than 0.008%.

   ========= ================== ================== ========== ========== ========== ======= =======
   Corner    Error before (%)   Error after (%)    CPU before CPU after  Trials     Wall    Load
   ========= ================== ================== ========== ========== ========== ======= =======
   tt        -0.731 to +0.409   -0.730 to +0.406   9.8        3.2        58 / 28    2.4 min 6.0-6.8
   ss_hot    -0.944 to +0.608   -0.943 to +0.604   10.0       5.1        58 / 28    4.1 min 6.6-7.6
   ff_cold   -0.621 to +0.694   -0.621 to +0.686   10.9       4.8        68 / 28    3.9 min 6.6-7.5
   ========= ================== ================== ========== ========== ========== ======= =======

   CPU time moves a lot with what else runs. The same bench before the change took 8.2 CPU minutes at tt
   at a load of about 6 (run before-tt). Commit cbc6464, which judged the neighbour by a trial where the
   crossing step now serves, gave the same figures at every corner and took 4.8, 4.9 and 5.6 CPU minutes
   (runs f-tt, f-ss_hot and f-ff_cold, loads 4.8 to 7.6), although tt ran the same 28 trials as above. The 23 crossing runs now take
   about a quarter of the bench, and the rest is 28 trials.
   Two other first steps were tried. A step of 0.98 ps wherever the offset was extrapolated cost a trial
   more at -40 C and at 125 C, 1.71 V, where the jump had landed within 0.25 ps (run a2-tt). A step of 0.49
   ps everywhere cost a trial more at 125 C, 1.71 and 1.89 V, at ss_hot (run a3-ss_hot). Stopping each trial
   once the decision is out, with ngspice's stop command, was tried on a small test deck and dropped, because
   ngspice then reports the transient as interrupted, which the bench library reads as an error, and the time
   points after the decision are only a few percent of a trial's.
   Decks run by hand outside signoff must get the .spiceinit that signoff writes (ngbehavior=hsa among
   others). Without it the flip at tt, code 59, came about 1.7 ps earlier and the held differences about
   0.1 mV higher, and the offsets above are from runs with it.

3.24 Decision bench, a sample's coarse walk started from the sampler's offset
   After note 3.20 each of the eight mismatch samples spent 5 to 9 coarse single-deck trials (56 in all, about
   7 s each) placing its flip at edge 3 to 3.92 ps before the pair search. Each coarse walk now starts next
   to the flip, and it keeps to the same 3.92 ps steps from the running flip, so it ends in the same bracket
   and the pair search starts and runs as before.
   The start comes from two runs under the sample's own mismatch. A new deck, decision_offset.sp, places
   every instance up to the sampler as ramp_cell.sp does, so that the kit draws the same mismatch for the
   sampler. This was checked on the delvto of four devices of sample 1 against the bench's own deck. The
   ramp is held idle, RACT and VTH come from sources, and RACT - VTH is bisected within one ngspice run
   (alter, no reset) to 50 uV over +-12.8 mV, in 9 decisions and about 7 s. One single-deck trial at the
   running flip, judged at edge 3 with the guided walk of note 3.23, then reads the held difference and
   extrapolates to the period at which it would reach the nominal held difference plus the sample's change
   of offset. The nominal offset and held difference cost one run of each per bench run. The offset deck
   keeps reltol at 1e-4, since the default moved the offsets by up to 0.44 mV (sample 2), but leaves chgtol
   at its default, which gave the same offsets in half the time.
   The sampler's offset alone did not place the flips. Over the eight samples it predicted the flip of A 3
   to 117 ps wrong (sample 7: +6.3 mV or 131 ps, against a flip 14 ps above the nominal one), because the
   ramp's own mismatch moves the held difference by up to 5.4 mV. With the held difference of one trial the
   estimate came 0.6 to 5 ps above the middle of the coarse bracket. The walk starts at the 3.92 ps step at
   or below the estimate less 0.98 ps, and it took 2 trials in every sample. A missed estimate costs trials
   only, because the walk doubles its step until the decision changes. A pair search started 62 ps below the
   flips of sample 8 (by hand, on the netlist of run folder /tmp/hc-ramp/run4) took 14 trials instead of 2
   and ended with A and B in one bracket, as in the bench.
   The following table compares one `signoff sim` run of the bench at tt before (commit 22ae3a6, run folder
   /tmp/hc-ramp/before5) and after (commit 46ea7ab, run folder /tmp/hc-ramp/after7), schematic, with the
   one-minute load of the 8-core machine at start, middle and end. The pair, running and frozen trials of
   the two runs are the same to the last printed digit, and a pair trial cost 13.9 s in both. Times of
   run groups are the ngspice runs' wall times, from their files.

   ======================== ================================== ==================================
   Figure                   Before, 22ae3a6                    After, 46ea7ab
   ======================== ================================== ==================================
   ab_ps                    7.84                               7.84
   ab_ps_sample1 to 8       3.92 7.84 6.86 6.86 2.94 6.86 0 0  3.92 7.84 6.86 6.86 2.94 6.86 0 0
   frozen_ps                0.245                              0.245
   flip_running_ns          10.008                             10.008
   resolve_ps_1000uv        406.01                             406.01
   Coarse trials, time      56, 394 s                          16, 113 s
   Offset and held runs     none                               9 and 9, 123 s
   Pair trials, time        40, 554 s                          40, 555 s
   cpu_s                    1112                               954.5
   wall_s                   660                                569
   Load                     6.4, 7.8, 6.8                      3.4, 5.1, 5.1
   ======================== ================================== ==================================

   The code, the ten latch figures and flip_frozen_ns are also unchanged. The bench saves about 160 CPU
   seconds, 14%, and still takes about 16 CPU minutes at this machine's cost of a trial, most of it the 40
   pair trials. A second pair of runs gave the same figures and trials. Before (run folder
   /tmp/hc-ramp/before8, load 4.2 to 4.9) the bench took 1167 CPU seconds, with 421 s of coarse trials and
   599 s of pair trials. After (commit 47cae78, run folder /tmp/hc-ramp/after9, load 1.0 to 2.0) it took
   924.7 CPU seconds and 531 s of wall time, with 109 s of coarse trials, 133 s of offset and held runs and
   563 s of pair trials.
   A first version (commit 4d0e675, run folder /tmp/hc-ramp/after6) started the pair search three 0.98 ps
   steps below the estimate without any coarse walk, on a grid of whole steps from the running flip. That
   grid lay 0.02 to 0.04 ps off the old one, because the coarse flip is printed to six digits (0.1 ps), and
   B of sample 1 and A of sample 3 lie in those gaps. ab_ps_sample1 and ab_ps_sample3 came out 2.94 and 5.88
   ps instead of 3.92 and 6.86, with ab_ps at 7.84, and it also took 46 pair trials instead of 40. That
   version was taken out.

3.25 Ramp bench over its share of the CI budget
   After note 3.16 the ramp bench took 6.2, 5.6 and 6.3 CPU minutes at tt, ss_hot and ff_cold in the CI run of
   commit 654241e, against a target of 4 (review finding F14). Its 64 codes ran to 19.5 ns in 17 ngspice
   processes, although a code crosses 7.0 to 12.5 ns after its release at tt, and each process loaded the
   kit's models again (1 to 3 s of CPU). The bench now runs codes 0, 1 and 127 to 19.5 ns, then every other
   code to 1.5 ns past the line through the crossings of codes 0 and 127, in two processes of its own deck
   (bench/decks/ramp_codes.sp, which has ramp_trim.sp's circuit, options and start state). The crossing
   grows faster than linearly with the code, so the line lies above it (by up to 0.38 ns near code 64 at
   tt). The 1.5 ns hold the release after the CKR edge (0.9 ns at tt) and the 0.2 ns that the measurement
   reads after the crossing. A code that crossed later would stop the bench: a code 127 wave cut 0.15 ns
   after its crossing was refused by hmeas ramp-steps (crossing too close to the end), and one cut before it
   as well (RACT never crosses VTH). ngspice's steps up to a stop do not depend on the stop, so every
   crossing of the table is the same to the last written digit, and trim_step_pct, the lock code estimate,
   the power and the gating margin are unchanged.

   The saving is smaller than the run lengths suggest. A code's time points gather at the CKR edges, the
   release and the mux swap, so the shorter runs hold 22% fewer points (36530 against 46687 written at
   tt). The power run of 100.5 ns takes about 27 s of CPU, as much as nine codes. The time step and the
   tolerances were left alone, because the margin of trim_step at ss_hot is 0.009%, about 0.9 ps of a
   10 ns crossing.

   The following table compares the bench before (runs ramp0_tt, ramp0_ss_hot and ramp0_ff_cold, commit
   d1d1ef8) and after (runs fin_ramp_tt, fin_ramp_ss_hot and fin_ramp_ff_cold, commits 767f86b and 29ebee1,
   whose ramp files are the same), each a `signoff sim` of the schematic while other runs kept the load of
   the 8 cores at 4 to 8. The 64 crossings and the gating margins are the same to the last digit at every
   corner.

   =========  ==================  ============  ============  ==========  ==========
   Corner     trim_step_pct, both ckc_margin    CPU before    CPU after   Wall after
   =========  ==================  ============  ============  ==========  ==========
   tt         0.465656            53.878 ps     289 s         271 s       156 s
   ss_hot     0.490737            78.476 ps     263 s         222 s       133 s
   ff_cold    0.472551            38.849 ps     267 s         193 s       114 s
   =========  ==================  ============  ============  ==========  ==========

   Because the bench's own times follow the load, the crossing runs of tt were also repeated alone, the 17
   decks before and the 4 after side by side at a load of 5. They took 196 and 159 CPU seconds, 19% less.
   The target of 4 CPU minutes is met at ss_hot and ff_cold in these runs and missed at tt. On the final
   commit 4b6edd2 the bench gave the same figures again in 192, 255 and 304 CPU seconds (runs f7_ramp_tt,
   f7_ramp_ss_hot and f7_ramp_ff_cold), at a load of 5 to 7.5, which shows how far the load alone moves it.

3.26 Trim could not reach the crossings of passives against transistors (G1)
   At ss with res and cap low the 27 C trim needed code 126 of 127, and at ff with res and cap high code 0 still
   flipped at 10.012 ns. The threshold divider was made of 0.35 um res_high_po and 0.33 um res_generic_po, which
   the kit's poly width bias moves in opposite directions, so k was 0.3184, 0.3317 and 0.3418 at ss_hot, tt and
   ff_cold (operating points at 27 C and 1.8 V). Both legs are now wide and the upper leg mixes the two kinds:
   32 pieces of res_high_po 2.85 um wide below, and two of res_high_po 5.73 um with four of res_generic_po 3 um
   wide above. k is now 0.3277, 0.3317 and 0.3321 (0.3289 and 0.3308 at the two crossings). The tempco bench
   trims ss_hot at code 10 (its crossing at 120) and ff_cold at code 118 (its crossing at 7), at least 7 codes
   from either end (runs f-tempco-ss_hot and f-tempco-ff_cold under /tmp/hc-rampd, schematic, commit b8a76b7).

3.27 Tap wrap over 0.5% at ss_hot after the divider change
   With the new divider the ramp bench gave trim_step 0.532% at ss_hot, the wrap 15/16, and the seven wraps
   read 0.475 to 0.535% (run s4-ramp-ss_hot), while the LSB steps stayed at 0.450 to 0.461%. Crossing
   runs of codes 15, 16, 31 and 32 at ss_hot, read on ramp B itself, gave the wraps 0.443 and 0.423% on the
   earlier netlist and 0.481 and 0.462% on the new one, with or without the new 2 fF wire loads on the taps. The
   cause inside the divider change was not isolated. The MSB ratio is now 1.07246 instead of 1.073, each
   segment's fine piece shorter by 0.095 to 0.204 um, and trim_step is 0.480% at ss_hot (wrap 15/16, run
   s5-ramp-ss_hot). On the final ramp it is 0.477% at ss_hot (wrap 15/16) and 0.467% at tt (runs f-ramp-ss_hot
   and f-ramp-tt), and at ff_cold see note 3.31. The span lost about one code.

3.28 Tempco bench could not place a code beyond the last tap wrap
   At ff_cold the new ramp needs code 118, and the bench stopped with code 109 flipping at 9.599 ns (run
   s5-tempco-ff_cold). Its crossing table held only the MSB transitions 15/16 to 111/112, and a code outside
   them was placed from the step of the wrap next to it, 0.18% at ff_cold against 0.47% for an LSB step, so
   code 127 was put about 0.38 ns before its crossing of 9.405 ns. The table now also holds codes 0 and 127 (two more crossing runs of a
   few seconds), and the bench trims ff_cold at code 118 (run s6-tempco-ff_cold).

3.29 Head tc sensitivity against curvature (G2)
   The period is cancelled over temperature by the tc-free heads of res_high_po, and with the kit's per-device
   head tc the tempco bench at tt gave -8.22 to +0.34% (note 3.15). The bodies alone cannot cancel the drift,
   so the heads stay, and their share was chosen anew. From the kit's resistor formulas (a calculation, not a
   run), an upper leg of res_generic_po alone, with the heads in the string, gives about 5.4% with the head
   tc but a curvature of about 0.75% over -40 to 125 C, because res_generic_po carries little tc2 for its tc1.
   An upper leg with 60% res_high_po gives 0.27% and 7.9%. The first netlist of note 3.26 took 45% res_high_po
   (0.37% and 7.3% by calculation). On the tempco bench at tt the final ramp gives -0.91 to +0.07% on the
   combined models, where 0.20% is the trimmed flip's own offset, and -6.74 to +0.34% with the per-device head
   tc (run f-tempco-tt, schematic). The share was left there, because freq_error at tt keeps only 0.09% of
   margin and a lower share adds curvature.

3.30 Supply bounce in step with CKR moved the flip (G3)
   The bounce bench gave 0.061, 0.069 and 0.057% of the period per mV at tt, ss_hot and ff_cold against 0.01
   (bench of commit 6435416). VRAMP was decoupled by 2.5 ohm and 3.6 pF (9 ps), and the divider's taps carried
   capacitors to VRAMP in their own ratio, so VTH followed VDD at once while a ramp was held. A filter of 80
   ohm and 124 pF (10 ns) on VRAMP was built first and run on the ramp and tempco benches only (runs
   s3-ramp-tt, s3-ramp-ss_hot, s3-tempco-tt and s3-tempco-ss_hot under /tmp/hc-rampd). It was then replaced by
   a divider of 36 kohm whose tap capacitors went to VSS, so that VTH followed VRAMP through about 15 ns
   without 61,800 um2 of MIM. That gave 0.0024, 0.0038 and 0.0021% per mV (runs s5-bounce-tt, s6-bounce-ss_hot
   and s6-bounce-ff_cold) but failed the frozen flip (note 3.32). The ramp now has the filter of 80 ohm and 124
   pF again, with the 36 kohm divider and its tap capacitors in their own ratio, and the bench gives 0.0040,
   0.0031 and 0.0041% per mV (runs s9-bounce-tt, f-bounce-ss_hot and f-bounce-ff_cold, commit b8a76b7).

3.31 Ramp bench reads the mux swap for the lowest codes at ff_cold (open)
   With k at ff_cold now 0.332 instead of 0.342, codes 0 to 7 cross VTH at 5.3 to 5.5 ns after their release,
   before the mux swap that follows the CKR fall at 5.47 ns, so RACT rises past VTH when the mux connects
   the ramp and the ramp bench takes that instant as the crossing (slopes of 1.7e8 to 4.6e8 V/s against
   7e7, steps 0.227, 0.415 and 0.494% at codes 0/1, 1/2 and 2/3, run f-ramp-ff_cold). trim_step at ff_cold,
   0.492% at code 2, therefore rests on one such step. The same bit steps of the other taps read 0.471 to
   0.480%. In the loop a ramp is judged at the next CKR edge, after the swap, so the circuit is not at fault.
   The bench needs the crossing read on the ramp itself, or a refusal of a crossing at the swap.

3.32 Frozen flip 1 ps from the running one with VTH on the divider's own filter
   With the divider's tap capacitors to VSS (note 3.30), the decision bench at tt gave decision_frozen 0.98 ps
   against 1 ps (run s7-decision-tt, schematic), against 0.245 ps before. The pair searches were repeated by
   hand with the bench's own search and deck at code 60 near 10.0155 ns. On that ramp the frozen copy decided
   UP at 10.015500 ns, DN at 10.015745 ns and UP at 10.016235 ns, so its decisions were not monotonic in the
   period, and two runs gave the same trials. With the tap capacitors back in their own ratio to VRAMP, and
   VRAMP behind 2.5 ohm, the two copies decided alike in every trial. With the same divider and VRAMP behind 80
   ohm and 124 pF they also decided alike, with both flips at 10.0200 ns within 0.245 ps (runs under
   /tmp/hc-rampd/fz). The cause of the non-monotonic decisions was not traced. The ramp keeps the last form.
3.40 Supply bounce in step with CKR moves the flip (fixed by note 3.30)
   The bounce bench pulses the ramp's and sampler's VDD by 18 mV for 1 ns, through 1 ohm from a shared
   rail, once in every CKR period, at ten phases across the period and four more round the worst. It reads
   RACT - VTH at the latch edge after the third CKR edge against an unpulsed run, and converts the change
   into a flip shift through that difference's change with the period (0.048, 0.043 and 0.052 mV/ps at
   tt, ss_hot and ff_cold). The worst phase puts the pulse over the latch edge, where the held difference
   falls by 5.2 to 5.3 mV. The flip moves by 0.0612, 0.0693 and 0.0569% per mV at tt, ss_hot and ff_cold,
   against 0.01 (row supply_bounce, `signoff sim` of commit 6435416, schematic). VTH follows VRAMP at once
   through the divider's tap capacitors, and VRAMP follows VDD through 2.5 ohm and 3.6 pF, while the ramp
   itself low-passes VDD. Pulses away from the latch edge move the flip by 0.006 to 0.008% per mV the
   other way. No fix was made in this round, and the row stays pending until the ramp supply is filtered
   (review finding G3).

3.41 Frequency error counted from the trimmed flip, not from 10 ns
   The tempco bench took each point's error against the trimmed flip at 27 C and 1.8 V and widened it by half
   the largest trim step, so a trim that settled anywhere within 1% of 10 ns passed row freq_error (review
   finding G1). Every point's error now counts from 10 ns, the trimmed flip's own offset included, and is
   still widened by half a step. The bench also stops when the trim code is 0 or 127. At tt code 59 flips
   at 10.0062 ns (-0.062%), and freq_error moved from -0.73 to +0.41% in the last CI run to -0.79 to +0.34%
   (commit 6cc2a2f, schematic).

3.42 Trim cannot reach the crossings of passives against transistors (fixed by note 3.26)
   The tempco bench now runs a second trim at 27 C and 1.8 V beside its own at ss_hot and ff_cold, on a copy
   of the corner's header with the other pair of passives. At ss with res and cap low the trim needs code 126
   of 127, one code to spare, and at ff with res and cap high it needs code 0, whose flip is still 10.012 ns,
   against two codes to spare (row trim_reach_crossing, `signoff sim` of commit 8fdcab0, schematic). The
   corners' own trims use codes 59, 17 and 109 (row trim_reach met). The threshold divider's ratio follows
   the poly width bias of the transistor corner (review findings G1, Q2), and the corner-independent divider
   is not built in this round. A first version of the copy swapped only the rescap lines of the header. The
   passives' corners are set by the parameter files (parameters_res_high and its kin), so that copy gave the
   corner's own crossings to the last digit, and the parameter files are now swapped with the rescap lines.

3.43 Ramp bench stopped at ss, -40 C
   hmeas took the first fall of RACT - VTH below zero after the CKR fall as the mux swap. At ss, -40 C the
   held ramp lies just above VTH and dips by a few hundredths of a millivolt before the swap, so the crossing
   search started inside the held ramp and the bench stopped (review finding G11). The same crossing runs,
   measured again with the hmeas of commit f49f7b6, still stop there ("ramp is not rising at the crossing").
   The swap is now the first rise of either mux gate (ma, mb) after the CKR fall, which the crossing runs
   write out, and the crossing is searched once RACT lies 5% of VDD/2 below VTH after it. The ramp bench
   now runs through at ss, -40 C (trim_step 0.520% at the wrap of codes 31 and 32, against 0.5%) and at ff,
   125 C, 1.71 V (0.476%, codes 64 and 65), and gives the same 0.465656% at tt as before (`signoff sim` of
   the ramp bench with --at, schematic). The miss at ss, -40 C is listed in the pending file.

3.44 Decision samples drawn by the bench instead of signoff
   The decision bench drew its mismatch samples itself, seeds 1 to 8 in copies of the header, so `signoff sim
   --seed` reached none of them (review finding G11). Row decision_ab now has samples = 8, and signoff runs
   the bench once for each sample, with the kit's mismatch on and the sample's seed in the header. Such a run
   measures its own sample and nothing else. Six crossing runs pick a code near 10 ns, the sampler's offset
   and one guided coarse walk place the flip, and the pair search finds A and B as before. It starts on whole
   0.98 ps steps from the code's predicted flip, so where the coarse walk ends moves no bracket. The guide is
   the sample's offset plus the nominal held difference at the flip less the nominal offset (-0.051 mV at
   tt), which the run without a seed prints. That run keeps the frozen pair and the latch figures, and now
   also runs at ss_hot for row decision_frozen (review finding R2). The offset deck reads its decision too
   early for ss_hot, so the nominal offset is taken at tt alone.

   At tt the eight samples gave 3.92, 7.84, 5.88, 6.86, 3.92, 6.86, 0.98 and 0 ps (decision_ab 7.84 ps, as
   in the last CI run on the bench's own seeds), and frozen_ps is 0.245 ps at tt and 0.735 ps at ss_hot
   (`signoff sim` of commit b09c363, schematic). With `--seed 5 --samples 2` signoff drew samples 50001 and
   50002, which gave 1.96 and 9.80 ps, so other draws come close to the row's 10 ps (commit 70ab8e0). The
   samples took 24 coarse and 49 pair trials against 16 and 40 before, and the bench took 19.8 CPU minutes
   at tt (16.8 in the samples) against 17.1. At ss_hot
   the run without a seed first took 8.6 CPU minutes, because the running walk (12 trials) and the frozen
   pair (9 trials of about 37 s) started from the lag and clock load measured at tt. From ss_hot's own
   (0.86 ns and 6.8 ps) they took 2 and 7 trials, and the run 5.7 CPU minutes, with the same flips and
   frozen_ps (commit 00f37b3, schematic).

3.45 Common A minus B part traced to charged bank plates
   The part of A minus B common to all samples (note 3.7) comes from the start of every ramp deck. At code 64
   the bank's x plates float behind their open switches. The operating point gives them no charge while ramp
   A sits on S at 0.317 VDD and ramp B at 0, so A's floating plates start charged by 0.57 V and B's empty,
   and they keep that charge for longer than any run. In a 170 ns run at tt (schematic) A stayed 235 uV
   below B at the same point of every ramp, and reltol 1e-5 or a 10 ps step moved that by under 10 uV.
   With the plates started at their own ramp's level the gap fell to +38 uV, and the two-run flip bench
   (bench ramp_flip) gave A minus B of -2.18 ps against +3.76 ps before. The rest follows the cut-off. ckc
   rises 1.4 ps later when A is cut off than when B is (159.4 against 158.0 ps after CKR), because ckn, which
   drives it, also drives the phase flops, whose gate load depends on the state they hold. ckc now has a
   first stage of its own on CKR, and A minus B is -0.09 ps with twelve settling periods and 0.21 ps with the
   bench's four (`signoff sim signoff/ramp.toml flip --corner tt --schematic` on commit d03de5e). The block
   benches start the floating plates with no charge (bank_ic in bench/lib.sh, and the same terms in the .ic
   lines of the bounce, decision, flip-pair and tempco decks). Silicon reaches one state for both ramps
   within microseconds through the switches' leakage. The loop bench's settling run still starts the plates
   from its operating point.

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

4.11 Output divider bench over its share of the CI budget
   The outdiv bench took 24.9 CPU minutes at tt with its eight mismatch samples, and about 3.2 and 3.6 at
   ss_hot and ff_cold, against a target of 12 in all (review finding F14). Each sample reran the whole 258 ns
   sequence of ratio changes and gating releases at 10 ps steps, although the samples' row (duty_stretch)
   reads only the duty of the steady /8 window from 35 to 51 ns. A sample run now stops at 52 ns and prints
   the duty alone, and the eight samples' duty errors are those of the CI run to the last digit (0.0094 to
   0.282%). The nominal run keeps every ratio change and gating release and now steps at up to 20 ps. A 15 ps
   step at tt, run by hand with the header and settings that signoff writes, took 123 s against 111 s at
   20 ps. The nominal duty error moved by 0.03 to 0.06% at 20 ps, so
   the samples keep 10 ps.

   The following table compares the nominal runs at 20 ps with the CI run at 10 ps (`signoff sim` of the
   schematic, runs od4_tt, od5_ss_hot and od5_ff_cold).

   ============  ===================  ===================  ===================  =====================
   Corner        high_min_ns          low_min_ns           duty_err_pct         setup_margin_ps
   ============  ===================  ===================  ===================  =====================
   tt            1.2515 to 1.2499     1.2481 to 1.2484     0.075 to 0.044       103.6 to 102.8
   ss_hot        1.2456 to 1.2445     1.2507 to 1.2505     0.144 to 0.181       60.2 to 58.6
   ff_cold       1.2570 to 1.2556     1.2422 to 1.2431     0.291 to 0.234       120.3 to 118.9
   ============  ===================  ===================  ===================  =====================

   The bench then took 5.9 CPU minutes at tt with its samples, 1.6 at ss_hot and 2.1 at ff_cold, measured
   while other benches kept most of the machine's cores busy.

4.12 Divider count bench at a coarser step (tried, taken out)
   The div bench took about 1.9 CPU minutes a corner for its two temperatures. Steps of a 25th of the input
   period instead of a 40th cut it to 1.2 CPU minutes at tt (`signoff sim`, run div_tt). The count figures
   did not change (miscount 0 over 2.9 to 3.8 GHz, range 2.9 to 4.6 GHz at both temperatures), and the
   supply powers and the CKR duty moved by under 1.4%. The input capacitance, which integrates the clock
   current over four CKR periods, read 4.44 fF instead of 4.21 fF at -40 C, so the step went back to a 40th.

4.13 Output divider samples started one frame earlier
   The eight mismatch samples of the outdiv bench took about 7 CPU minutes in the CI run of commit 654241e
   (review finding F14). Each ran the nominal stimulus to 52 ns at 10 ps steps for the duty of the steady /8
   window from 35 to 51 ns, and the gate opened only at 18.3 ns, 17.3 ns after the supplies. The samples now
   run the same stimulus 10 ns earlier, one /32 frame, so that every change keeps its phase against the
   divider's counters and its 2.5 ns synchroniser clock. The divider and buffer hold no bias or other slow
   node, and the counters, which run on the 3.2 GHz clock from the supply ramp on, have counted 7.3 ns when
   the gate opens. The nominal run is unchanged.

   With the shift alone, the samples stopped at 42 ns and read the duty from 25 to 41 ns. In two `signoff
   sim` runs of the bench at tt, at a load of 4 to 6 on 8 cores (runs od0_tt before and od4_tt after), the
   eight duty errors were the same to the last digit (0.0094 to 0.2821%, worst sample 5), and the samples
   took 204 CPU seconds against 233. Read from the same waves, a window three /8
   periods sooner after the gate (17.5 to 33.5 ns) gave every sample the same duty to the last digit again,
   and one five periods sooner (12.5 to 28.5 ns) moved it by up to 0.0013%. The samples now read the
   earlier of the two 16 ns windows and stop at 34.5 ns.

   The following table gives the duty errors and CPU times of the samples before and after (`signoff sim` of
   the schematic at tt, runs od0_tt and fin_od_tt, commit 29ebee1). The samples' own times follow the load,
   which other runs moved between 4 and 7.4, so the deck of sample 5 from each run was also run alone, twice
   each with before and after in turn, at a load of 6.7. It took 36% less CPU, about as much as its
   simulated time fell.

   ==========================  ====================  ====================
   Figure                      Before                After
   ==========================  ====================  ====================
   duty_err_pct, 8 samples     0.0094 to 0.2821      0.0094 to 0.2821
   Worst sample                5, 0.282057           5, 0.282057
   CPU of the 8 samples        233 s                 208 s
   Sample 5 alone, twice       26.4 and 24.7 s       17.0 and 15.5 s
   ==========================  ====================  ====================

   CI draws the samples at tt only, but `signoff sim` with another corner draws them there too. On the final
   commit 4b6edd2 (runs f7_od_ss_hot and f7_od_ff_cold against od0_ss_hot and od0_ff_cold on commit d1d1ef8)
   the eight duty errors were again the same to the last digit at ss_hot (0.1788 to 0.7348%) and ff_cold
   (0.0689 to 0.3715%), and the samples took 159 and 167 CPU seconds against 206 and 293. At tt the final
   commit's samples took 137 s (run f7_od_tt).

4.14 Divider count bench over its share of the CI budget
   The div bench took 1.7, 2.1 and 2.3 CPU minutes at tt, ss_hot and ff_cold in CI for its two temperatures
   (review finding F14). Each of its twelve runs is 144 input periods at a step of a 40th of the input
   period. Only the count is read from the eleven runs away from 3.2 GHz, and note 4.12 found the count
   unchanged at a 25th. Those runs now step at a 25th. The run at 3.2 GHz keeps a 40th, so its input
   capacitance, supply powers and CKR duty are those of the earlier bench to the last digit.

   The following table compares the figures at -40 and 125 C and the CPU seconds of both temperatures
   together, from `signoff sim` of the bench on the schematic before (runs b0_div_CORNER under /tmp/hc-small)
   and after the change (runs f_div_CORNER), with the load average at the start of each run.

   ========= =============== =================== ========================== ===================
   Corner    miscount        range_high_ghz      cin_ff, -40 and 125 C      CPU s (load)
   ========= =============== =================== ========================== ===================
   tt        0 and 0, same   4.6 and 4.6, same   4.2069 and 4.2085, same    124 (4.6), 76 (6.5)
   ss_hot    0 and 0, same   4.6 and 4.6, same   4.0289 and 4.0042, same    126 (4.6), 68 (7.5)
   ff_cold   0 and 0, same   4.6 and 4.6, same   4.4266 and 4.3417, same    102 (4.4), 78 (7.0)
   ========= =============== =================== ========================== ===================

   range_low_mhz stayed at 2900 in every run. Run at the same time at tt (p_before_div_tt and p_after_div_tt),
   the bench took 75 and 57 s at a load of 4.8 to 6.8. The eleven count runs write 28% fewer time points, and
   each point costs a little more.

4.15 Output held high through power-up and reset
   The powerup bench runs the analog core into 200 fF with VDD ramped from 0 in 200 ns, rst_n released at 250
   ns and the logic's pins at their reset values. At tt (run pu_tt on commit 8c06e92's circuit) CLK_OUT rose
   at 130 ns, with VDD at 1.17 V, and stayed at VDD until the first output-divider frame after the LC started
   (406 ns). GATED read low for 216.5 ns after VDD reached 95%. The output divider's retime flop and selection
   registers had no reset, and with the tank still it sees no clock. During the ramp OSCN rose with the supply
   and fell at about 145 ns while the retime flop's clock gate was open, so the slave took the master's
   power-up level, and the selection registers came up with every tap selected. The closed gate could not
   reach the output until the LC ran.

   EN (en AND rst_n) now holds the gate synchroniser closed, the selection registers at no selection, the
   retime flop's master low and its slave high, each by one device on the node and one in series with the
   stage that would fight it. These are the levels that a closed gate clocks in, so releasing the reset at
   any phase of a running LC changes nothing. The counters and ratio synchronisers keep no reset. CLK_OUT now
   stays at 0 V once VDD is in range, and its largest share of VDD comes during the ramp near 0.5 V (runs
   f_pu_CORNER on commit 95b7eab, schematic). The outdiv bench, whose enable now rises at 5 ns with the clock
   running, keeps its rows (runs f_od_CORNER, schematic; before from the CI run of commit 314d87f).

   ======================  ========================  ========================  ========================
   Figure                  tt                        ss_hot                    ff_cold
   ======================  ========================  ========================  ========================
   out_high_pct            103.1 before, 10.7 after  14.9 after                10.0 after
   gated_low_ns            216.5 before, 0 after     0 after                   0 after
   lc_frames               4 before, 4 after         3 after                   3 after
   high_min_ns             1.250, 1.2506             1.244, 1.2442             1.256, 1.2557
   low_min_ns              1.248, 1.2479             1.251, 1.2504             1.243, 1.2426
   ======================  ========================  ========================  ========================

   The bench steps at up to 50 ps. On the mended circuit at tt, 6.25 and 12.5 ps gave out_high_pct 10.729
   against 10.73 and the LC's 17th cycle after the release 0.65 and 0.60 ns sooner, at 579 and 315 CPU seconds
   against 175. With the supply ramp held and the LC still, CKR toggled every 12 ns or so from 199 to 308 ns
   at tt, so the run ends on a count of OSCN cycles (signoff/pending, review.ckr_before_lc).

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

5.8 Trim search of the loop bench stops at ss_hot and ff_cold (fixed by note 5.9)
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

5.14 Threshold still settling in the transistor run at ff_cold (fixed by note 5.18)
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

5.22 Trim code and settling start from the characterised flips (tried, taken out)
   The two flip sweeps of the twin clock (note 5.9) took 226 of the loop bench's 1663 CPU seconds at tt in the
   CI run of commit 654241e (83 s for the wide pass, 143 s for the fine one), and they only set the trim code
   and the settling run's start. bench/characterise.sh, which the bench runs anyway, finds the flips of ramps A
   and B at the code nearest lock to 1 ps and fits the trim law through them. At commit fb8b2b8 the
   characterisation ran first, the trim code was the one whose flip lies nearest 10 ns on that law (as the
   model picks it), and the settling run started 0.5% above that code's flip frequency. The offset was raised
   from 0.3% because the ramp and sampler deck of the characterisation puts each flip 0.17, 0.27 and 0.31%
   longer than the settling run then locked at tt, ss_hot and ff_cold in the CI run. On the CI run's records
   the trim code stays 59 at tt and becomes 17 at ss_hot and 108 at ff_cold instead of 18 and 109, one trim
   step, because the sweeps measure the loop deck's own flip. No row reads the trim code, and trim_step and
   freq_error come from the ramp and tempco benches.

   One `signoff sim` run at tt (run1_tt, load 5.8 to 7.6) took 1355 CPU seconds against 1663 in the CI run at a
   load near 8, with the same trim code and band. The settling run started 0.207% from its lock instead of
   0.305%, and it locked at 9.98157 ns instead of 9.9884 ns, 7.2 decision steps shorter, with the same code,
   band and twin law and a VTH that matched the CI run's to 10 uV over the window. Its lock window was also
   less clean. UP came at periods down to 9.9796 ns and DN at up to 9.9836 ns, while the CI run's decisions
   turned within 0.06 ps at 9.9885 ns. The cause was not traced. The transistor run, started five steps fast of
   that lock, turned at about 3.2050 GHz as in the CI run, so its first judged period lay 12.8 steps fast of
   the settling lock and about 16 steps fast of its own turn. It crossed in judged period 11, the decisions of
   one ramp never turned within the 18 judged periods, and locked read 0 at tt (model_err_pct 15.55 against
   16.74). The transistor run's start is counted from the settling run's lock, so any change of the settling
   run's start moves where the transistor run lands. The change was taken out at commit 5d8817a, and the sweeps
   stay. A cut of the sweeps needs a start for the transistor run that does not lean on the settling run's
   lock. The transistor loop's own turn is the steadier of the two. In five recorded runs at tt at code 59 it
   lay at 9.9793 to 9.9844 ns, four of them within 1.1 ps, while the settling run locked anywhere from 9.9816
   to 9.9884 ns. At ss_hot (code 18) and ff_cold (code 109) it stayed within 1.7 ps over four and six runs.

5.23 Tank started at its running common mode (tried, taken out)
   The LC rises by about six decision steps between the first two periods of the transistor run at every corner
   (1.8 MHz at tt, 2.4 MHz at ss_hot and 1.7 MHz at ff_cold in the CI run), and VCTRL rises by 8.3 mV at tt,
   1.5 mV at ss_hot and 11.4 mV at ff_cold before the first CKR edge. The deck starts LP and LN at 0.95 and
   0.85 V, while in the oscillator run at the start VCTRL of the same corner their mean at the tank's zero
   crossings is 1.25 V at tt and 1.30 V at ff_cold, with differential peaks of 1.03 and 1.23 V. The 0.1 V
   between them already sets the coil current near its running peak (25 mA through 4.06 ohm at tt, 32 mA
   through 3.05 ohm at -40 C), so only the common mode was moved. Two probe runs of 80 ns, made from the CI
   run's transistor decks with lp_start and ln_start at 1.30 and 1.20 V (tt) and 1.35 and 1.25 V (ff_cold) and
   nothing else changed, took 221 and 245 s of wall time at a load of about 6. VCTRL then rose 3.8 and 5.9 mV
   before the first edge, but the LC ran 0.3% slower at the same VCTRL throughout (tt: 3.1953 and 3.1972 GHz in
   the first two periods against 3.2057 and 3.2075 GHz, ff_cold: 3.1870 and 3.1886 GHz against 3.1964 and
   3.1981 GHz), and every decision after the first was UP. The rise between the first two periods stayed (1.9
   MHz at tt, 1.6 MHz at ff_cold), so it does not come from the tank's amplitude. The oscillator runs also
   start the tank from its operating point, and their table agrees with the transistor run started the same
   way, so a start from the running tank would need the oscillator table made the same way, which moves the
   settling run's law and band and the model's records. It was not taken, and the transistor run keeps its four
   unjudged periods.

5.24 Loop bench CPU time in the F14 round
   The loop bench took 27.7, 26.3 and 27.9 CPU minutes at tt, ss_hot and ff_cold in the CI run of commit
   654241e on a full machine, against a target of 12 (review finding F14). At tt the transistor run took 795 s,
   the settling run 402 s, the flip sweeps 226 s, the characterisation about 180 s and the oscillator runs
   42 s. The bisection of the band no longer runs bands 0 and 31 unless it stops beside one of them, which saves
   one oscillator run of about 5 s and moves nothing else. Every other cut changes where the transistor run
   starts, and that start has no margin to lose.

   The settling run was cut from 120 to 104 periods (commit 5d8817a), since its 64-period lock window needs at
   most 32 periods of settling before it (0.32 us was the longest settling in 23 recorded runs at the three
   corners). The lock window then took in periods that the 120-period run had left out, its mean period moved
   by 0.7 ps at tt and 0.75 ps at ss_hot, and the transistor run started 1.45 mV higher at tt and 1.14 mV lower
   at ss_hot. tt locked (run final_tt, model_err_pct 16.56 against 16.74, 1575 CPU seconds at a load of 5.5 to
   6). At ss_hot (final_ss_hot) the transistor run slewed down and from judged period 6 on gave UP and DN in
   turn, with the LC held between 3.2016 and 3.2022 GHz. Each ramp read one way only, because the loop sat
   between the two ramps' flips (1.39 ps apart in the CI run), so neither ramp's decisions turned, the run's
   own flip could not be found, and the correction check failed with locked = 0. The loop was held, but the
   check cannot tell that from a dead ramp, so the settling run went back to 120 periods.

   The transistor run keeps 24 periods. Cut short afterwards, the CI run's transistor waves would pass from 17
   periods at tt and 16 at ss_hot and ff_cold, but the tt wave of note 5.21 (landed 10.5 steps fast, crossed in
   judged period 9) needs all 24, and the run of note 5.22 landed about 16 steps fast of its own turn and
   needed more. Where the run lands depends on the settling run's lock and on the first periods after the
   operating point (notes 5.22 and 5.23), and neither is under control yet.

   The following table gives the figures that the rows read and the run time of the CI run of commit 654241e
   (full machine, load near 8) and of one `signoff sim` run at each corner of commit 89da80e (runs last_tt,
   last_ss_hot and last_ff_cold, schematic). Each of these began while the one before it made its transistor
   run, on a machine shared with other runs, at a load of 4.6 to 7.2.

   ========= ======== ================== ================== ============== ==============
   Corner    locked   model_err_pct      analog_power_mw    CPU s          Wall s
   ========= ======== ================== ================== ============== ==============
   tt        1 and 1  16.7426 and same   8.75670 and same   1663 to 1244   1598 to 1185
   ss_hot    1 and 1  17.6918 and same   7.92505 and same   1578 to 1180   1511 to 1097
   ff_cold   1 and 1  2.67759 and same   9.91686 and same   1675 to 1295   1595 to 1213
   ========= ======== ================== ================== ============== ==============

   Every figure is the CI run's to the last digit, since every run starts as before. The CPU time fell with
   the load, apart from the one oscillator run of about 5 s that the bisection no longer makes, so the bench
   still takes about 27 CPU minutes a corner on a full machine.

   The target is not met. Even with a transistor run that lands where it aims, its ten judged periods after
   four unjudged ones take 16 periods, about 530 s on a full machine. The settling run needs at least 96
   periods for its window and settling (about 320 s), and the characterisation and oscillator runs take about
   190 s, so the bench cannot come under about 17 CPU minutes a corner in its present form.

5.25 Transistor run of 18 periods
   In the CI run of commit 654241e the first judged period of the transistor run lay 7.8, 6.9 and 1.7 decision
   steps fast of the transistor loop's own turn at tt, ss_hot and ff_cold, and the loop crossed it in judged
   period 7, 5 and 2, so the last six of the 24 periods judged nothing that the rows need. The run now lasts
   18 periods, the first four unjudged, which leaves twelve judged periods, two more than the floor of ten.
   One `signoff sim` run at each corner on the merged tree of commit 6432642 with only this change (runs t18_tt,
   t18_ss_hot and t18_ff_cold, schematic, load 1 to 5) locked at every corner, crossing in judged period 7, 5
   and 2 with 4, 4 and 6 reversals after it, and model_err_pct read 17.09, 17.69 and 2.68% (the model's
   characterisation of notes 8.8 and 8.9 moved tt from 16.74%). The bench took 1088, 1042 and 1081 CPU seconds,
   with the transistor run about 200 s shorter a corner. At tt the crossing comes four periods before the last
   one that still leaves room for a reversal, so a start that lands about four steps further out than today
   fails lock at tt. It can never pass a loop that did not turn, because the check still needs the crossing
   and an UP after it.

5.26 Oscillator points without the loop's VCTRL network
   The loop bench took its Kvco and the transistor run's start from oscillator runs of the osc deck, whose
   VCTRL sits behind 2 kOhm on 40 pF, and review finding G6 put the transistor loop's gain 11% above that
   table's at tt. Scratch runs with the header and cells of loop bench runs (band 22 at ff_cold, band 15 at
   tt, three points 30 mV apart about the settled VCTRL, schematic) gave the figures in the following table.
   The whole feedback divider, the output divider with outbuf and 200 fF on OSCN, and the core's wire loads
   moved no point by more than 3 ppm against the osc deck, and cost eight times its run time (75 against 9 CPU
   seconds for three points). The loop filter and the idle pump on VCTRL, fed through 100 kOhm, moved every
   point by +0.024 to +0.028%, 2.5 to 3 decision steps. The likely cause is the tank's ripple on VCTRL, which
   reaches it through the varactors' wells and meets the filter's 4 pF in place of 40 pF, but it was not
   traced.

   ======================================== ================= ================= =============
   Deck (schematic)                         ff_cold (MHz)     tt (MHz)          CPU s, 3 pts
   ======================================== ================= ================= =============
   osc deck                                 3191.98, 3199.17  3201.67, 3211.18  9.1
   Top's divider and output loads           3191.99, 3199.19  not run           68.7 (2 pts)
   Loop filter and idle pump on VCTRL       3192.73, 3200.07  3202.44, 3212.06  20.8
   All of the above                         3192.72, 3200.07  not run           75.4
   ======================================== ================= ================= =============

   The first figure is at the lower point and the second at the upper one, 60 mV higher. The Kvco between them
   rose by 2.1% at ff_cold and 1.1% at tt, far less than the 11% of the finding, which the fit of note 5.28
   does not show either. bench/decks/osc_loaded.sp carries the loop filter and the idle pump, the osc deck's
   div2 part and the output divider's clock buffer with 85 fF for its block. The loop bench runs its three
   points about the start there, and takes the tuning gain, the start and the model's points of the band from
   them. The band search and the twin's law keep the osc deck.

5.27 Transistor run aimed a corner at a time
   The transistor run started five decision steps fast of the settling run's lock at every corner, and in the
   CI runs of commits 654241e and 0b60fa0 it was judged 7.8, 6.9 and 1.7 steps fast of its own turn at tt,
   ss_hot and ff_cold. It crossed in judged periods 7, 5 and 2, so model_agreement compared 6, 4 and 1
   decisions (review finding G6). The run at ff_cold on commit f49f7b6 (base_ff, schematic) gave the same
   picture: the loop's own turn lay at 10.0083 ns, 4.9 ps (5.7 steps) short of the settling run's lock at
   10.0132 ns, the first judged period lay 1.9 steps fast of that turn, and one decision was compared. A
   longer run would cost about 27 CPU seconds a period.

   The characterised flip with the divider preset of note 8.12 lay 1.6 ps from the loop's own turn at ff_cold,
   and was tried as the origin of the start, seven steps fast at tt and ten at ff_cold. At tt (run tt3, commit
   9a8bf79) it lay at 9.9794 ns, 9.0 ps short of the settling run's lock at 9.9884 ns and 4.2 ps short of the
   loop's own turn (9.9835 ns in the later run). The start landed 20.9 steps fast of that lock, every one of
   the twelve judged decisions was DN, and lock read 0. The origin is the settling run's lock again, and each
   corner has its own offset (bench/loop_settings.sh). The start VCTRL now comes from the loaded points of
   note 5.26, which read 2.5 to 3 steps higher than the osc deck's, so the same offset lands about 2.7 steps
   less fast. The offsets aim to judge the first period about seven steps fast of the loop's own turn: seven
   steps at tt, eight at ss_hot and twelve at ff_cold.

   The runs of the bench at each corner (`signoff sim signoff/hammock.toml loop --corner NAME`, schematic,
   commit 2c1f6fa at ff_cold, f92a1c0 at ss_hot and ee47cde at tt, which differ in comments, documents and a
   row only) gave the figures in the following table. The start is the first judged period against the run's
   own flip, in decision steps.

   ========= ====== ======== ========== ========== ============== ========== ======== ==========
   Corner    locked Start    Crossing   Decisions  model_err_pct  Gain ratio Drift    CPU s
   ========= ====== ======== ========== ========== ============== ========== ======== ==========
   tt        1      6.9      6          5          16.33          1.000      -0.171   1108
   ss_hot    1      7.3      7          6          17.42          1.033      -0.164   1287
   ff_cold   1      6.2      6          5          8.50           1.016      -0.070   1387
   ========= ====== ======== ========== ========== ============== ========== ======== ==========

   The fitted gain lies within 4% of the loaded points' Kvco at every corner, so the model's step is not what
   sets model_agreement (16.3% at tt, 17.4% at ss_hot, 8.5% at ff_cold). At ss_hot the model slewed 0.0716%
   over the compared periods against the transistor run's 0.0867%, while the VCTRL step of a DN (1.83 mV
   against q_dn / C of 1.80 mV) and the gain agree. The rest is the LC's own drift of -0.16 step a period as
   it settles from the operating point, which the model does not have, and tt drifts as much (-0.17 step a
   period, a slew of 0.0574% against the model's 0.0480%). The runs were made at a load of 3 to 4.5 on 8
   cores, and every ngspice run of the ff_cold run took about 20% longer than the same run of base_ff, made at
   a lower load. The loaded points cost 21 s of wall time against 17 s for the osc deck's four points that
   they replace.

5.28 Transistor run that could not fail an LC deaf to VCTRL
   Review finding G5 showed that the transistor run's checks pass an LC deaf to VCTRL that drifts through its
   flip by 0.3 to 0.6 decision steps a period, and a wrong-sign oscillator that drifts 2 steps a period and
   runs 28.5 steps slow once past its flip, with every decision UP, because each of them still gives decisions
   against the error, VCTRL steps that follow them and a change of sign. The LC frequency of a period is the
   mean over its 32 cycles, so it follows the mean VCTRL over the same period, wherever the pump's pulse lies
   in it. hmeas correction now fits a line through each period's frequency change against the change of its
   mean VCTRL, from the first judged period on. The slope must lie within 25% of the loaded points' Kvco (note
   5.26) at the run's mean VCTRL, the intercept, the drift left when VCTRL holds, must stay under 0.25
   decision step a period, and the error against the run's own flip must stay within three decision steps from
   its first change of sign on. A run whose VCTRL changes by the same amount every period cannot tell gain
   from drift and fails. The unit tests hold the review's probes as cases that must fail: the deaf LC drifting
   0.3 and 0.6 steps a period from 2 steps slow, the wrong-sign LC drifting 2 steps a period from 5.5 steps
   fast (error beyond -20 steps), the tuning pin behind a large resistor, each step reaching the LC over 100
   periods while it drifts 0.4 steps a period through its flip, each of which passes the older rules, and
   decisions stuck at either sign from either side. The probes of the older rules stay. On the ff_cold
   transistor run of the loop bench at commit f49f7b6 (run base_ff, schematic), refitted by the new hmeas
   correction with the osc deck's points, the gain came to 1.008 of the table's 123.6 MHz/V, the drift to
   -0.06 step a period and the largest error after the crossing to -1.33 steps. The bench runs of note 5.27
   gave the gain ratios 1.000, 1.033 and 1.016, the drifts -0.171, -0.164 and -0.070 step a period and the
   largest errors after the crossing -1.34, -0.96 and +1.19 steps at tt, ss_hot and ff_cold. The drifts at tt
   and ss_hot lie within 0.09 step of the limit, which is the review's, so a run that settles more slowly from
   its operating point fails lock there.

5.29 Transistor run that never turned on the revised ramp
   With the revised ramp and the oscillator's supply resistor (notes 3.26 to 3.32 and 1.14), the divider
   preset first stopped the loop bench at every corner, because it looked for the old divider's node names
   and count (CI run of commit dc730f1). Mended, the bench ran, and in `signoff sim` of the three corners
   on the merged tree the transistor runs held every count and corrected in the right direction, with the
   tuning fit inside its limits (gain 0.950, 0.954 and 1.025 of the loaded Kvco), but none crossed its flip
   in its twelve judged periods. The first judged period lay 11.7, 12.7 and 14.1 decision steps fast of the
   settling run's lock against the 7, 8 and 12 steps aimed at, so the start offsets are now 2, 3 and 6 steps.
   Those offsets were not run before the CI run that follows them, which judges them. In that run (commit
   af48018) the settling run locked at every corner, and no transistor run passed. At tt the run started
   0.051% fast of the settling run's lock, crossed at judged period 7 and reversed three times, and the model
   differed by 50.3% over six decisions. At ss_hot and ff_cold, started 0.093% and 0.072% fast, the runs
   never turned and moved away from the settling run's lock to 0.113% and 0.121%, with tuning fits of 0.93
   and 0.99 of the loaded Kvco. The behavioural flip sweeps and the characterised flips, which the revision
   before read within a few ps of each other, now lie 0.6%, 1.1% and 2.1% apart (flip_ns 10.052, 10.084 and
   9.788 ns against 9.993, 9.972 and 9.998 ns), so the settling run locks the twin to a different point from
   the one the transistor ramp turns at. The cause is not traced. Open, after two attempts.

   Those flip figures compared the fine sweep's code with the trim code's characterised flip, and are not a
   disagreement. At the same code the settling run's lock lay 0.25%, 0.41% and 0.01% above the
   characterised flip. The runs of `signoff sim` on commit 2ee29c5 (schematic, run folders loop_tt,
   loop_ss_hot and loop_ff_cold) showed three causes. First, the divider preset left VTH 0.25 mV low at tt
   and 0.4 mV low at ss_hot in the fourth period, which moved the flip by 5 to 8 ps while the run was judged.
   Second, the transistor loop settles short of the settling run's lock. With the pump off and VCTRL held,
   the transistor clock met the ramps' flip at 9.989 ns or less at ff_cold, while a swept twin clock met it
   at 9.997 and 10.001 ns. Giving the twin the real divider's output stage (CKR edges 55 ps against 80 ps),
   the real divider's duty (4.972 ns high against 5.006 ns), a 6.25 ps step or reltol 1e-4 moved the twin's
   flip by 0.6 ps at most, so this difference is not traced. Third, at ss_hot and ff_cold the runs did lock,
   but into the period-two alternation from the slow side, in which one ramp keeps the decision it came in
   with. hmeas correction then found no turn for that ramp and fell back to the settling run's lock as its
   zero.

   In the third attempt the transistor run started the ramp's supply filter and the whole divider at their
   running levels, with ramp A connected and both capacitors empty, which left VTH 0.08 mV off in the
   sixth whole period at tt and 0.03 mV in the eighth. The run grew to 20 periods with six unjudged, and the start
   offsets became 6, 5 and 14 steps. The loops then settled 7.5, 4.3 and 11.9 ps short of the settling run's
   lock (runs a3_tt, a3_ss_hot and a3_ff_cold), each in the period-two alternation, so each still failed on a
   ramp that never turned. hmeas correction now takes the zero from both ramps' decisions together when one
   ramp did not turn. In that case each ramp must have given both decisions somewhere in the run, which a
   stuck ramp never does. A unit test holds the alternation reached from one side as a case that must
   pass, with either ramp held at DN as cases that must fail. The probes of note 5.28 still fail. In the
   fourth attempt the offsets of 3, 2 and 9 steps aimed the first judged period about six steps slow of the
   transistor loop's own flip (runs a4_tt, a4_ss_hot and a4_ff_cold, schematic). The loop locked at every
   corner, with its first crossing at judged periods 8, 7 and 5, gains of 0.940, 0.987 and 0.994 of the
   loaded Kvco, and 7, 7 and 5 decisions compared. model_agreement read 15.5% and 17.7% at tt and ss_hot,
   and 33.8% at ff_cold. There the model's decision step is about 10% larger than the transistor run's 84
   ppm, so the model crosses one period earlier. The ff_cold figure of model_agreement stays listed after
   four attempts.

5.30 Transistor start offsets after the A minus B fix
   The ramp of note 3.45 (its own ckc stage, bank plates started uncharged in the block decks) moved the gap
   between the settling run's lock and the transistor loop's flip to 5.1, 7.5 and 7.0 ps at tt, ss_hot and
   ff_cold (7.5, 4.3 and 11.9 ps before). With the offsets of note 5.29 the ff_cold run crossed its flip
   in its first judged period and stopped. With 3, 2 and 4 steps every corner locked (runs loop2_tt,
   loop2_ss_hot and loop2_ff_cold, `signoff sim` on commit d03de5e with ff_cold at 4, schematic), and
   model_agreement read 15.9%, 16.4% and 11.7%, so the ff_cold miss of note 5.29 went with the model's A and B
   parameters, which the model decks now take from uncharged plates. The runs compared 4, 7 and 3 decisions,
   so the tt and ff_cold starts moved two steps further slow, to 1 and 2 steps. Then tt still compared 4
   decisions (crossing in judged period 5) and ff_cold 5, and model_agreement read 14.8% and 10.7% (runs
   loop3_tt and loop3_ff_cold on the same commit with those offsets, schematic).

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

6.3 TRIM written before FAIL kept the search on the old reference
   SEARCH and ACQUIRE restarted on a CTRL write only, and the timeout count was kept. With the fuse code 0 out
   of reach and TRIM 58 written, the logic bench on the earlier RTL locked 25.3 us after a write at 2 us in
   SEARCH, and a write at 30 us in the second ACQUIRE ended in cal_fail at 42.7 us in band 0 (Verilator around
   the loop model, nominal set). A CTRL or TRIM write now restarts SETTLE, SEARCH and ACQUIRE and clears the
   timeout count, and the two cases lock 4.4 and 5.0 us after the write.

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

7.4 The logic bench passed a logic that ignores GATED
   The model raised GATED half a CKR period after the gate request, so a patched RTL that leaves TRACK on the
   next edge passed all twelve cases of the bench. GATED now comes from a model of outdiv's gate synchroniser
   and frame load, 3.7 to 13.5 ns after the request over 32 phases of the frame, and the cases that leave
   TRACK run at every phase. The same patch fails at 11 of 32 phases in each of the two cases, and the gate
   probe keeps it as a case that must fail.

7.5 Control flops without reset passed the reset test
   A copy of the RTL with any one of state, count, judge_on, retried, leaving, bit_index, alive_low or
   ph_repeat left out of the reset gave reset_wrong and reset_unknown of 0 in Icarus, which takes the else
   branch of an if on an unknown condition. The bench now counts the flop bits without a reset in Yosys, and
   the eight copies read 1 to 11 bits against 0 for the RTL.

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

8.5 Model bench over its share of the CI budget
   The model bench took 6.7, 6.6 and 7.7 CPU minutes at tt, ss_hot and ff_cold in the CI run against a
   target of 4.5 (review finding F14), and the planted fault lpf_c1_small runs it again at every corner. At
   tt about 200 s went to the oscillator table, 130 s to the two flip searches and 85 s to the cold start.
   The table held every band at 0.9 V, but the model reads only the bands of its band search and the three
   bands about the nearest one. The model now names a band that its file lacks and exits with status 3,
   and the bench runs that band and starts the model again. The nearest band is found by bisection. The
   table fell from 50 points to 27, 24 and 24, and the figures stayed the same to the last digit.

   Two cuts of the flip searches were tried and taken out again. A first bracket of 254 ps about the
   crossing plus 0.85 ns saves one of nine trials, and a search of ramp B within 30 ps of ramp A's flip
   saves three more. Both keep the 1 ps resolution and together saved about 30 s a corner, but they moved
   ab_ps by 0.5 ps at tt and 1.1 ps at ff_cold, and loop_bandwidth then moved from 5.49 to 5.13 MHz at tt
   and from 6.02 to 8.39 MHz at ff_cold (note 8.6), more than a tenth of its margin. The cold start was left
   at 300 ns. At ss_hot CKR is steady from 204 ns, and the start measurement needs four steady periods and
   an edge within two periods of the end, so a shorter run would save about 10 s with little to spare.

8.6 Bandwidth fit lands on the A/B staircase (fixed by note 8.7)
   The bandwidth run steps the reference by half the window (2.7 to 4.2 ps), and the two ramps answer in
   alternate periods, so the mean response climbs in pairs of periods (0.30, 0.38, 0.64, 0.65 of the step
   at tt) or zigzags when ab_ps is larger than the step (0.25, 0.03, 0.64, 0.28 at ff_cold, step down). The
   1 - 1/e level (0.632) falls on one of those stairs at tt and ff_cold, so the fitted gain jumps when ab_ps
   moves by a fraction of a picosecond. With the ff_cold parameter file and only ab_ps changed, the row
   reads 5.82 MHz at 7.95 ps and 8.39 MHz at 8.0 ps, and at tt 5.12 MHz at 1.7 ps and 5.47 MHz at 1.8 ps.
   Each flip is resolved to 1 ps, so the row's figure at ff_cold is uncertain by about 2.6 MHz, although
   it stays under 10 MHz. No fix was made. A fit over the whole early response, or over each ramp's own
   stairs, would remove the jump, but it moves the row at every corner.

8.7 Bandwidth fit on the A/B staircase fixed (closes note 8.6)
   The zigzag of note 8.6 is there before the step. With ab near the window, the locked loop's mean
   frequency alternates in step with PH (by 0.2 of the step at ff_cold), and every run took the step before
   an A period, so the normalised response carried that pattern and its 1 - 1/e point jumped by whole
   periods. The step response is now the mean of each run minus a twin copied at the step that keeps the
   old reference and draws the same noise, half of the runs take the step before a B period, and the
   crossing is interpolated on ln(1 - y) against the lock change the step makes (section 5.2 of the loop
   model document). The runs went from 1000 to 8000 and from 400 periods to 64, and the model's figures
   take about 1 s longer.

   With the parameter files of the last model bench runs at tt, ss_hot and ff_cold and only ab_ps changed
   from 0 to 10 ps in 0.05 ps steps (`hammock_model bandwidth`, no ngspice), the largest jump between
   neighbouring steps fell from 1.19, 0.45 and 2.60 MHz to 0.056, 0.032 and 0.075 MHz. The figure now
   falls smoothly as ab grows, from 4.81 to 3.22 MHz at tt, 3.73 to 3.12 MHz at ss_hot and 5.67 to
   3.46 MHz at ff_cold, because each ramp is judged ab / 2 from the mean flip. The old fit stayed near
   6 MHz at ff_cold whatever ab, because the zigzag lifted its early periods.

   The row reads lower with the same parameter files, 4.70 against 5.49 MHz at tt, 2.85 against 4.21 MHz
   at ss_hot and 4.41 against 6.02 MHz at ff_cold. As a check outside the repository, the same plant was
   driven by a sinusoidal reference of half the window, and the frequency at which the loop's output fell
   to 0.71 of it was 4.49, 2.84 and 4.32 MHz, 0.3 to 4.3% below the new figures. The new figure is
   therefore the loop's -3 dB bandwidth, and the old one read 22 to 48% high. The fitted gain also lies
   within 5% of the linearised gain once the locked wander and the A/B offset are included
   (bandwidth_spread_gain).

   The loop of note 7.3 (tests/faults/lpf_c1_small.patch, bench at tt) now reads a gain of 0.86 instead of
   one, because its wander is as wide as the window, and the figure is still 51.1 MHz, the Nyquist
   frequency, since a first-order loop with that gain never falls 3 dB below it. The rule for a ringing
   response now takes a gain of one when the response reaches its final value in the period in which it
   crosses 1 - 1/e. A response that crosses later and whose last 16 periods stray by more than a quarter of
   the step stops the model. A first version also applied that test to responses that cross in their first
   period, and with the tt file and C of 2.2 or 4.4 pF the wander swamped the step and the model stopped
   instead of printing a bandwidth, so those responses are now read from their first period.

8.8 Flip searches over their share of the CI budget
   The model bench took 6.8, 6.3 and 8.0 CPU minutes at tt, ss_hot and ff_cold in the CI run of commit
   654241e against a target of 3.5, and the loop bench runs the same characterisation. The two flip
   searches were the largest part, 108 s and 143 s of ngspice wall time at tt. Each bisected a bracket of
   2.5% about the crossing plus 0.8 ns down to 1 ps, 9 trials a ramp, and a trial of ramp B runs to edge 4,
   40% longer than one of ramp A. A scratch run of the two searches at tt took 68.8 and 96.1 CPU seconds at
   a load of 6.
   Both flips now come from one set of trials in ramp_flip_pair.sp, each trial judging A at edge 3 and B at
   edge 4 of one transient, so ramp A sees the time steps of tempco_flip.sp up to its read. Each trial also
   reads the held difference of RACT over VTH at the latch clock, which gives a Newton estimate of both flips,
   and the search steps about that estimate (characterisation document, section 3). The bisections of
   tempco_flip.sp stay as the fallback when the pair search fails. The searches took 6, 9 and 8 trials at
   tt, ss_hot and ff_cold in place of 18, and the ngspice run 40 to 95 s of wall time. At tt the
   decision of every pair trial is consistent with the CI run's bisections, so each flip moved only with
   where its 1 ps bracket fell.
   The following table gives the figures before (CI run of 654241e, every core busy) and after
   (`signoff sim` of the model bench at commit 9693296, at a load of 5 to 7 on 8 cores), all on the
   schematic. Earlier runs of the same code (31c8884 for tt and ff_cold, 5825a44 for ss_hot) gave the same
   figures in 253, 293 and 296 CPU seconds at a load of 6 to 7. A run of the bench before this change at
   tt, at a load of 5 to 6, took 357 CPU seconds and 271 s of wall time.

   ======================== ================ ================ ================
   Figure                   tt               ss_hot           ff_cold
   ======================== ================ ================ ================
   ab_ps                    1.9 / 1.3        -11.7 / -11.8    6.9 / 7.2
   lock_time_us             4.525 / 4.448    4.559 / 4.559    4.421 / 4.421
   bandwidth_mhz            4.694 / 4.743    2.852 / 2.846    4.411 / 4.284
   stall_periods            7 / 7            7 / 7            7 / 7
   pj_dither_ps             0.513 / 0.514    0.673 / 0.668    0.459 / 0.447
   osc_points               27 / 24          24 / 24          24 / 24
   cpu_s                    406 / 242        381 / 209        480 / 281
   wall_s                   381 / 218        373 / 185        454 / 248
   ======================== ================ ================ ================

   Every row's figure moves by under a tenth of its margin. At tt the smaller ab_ps changed the band
   search's path, so the model read three bands fewer and locked 0.08 us sooner. At ff_cold the bandwidth
   fell by 0.13 MHz, as the larger ab_ps predicts (note 8.7). The target of 3.5 CPU minutes is met at
   ss_hot alone, and only at a load of 5. The cold start (53 to 107 s of wall time), the oscillator table
   (51 to 107 s), the flips and 24 to 42 s of crossing, pump, rail and latch runs remain. The loop bench
   reads the same flips for model_agreement, and it was not run with this change.

8.9 Oscillator points shortened
   The oscillator points of the model bench used the osc bench's lengths, 8 ns of settling and a 9 ns
   window. They now settle for 6 ns and are measured over 8 ns, which still holds 21 cycles at 2.73 GHz,
   the lowest band of any corner. On two points a corner (the bandwidth run's band at 0.3 V and the next at
   1.5 V) the frequencies moved by -2.5e-5 at tt, +3.7e-5 at ss_hot and +1.5e-5 at ff_cold, and the drift
   within the window stayed under 0.008% against the 0.1% that hmeas allows. That is under 0.1 MHz a point
   and under 1 MHz/V of Kvco. The transient is 18% shorter. A largest step of 6.25 ps instead of 5 ps was
   also tried on one point at tt and left out, because it moved the frequency by -0.05% against the osc
   bench's points.

8.10 Cold start cuts tried and left out
   The cold start is the largest run left in the bench. A largest time step of 12.5 ps instead of 6.25 ps
   saved 12% (92 against 105 CPU seconds at ff_cold, in a scratch run outside signoff), because most steps
   are set by the dividers' edges rather than the largest step. It was not taken, since the deck is shared
   with the coldstart bench and would need a second step setting for so small a saving. A shorter run was
   not taken either. At ss_hot CKR is steady from 204 ns, and the start measurement needs four steady
   periods and an edge within two periods of the run's end, so 260 ns is the shortest run that passes, and
   the bench would then fail for a start 0.03 us later than today's.

8.11 Flips of scratch runs 2 ps below the bench's
   The first trials of the pair search were run outside signoff with the same header and cells, and their
   flips lay about 2 ps below the signoff runs' at tt and ss_hot and 4 ps below at ff_cold. signoff's
   .spiceinit sets ngbehavior=hsa and numdgt=10, and a fresh trial at 10006.16 ps at tt reads DN with it, as
   the CI run's bisection did, and UP without it. The later scratch runs (the CPU time of the old searches
   in note 8.8 and the oscillator points of note 8.9) used a copy of that .spiceinit and gave the CI run's
   frequencies to the last digit. The cold start runs of note 8.10 did not, and give CPU time only.

8.12 Flip-pair deck against the loop's own flips
   The flip-pair deck gave flip A minus flip B of +1.3, -11.8 and +7.2 ps at tt, ss_hot and ff_cold, while the
   transistor runs' own decisions put the flips of the even and the odd periods' ramps -1.6, -1.4 and -1.1 ps
   apart (CI run of commit 0b60fa0), and the deck's mean flips lay 0.17 to 0.31% longer than the settling
   run's lock (note 5.22). Every trial of the deck starts from an operating point with the latch idle, and
   judges ramps A and B at edges 3 and 4, 20 to 30 ns later, while the latch's start puts about 1.7 mV on VTH
   that decays with 80 to 150 ns (note 5.18). Scratch runs of the deck at ff_cold, code 110, with the header,
   cells and .spiceinit of a loop bench run at commit f49f7b6 (its loop deck saving PH as well), gave the
   figures in the following table. The loop's flips are those of its transistor run at code 109, each ramp's
   from the decisions of the periods it judged, taken to code 110 by the trim law's ratio.

   ============================================= ============ ============ ============
   Run (schematic, ff_cold)                      Flip A (ns)  Flip B (ns)  A - B (ps)
   ============================================= ============ ============ ============
   Deck as in the model bench, edges 3 and 4     10.0795      10.0723      +7.2
   Divider started from the loop's preset        10.0517      10.0485      +3.2
   Preset, both ramps judged ten periods later   10.0517      10.0492      +2.5
   Transistor run, taken to code 110             10.0480      10.0491      -1.1
   ============================================= ============ ============ ============

   The preset moves the mean flip by -25.8 ps (-0.26%), to within 1.6 ps of the loop's own, and takes 4 ps off
   the difference. Judged ten periods later the difference moves by 0.7 ps more, so the rest comes from no
   start-up effect. In both, ramp A is the one that charges while PH is high. CKR in the loop stayed high
   4.978 ns a period with 47 ps edges, against 4.97 ns and 30 ps edges into two inverters in the deck. The
   remaining 3.6 ps were not traced. In the loop bench runs of note 5.27 the deck with the preset gave +3.2 ps
   again at ff_cold and -13.4 ps at ss_hot, where the transistor run put the ramp that charges while PH is
   high 0.8 ps short of the other, so at ss_hot the preset does not bring the deck nearer the loop at all. The
   loop bench now runs the deck from its own preset (RAMP_PRESET in bench/characterise.sh) and gives the
   model's prediction the A and B flips of the transistor run itself (note 5.27). The model bench has no
   preset to take, so its ab_ps is still the deck's (-11.8 ps at ss_hot) and reaches bandwidth_mhz and
   lock_split_pct.

9. Layout
=========

9.1 Hand-written sampler against the generated netlist
   Not a failure. The hand-written sampler.sp, with its delay, Schmitt and check cells, was compared with the
   netlist that the retired generator wrote (netgen lvs of the two files with the kit's netgen setup, both
   flattened). Each held 107 devices (49 PMOS, 53 NMOS, 5 wire capacitors) and 56 nets, and the circuits
   matched uniquely with no property error. A copy with one input 9 um wide and the delay PMOS at 0.3 um
   gave property errors, so widths and lengths are compared. With the delay line's six estimated loads
   added, netgen found those six capacitors as the only difference (note 9.7, since taken out).

9.2 Estimated wire loads refused by LVS
   The drawn block's LVS failed with "the schematic holds ideal elements, which can't be drawn" on the Cw
   capacitors. sampler.sp keeps them, because the clock generator still simulates the schematic (note
   9.6), and the drawn block is matched against a copy without them that make layout-sampler writes.

9.3 Offset of 23 mV on the first drawing
   The first drawing gave a decision offset of 22.7 to 24.8 mV (extracted, three corners). In the channel
   lup lay next to the clb track and ldn next to the bad1 and spare2 tracks, so the falling clb and the
   rising check outputs reached the two outputs unequally (3.5 against 2.2 fF to clb). lup and ldn, and
   RACT and VTH, now lie between VSS shield tracks, which gave -1.125 mV at tt.

9.4 Offset of 1.1 mV from two crossings
   The remaining offset came from the tracks that switch with the latch. clb crossed the stubs of the DN
   Schmitt stage's gates on the ldn side but ended short of the UP stage's, 0.1 fF more on ldn. Swapping
   the lup and ldn tracks at the axis changed nothing (-1.21 mV). The tracks of clb, good1, good2 and spare2
   now cover the same length on either side of the axis, which gave -0.26, -0.38 and -0.26 mV at tt,
   ss_hot and ff_cold (signoff run of signoff/sampler.toml, extracted). lup and ldn carry 21.20 and
   21.07 fF of wiring, dlp and dln 7.60 fF each and RACT and VTH 4.17 and 4.16 fF.

9.5 Offset trial undecided at ss_hot
   At ss_hot a trial 0.1 mV from the offset had not brought UP or DN to a rail 4.4 ns into the run, and the
   deck stopped. The deck now reads the sign of lup - ldn at 5.2 ns, before CKR falls, and fails a trial
   that leaves them less than 10 mV apart.

9.6 Drawn clock path twice as slow as the schematic
   Every net of the drawn sampler crosses the 13 um channel between its PMOS and NMOS rows, so the extracted
   wiring far exceeds the floor plan's estimates: ckn and ckp 5.2 fF (1 fF estimated), each delay stage
   4.8 fF (0.8 fF), clb 46 fF (4 fF) and lup and ldn 21 fF (1 fF). In a scratch run at tt (the offset deck's
   driver, RACT 1 mV above VTH) CKR to clb falling took 1.69 ns against 0.85 ns on the schematic, and CKR to
   UP 2.79 ns against 1.37 ns, so the latch judges 0.85 ns later and UP and DN are shorter by about
   1.4 ns. With the drawn sampler in a copy of the clock generator's configuration, the ramp bench at tt
   still met trim_step (0.465%) and ckc_gating (55.2 ps), but the decision bench stopped at tt with "first
   decision at 1.00184E-08 s is neither UP nor DN", because its frozen-pair deck reads the decision before
   the drawn sampler's outputs arrive. Not mended. The rows must be brought closer, or the clock path and
   the latch outputs kept out of the channel, before the drawn sampler replaces the schematic in the loop.

9.7 Delay line's wire loads broke the decision bench
   Estimated loads of 0.8 fF on each delay stage (8 um of metal) moved CKR to clb falling from 0.755 to
   0.852 ns at tt (scratch run). The decision bench at tt (`signoff sim signoff/hammock.toml decision
   --corner tt --samples 0`) then stopped in decision_offset.sp with "offset trial at 0 V is neither UP nor
   DN", because that deck reads UP and DN 2.3 ns into its run and UP had reached 0.16 V. The loads were
   taken out again, so sampler.sp equals the generated netlist (note 9.1). The drawn delay line carries
   4.8 fF a stage (note 9.6).

9.20 MIM top plates wired to the bottom plate
   The first layout took each capacitor's top plate from the metal 4 strip at the generator's edge. That strip
   carries the bottom plate up through via3, so LVS found every top plate open and VSS shorted to VLO. The top
   plate now leaves through a metal 4 tongue from the plate's centre on the other side.

9.21 Magic counts metal 4 over a MIM plate as wiring
   At full via cover the generator's metal 4 covers the whole top plate, and Magic extracted 59 fF from it to the
   bottom plate of a 25.8 um capacitor, on top of the device. The row 1 capacitors now use 20% via cover (9 fF at
   10% in a trial of one capacitor), which leaves about 44 fF from A to VSS in the extracted ramp.

9.22 Well taps swapped
   The tap procedure drew a substrate tap in each nwell and a well tap on the substrate, so LVS found every
   pfet body on VSS and every nfet body on an untied substrate. The tap kind now follows the group's device.

9.23 Phase toggle flop with Q and QB swapped
   The layout script drew Xt with Q on qt and QB on qbt, the reverse of the schematic. LVS reported qt and qbt
   unmatched, and the call now gives Q = qbt and QB = qt.

9.24 res_high_po pieces of 0.5 um fail Magic's rules
   The generator draws l - 0.16 um of body, so the string's 0.5 um pieces have 0.34 um of xhrpoly, under the
   0.35 um of Magic's rule P+poly.1a (46 errors; the KLayout deck passes them). Drawn at l = 0.51 they pass, but
   LVS compares the merged series lengths (11.22 against 11 um for R0's narrow pieces) and fails. The layout
   keeps l = 0.5 and the DRC check fails until the schematic's pieces are at least 0.51 um long. Open.

9.25 ckc wire far over its estimate
   In the drawn ramp ckc carries 63 fF of extracted capacitance against the schematic's 3 fF, 24 fF of it to
   RACT on the neighbouring track, because the flop column lies between the ckc inverter and the two cut-off
   NANDs. The ckc_gating row allows about 9 fF more than the estimate. The cut-off NANDs must move beside the
   ckc inverter and RACT's track must leave ckc's side. Open.

9.26 Ramp decks name the flops' inner nodes hierarchically
   Every ramp deck starts the phase flops with .ic on v(xr.xf.m) and v(xr.xg.m). The extracted netlist is flat
   and names them xr.xf_m and xr.xg_m, so ngspice stops with an .ic syntax error on a drawn ramp. The flip
   bench of the drawn ramp writes its own .ic line with the name its netlist holds. The other ramp decks need
   the same before the drawn ramp enters signoff/hammock.toml.

9.27 Clock buffers loaded by the channel columns of the flop column
   In the first drawn ramp ckn and ckp carried 182 and 170 fF of extracted wiring against 6 fF estimated, because
   each of their 22 pins in the flop column dropped a metal 2 column some 26 um deep to its track. The ckc edge
   came 0.88 ns after CKR, the cut-off 1.15 ns after it and behind the latch clock, and the next ramp was released
   3.4 ns after the edge. Under these slow clocks A was released 62 ps after B and held 1.3 mV below it, which was
   the extracted A minus B flip of about +32 ps. The nets of the flop column now share the channel lines next to
   row 1 with the nets of the halves, and ckn, ckp, qt and qbt lie on lines that are not adjacent, so ckn and ckp
   carry 75 and 73 fF. The clock buffers keep the schematic's sizes.

9.28 Cut-off NANDs moved beside the ckc inverter
   Both cut-off NANDs now stand at the centre of the flop column, either side of a ckc inverter split into two
   mirrored halves (two pfets of 2 um and two nfets of 1 um, merged by LVS), and the right side of the column is
   placed as the mirror image of the left. ckc carries 10.3 fF (63 fF before) on the channel line next to row 1,
   within the 9 fF that the ckc_gating row allows above its 3 fF estimate. RACT lies between two VSS shield lines,
   with no clock net beside it, and VSS lines separate the mux pair, the pfa and pfb pair and the phase pair. This
   closes note 9.25.

9.29 Mirrored ckc pfets too close
   The first mirrored centre put the drains of the two ckc pfets 0.48 um apart with no gate between them, and both
   DRC decks reported diff/tap.3 (13 errors in Magic, 1 in KLayout). One pitch now separates them at the axis.

9.30 String pieces lengthened to 0.51 um
   The 43 res_high_po pieces of 0.5 um in the string are now 0.51 um long in the schematic and in the layout, as
   are the two string dummies, so every piece has 0.35 um of body. Both DRC decks pass and LVS matches. On the
   schematic the flip periods at code 64 and tt moved from 10.222 and 10.218 ns to 10.273 and 10.269 ns (flip
   bench). This closes note 9.24.

9.31 Drawn ramp flips about 14% later than its schematic
   The flip bench's first trials on the final layout at tt read RACT - VTH of -73.4 mV at 10 ns and -11.4 mV at
   11.465 ns, which puts the flip near 11.66 ns against 10.27 ns on the schematic, beyond the bench's search
   span of 15%. At ss_hot the trials at 10 and 13.023 ns read -151.3 and -50.8 mV, which puts it near 14.5 ns.
   The span is now 60%. The clock buffers keep the schematic's sizes (1.68/0.84 um) and drive 75
   and 73 fF of wiring against 6 fF estimated, most of it inside the flops. In a single trial at 10.4 ns on the
   layout one track change before the final one (ckn 64 fF, ckp 70 fF), ckc rose 0.38 ns after CKR, the ramp was
   cut off at 0.65 ns and the next one released at 2.0 ns, against 0.16, 0.32 and 0.57 ns on the schematic, so
   S waits about 1.35 ns for the next ramp instead of 0.25 ns. Stronger clock buffers need a change of the
   schematic and are left open.

9.32 LVS of signoff run refuses the schematic's wire loads
   `signoff extract` matches the drawn ramp, but the lvs check of `signoff run` fails because analog/ramp.sp still
   holds its 38 estimated wire loads (Cwa to Cwt7), which are ideal elements. A drawn block loses its estimated
   wire loads together with getting its layout key in signoff/hammock.toml. This round may change the
   schematic only for the string pieces, so the check stays failed. Open.

9.33 Extracted A minus B flip still over 2 ps
   With the clock loads of note 9.27 cut, the extracted A minus B flip at code 64 fell from about +32 ps to
   +13.0 ps at tt (flips 11.780 and 11.767 ns), +12.4 ps at ss_hot and +11.2 ps at ff_cold, against +3.9 ps on
   the schematic at tt.
   A's held difference stays 0.38 to 0.61 mV below B's at every trial at tt, against 0.18 mV on the schematic
   near its flip. Apart from the rails, the mirrored pairs of the cut-off, release, mux and ramp nets now differ
   by less than 0.3 fF, except ka against kb to qt and qbt (about 1 fF, because the toggle flop stands left of
   the axis) and pha against phb to PH (1.9 fF, because the PH buffer hangs on pha only) and to ckn (0.3 against
   0.9 fF). The remaining difference is taken to come from the slow phase flops of note 9.31, whose release skew
   counts while S waits for the next ramp, but this was not isolated in a run. The row flip_ab fails on both
   views. Open.
