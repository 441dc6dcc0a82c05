* ----------------------------------------------------------------------------
* lcbuf.sp : tank to rail-to-rail clock buffer
* ----------------------------------------------------------------------------
* Each tank side is AC coupled into an inverter held at its own trip point by
* a feedback resistor, then squared by two more inverters. The halves are
* identical so the tank sees a balanced load. Three inversions from LN make
* OSCP in phase with LP.

.subckt lcbuf VDD VSS LP LN OSCP OSCN

* ----------------------------------------------------------------------------
* OSCP chain, from LN
* ----------------------------------------------------------------------------
* 50 fF coupling against about 10 fF of inverter input keeps 80% of the swing
XccP   LN    INP   sky130_fd_pr__cap_mim_m3_1  w=5  l=5
* About 37 kOhm: the bias settles in about 3 ns and its corner sits well below 1 GHz
XrfP   INP   AP    VSS  sky130_fd_pr__res_high_po  w=0.35  l=40

* Self-biased stage, sized for gain at ss_hot; it conducts through its trip point
XapP   AP    INP   VDD  VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
XanP   AP    INP   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
* Second stage, the same size
XbpP   BP    AP    VDD  VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
XbnP   BP    AP    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58

* Driver for the divider clocks, about 60 fF with wiring
XdpP   OSCP  BP    VDD  VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15  m=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
XdnP   OSCP  BP    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* OSCN chain, from LP
* ----------------------------------------------------------------------------
XccN   LP    INN   sky130_fd_pr__cap_mim_m3_1  w=5  l=5
XrfN   INN   AN    VSS  sky130_fd_pr__res_high_po  w=0.35  l=40

XapN   AN    INN   VDD  VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
XanN   AN    INN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
* Second stage, the same size
XbpN   BN    AN    VDD  VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
XbnN   BN    AN    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58

XdpN   OSCN  BN    VDD  VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15  m=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
XdnN   OSCN  BN    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
CwINP  INP   VSS  2f
CwINN  INN   VSS  2f
CwAP   AP    VSS  1f
CwAN   AN    VSS  1f
CwBP   BP    VSS  2f
CwBN   BN    VSS  2f
CwOSCP OSCP  VSS  10f
CwOSCN OSCN  VSS  10f

.ends lcbuf
