* ----------------------------------------------------------------------------
* osc.sp : oscillator, coil and buffer under their divider loads
* ----------------------------------------------------------------------------
* The control block, with one transient per band and control voltage, comes
* from bench/osc.sh; so do the bias and div2 parts.

.options klu

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Separate sources so the oscillator and the buffer are measured alone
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
* Control voltage
* ----------------------------------------------------------------------------
* Behind the loop filter's 40 pF and a few kOhm. Each transient starts from
* its operating point, so VCTRL sits at the set value with the tank's
* ripple on it.
Vctl   vset   0      0.9
Rctl   vset   vctrl  2k
Cctl   vctrl  0      40p

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
Xosc   vdd_osc  0  vctrl  b0 b1 b2 b3 b4  vbn  lp ln  osc
Xcoil  lp ln 0  coil
Xbuf   vdd_buf  0  lp ln  oscp oscn  lcbuf

* A 1 pC kick takes the tank from its balanced operating point to near its
* full swing, so the runs settle sooner (failure note 1.11)
Ikick  lp  0  pulse(0 10m 0.1n 20p 20p 100p)

* ----------------------------------------------------------------------------
* Clock loads
* ----------------------------------------------------------------------------
* As in the analog core: OSCP clocks div2 (included by bench/osc_lib.sh) and
* OSCN clocks the output divider, whose clock buffer is copied here.
Cwoscp oscp 0  5f

* outdiv's two clock inverters, with its eight flops, three clock gates and
* wire lumped on the second
Xoc1p  ockn  oscn  vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8  w=6.75   l=0.15  ad=1.9575  as=1.9575  pd=14.08  ps=14.08
Xoc1n  ockn  oscn  0        0        sky130_fd_pr__nfet_01v8  w=2.5    l=0.15  ad=0.725   as=0.725   pd=5.58   ps=5.58
Xoc2p  ock   ockn  vdd_aux  vdd_aux  sky130_fd_pr__pfet_01v8  w=20.25  l=0.15  ad=5.8725  as=5.8725  pd=41.08  ps=41.08
Xoc2n  ock   ockn  0        0        sky130_fd_pr__nfet_01v8  w=7.5    l=0.15  ad=2.175   as=2.175   pd=15.58  ps=15.58
Cock   ock   0  85f
Cwoscn oscn  0  10f
