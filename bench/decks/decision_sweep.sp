* ----------------------------------------------------------------------------
* decision_sweep.sp : decisions of both ramps over a list of CKR periods
* ----------------------------------------------------------------------------
* From decision.sh: .param per, high, b0..b6; .csparam p_start, p_step,
* p_count, freeze_on (1 raises FRZ), vdd_value. Each trial restarts from the
* same state; ramp A is judged at CKR edge 5 and ramp B at edge 6, when the
* start from the initial state has settled to within a picosecond. Prints
* "trial PERIOD UP5 DN5 UP6 DN6" for each period. FRZ rises between the CKR
* fall of cycle 4 and edge 5; only the frozen copy of the ramp reads it.

.include ramp_cell.sp
.options klu reltol=1e-4 chgtol=1e-15

.ic v(xr.s)={0.317*vdd} v(xr.qt)=0 v(xr.qbt)={vdd} v(xr.pha)={vdd} v(xr.phb)=0
+   v(xr.pfa)={vdd} v(xr.pfb)=0

.control
set num_threads=1
let k = 0
while k lt p_count
  let p = p_start + k*p_step
  let width = p/2 - 30e-12
  alter @vck[pulse] = [ 0 $&vdd_value 0.5e-9 30e-12 30e-12 $&width $&p ]
  let freeze = 0.5e-9 + 3.7*p
  let frozen = freeze + 30e-12
  let level = freeze_on*vdd_value
  alter @vfz[pwl] = [ 0 0 $&freeze 0 $&frozen $&level ]
  let reada = 0.5e-9 + 4*p + 4e-9
  let readb = 0.5e-9 + 5*p + 4e-9
  let tstop = readb + 0.1e-9
  save v(up) v(dn)
  tran 10p $&tstop 0 50p
  set n1 = ua{$&k}
  set n2 = da{$&k}
  set n3 = ub{$&k}
  set n4 = db{$&k}
  meas tran $n1 find v(up) at=$&reada
  meas tran $n2 find v(dn) at=$&reada
  meas tran $n3 find v(up) at=$&readb
  meas tran $n4 find v(dn) at=$&readb
  let v1 = $n1
  let v2 = $n2
  let v3 = $n3
  let v4 = $n4
  echo "trial $&p $&v1 $&v2 $&v3 $&v4"
  destroy all
  let k = k + 1
end
rusage totaltime
.endc
