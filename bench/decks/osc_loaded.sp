* ----------------------------------------------------------------------------
* osc_loaded.sp : oscillator under the loop's own loads
* ----------------------------------------------------------------------------
* The control block comes from bench/osc_lib.sh, the bias and div2 parts
* from the osc bench's. VCTRL carries the loop filter and the idle pump, as
* in the IP core, because the tank's ripple on VCTRL moves the tuning law.

.options klu

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vosc   vdd_osc  0  {vdd}
Vbuf   vdd_buf  0  {vdd}
Vaux   vdd_aux  0  {vdd}

* ----------------------------------------------------------------------------
* Band bits, driven by inverters as the logic drives them
* ----------------------------------------------------------------------------
Vbit0  nb0  0  {vdd}
Vbit1  nb1  0  {vdd}
Vbit2  nb2  0  {vdd}
Vbit3  nb3  0  {vdd}
Vbit4  nb4  0  {vdd}
Xb0p   b0   nb0  vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xb0n   b0   nb0  0        0        sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xb1p   b1   nb1  vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xb1n   b1   nb1  0        0        sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xb2p   b2   nb2  vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xb2n   b2   nb2  0        0        sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xb3p   b3   nb3  vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xb3n   b3   nb3  0        0        sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xb4p   b4   nb4  vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xb4n   b4   nb4  0        0        sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Control voltage: the loop filter and the idle pump
* ----------------------------------------------------------------------------
* The set point reaches VCTRL through 100 kOhm, so the tank's ripple on VCTRL
* sees the filter's own impedance. Each transient starts from its operating
* point and VCTRL moves by under 0.1 mV over a run.
Vctl   vset   0      0.9
Rctl   vset   vctrl  100k
Vpre   pre    0      0
Vpen   pen    0      0
Xlpf   vdd_aux  0  vctrl  pre                                        lpf
Xcp    vdd_aux  0  0  0  pen  0  vbn  vbp  vcn  vcp  vctrl           cp
Cwvct  vctrl  0  15f

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
Xosc   vdd_osc  0  vctrl  b0 b1 b2 b3 b4  vbn  lp ln  osc
Xcoil  lp ln 0  coil
Xbuf   vdd_buf  0  lp ln  oscp oscn  lcbuf

* The osc deck's 1 pC kick, for the same settling
Ikick  lp  0  pulse(0 10m 0.1n 20p 20p 100p)

* ----------------------------------------------------------------------------
* Clock loads of the IP core
* ----------------------------------------------------------------------------
* OSCP clocks div2 (from the bias and div2 parts, as in the osc deck) and
* OSCN the output divider, whose clock buffer stands in for the block. The
* whole output divider, outbuf and div16 moved the frequency by under 5 ppm
* at ff_cold and cost eight times the run time (failure note 5.26).
Xci1p  odn   oscn  vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8  w=6.75   l=0.15  ad=1.9575  as=1.9575  pd=14.08  ps=14.08
Xci1n  odn   oscn  0        0        sky130_fd_pr__nfet_01v8  w=2.5    l=0.15  ad=0.725   as=0.725   pd=5.58   ps=5.58
Xci2p  odc   odn   vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8  w=20.25  l=0.15  ad=5.8725  as=5.8725  pd=41.08  ps=41.08
Xci2n  odc   odn   0        0        sky130_fd_pr__nfet_01v8  w=7.5    l=0.15  ad=2.175   as=2.175   pd=15.58  ps=15.58
Codc   odc   0  85f

Cwoscp oscp  0  5f
Cwoscn oscn  0  10f
