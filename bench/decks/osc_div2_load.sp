* ----------------------------------------------------------------------------
* osc_div2_load.sp : osc bench stand-in for the divide-by-2 input
* ----------------------------------------------------------------------------
* A TSPC first stage's clock gates, about 5 fF
Xd2p   kd2  oscp  vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xd2n   kd2  oscp  0        0        sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Ckd2   kd2  0  3f
