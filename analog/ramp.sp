* ----------------------------------------------------------------------------
* ramp.sp : RC ramp reference with ping-pong ramps and trim
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Phase flop
* ----------------------------------------------------------------------------
* Transmission-gate master and slave. The master follows D while CK is low and
* the slave takes it on CK rising. CKB must be the complement of CK.
.subckt ramp_flop D CK CKB Q QB VDD VSS
XMin      D      CKB    m      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMip      D      CK     m      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmp      mb     m      VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMmn      mb     m      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp      mk     mb     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak keeper
XMkn      mk     mb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhn      mk     CK     m      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhp      mk     CKB    m      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn      mb     CK     s      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp      mb     CKB    s      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp      Q      s      VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsn      Q      s      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqp      QB     Q      VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqn      QB     Q      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgn      QB     CKB    s      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgp      QB     CK     s      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ramp_flop

.subckt ramp VDD VSS CKR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RACT RIDL VTH VLO PH

* ----------------------------------------------------------------------------
* Ramp supply
* ----------------------------------------------------------------------------
* String and divider share vramp, so the threshold follows the ramp's own
* supply. The filter keeps supply bounce in step with CKR off VTH while a ramp
* is held. The next ramp's release draws about 40 uA from vramp about 0.2 ns
* before the latch fires, so XCf is sized for that step as well as for the
* corner frequency, and vramp moves by 0.07 mV in that time.
XRf       VDD    vramp         sky130_fd_pr__res_generic_po w=20    l=33          ; 80 ohm, 10 ns with XCf
XCf       vramp  VSS    sky130_fd_pr__cap_mim_m3_1 w=30    l=30    m=68 mult=68  ; 124 pF, 61,800 um2 of MIM

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* The sampler has an identical pair on the same CKR; its latch clock then waits
* for the steering switches below.
XMcb1p    ckn    CKR    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94   ps=3.94  ; same as the sampler's first stage
XMcb1n    ckn    CKR    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMcb2p    ckp    ckn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94   ps=3.94
XMcb2n    ckp    ckn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
* ckc times both cut-offs; its edge must be sharp, because a slow edge turns
* the threshold mismatch of the gates it drives into skew between the ramps.
* It has a first stage of its own: the phase flops' load on ckn depends on the
* state they hold, which cut A off 1.4 ps later than B when ckn drove ckc.
XMc0p     ckcn   CKR    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94   ps=3.94  ; as the first clock stage
XMc0n     ckcn   CKR    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMccp     ckc    ckcn   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58  ; drives the two cut-off NANDs only
XMccn     ckc    ckcn   VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Phase toggle and retime
* ----------------------------------------------------------------------------
* The toggle runs one edge ahead. Two identical flops retime it, so pha and phb
* switch together and the A and B steering paths stay mirror images.
Xt        qt     ckp    ckn    qbt    qt     VDD    VSS    ramp_flop
Xa        qt     ckp    ckn    pha    pham   VDD    VSS    ramp_flop
Xb        qbt    ckp    ckn    phb    phbm   VDD    VSS    ramp_flop

* pfa and pfb: the phases retimed on CKR falling; they select the mux, arm the
* discharge and gate the cut-offs. A mirrored pair of flops swaps the mux at the
* same instant for either ramp, because the 16 um mux dumps the charge of RACT
* into the ramp it joins, and a later swap meets a higher ramp.
Xf        qbt    ckn    ckp    pfa    pfam   VDD    VSS    ramp_flop
Xg        qt     ckn    ckp    pfb    pfbm   VDD    VSS    ramp_flop

