* ----------------------------------------------------------------------------
* bias.sp : constant-gm bias with start-up and power-down
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Mirror references
* ----------------------------------------------------------------------------
* VBN and VBP are the gates of reference devices carrying 10 uA. Mirror them
* with a device of the same type, width and length per 10 uA:
*
*   output  reference device              W (um)  L (um)  nf  per
*   VBN     sky130_fd_pr__nfet_01v8       4       0.5     1   10 uA
*   VBP     sky130_fd_pr__pfet_01v8_lvt   32      1       4   10 uA
*
* Each reference is diode-connected through its own cascode and switch
* replica, so its drain sits where a pump source's drain sits (about 0.2 V
* from the rail). A mirror whose drain sits elsewhere copies with its own
* channel-length error. VCN biases nfet_01v8 cascodes of 4 x 0.5 um per 10 uA
* and VCP biases pfet_01v8_lvt cascodes of 32 x 1 um (nf 2) per 10 uA.

.subckt bias VDD VSS EN VBN VBP VCN VCP

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMenp  enb  EN   VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMenn  enb  EN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------------
* 4:1 NMOS pair over 9.3 kOhm for 10 uA, long L against supply error
XMn1   ng   ng   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMn2   pg   ng   ns   VSS  sky130_fd_pr__nfet_01v8     w=16   l=2    nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMp3   pg   pg   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMp4   ng   pg   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XRgm   ns   VSS  VSS       sky130_fd_pr__res_high_po   w=1.41 l=39

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The weak pull-up holds su high until the core carries current, then Mn1's
* gate pulls su low and the injector from pg to ng turns off. L = 15 keeps
* the pull-up near 1 uA; some nearby lengths hit a model bin with a negative
* Pclm at ss.
XMsup  su   enb  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=15   ad=0.122 as=0.122 pd=1.42  ps=1.42
XMsun  su   ng   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMsuo  su   enb  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMinj  pg   su   ng   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Cascode gates
* ----------------------------------------------------------------------------
* A diode over (under) a resistor sits one IR drop beyond a cascode of the
* same density, which leaves that drop across the source below it: 0.2 V for
* the NMOS side, 0.15 V for the PMOS side, whose compliance at VCTRL 1.5 V
* is the tighter one.
XMp7   VCN  pg   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMcn   VCN  VCN  cns  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XRcn   cns  VSS  VSS       sky130_fd_pr__res_high_po   w=0.69 l=40

XMn8   VCP  ng   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMcp   VCP  VCP  cps  VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XRcp   VDD  cps  VSS       sky130_fd_pr__res_high_po   w=0.69 l=30

* ----------------------------------------------------------------------------
* VBN reference
* ----------------------------------------------------------------------------
XMp5   VBN  pg   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMkn   rn1  VCN  VBN  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMrn   rn2  EN   rn1  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMbn   rn2  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* VBP reference
* ----------------------------------------------------------------------------
* Its 10 uA is drawn by a copy of one pump sink unit rather than by a core
* mirror, so the pump's source and sink track each other.
XMn6   vn6  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMr6   vk6  EN   vn6  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMk6   VBP  VCN  vk6  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMkp   rp1  VCP  VBP  VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMrp   rp2  enb  rp1  VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMbp   rp2  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
XMdng  ng   enb  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMdpg  pg   EN   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMdbn  VBN  enb  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMdbp  VBP  EN   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMdcn  VCN  enb  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMdcp  VCP  EN   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Decoupling and wire loads
* ----------------------------------------------------------------------------
XCbn   VBN  VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Cwng   ng   VSS  2f
Cwpg   pg   VDD  2f
Cwvbn  VBN  VSS  10f
Cwvbp  VBP  VSS  5f
Cwvcn  VCN  VSS  5f
Cwvcp  VCP  VSS  5f

.ends bias
