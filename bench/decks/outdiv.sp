* ----------------------------------------------------------------------------
* outdiv.sp : output divider and buffer through every ratio and gate change
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Ramped from 0 V, so the operating point is trivial. The counter flops have
* no reset and would otherwise leave the solver a choice of states.
vdiv   vdd_div   0  pwl(0 0 1n {vdd})
vbuf   vdd_buf   0  pwl(0 0 1n {vdd})
vdrv   vdd_drv   0  pwl(0 0 1n {vdd})

* ----------------------------------------------------------------------------
* 3.2 GHz clock, squared and driven like the LC buffer's OSCN output
* ----------------------------------------------------------------------------
vck    ck_src  0  pulse(0 {vdd} 0.1n 30p 30p 126.25p 312.5p)
Xcsp   ck_mid  ck_src  vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
Xcsn   ck_mid  ck_src  0        0        sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
Xcdp   ck      ck_mid  vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=4    l=0.15  m=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xcdn   ck      ck_mid  0        0        sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
Cwck   ck      0  10f

* ----------------------------------------------------------------------------
* Enable, ratio and gate from the logic
* ----------------------------------------------------------------------------
* en rises at 5 ns with the clock running, ahead of the first gate opening
* Each change is placed at its own phase of the 10 ns frame and of the 2.5 ns
* synchroniser clock. RATIO 0, 1, 2 is /8, /16, /32.
*   18.3 open at /8       52.1 close         68.6 open        85.4 to /16
*  101.9 close           118.2 open         134.7 to /32     153.0 close
*  167.3 open            185.8 to /8        201.4 to /32     219.9 to /16
*  238.1 to /8
* The bench sets shift, which moves every change earlier: 10 ns, one /32 frame,
* for a mismatch sample, which then reaches the same steady /8 window 10 ns
* sooner.
ven    en_src    0  pwl(0 0  5n 0  5.05n {vdd})
vgs    gate_src  0  pwl(0 0  {18.3n-shift} 0  {18.35n-shift} {vdd}  {52.1n-shift} {vdd}  {52.15n-shift} 0  {68.6n-shift} 0  {68.65n-shift} {vdd}
+                   {101.9n-shift} {vdd}  {101.95n-shift} 0  {118.2n-shift} 0  {118.25n-shift} {vdd}  {153.0n-shift} {vdd}  {153.05n-shift} 0
+                   {167.3n-shift} 0  {167.35n-shift} {vdd})
vr0s   r0_src    0  pwl(0 0  {85.4n-shift} 0  {85.45n-shift} {vdd}  {134.7n-shift} {vdd}  {134.75n-shift} 0  {219.9n-shift} 0  {219.95n-shift} {vdd}
+                   {238.1n-shift} {vdd}  {238.15n-shift} 0)
vr1s   r1_src    0  pwl(0 0  {134.7n-shift} 0  {134.75n-shift} {vdd}  {185.8n-shift} {vdd}  {185.85n-shift} 0  {201.4n-shift} 0  {201.45n-shift} {vdd}
+                   {219.9n-shift} {vdd}  {219.95n-shift} 0)

* two minimum inverters per pin, like a logic flop's output
Xe1p   en_mid    en_src    vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
Xe1n   en_mid    en_src    0        0        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
Xe2p   en        en_mid    vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
Xe2n   en        en_mid    0        0        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
Xg1p   gate_mid  gate_src  vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
Xg1n   gate_mid  gate_src  0        0        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
Xg2p   gate      gate_mid  vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
Xg2n   gate      gate_mid  0        0        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
Xa1p   r0_mid    r0_src    vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
Xa1n   r0_mid    r0_src    0        0        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
Xa2p   ratio0    r0_mid    vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
Xa2n   ratio0    r0_mid    0        0        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
Xb1p   r1_mid    r1_src    vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
Xb1n   r1_mid    r1_src    0        0        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
Xb2p   ratio1    r1_mid    vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
Xb2n   ratio1    r1_mid    0        0        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
Cwen     en      0  5f
Cwgate   gate    0  5f
Cwratio0 ratio0  0  5f
Cwratio1 ratio1  0  5f

* ----------------------------------------------------------------------------
* Divider and buffer into the fabric clock load
* ----------------------------------------------------------------------------
Xdut   vdd_div  0  en  ck  ratio0  ratio1  gate  odiv  gated  outdiv
Xbuf   vdd_buf  0  odiv  out  outbuf
Cwodiv odiv   0  5f
Cwgated gated 0  5f
Cload  out    0  200f

.option klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran $&outdiv_step $&outdiv_stop
wrdata outdiv_wave.txt v(out) v(gated) v(xdut.clk) v(xdut.gclk) v(xdut.ck8) v(xdut.ck16) v(xdut.cks) v(xdut.ckh)
+ v(xdut.j0a) v(xdut.j1a) v(xdut.j2a) v(xdut.j3a) v(xdut.p6a) v(xdut.e8a) v(xdut.e16a)
+ v(xdut.t16a) v(xdut.t32a) v(xdut.p2a) v(xdut.rtm2) v(xdut.h8a) v(xdut.h16a) v(xdut.h32a)
+ v(xdut.g2a) v(xdut.r02a) v(xdut.r12a) i(vdiv) i(vbuf)
.endc
