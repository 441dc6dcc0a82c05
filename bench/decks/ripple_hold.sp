* ----------------------------------------------------------------------------
* ripple_hold.sp : VCTRL held with the pump tri-stated
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vana   ana    0      {vdd}
Vdrv   drv    0      {vdd}
Vlpf   lvdd   0      {vdd}
Ven    en     0      {vdd}
Voff   off    0      0
Vhi    hi     0      0
Vpre   pre    0      pulse({vdd} 0 {t_release} 100p 100p 1 2)

* ----------------------------------------------------------------------------
* Bias, pump and filter
* ----------------------------------------------------------------------------
Xbias  ana 0 en vbn vbp vcn vcp                        bias
Xcp    ana 0 up dn off hi vbn vbp vcn vcp out          cp
Vsense out    vctrl  0
Xlpf   lvdd 0 vctrl pre                                lpf

* Second filter for the small-signal capacitance, preset off
Vac    vac    0      dc 0.9 ac 1
Xlac   lvdd 0 vac 0                                    lpf

* ----------------------------------------------------------------------------
* UP and DN drivers
* ----------------------------------------------------------------------------
* The pump stays disabled throughout, as in SETTLE and HOLD. Decisions keep
* alternating, so any feedthrough of the tri-stated pump shows as drift.
* VCTRL starts near where PRE leaves it. A pump node left far from its
* working level settles through subthreshold current for tens of
* microseconds, and that bounded charge would read as leakage.
.subckt bench_inv vdd a y wn=0.5 wp=1
XMp    y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMn    y  a  0    0    sky130_fd_pr__nfet_01v8  w={wn}  l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inv

Vups   ups    0      pulse(0 {vdd} 20n  100p 100p 4.4n 20n)
Vdns   dns    0      pulse(0 {vdd} 30n  100p 100p 4.4n 20n)
Xiu1   drv ups upb  bench_inv wn=0.5 wp=1
Xiu2   drv upb up   bench_inv wn=1   wp=2
Xid1   drv dns dnb  bench_inv wn=0.5 wp=1
Xid2   drv dnb dn   bench_inv wn=1   wp=2
Cwup   up     0      5f
Cwdn   dn     0      5f

.ic v(vctrl)=0.9

.control
set num_threads=1
ac lin 1 1meg 1meg
let cap_total = -imag(i(vac))/(2*pi*1e6)
print cap_total
option klu method=trap reltol=1e-5 abstol=1e-15 vntol=1e-9
tran 20p $&t_stop 0 400p
set wr_vecnames
set wr_singlescale
wrdata ripple_hold_wave.txt v(vctrl)
.endc
