* ----------------------------------------------------------------------------
* div2.sp : TSPC divide-by-2 at the LC frequency
* ----------------------------------------------------------------------------

.subckt div2 VDD VSS CK CK2

* ----------------------------------------------------------------------------
* TSPC toggle flop
* ----------------------------------------------------------------------------
* Q is the third stage and returns as data. Unit sizes toggle past 5 GHz at
* ss_hot (1.71 V, 125 C), against a bank top of 3.7 GHz at ff_cold.
XMp1  m1   Q    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMp2  A    CK   m1   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMn1  A    Q    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMp3  B    CK   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMn2  B    A    m2   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMn3  m2   CK   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMp4  Q    B    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMn4  Q    CK   m3   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMn5  m3   B    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* small first inverter keeps the dynamic node Q lightly loaded
XMop  CK2  Q    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMon  CK2  Q    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

Cwq   Q    VSS  1f
Cwck2 CK2  VSS  3f

.ends div2
