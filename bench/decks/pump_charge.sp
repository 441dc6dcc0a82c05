* ----------------------------------------------------------------------------
* pump_charge.sp : charge per decision, filter capacitance and preset
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vana   ana    0      {vdd}
Vdrv   drv    0      {vdd}
Vlpf   lvdd   0      {vdd}
Ven    en     0      {vdd}
Vcpen  cpen   0      {vdd}
Vhi    hi     0      {hion*vdd}
Vpre   pre    0      0

* ----------------------------------------------------------------------------
* Bias, pump and filter
* ----------------------------------------------------------------------------
Xbias  ana 0 en vbn vbp vcn vcp                        bias
Xcp    ana 0 up dn cpen hi vbn vbp vcn vcp out         cp
Vsense out    vctrl  0
Xlpf   lvdd 0 vctrl pre                                lpf

* Second filter for the small-signal capacitance, preset off
Vac    vac    0      dc 0.9 ac 1
Xlac   lvdd 0 vac 0                                    lpf

* ----------------------------------------------------------------------------
* UP and DN drivers
* ----------------------------------------------------------------------------
* Alternating decisions every 10 ns from 40 ns, each as wide at mid-swing as
* the sampler's own pulse; the inverter pair adds about 0.1 ns to the source's.
.subckt bench_inv vdd a y wn=0.5 wp=1
XMp    y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMn    y  a  0    0    sky130_fd_pr__nfet_01v8  w={wn}  l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inv

Vups   ups    0      pulse(0 {vdd} 40n 100p 100p {width-0.1n} 20n)
Vdns   dns    0      pulse(0 {vdd} 50n 100p 100p {width-0.1n} 20n)
Xiu1   drv ups upb  bench_inv wn=0.5 wp=1
Xiu2   drv upb up   bench_inv wn=1   wp=2
Xid1   drv dns dnb  bench_inv wn=0.5 wp=1
Xid2   drv dnb dn   bench_inv wn=1   wp=2
Cwup   up     0      5f
Cwdn   dn     0      5f

.ic v(vctrl)=0.9

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Decisions
option klu method=trap
tran 10p 141n 0 20p
wrdata pump_charge_hi{$&hi_tag}.txt v(up) v(dn) v(vctrl) i(vsense)
destroy all
if statics eq 0
  quit
end

* Capacitance seen by the pump
ac lin 1 1meg 1meg
let cap_total = -imag(i(vac))/(2*pi*1e6)
echo "cap_total_f = $&cap_total"
destroy all

* VCTRL during PRE, pump off
alter vpre dc = $&vdd_value
alter vcpen dc = 0
op
echo "pre_v = $&v(vctrl)"

.endc
