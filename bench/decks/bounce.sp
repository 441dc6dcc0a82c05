* ----------------------------------------------------------------------------
* bounce.sp : held difference under a CKR-synchronous supply pulse
* ----------------------------------------------------------------------------
* From the bench script: .param per, high, b0..b6; .csparam vdd_value, judge,
* bounce_mv, pulse_width and the run list (runs, first, stride, and
* run_period_K, run_phase_K and run_on_K for K = 0 .. runs - 1). Run K writes
* bounce_run_N.txt with N = first + stride K. The cell with its bouncing supply comes
* in ahead of this file. Each run restarts from the same state and stops just
* after the latch of edge judge has fired.

.options klu reltol=1e-4 chgtol=1e-15

* The bank plates that the code leaves floating start with no charge
.ic v(xr.s)={0.317*vdd} v(xr.qt)=0 v(xr.qbt)={vdd} v(xr.pha)={vdd} v(xr.phb)=0
+   v(xr.pfa)={vdd} v(xr.pfb)=0 v(xr.xf.m)={vdd} v(xr.xg.m)=0
+   v(xr.ax0)={(1-b0)*0.317*vdd} v(xr.ay0)={b0*0.317*vdd} v(xr.ax1)={(1-b1)*0.317*vdd} v(xr.ay1)={b1*0.317*vdd} v(xr.ax2)={(1-b2)*0.317*vdd} v(xr.ay2)={b2*0.317*vdd} v(xr.ax3)={(1-b3)*0.317*vdd} v(xr.ay3)={b3*0.317*vdd}
+   v(xr.bx0)=0 v(xr.by0)=0 v(xr.bx1)=0 v(xr.by1)=0 v(xr.bx2)=0 v(xr.by2)=0 v(xr.bx3)=0 v(xr.by3)=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let k = 0
while k lt runs

  * clock and pulse train of this run
  set name = run_period_{$&k}
  let p = $name
  set name = run_phase_{$&k}
  let phase = $name
  set name = run_on_{$&k}
  let level = $name*bounce_mv*1e-3
  let width = p/2 - 30e-12
  alter @vck[pulse] = [ 0 $&vdd_value 0.5e-9 30e-12 30e-12 $&width $&p ]
  let start = 0.5e-9 + phase
  let flat = pulse_width - 50e-12
  alter @vbnc[pulse] = [ 0 $&level $&start 50e-12 50e-12 $&flat $&p ]

  * the latch fires about 0.7 to 1 ns after the judging edge
  let tstop = 0.5e-9 + (judge - 1)*p + 2.5e-9
  save v(ckr) v(vbn) v(vsup) v(vddr) v(vdds) v(ract) v(vth) v(xs.clb)
  tran 10p $&tstop 0 50p
  let bounce = v(vbn) - v(vsup)
  let index = first + stride*k
  set file = bounce_run_{$&index}.txt
  wrdata $file v(ckr) bounce v(vddr) v(vdds) v(ract) v(vth) v(xs.clb)
  destroy all
  let k = k + 1
end
rusage totaltime
.endc
