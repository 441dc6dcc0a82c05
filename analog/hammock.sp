* ----------------------------------------------------------------------------
* hammock.sp : analog core of the clock generator, blocks joined
* ----------------------------------------------------------------------------
* The leaf blocks come from their own files (the sign-off netlist in benches).
* Logic outputs (band, trim, HI, PRE, pump enable, ratio, gate) are ports here
* until hammock_ctrl exists; in reset they equal those of SETTLE.

* ----------------------------------------------------------------------------
* Analog enable
* ----------------------------------------------------------------------------
* en AND rst_n with no flop, so CKR runs before the logic leaves reset. The
* pump also needs the logic's CPEN.

.subckt hammock_enable VDD VSS EN_PIN RSTN_PIN CPEN EN PEN
XMenp1 ENB  EN_PIN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMenp2 ENB  RSTN_PIN VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMenn1 ENB  EN_PIN   ENX  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMenn2 ENX  RSTN_PIN VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMeip  EN   ENB      VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMein  EN   ENB      VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XMpep1 PEB  CPEN     VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpep2 PEB  EN       VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpen1 PEB  CPEN     PEX  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpen2 PEX  EN       VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpip  PEN  PEB      VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpin  PEN  PEB      VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hammock_enable

.subckt hammock_core VDD VSS EN_PIN RSTN_PIN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 B0 B1 B2 B3 B4
+ HI PRE CPEN RATIO0 RATIO1 GATE
+ CLK_OUT CKR PH UP DN DEC ALIVE GATED VCTRL OSCP

Xenable  VDD VSS EN_PIN RSTN_PIN CPEN EN PEN                         hammock_enable

* ----------------------------------------------------------------------------
* Reference: bias, ramp, sampler, pump, filter
* ----------------------------------------------------------------------------

Xbias    VDD VSS EN VBN VBP VCN VCP                                  bias
Xramp    VDD VSS CKR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+        RACT RIDL VTH VLO PH                                        ramp
Xsampler VDD VSS CKR RACT VTH RIDL VLO UP DN DEC ALIVE               sampler
Xcp      VDD VSS UP DN PEN HI VBN VBP VCN VCP VCTRL                  cp
Xlpf     VDD VSS VCTRL PRE                                           lpf

* ----------------------------------------------------------------------------
* Oscillator and feedback divider
* ----------------------------------------------------------------------------

Xosc     VDD VSS VCTRL B0 B1 B2 B3 B4 VBN LP LN                      osc
Xcoil    LP LN VSS                                                   coil
Xlcbuf   VDD VSS LP LN OSCP OSCN                                     lcbuf
Xdiv2    VDD VSS OSCP CK2                                            div2
Xdiv16   VDD VSS CK2 CKR                                             div16

* ----------------------------------------------------------------------------
* Output path
* ----------------------------------------------------------------------------
* EN holds the output divider closed, so CLK_OUT is low before the LC runs

Xoutdiv  VDD VSS EN OSCN RATIO0 RATIO1 GATE ODIV GATED               outdiv
Xoutbuf  VDD VSS ODIV CLK_OUT                                        outbuf

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwckr    CKR    VSS 20f
Cwvctrl  VCTRL  VSS 15f
Cwvbn    VBN    VSS 10f
Cwup     UP     VSS 5f
Cwdn     DN     VSS 5f
Cwoscp   OSCP   VSS 5f
Cwoscn   OSCN   VSS 10f
Cwodiv   ODIV   VSS 5f

.ends hammock_core
