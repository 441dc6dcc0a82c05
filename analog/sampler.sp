* ----------------------------------------------------------------------------
* sampler.sp : strong-arm decision latch, pulses and ramp check
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Private cells
* ----------------------------------------------------------------------------
* Every cell keeps the device order of the flat block, so the kit draws the
* same mismatch samples for it.

* Delay stage
.subckt sampler_delay IN OUT VDD VSS
XMp       OUT    IN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.35  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   ; long channel gives delay at small load
XMn       OUT    IN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends sampler_delay

* Schmitt stage
.subckt sampler_schmitt IN OUT VDD VSS
XMp1      px     IN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94   ; twice the NMOS for a centred trip point
XMp2      OUT    IN     px     VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMpf      px     OUT    VSS    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   ; half the stack sets the hysteresis
XMn1      nx     IN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMn2      OUT    IN     nx     VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMnf      nx     OUT    VDD    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends sampler_schmitt

* Ramp check latch
* A small strong-arm latch. OUTP rises when INP is below INN.
.subckt sampler_check INP INN OUTP OUTN CLB VDD VSS
XMt       tl     CLB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   ; small, to keep kickback on RACT and VTH low
XMip      p      INP    tl     VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   ; judges 0.25 VDD steps, so offset hardly matters
XMin      n      INN    tl     VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMcp      OUTP   OUTN   p      VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   ; half the inputs
XMcn      OUTN   OUTP   n      VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMlp      OUTP   OUTN   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; minimum
XMln      OUTN   OUTP   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMrp      p      CLB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; reset in the low phase
XMrn      n      CLB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMro      OUTP   CLB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMrq      OUTN   CLB    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends sampler_check


.subckt sampler VDD VSS CKR RACT VTH RIDL VLO UP DN DEC ALIVE

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* The first two stages copy the ramp's CKR buffer. The delay after them holds
* the latch until the steering switch has cut the judged ramp off and the dip
* on VRAMP from the next ramp's release has passed, so the latch compares a
* held RACT with a settled VTH (about 0.7 ns after CKR at typical).
XMcb1p    ckn    CKR    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94   ; same as the ramp's first stage, for equal CKR delay
XMcb1n    ckn    CKR    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMcb2p    ckp    ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94   ; same as the ramp's second stage
XMcb2n    ckp    ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* Delay line
Xcd0      ckp    cd0    VDD    VSS  sampler_delay
Xcd1      cd0    cd1    VDD    VSS  sampler_delay
Xcd2      cd1    cd2    VDD    VSS  sampler_delay
Xcd3      cd2    cd3    VDD    VSS  sampler_delay
Xcd4      cd3    cd4    VDD    VSS  sampler_delay
Xcd5      cd4    cd5    VDD    VSS  sampler_delay

* Latch clock, low while the latches evaluate
XMclp     clb    cd5    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58   ; drives 11 um of tail and 5 um of reset gates
XMcln     clb    cd5    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Decision latch
* ----------------------------------------------------------------------------
* RACT against VTH. ldn rises when RACT is below VTH, lup when it is above.
XMdlt     dltl   clb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58 ps=16.58  ; as wide as the inputs, 0.39 ns at 1 mV
XMdlip    dlp    RACT   dltl   VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58 ps=16.58  ; 8 um for gm and matching
XMdlin    dln    VTH    dltl   VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.15  ad=2.32   as=2.32   pd=16.58 ps=16.58
XMdlcp    ldn    lup    dlp    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58   ; half the inputs, less load on dlp and dln
XMdlcn    lup    ldn    dln    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58
XMdllp    ldn    lup    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; balances the cross PMOS
XMdlln    lup    ldn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMdlrp    dlp    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   ; minimum, a whole low phase to reset
XMdlrn    dln    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMdlro    ldn    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMdlrq    lup    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Pulse outputs
* ----------------------------------------------------------------------------
* Schmitt stages keep a slow, nearly balanced resolution from reaching the
* pump as two partial pulses. Each output lasts for the evaluate phase.
Xsu       lup    upb    VDD    VSS  sampler_schmitt
XMoup     UP     upb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; drives the pump's steering gate
XMoun     UP     upb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xsd       ldn    dnb    VDD    VSS  sampler_schmitt
XModp     DN     dnb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; as UP
XModn     DN     dnb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* DEC holds the last decision until the next one
XMdqpa    dqx    DN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   ; minimum NOR, it drives logic only
XMdqpb    decq   decb   dqx    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMdqna    decq   DN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMdqnb    decq   decb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMdqbpa   dqbx   UP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMdqbpb   decb   decq   dqbx   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMdqbna   decb   UP     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMdqbnb   decb   decq   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMdop     DEC    decb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMdon     DEC    decb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Ramp check
* ----------------------------------------------------------------------------
* good1 is RACT above VLO, good2 is RIDL below VLO, judged on the same clock.
* The third latch checks VTH, so that both inputs of the decision latch carry
* the same kickback.
Xka       RACT   VLO    bad1   good1  clb    VDD    VSS  sampler_check
Xkb       RIDL   VLO    good2  bad2   clb    VDD    VSS  sampler_check
Xkc       VTH    VLO    spare1 spare2 clb    VDD    VSS  sampler_check

* ALIVE set when both checks pass, cleared when either fails
XMaq1     aqx    bad1   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   ; minimum gates, logic load only
XMaq2     aqy    bad2   aqx    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMaq3     aq     aqb    aqy    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMaq4     aq     bad1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMaq5     aq     bad2   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMaq6     aq     aqb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMab1     abx    good1  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMab2     abx    good2  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMab3     aqb    aq     abx    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMab4     aqb    good1  aby    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMab5     aby    good2  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMab6     aqb    aq     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMaop     ALIVE  aqb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMaon     ALIVE  aqb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* 0.1 fF per um of metal 1 or 2 over the planned floor plan. clb runs 40 um
* to every latch of the block, the others 10 um. The latch outputs run equal
* lengths to their Schmitt stages. The delay line carries no estimate,
* because 0.8 fF a stage moved the latch too late for the decision bench.
* The drawn block is matched against a copy without these lines (make
* layout-sampler), and carries four to eleven times as much wiring.
Cwckn     ckn    VSS    1f
Cwckp     ckp    VSS    1f
Cwclb     clb    VSS    4f
Cwlup     lup    VSS    1f
Cwldn     ldn    VSS    1f

.ends sampler
