* ----------------------------------------------------------------------------
* tempco_flip.sp : CKR period at which the judged ramp's decision flips
* ----------------------------------------------------------------------------
* From the bench script: .param per, high, b0..b6; .csparam p_lo, p_hi, p_tol,
* judge (the CKR edge whose decision is read), freeze_on (1 raises FRZ before
* that edge, for the decision bench) and vdd_value. Each trial restarts
* from the same state; the ramp judged at edge 3 was released at edge 2, after
* a full cycle of the other ramp. With p_lo below p_hi the search halves that
* bracket without testing its ends, and a flip outside it is reported as an
* error once the bracket is spent. With p_lo equal to p_hi the first trial is
* at that period, and the search steps outward by p_step, doubling each time,
* until the decision changes, then halves. Prints one "trial PERIOD UP DN PH
* PS FRACTION" line each, the last two the period in whole picoseconds and the
* rest, because echo keeps six digits (0.1 ps at 10 ns).

.include ramp_cell.sp
.options klu reltol=1e-4 chgtol=1e-15

.ic v(xr.s)={0.317*vdd} v(xr.qt)=0 v(xr.qbt)={vdd} v(xr.pha)={vdd} v(xr.phb)=0
+   v(xr.pfa)={vdd} v(xr.pfb)=0 v(xr.xfm)={vdd} v(xr.xgm)=0

.control
set num_threads=1
let lo = p_lo
let hi = p_hi
let walk = 0
if hi le lo
  let walk = 1
  let step = p_step
end
let k = 0
let seen_up = 0
let seen_dn = 0
let done = 0
let p = (lo + hi)/2
while done lt 1

  * one trial
  let width = p/2 - 30e-12
  alter @vck[pulse] = [ 0 $&vdd_value 0.5e-9 30e-12 30e-12 $&width $&p ]
  let freeze = 0.5e-9 + (judge - 1.3)*p
  let frozen = freeze + 30e-12
  let level = freeze_on*vdd_value
  alter @vfz[pwl] = [ 0 0 $&freeze 0 $&frozen $&level ]
  let tjudge = 0.5e-9 + (judge - 1)*p
  let tread = tjudge + 4e-9
  let tstop = tread + 0.1e-9
  save v(up) v(dn) v(ph)
  tran 10p $&tstop 0 50p
  set nu = up{$&k}
  set nd = dn{$&k}
  set np = ph{$&k}
  meas tran $nu find v(up) at=$&tread
  meas tran $nd find v(dn) at=$&tread
  meas tran $np find v(ph) at=$&tjudge
  let vu = $nu
  let vd = $nd
  let vp = $np
  let whole = floor(p*1e12)
  let fraction = p*1e12 - whole
  echo "trial $&p $&vu $&vd $&vp $&whole $&fraction"
  let isup = vu gt 0.5*vdd_value
  let isdn = vd gt 0.5*vdd_value
  if isup eq isdn
    echo "error: trial at $&p s is neither UP nor DN"
    let done = 1
  end
  if isup
    let hi = p
    let seen_up = 1
  else
    let lo = p
    let seen_dn = 1
  end

  * next period
  if walk
    if seen_up
      if seen_dn
        let walk = 0
      else
        let p = hi - step
        let step = 2*step
      end
    else
      let p = lo + step
      let step = 2*step
    end
  end
  if walk eq 0
    let p = (lo + hi)/2
    if hi - lo lt p_tol
      let done = 1
      if seen_up eq 0
        echo "error: flip above the bracket"
      end
      if seen_dn eq 0
        echo "error: flip below the bracket"
      end
    end
  end
  destroy all
  let k = k + 1
  if k ge 40
    echo "error: search not finished after 40 trials"
    let done = 1
  end
end
rusage totaltime
.endc
