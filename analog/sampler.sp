* ----------------------------------------------------------------------------
* sampler.sp : strong-arm decision latch, pulse outputs and ramp check
* ----------------------------------------------------------------------------
* Written by analog/gen/sampler.py from analog/gen/sampler.json (make netlists); edit those, not this file.

.subckt sampler VDD VSS CKR RACT VTH RIDL VLO UP DN DEC ALIVE

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* The first two stages copy the ramp's CKR buffer. The delay after them holds
* the latch until the steering switch has cut the judged ramp off and the dip
* on VRAMP from the next ramp's release has passed, so the latch compares a held
* RACT with a settled VTH (about 0.7 ns after CKR at typical).
XMcb1p    ckn    CKR    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94   ps=3.94  ; same as the ramp's first stage
XMcb1n    ckn    CKR    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMcb2p    ckp    ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94   ps=3.94
XMcb2n    ckp    ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMcd0p    cd0    ckp    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.35       ad=0.2436 as=0.2436 pd=2.26   ps=2.26  ; long channel for delay
XMcd0n    cd0    ckp    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.35       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMcd1p    cd1    cd0    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.35       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMcd1n    cd1    cd0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.35       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMcd2p    cd2    cd1    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.35       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMcd2n    cd2    cd1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.35       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMcd3p    cd3    cd2    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.35       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMcd3n    cd3    cd2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.35       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMcd4p    cd4    cd3    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.35       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMcd4n    cd4    cd3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.35       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMcd5p    cd5    cd4    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.35       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMcd5n    cd5    cd4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.35       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMclp     clb    cd5    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58  ; low while the latches evaluate
XMcln     clb    cd5    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Decision latch
* ----------------------------------------------------------------------------
* RACT against VTH; ldn rises when RACT is below VTH, lup when it is above
XMdlt     dltl   clb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58  ; 8 um tail and inputs: 0.39 ns at 1 mV
XMdlip    dlp    RACT   dltl   VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58
XMdlin    dln    VTH    dltl   VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58
XMdlcp    ldn    lup    dlp    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMdlcn    lup    ldn    dln    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMdllp    ldn    lup    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdlln    lup    ldn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdlrp    dlp    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMdlrn    dln    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMdlro    ldn    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMdlrq    lup    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Pulse outputs
* ----------------------------------------------------------------------------
* Schmitt stages keep a slow, nearly balanced resolution from reaching the pump as
* two partial pulses; each output lasts for the latch's evaluate phase.
XMsup1    supx   lup    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94   ps=3.94
XMsup2    upb    lup    supx   VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94   ps=3.94
XMsupf    supx   upb    VSS    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMsun1    sunx   lup    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMsun2    upb    lup    sunx   VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMsunf    sunx   upb    VDD    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMoup     UP     upb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58  ; drives the pump's steering gate
XMoun     UP     upb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMsdp1    sdpx   ldn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94   ps=3.94
XMsdp2    dnb    ldn    sdpx   VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94   ps=3.94
XMsdpf    sdpx   dnb    VSS    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMsdn1    sdnx   ldn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMsdn2    dnb    ldn    sdnx   VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMsdnf    sdnx   dnb    VDD    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XModp     DN     dnb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XModn     DN     dnb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58

* DEC holds the last decision until the next one
XMdqpa    dqx    DN     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMdqpb    decq   decb   dqx    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMdqna    decq   DN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMdqnb    decq   decb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMdqbpa   dqbx   UP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMdqbpb   decb   decq   dqbx   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMdqbna   decb   UP     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMdqbnb   decb   decq   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMdop     DEC    decb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMdon     DEC    decb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Ramp check
* ----------------------------------------------------------------------------
* good1: RACT above VLO; good2: RIDL below VLO; judged on the same clock
XMkat     katl   clb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58  ; small, to keep kickback low
XMkaip    kap    RACT   katl   VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMkain    kan    VLO    katl   VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMkacp    bad1   good1  kap    VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMkacn    good1  bad1   kan    VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMkalp    bad1   good1  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkaln    good1  bad1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkarp    kap    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkarn    kan    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkaro    bad1   clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkarq    good1  clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkbt     kbtl   clb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMkbip    kbp    RIDL   kbtl   VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMkbin    kbn    VLO    kbtl   VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMkbcp    good2  bad2   kbp    VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMkbcn    bad2   good2  kbn    VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMkblp    good2  bad2   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkbln    bad2   good2  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkbrp    kbp    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkbrn    kbn    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkbro    good2  clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkbrq    bad2   clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* copy of the RACT check on VTH, so both inputs of the decision latch carry the same kickback
XMkct     kctl   clb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMkcip    kcp    VTH    kctl   VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMkcin    kcn    VLO    kctl   VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMkccp    spare1 spare2 kcp    VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMkccn    spare2 spare1 kcn    VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
XMkclp    spare1 spare2 VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkcln    spare2 spare1 VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkcrp    kcp    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkcrn    kcn    clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkcro    spare1 clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMkcrq    spare2 clb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ALIVE set when both checks pass, cleared when either fails
XMaq1     aqx    bad1   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMaq2     aqy    bad2   aqx    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMaq3     aq     aqb    aqy    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMaq4     aq     bad1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMaq5     aq     bad2   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMaq6     aq     aqb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMab1     abx    good1  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMab2     abx    good2  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMab3     aqb    aq     abx    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMab4     aqb    good1  aby    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMab5     aby    good2  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMab6     aqb    aq     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMaop     ALIVE  aqb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMaon     ALIVE  aqb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* 0.1 fF per um of metal 1 or 2 over the lengths of the planned floor plan;
* the latch outputs run equal lengths to their Schmitt stages.
Cwckn     ckn    VSS    1f
Cwckp     ckp    VSS    1f
Cwclb     clb    VSS    4f
Cwlup     lup    VSS    1f
Cwldn     ldn    VSS    1f

.ends sampler
