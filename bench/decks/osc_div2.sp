* ----------------------------------------------------------------------------
* osc_div2.sp : osc bench divide-by-2 on OSCP
* ----------------------------------------------------------------------------
Xdiv2  vdd_aux  0  oscp  ck2  div2
* div16's first stage on CK2
Xk2p   kc2  ck2  vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xk2n   kc2  ck2  0        0        sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Cwck2  ck2  0  5f
