* ----------------------------------------------------------------------------
* osc_bias.sp : osc bench tail bias from the bias block
* ----------------------------------------------------------------------------
Ven    nen  0  0
Xenp   en   nen  vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xenn   en   nen  0        0        sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xbias  vdd_aux  0  en  vbn  vbp  vcn  vcp  bias
