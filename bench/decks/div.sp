* ----------------------------------------------------------------------------
* div.sp : divide-by-2 and divide-by-16 chain from an LC-buffer-like clock
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, ramped so the operating point is trivial
* ----------------------------------------------------------------------------
vd2    vdd_d2   0  pwl(0 0 0.5n {vdd})
vd16   vdd_d16  0  pwl(0 0 0.5n {vdd})
vdrv   vdd_drv  0  pwl(0 0 0.5n {vdd})

* ----------------------------------------------------------------------------
* Clock, squared and driven like the LC buffer's OSCP output
* ----------------------------------------------------------------------------
.param per=312.5p
vck    ck_src  0  pulse(0 {vdd} 0.6n 30p 30p {per/2-30p} {per})
Xcsp   ck_mid  ck_src  vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
Xcsn   ck_mid  ck_src  0        0        sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
Xcdp   oscp    ck_mid  vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8  w=4    l=0.15  m=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xcdn   oscp    ck_mid  0        0        sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
Cwoscp oscp    0  10f

* current into the divider's clock input
vsense oscp  ck  0

* ----------------------------------------------------------------------------
* Divider chain and its load
* ----------------------------------------------------------------------------
Xdiv2   vdd_d2   0  ck   ck2  div2
Cwck2   ck2      0  5f
Xdiv16  vdd_d16  0  ck2  ckr  div16
* ramp, sampler, logic and wiring on CKR
Cckr    ckr      0  50f

.option klu