* PH for the logic, with a matching load on phb
XMpo1p    phn    pha    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMpo1n    phn    pha    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMpo2p    PH     phn    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15       ad=0.4872 as=0.4872 pd=3.94   ps=3.94
XMpo2n    PH     phn    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMpd1p    phd    phb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMpd1n    phd    phb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Steering drivers
* ----------------------------------------------------------------------------
* A ramp is cut off by ckc, gated by pfa (set half a period earlier), so both
* cut-off instants share one clock path and differ only by the last three
* gates, which are sized for matching. The phase reaches the steering NAND
* only through pad, well after ckc, so the phase flops merely reconnect the
* next ramp and their skew sets no charge time. The string keeps charging S
* during the short gap.
XMnkapa   ka     ckc    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58  ; low from ckc rising while A is judged
XMnkapb   ka     pfa    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMnkana   ka     ckc    nkax   VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMnkanb   nkax   pfa    VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMngapa   na     pad    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMngapb   na     ka     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMngana   na     pad    ngax   VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMnganb   ngax   ka     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMpad1p   pax    pha    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMpad1n   pax    pha    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMpad2p   pad    pax    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMpad2n   pad    pax    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMgadp    ga     na     VDD    VDD  sky130_fd_pr__pfet_01v8 w=12    l=0.15       ad=3.48   as=3.48   pd=24.58  ps=24.58  ; drives the 82 um steering switch
XMgadn    ga     na     VSS    VSS  sky130_fd_pr__nfet_01v8 w=6     l=0.15       ad=1.74   as=1.74   pd=12.58  ps=12.58
XMnkbpa   kb     ckc    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMnkbpb   kb     pfb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMnkbna   kb     ckc    nkbx   VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMnkbnb   nkbx   pfb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMngbpa   nb     pbd    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMngbpb   nb     kb     VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMngbna   nb     pbd    ngbx   VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMngbnb   ngbx   kb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMpbd1p   pbx    phb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMpbd1n   pbx    phb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMpbd2p   pbd    pbx    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMpbd2n   pbd    pbx    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMgbdp    gb     nb     VDD    VDD  sky130_fd_pr__pfet_01v8 w=12    l=0.15       ad=3.48   as=3.48   pd=24.58  ps=24.58
XMgbdn    gb     nb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=6     l=0.15       ad=1.74   as=1.74   pd=12.58  ps=12.58

* Discharge waits until the mux has let go of the ramp, so RACT keeps the held
* value and every new ramp receives the same charge from it.
XMnrapa   nrax   pha    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMnrapb   ra     ma     nrax   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMnrana   ra     pha    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMnranb   ra     ma     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMnrbpa   nrbx   phb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMnrbpb   rb     mb     nrbx   VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMnrbna   rb     phb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMnrbnb   rb     mb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Steering and discharge switches
* ----------------------------------------------------------------------------
* A steering switch carries the charge current and samples its ramp: once it
* opens, the ramp holds until the sampler's latch has compared it with VTH. Its
* channel charge goes back to the held ramp and, through S, to the next one. A
* half-size dummy on each ramp was tried: it shifted the frequency by 3.5% but
* left its drift over temperature as it was, so it was dropped.
XMsa      S      ga     A      VSS  sky130_fd_pr__nfet_01v8 w=82    l=0.15 nf=8  ad=11.89  as=14.86  pd=84.32  ps=105.4  ; 25 ohm at 0.6 V
XMsb      S      gb     B      VSS  sky130_fd_pr__nfet_01v8 w=82    l=0.15 nf=8  ad=11.89  as=14.86  pd=84.32  ps=105.4
XMra      A      ra     VSS    VSS  sky130_fd_pr__nfet_01v8 w=10    l=0.15 nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  ; 80 ohm, empties 2 pF in 1 ns
XMrb      B      rb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=10    l=0.15 nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16

* ----------------------------------------------------------------------------
* Ramp capacitors and LSB bank
* ----------------------------------------------------------------------------
* Each LSB bit swaps a square MIM for a rectangle of equal perimeter, so the
* step is a pure area difference and the kit's edge bias (dw) cancels.
XCam      A      VSS    sky130_fd_pr__cap_mim_m3_1 w=25.8  l=25.8  ; 1.35 pF, about 1.9 pF with the bank
XCax0     A      ax0    sky130_fd_pr__cap_mim_m3_1 w=8     l=8
XCay0     A      ay0    sky130_fd_pr__cap_mim_m3_1 w=10.032 l=5.968
XMax0     ax0    TRIM0  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMay0     ay0    tb0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XCax1     A      ax1    sky130_fd_pr__cap_mim_m3_1 w=8     l=8
XCay1     A      ay1    sky130_fd_pr__cap_mim_m3_1 w=10.874 l=5.126
XMax1     ax1    TRIM1  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMay1     ay1    tb1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XCax2     A      ax2    sky130_fd_pr__cap_mim_m3_1 w=8     l=8
XCay2     A      ay2    sky130_fd_pr__cap_mim_m3_1 w=12.064 l=3.936
XMax2     ax2    TRIM2  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMay2     ay2    tb2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XCax3     A      ax3    sky130_fd_pr__cap_mim_m3_1 w=8     l=8
XCay3     A      ay3    sky130_fd_pr__cap_mim_m3_1 w=13.748 l=2.252
XMax3     ax3    TRIM3  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMay3     ay3    tb3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58

