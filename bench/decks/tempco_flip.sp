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
*
* Two control variables, set in a .control block ahead of this file, change
* the walk; unset, the search is as above. flip_offset (V) is the expected
* RACT - VTH at the latch's clock edge when the period equals the flip. The
* second trial then goes to the period where the first trial's held difference
* would reach it, and the walk starts there; a second jump, on the slope
* between two trials, follows while the flip lies more than a step away.
* flip_once stops after the first trial. Either adds a "held PS FRACTION DIFF"
* line after each trial line. flip_offset adds "held_offset = V" at the end,
* the mean held difference of the last DN and UP trials, or with flip_once
* "flip_estimate_ps = PS", the period of the first jump.

.include ramp_cell.sp
.options klu reltol=1e-4 chgtol=1e-15

* The bank plates that the code leaves floating start with no charge
.ic v(xr.s)={0.317*vdd} v(xr.qt)=0 v(xr.qbt)={vdd} v(xr.pha)={vdd} v(xr.phb)=0
+   v(xr.pfa)={vdd} v(xr.pfb)=0 v(xr.xf.m)={vdd} v(xr.xg.m)=0
+   v(xr.ax0)={(1-b0)*0.317*vdd} v(xr.ay0)={b0*0.317*vdd} v(xr.ax1)={(1-b1)*0.317*vdd} v(xr.ay1)={b1*0.317*vdd} v(xr.ax2)={(1-b2)*0.317*vdd} v(xr.ay2)={b2*0.317*vdd} v(xr.ax3)={(1-b3)*0.317*vdd} v(xr.ay3)={b3*0.317*vdd}
+   v(xr.bx0)=0 v(xr.by0)=0 v(xr.bx1)=0 v(xr.by1)=0 v(xr.bx2)=0 v(xr.by2)=0 v(xr.bx3)=0 v(xr.by3)=0

.control
set num_threads=1
let lo = p_lo
let hi = p_hi
let walk = 0
if hi le lo
  let walk = 1
  let step = p_step
end
let guided = 0
let once = 0
if $?flip_offset
  let guided = 1
  let expected = $flip_offset
end
if $?flip_once
  let once = 1
end
* vectors kept from trial to trial are made here, since destroy removes
* those made while a transient's plot is current
let held_lo = 0
let held_hi = 0
let held_last = 0
let p_last = 0
let target = 0
let jumps = 0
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
  if guided + once
    save v(up) v(dn) v(ph) v(ract) v(vth) v(xs.clb)
  else
    save v(up) v(dn) v(ph)
  end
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

  * held difference and ramp slope, for the guided walk
  if guided + once
    let half = 0.5*vdd_value
    set nl = latch{$&k}
    meas tran $nl when v(xs.clb)=$&half td=$&tjudge fall=1
    let tlatch = $nl
    let difference = v(ract) - v(vth)
    set nh = held{$&k}
    meas tran $nh find difference at=$&tlatch
    let held = $nh
    let early = tjudge - 0.25e-9
    let late = tjudge - 0.05e-9
    set ne = early{$&k}
    set nr = late{$&k}
    meas tran $ne find v(ract) at=$&early
    meas tran $nr find v(ract) at=$&late
    let ramp_early = $ne
    let ramp_late = $nr
    let slope = (ramp_late - ramp_early)/(late - early)
    echo "held $&whole $&fraction $&held"
  end
  let isup = vu gt 0.5*vdd_value
  let isdn = vd gt 0.5*vdd_value
  if isup eq isdn
    echo "error: trial at $&p s is neither UP nor DN"
    let done = 1
  end
  if isup
    let hi = p
    let seen_up = 1
    if guided
      let held_hi = held
    end
  else
    let lo = p
    let seen_dn = 1
    if guided
      let held_lo = held
    end
  end

  * next period, at most two jumps toward the expected held difference
  let jumped = 0
  if guided*walk*(jumps lt 2)
    * the held difference grows about 7% faster with the period than the
    * ramp does before the cut-off, because the other ramp's period grows too
    let rate = 1.07*slope
    if jumps gt 0
      let rate = (held - held_last)/(p - p_last)
    end
    let target = p + (expected - held)/rate
    let ahead = target gt p
    let inside = 1
    if seen_up*seen_dn
      let inside = (target gt lo)*(target lt hi)
    end
    if (ahead eq isdn)*inside*(rate gt 0)*(abs(target - p) gt step)*(abs(target - p) lt 0.05*p)
      let p_last = p
      let held_last = held
      let p = target
      let jumped = 1
      let jumps = jumps + 1
    end
  end
  if walk
    if jumped eq 0
      if isup
        let p = hi - step
        if seen_dn
          if p le lo
            let walk = 0
          end
        end
      else
        let p = lo + step
        if seen_up
          if p ge hi
            let walk = 0
          end
        end
      end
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
  if once
    let done = 1
  end
  destroy all
  let k = k + 1
  if k ge 40
    echo "error: search not finished after 40 trials"
    let done = 1
  end
end
if guided*once
  let estimate = target*1e12
  echo "flip_estimate_ps = $&estimate"
end
if guided*(1 - once)
  let offset = (held_lo + held_hi)/2
  echo "held_offset = $&offset"
end
rusage totaltime
.endc
