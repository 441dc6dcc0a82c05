* ----------------------------------------------------------------------------
* ramp_held.sp : held ramp against VTH at three judged edges
* ----------------------------------------------------------------------------
* From the bench script: .param per, high, b0..b6, the .ic line; .csparam
* period (per again, for the control block), settle (an even count of periods
* before the first judged edge) and vdd_value. The held difference RACT - VTH
* is read as the latch clock falls, at edges settle+2, settle+3 and settle+4,
* so one ramp is judged at the first and third and the other between them.
* PH at each edge tells which.

.include ramp_cell.sp
.options klu reltol=1e-4 chgtol=1e-15

.control
set num_threads=1
let vhigh = 0.9*vdd_value
let edge1 = 0.5e-9 + (1 + settle)*period
let edge2 = edge1 + period
let edge3 = edge2 + period
let tstop = edge3 + 3e-9
save v(ph) v(ract) v(vth) v(xs.clb)
tran 10p $&tstop 0 50p

* RACT is held from the cut-off until the latch clock falls
meas tran clock1 when v(xs.clb)=$&vhigh fall=1 td=$&edge1
meas tran clock2 when v(xs.clb)=$&vhigh fall=1 td=$&edge2
meas tran clock3 when v(xs.clb)=$&vhigh fall=1 td=$&edge3
meas tran ract1 find v(ract) at=$&clock1
meas tran vth1 find v(vth) at=$&clock1
meas tran ract2 find v(ract) at=$&clock2
meas tran vth2 find v(vth) at=$&clock2
meas tran ract3 find v(ract) at=$&clock3
meas tran vth3 find v(vth) at=$&clock3
meas tran ph1 find v(ph) at=edge1
meas tran ph2 find v(ph) at=edge2
meas tran ph3 find v(ph) at=edge3
* in microvolts, because echo keeps six digits
let lead1 = (ract1 - vth1)*1e6
let lead2 = (ract2 - vth2)*1e6
let lead3 = (ract3 - vth3)*1e6
let whole = floor(period*1e12)
let fraction = period*1e12 - whole
echo "held $&whole $&fraction $&lead1 $&lead2 $&lead3 $&ph1 $&ph2 $&ph3"
rusage totaltime
.endc