XCbm      B      VSS    sky130_fd_pr__cap_mim_m3_1 w=25.8  l=25.8  ; 1.35 pF, about 1.9 pF with the bank
XCbx0     B      bx0    sky130_fd_pr__cap_mim_m3_1 w=8     l=8
XCby0     B      by0    sky130_fd_pr__cap_mim_m3_1 w=10.032 l=5.968
XMbx0     bx0    TRIM0  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMby0     by0    tb0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XCbx1     B      bx1    sky130_fd_pr__cap_mim_m3_1 w=8     l=8
XCby1     B      by1    sky130_fd_pr__cap_mim_m3_1 w=10.874 l=5.126
XMbx1     bx1    TRIM1  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMby1     by1    tb1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XCbx2     B      bx2    sky130_fd_pr__cap_mim_m3_1 w=8     l=8
XCby2     B      by2    sky130_fd_pr__cap_mim_m3_1 w=12.064 l=3.936
XMbx2     bx2    TRIM2  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMby2     by2    tb2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XCbx3     B      bx3    sky130_fd_pr__cap_mim_m3_1 w=8     l=8
XCby3     B      by3    sky130_fd_pr__cap_mim_m3_1 w=13.748 l=2.252
XMbx3     bx3    TRIM3  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
XMby3     by3    tb3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58

