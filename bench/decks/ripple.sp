* ----------------------------------------------------------------------------
* ripple.sp : pump pulses into the loop filter
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vana   ana    0      {vdd}
Vdrv   drv    0      {vdd}
Vlpf   lvdd   0      {vdd}
Ven    en     0      {vdd}
Vhi    hi     0      {hion*vdd}
Vpre   pre    0      0

* ----------------------------------------------------------------------------
* Bias, pump and filter
* ----------------------------------------------------------------------------
Xbias  ana 0 en vbn vbp vcn vcp                        bias
Xcp    ana 0 up dn en hi vbn vbp vcn vcp out           cp
Vsense out    vctrl  0
Xlpf   lvdd 0 vctrl pre                                lpf

* ----------------------------------------------------------------------------
* UP and DN drivers
* ----------------------------------------------------------------------------
* The pattern sources (vups, vdns) come from the bench script.
.subckt bench_inv vdd a y wn=0.5 wp=1
XMp    y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMn    y  a  0    0    sky130_fd_pr__nfet_01v8  w={wn}  l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inv

Xiu1   drv ups upb  bench_inv wn=0.5 wp=1
Xiu2   drv upb up   bench_inv wn=1   wp=2
Xid1   drv dns dnb  bench_inv wn=0.5 wp=1
Xid2   drv dnb dn   bench_inv wn=1   wp=2
Cwup   up     0      5f
Cwdn   dn     0      5f

.ic v(vctrl)={vset}

.control
set num_threads=1
option klu method=trap
tran 10p $&t_stop 0 20p
set wr_vecnames
set wr_singlescale
wrdata ripple_wave.txt v(up) v(dn) v(vctrl) i(vsense) v(hi) i(vana) v(ana)
.endc
