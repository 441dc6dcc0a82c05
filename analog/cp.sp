* ----------------------------------------------------------------------------
* cp.sp : cascode charge pump with current steering
* ----------------------------------------------------------------------------

.subckt cp VDD VSS UP DN EN HI VBN VBP VCN VCP OUT

* ----------------------------------------------------------------------------
* Up steering
* ----------------------------------------------------------------------------
* supo (output switch) and supd (dump switch) come one gate apart, through an
* inverter and through an always-on pass gate of about the same delay.
XMuna1 nup   UP    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMuna2 nup   EN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMuna3 nup   UP    una   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMuna4 una   EN    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMuip  upon  nup   VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMuin  upon  nup   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMutn  updl  VDD   nup   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMutp  updl  VSS   nup   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMuop  supo  upon  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMuon  supo  upon  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMudp  supd  updl  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMudn  supd  updl  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Down steering
* ----------------------------------------------------------------------------
XMdna1 ndn   DN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMdna2 ndn   EN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMdna3 ndn   DN    dna   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMdna4 dna   EN    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMdip  dnon  ndn   VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMdin  dnon  ndn   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMdtn  dndl  VDD   ndn   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMdtp  dndl  VSS   ndn   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMdop  sdno  dndl  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMdon  sdno  dndl  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMddp  sdnd  dnon  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMddn  sdnd  dnon  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Gain step
* ----------------------------------------------------------------------------
* HI connects the second slice's gates to VBP and VBN, and parks them at the
* rails otherwise, so tracking draws no current for the unused slice.
XMhip  hib   HI    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMhin  hib   HI    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMhbp  hion  hib   VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMhbn  hion  hib   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

XMhpp  gph   hib   VBP   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMhpn  gph   hion  VBP   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMhpu  gph   hion  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMhnp  gnh   hib   VBN   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMhnn  gnh   hion  VBN   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMhnd  gnh   hib   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Source slices
* ----------------------------------------------------------------------------
* A slice is two VBP units (20 uA) with its own switches and cascodes, and
* the HI slice is a copy, so the gain step is 2x by construction. Between
* decisions the current flows through the dump path, whose switch and
* cascode match the output path, so xp stays where the output path needs it.
XMps1  xp1   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=2 ; VBP unit
XMso1  yo1   supo  xp1   VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2 ; 10 mV drop, copied in bias
XMsd1  yd1   supd  xp1   VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2
XMco1  OUT   VCP   yo1   VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 m=2 ; VCP unit, L 1 for output resistance
XMcd1  VSS   VCP   yd1   VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 m=2

XMps2  xp2   gph   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=2
XMso2  yo2   supo  xp2   VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2
XMsd2  yd2   supd  xp2   VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2
XMco2  OUT   VCP   yo2   VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 m=2
XMcd2  VSS   VCP   yd2   VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 m=2

* ----------------------------------------------------------------------------
* Sink slices
* ----------------------------------------------------------------------------
XMns1  xn1   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2 ; VBN unit
XMto1  zo1   sdno  xn1   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2 ; 10 mV drop, copied in bias
XMtd1  zd1   sdnd  xn1   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2
XMko1  OUT   VCN   zo1   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2 ; VCN unit
XMkd1  VDD   VCN   zd1   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2

XMns2  xn2   gnh   VSS   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2
XMto2  zo2   sdno  xn2   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2
XMtd2  zd2   sdnd  xn2   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2
XMko2  OUT   VCN   zo2   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2
XMkd2  VDD   VCN   zd2   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cwout  OUT   VSS   10f
Cwsupo supo  VSS   2f
Cwsupd supd  VSS   2f
Cwsdno sdno  VSS   2f
Cwsdnd sdnd  VSS   2f
Cwxp1  xp1   VSS   2f
Cwxp2  xp2   VSS   2f
Cwxn1  xn1   VSS   2f
Cwxn2  xn2   VSS   2f

.ends cp
