* ----------------------------------------------------------------------------
* decision_pair.sp : flip periods of two decisions in one search
* ----------------------------------------------------------------------------
* From the bench script: .param per, high, b0..b6; .csparam p_guess, p_step,
* p_apart, p_tol, judge, pair, vdd_value. With pair = 0 the two decisions are
* the ramp judged at edge judge and the other ramp at the next edge; with pair =
* 1 they are the running ramp and the frozen copy (its cell added by the bench),
* both at edge judge. Each trial restarts from the same state. The first trial
* is at p_guess; while a decision has been seen on one side only, the next trial
* steps past its furthest trial by p_step, doubling each time, and once both are
* bracketed the wider bracket is halved. The second decision's own walk starts
* p_apart below the first one's lower end when that period is still open for it.
* With p_apart a whole number of steps, every trial lies on whole steps from
* p_guess, so the final brackets do not depend on the path.
* Prints "trial PERIOD UP1 DN1 UP2 DN2 PS FRACTION" for each trial, the last two
* the period in whole picoseconds and the rest, because echo keeps six digits
* (0.1 ps at 10 ns).

.include ramp_cell.sp
.options klu reltol=1e-4 chgtol=1e-15

* The bank plates that the code leaves floating start with no charge
.ic v(xr.s)={0.317*vdd} v(xr.qt)=0 v(xr.qbt)={vdd} v(xr.pha)={vdd} v(xr.phb)=0
+   v(xr.pfa)={vdd} v(xr.pfb)=0 v(xr.xf.m)={vdd} v(xr.xg.m)=0
+   v(xr.ax0)={(1-b0)*0.317*vdd} v(xr.ay0)={b0*0.317*vdd} v(xr.ax1)={(1-b1)*0.317*vdd} v(xr.ay1)={b1*0.317*vdd} v(xr.ax2)={(1-b2)*0.317*vdd} v(xr.ay2)={b2*0.317*vdd} v(xr.ax3)={(1-b3)*0.317*vdd} v(xr.ay3)={b3*0.317*vdd}
+   v(xr.bx0)=0 v(xr.by0)=0 v(xr.bx1)=0 v(xr.by1)=0 v(xr.bx2)=0 v(xr.by2)=0 v(xr.bx3)=0 v(xr.by3)=0

.control
set num_threads=1
let half = vdd_value/2
let lo1 = 0
let hi1 = 0
let lo2 = 0
let hi2 = 0
let seen_lo1 = 0
let seen_hi1 = 0
let seen_lo2 = 0
let seen_hi2 = 0
let step1 = p_step
let step2 = p_step
let p = p_guess
let jumped = 0
let k = 0
let done = 0
while done lt 1

  let width = p/2 - 30e-12
  alter @vck[pulse] = [ 0 $&vdd_value 0.5e-9 30e-12 30e-12 $&width $&p ]
  let freeze = 0.5e-9 + (judge - 1.3)*p
  let frozen = freeze + 30e-12
  let level = pair*vdd_value
  alter @vfz[pwl] = [ 0 0 $&freeze 0 $&frozen $&level ]
  let tjudge = 0.5e-9 + (judge - 1)*p
  let tread1 = tjudge + 3e-9
  let tread2 = tread1 + p*(1 - pair)
  let tstop = tread2 + 0.1e-9

  * one transient, both decisions
  if pair eq 1
    save v(up) v(dn) v(upf) v(dnf)
  else
    save v(up) v(dn)
  end
  tran 10p $&tstop 0 50p
  set n1 = ua{$&k}
  set n2 = da{$&k}
  set n3 = ub{$&k}
  set n4 = db{$&k}
  meas tran $n1 find v(up) at=$&tread1
  meas tran $n2 find v(dn) at=$&tread1
  if pair eq 1
    meas tran $n3 find v(upf) at=$&tread2
    meas tran $n4 find v(dnf) at=$&tread2
  else
    meas tran $n3 find v(up) at=$&tread2
    meas tran $n4 find v(dn) at=$&tread2
  end
  let u1 = $n1
  let d1 = $n2
  let u2 = $n3
  let d2 = $n4
  let whole = floor(p*1e12)
  let fraction = p*1e12 - whole
  echo "trial $&p $&u1 $&d1 $&u2 $&d2 $&whole $&fraction"

  * brackets, each end kept only while it tightens
  let up1 = u1 gt half
  let up2 = u2 gt half
  if up1 eq (d1 gt half)
    echo "error: first decision at $&p s is neither UP nor DN"
    let done = 1
  end
  if up2 eq (d2 gt half)
    echo "error: second decision at $&p s is neither UP nor DN"
    let done = 1
  end
  if up1
    if (seen_hi1 eq 0) or (p lt hi1)
      let hi1 = p
      let seen_hi1 = 1
    end
  else
    if (seen_lo1 eq 0) or (p gt lo1)
      let lo1 = p
      let seen_lo1 = 1
    end
  end
  if up2
    if (seen_hi2 eq 0) or (p lt hi2)
      let hi2 = p
      let seen_hi2 = 1
    end
  else
    if (seen_lo2 eq 0) or (p gt lo2)
      let lo2 = p
      let seen_lo2 = 1
    end
  end

  * next period: walk out on an open side, else halve the wider bracket
  let open1 = (seen_lo1 + seen_hi1) lt 2
  let open2 = (seen_lo2 + seen_hi2) lt 2
  if open1
    if seen_hi1
      let p = hi1 - step1
    else
      let p = lo1 + step1
    end
    let step1 = 2*step1
  else
    if open2
      * second walk, its first trial p_apart below the first bracket
      let target = lo1 - p_apart
      let inside = 0
      if jumped eq 0
        let inside = 1
        if seen_hi2
          if target ge hi2
            let inside = 0
          end
        end
        if seen_lo2
          if target le lo2
            let inside = 0
          end
        end
      end
      let jumped = 1
      if inside
        let p = target
      else
        if seen_hi2
          let p = hi2 - step2
        else
          let p = lo2 + step2
        end
        let step2 = 2*step2
      end
    else
      let p = (lo2 + hi2)/2
      if hi1 - lo1 ge hi2 - lo2
        let p = (lo1 + hi1)/2
      end
      let p = p_guess + p_step*floor((p - p_guess)/p_step + 0.5)
      if hi1 - lo1 lt p_tol
        if hi2 - lo2 lt p_tol
          let done = 1
        end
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