XMtb0p    tb0    TRIM0  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMtb0n    tb0    TRIM0  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMtb1p    tb1    TRIM1  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMtb1n    tb1    TRIM1  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMtb2p    tb2    TRIM2  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMtb2n    tb2    TRIM2  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMtb3p    tb3    TRIM3  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMtb3n    tb3    TRIM3  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Resistor string and MSB taps
* ----------------------------------------------------------------------------
* One string serves both ramps. Tap m gives (R0 + 199) r^m - 199 with r = 1.0725.
* The offset evens out the MSB steps once the release delay is counted, and r
* keeps the tap wrap 15/16 at ss_hot, the largest step, under 0.5%. Every piece
* mixes tc-free heads, body and generic poly in about the same shares, so the
* tc is nearly the same for every code.
XMtb4p    tb4    TRIM4  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMtb4n    tb4    TRIM4  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMtb5p    tb5    TRIM5  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMtb5n    tb5    TRIM5  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMtb6p    tb6    TRIM6  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMtb6n    tb6    TRIM6  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel0pa  pg0    tb4    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel0pb  pg0    tb5    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel0pc  pg0    tb6    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel0na  pg0    tb4    sel0x  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel0nb  sel0x  tb5    sel0y  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel0nc  sel0y  tb6    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel1pa  pg1    TRIM4  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel1pb  pg1    tb5    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel1pc  pg1    tb6    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel1na  pg1    TRIM4  sel1x  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel1nb  sel1x  tb5    sel1y  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel1nc  sel1y  tb6    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel2pa  pg2    tb4    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel2pb  pg2    TRIM5  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel2pc  pg2    tb6    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel2na  pg2    tb4    sel2x  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel2nb  sel2x  TRIM5  sel2y  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel2nc  sel2y  tb6    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel3pa  pg3    TRIM4  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel3pb  pg3    TRIM5  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel3pc  pg3    tb6    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel3na  pg3    TRIM4  sel3x  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel3nb  sel3x  TRIM5  sel3y  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel3nc  sel3y  tb6    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel4pa  pg4    tb4    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel4pb  pg4    tb5    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel4pc  pg4    TRIM6  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel4na  pg4    tb4    sel4x  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel4nb  sel4x  tb5    sel4y  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel4nc  sel4y  TRIM6  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel5pa  pg5    TRIM4  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel5pb  pg5    tb5    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel5pc  pg5    TRIM6  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel5na  pg5    TRIM4  sel5x  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel5nb  sel5x  tb5    sel5y  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel5nc  sel5y  TRIM6  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel6pa  pg6    tb4    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel6pb  pg6    TRIM5  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel6pc  pg6    TRIM6  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel6na  pg6    tb4    sel6x  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel6nb  sel6x  TRIM5  sel6y  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel6nc  sel6y  TRIM6  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel7pa  pg7    TRIM4  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel7pb  pg7    TRIM5  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel7pc  pg7    TRIM6  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel7na  pg7    TRIM4  sel7x  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel7nb  sel7x  TRIM5  sel7y  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMsel7nc  sel7y  TRIM6  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMt0      T0     pg0    vramp  VDD  sky130_fd_pr__pfet_01v8 w=60    l=0.15 nf=4  ad=8.7    as=13.05  pd=61.16  ps=91.74  ; 55 ohm at VRAMP
XMt1      T1     pg1    vramp  VDD  sky130_fd_pr__pfet_01v8 w=60    l=0.15 nf=4  ad=8.7    as=13.05  pd=61.16  ps=91.74
XMt2      T2     pg2    vramp  VDD  sky130_fd_pr__pfet_01v8 w=60    l=0.15 nf=4  ad=8.7    as=13.05  pd=61.16  ps=91.74
XMt3      T3     pg3    vramp  VDD  sky130_fd_pr__pfet_01v8 w=60    l=0.15 nf=4  ad=8.7    as=13.05  pd=61.16  ps=91.74
XMt4      T4     pg4    vramp  VDD  sky130_fd_pr__pfet_01v8 w=60    l=0.15 nf=4  ad=8.7    as=13.05  pd=61.16  ps=91.74
XMt5      T5     pg5    vramp  VDD  sky130_fd_pr__pfet_01v8 w=60    l=0.15 nf=4  ad=8.7    as=13.05  pd=61.16  ps=91.74
XMt6      T6     pg6    vramp  VDD  sky130_fd_pr__pfet_01v8 w=60    l=0.15 nf=4  ad=8.7    as=13.05  pd=61.16  ps=91.74
XMt7      T7     pg7    vramp  VDD  sky130_fd_pr__pfet_01v8 w=60    l=0.15 nf=4  ad=8.7    as=13.05  pd=61.16  ps=91.74

