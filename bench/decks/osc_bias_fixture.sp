* ----------------------------------------------------------------------------
* osc_bias_fixture.sp : osc bench tail bias without the bias block
* ----------------------------------------------------------------------------
* A mirror unit of the bias block's reference fed 10 uA
Iref   vdd_aux  vbn  10u
Xref   vbn  vbn  0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
Cwvbn  vbn  0  10f
