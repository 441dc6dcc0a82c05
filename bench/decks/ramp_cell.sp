* ----------------------------------------------------------------------------
* ramp_cell.sp : ramp and sampler with CKR driver and trim pins
* ----------------------------------------------------------------------------
* Shared body of the ramp, tempco and decision decks. The including deck sets
* per, high, b0..b6 and the .ic lines; the ramp released at the first CKR edge
* then starts from the state it would have after a judged ramp near lock.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vddr  vddr  0 {vdd}
Vdds  vdds  0 {vdd}
Vddx  vddx  0 {vdd}

* ----------------------------------------------------------------------------
* CKR as div16 delivers it: pulse source, 1 kohm, two inverters of its size
* ----------------------------------------------------------------------------
Vck   ckin  0 pulse(0 {vdd} 0.5n 30p 30p {high} {per})
Rck   ckin  ck0 1k
XMc1p ck1   ck0  vddx vddx sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMc1n ck1   ck0  0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMc2p ckr   ck1  vddx vddx sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMc2n ckr   ck1  0    0    sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
Cwckr ckr   0 20f

* ----------------------------------------------------------------------------
* FRZ, read only by the frozen copy of the ramp in the decision bench
* ----------------------------------------------------------------------------
Vfz   fzin  0 pwl(0 0 1 0)
XMf1p fz1   fzin vddx vddx sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMf1n fz1   fzin 0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMf2p frz   fz1  vddx vddx sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMf2n frz   fz1  0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Trim pins, static, through the register's output resistance
* ----------------------------------------------------------------------------
Vb0   tv0   0 {b0*vdd}
Vb1   tv1   0 {b1*vdd}
Vb2   tv2   0 {b2*vdd}
Vb3   tv3   0 {b3*vdd}
Vb4   tv4   0 {b4*vdd}
Vb5   tv5   0 {b5*vdd}
Vb6   tv6   0 {b6*vdd}
Rb0   tv0   t0 2k
Rb1   tv1   t1 2k
Rb2   tv2   t2 2k
Rb3   tv3   t3 2k
Rb4   tv4   t4 2k
Rb5   tv5   t5 2k
Rb6   tv6   t6 2k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xr    vddr 0 ckr t0 t1 t2 t3 t4 t5 t6 ract ridl vth vlo ph     ramp
Xs    vdds 0 ckr ract vth ridl vlo up dn dec alive             sampler

* ----------------------------------------------------------------------------
* Loads: the pump's steering gates and logic flop inputs
* ----------------------------------------------------------------------------
XMlup lu    up   vddx vddx sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMlun lu    up   0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMldp ld    dn   vddx vddx sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMldn ld    dn   0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Cwup  up    0 5f
Cwdn  dn    0 5f
Cwdec dec   0 5f
Cwal  alive 0 5f
Cwph  ph    0 5f