* The short pieces are 0.51 um long, because the kit's rule P+poly.1a needs
* 0.35 um of body and the generator draws 0.16 um less than l.
* R0, tap 0 to S (tap and steering switches counted)
XRr0h0    T0     r01    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h1    r01    r02    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h2    r02    r03    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h3    r03    r04    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h4    r04    r05    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h5    r05    r06    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h6    r06    r07    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h7    r07    r08    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h8    r08    r09    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h9    r09    r010   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h10   r010   r011   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h11   r011   r012   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h12   r012   r013   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h13   r013   r014   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h14   r014   r015   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h15   r015   r016   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h16   r016   r017   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h17   r017   r018   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h18   r018   r019   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h19   r019   r020   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h20   r020   r021   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0h21   r021   r022   VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRr0w0    r022   r023   VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.51
XRr0w1    r023   r024   VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.51
XRr0f     r024   r025   VSS    sky130_fd_pr__res_high_po    w=5.73  l=1.602
XRr0g     r025   S             sky130_fd_pr__res_generic_po w=2     l=31.63
* tap 1 to tap 0
XRs0h0    T1     s01    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRs0w0    s01    s02    VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.51
XRs0f     s02    s03    VSS    sky130_fd_pr__res_high_po    w=5.73  l=1.842
XRs0g     s03    T0            sky130_fd_pr__res_generic_po w=2     l=2.37
* tap 2 to tap 1
XRs1h0    T2     s11    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRs1w0    s11    s12    VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.51
XRs1w1    s12    s13    VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.51
XRs1f     s13    s14    VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.916
XRs1g     s14    T1            sky130_fd_pr__res_generic_po w=2     l=2.55
* tap 3 to tap 2
XRs2h0    T3     s21    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRs2w0    s21    s22    VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.51
XRs2w1    s22    s23    VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.51
XRs2f     s23    s24    VSS    sky130_fd_pr__res_high_po    w=5.73  l=1.835
XRs2g     s24    T2            sky130_fd_pr__res_generic_po w=2     l=2.73
* tap 4 to tap 3
XRs3h0    T4     s31    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRs3w0    s31    s32    VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.51
XRs3w1    s32    s33    VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.51
XRs3w2    s33    s34    VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.51
XRs3f     s34    s35    VSS    sky130_fd_pr__res_high_po    w=5.73  l=1.037
XRs3g     s35    T3            sky130_fd_pr__res_generic_po w=2     l=2.93
* tap 5 to tap 4
XRs4h0    T5     s41    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRs4h1    s41    s42    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRs4f     s42    s43    VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.51
XRs4g     s43    T4            sky130_fd_pr__res_generic_po w=2     l=3.15
* tap 6 to tap 5
XRs5h0    T6     s51    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRs5h1    s51    s52    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRs5f     s52    s53    VSS    sky130_fd_pr__res_high_po    w=5.73  l=1.645
XRs5g     s53    T5            sky130_fd_pr__res_generic_po w=2     l=3.38
* tap 7 to tap 6
XRs6h0    T7     s61    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRs6h1    s61    s62    VSS    sky130_fd_pr__res_high_po    w=1.41  l=0.51
XRs6w0    s62    s63    VSS    sky130_fd_pr__res_high_po    w=5.73  l=0.51
XRs6f     s63    s64    VSS    sky130_fd_pr__res_high_po    w=5.73  l=1.08
XRs6g     s64    T6            sky130_fd_pr__res_generic_po w=2     l=3.62

* ----------------------------------------------------------------------------
* Threshold divider
* ----------------------------------------------------------------------------
* The kit's poly width bias widens res_high_po and narrows res_generic_po at
* the slow corner, so both legs are wide and the upper leg mixes the two kinds
* to hold the ratio within 1% from ss to ff. The heads of the lower leg, which
* have no tc in the kit's combined models, set the temperature cancellation
* with the heads of the string. The res_high_po share of the upper leg trades
* the curvature of the period over temperature against its sensitivity to a
* head tc.
* lower leg, VSS to VLO to VTH
XRl0      VSS    dl1    VSS    sky130_fd_pr__res_high_po    w=2.85  l=2     ; heads 31% of the leg
XRl1      dl1    dl2    VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl2      dl2    dl3    VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl3      dl3    dl4    VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl4      dl4    dl5    VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl5      dl5    dl6    VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl6      dl6    dl7    VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl7      dl7    dl8    VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl8      dl8    dl9    VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl9      dl9    dl10   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl10     dl10   dl11   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl11     dl11   dl12   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl12     dl12   dl13   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl13     dl13   dl14   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl14     dl14   dl15   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl15     dl15   dl16   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl16     dl16   dl17   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl17     dl17   dl18   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl18     dl18   dl19   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl19     dl19   dl20   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl20     dl20   dl21   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl21     dl21   dl22   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl22     dl22   dl23   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl23     dl23   VLO    VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl24     VLO    dl25   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl25     dl25   dl26   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl26     dl26   dl27   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl27     dl27   dl28   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl28     dl28   dl29   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl29     dl29   dl30   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl30     dl30   dl31   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
XRl31     dl31   vthi   VSS    sky130_fd_pr__res_high_po    w=2.85  l=2
* upper leg, VTH to vramp
XRu0      vthi   du1    VSS    sky130_fd_pr__res_high_po    w=5.73  l=94.5  ; 45% of the upper leg
XRu1      du1    du2    VSS    sky130_fd_pr__res_high_po    w=5.73  l=94.5
XRu2      du2    du3           sky130_fd_pr__res_generic_po w=3     l=199.6 ; 3 um wide, so the width bias moves it 0.75%
XRu3      du3    du4           sky130_fd_pr__res_generic_po w=3     l=199.6
XRu4      du4    du5           sky130_fd_pr__res_generic_po w=3     l=199.6
XRu5      du5    vramp         sky130_fd_pr__res_generic_po w=3     l=199.6
* Each tap carries capacitors in its own resistive ratio, so a step on vramp
* moves the tap at once by the right fraction and no slow settling follows.
XCtu      vramp  vthi   sky130_fd_pr__cap_mim_m3_1 w=17.61 l=17.61  ; VTH to vramp, k of the total
XCtd      vthi   VSS    sky130_fd_pr__cap_mim_m3_1 w=25.04 l=25.04  ; 1.9 pF in all, as a ramp capacitor
XClu      vramp  VLO    sky130_fd_pr__cap_mim_m3_1 w=7.43  l=7.43
XCld      VLO    VSS    sky130_fd_pr__cap_mim_m3_1 w=12.98 l=12.98

* ----------------------------------------------------------------------------
* Mux and outputs
* ----------------------------------------------------------------------------
* RACT follows the ramp released last and swaps on CKR falling. The NOR pair
* breaks before it makes, so the held ramp never shares charge with the new one.
XMnmapa   nmax   pfb    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58  ; drives the 16 um mux switch
XMnmapb   ma     mb     nmax   VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMnmana   ma     pfb    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMnmanb   ma     mb     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMnmbpa   nmbx   pfa    VDD    VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMnmbpb   mb     ma     nmbx   VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58
XMnmbna   mb     pfa    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMnmbnb   mb     ma     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMmar     A      ma     RACT   VSS  sky130_fd_pr__nfet_01v8 w=16    l=0.15 nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; 75 ohm, so the latch's kickback cannot tell A from B
XMmbr     B      mb     RACT   VSS  sky130_fd_pr__nfet_01v8 w=16    l=0.15 nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74
XMmai     A      mb     RIDL   VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
XMmbi     B      ma     RIDL   VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
* VTH leaves through a copy of the mux switch, so both latch inputs see one impedance
XMmth     vthi   VDD    VTH    VSS  sky130_fd_pr__nfet_01v8 w=16    l=0.15 nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* 0.1 fF per um of metal 1 or 2 over the lengths of the planned floor plan
* (ramp timing, section 3). RACT and VTH run side by side to the sampler, so
* they carry equal loads. Static nets (trim, decoder) carry none.
Cwa       A      VSS    6f
Cwb       B      VSS    6f
Cws       S      VSS    4f
Cwract    RACT   VSS    8f
Cwvth     VTH    VSS    8f
Cwridl    RIDL   VSS    8f
Cwvlo     VLO    VSS    8f
Cwvthi    vthi   VSS    3f
Cwvramp   vramp  VSS    30f
Cwckn     ckn    VSS    6f
Cwckp     ckp    VSS    6f

* cut-off and steering paths, mirrored
Cwckc     ckc    VSS    3f
Cwckcn    ckcn   VSS    2f
Cwka      ka     VSS    1f
Cwkb      kb     VSS    1f
Cwna      na     VSS    1f
Cwnb      nb     VSS    1f
Cwga      ga     VSS    3f
Cwgb      gb     VSS    3f
Cwpad     pad    VSS    2f
Cwpbd     pbd    VSS    2f

* phases, mux and discharge
Cwqt      qt     VSS    2f
Cwqbt     qbt    VSS    2f
Cwpha     pha    VSS    2f
Cwphb     phb    VSS    2f
Cwpfa     pfa    VSS    5f
Cwpfb     pfb    VSS    5f
Cwma      ma     VSS    6f
Cwmb      mb     VSS    6f
Cwra      ra     VSS    2f
Cwrb      rb     VSS    2f

* string taps
Cwt0      T0     VSS    2f
Cwt1      T1     VSS    2f
Cwt2      T2     VSS    2f
Cwt3      T3     VSS    2f
Cwt4      T4     VSS    2f
Cwt5      T5     VSS    2f
Cwt6      T6     VSS    2f
Cwt7      T7     VSS    2f

.ends ramp
