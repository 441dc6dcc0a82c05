* ----------------------------------------------------------------------------
* ramp_flip_pair.sp : flips of both ramps from one set of trials
* ----------------------------------------------------------------------------
* From the bench script: .param per, high, b0..b6; .csparam vdd_value, p_guess,
* p_tol, p_span and slope (V/s of RACT at VTH). Each trial starts from the
* state of tempco_flip.sp and reads ramp A at CKR edge 3 and ramp B at edge 4.
* Prints "pair PS FRACTION UP_A DN_A PH_A UP_B DN_B PH_B LEAD_A LEAD_B" a trial.

.include ramp_cell.sp
.options klu reltol=1e-4 chgtol=1e-15

* The bank plates that the code leaves floating start with no charge
.ic v(xr.s)={0.317*vdd} v(xr.qt)=0 v(xr.qbt)={vdd} v(xr.pha)={vdd} v(xr.phb)=0
+   v(xr.pfa)={vdd} v(xr.pfb)=0 v(xr.xf.m)={vdd} v(xr.xg.m)=0
+   v(xr.ax0)={(1-b0)*0.317*vdd} v(xr.ay0)={b0*0.317*vdd} v(xr.ax1)={(1-b1)*0.317*vdd} v(xr.ay1)={b1*0.317*vdd} v(xr.ax2)={(1-b2)*0.317*vdd} v(xr.ay2)={b2*0.317*vdd} v(xr.ax3)={(1-b3)*0.317*vdd} v(xr.ay3)={b3*0.317*vdd}
+   v(xr.bx0)=0 v(xr.by0)=0 v(xr.bx1)=0 v(xr.by1)=0 v(xr.bx2)=0 v(xr.by2)=0 v(xr.bx3)=0 v(xr.by3)=0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Search state
* ----------------------------------------------------------------------------
* Every vector that outlives a trial is made here, because destroy all drops
* those first made after a tran
let lo_a = 0
let hi_a = 0
let up_a = 0
let dn_a = 0
let lead_lo_a = 0
let lead_hi_a = 0
let lo_b = 0
let hi_b = 0
let up_b = 0
let dn_b = 0
let lead_lo_b = 0
let lead_hi_b = 0
let offset = -3e-12*slope
let calibrated = 0
let renew = 1
let est_a = p_guess
let est_b = p_guess
let slope_a = slope
let slope_b = slope
let p_first = p_guess
let lead_first_a = 0
let lead_first_b = 0
let walk_a = 0.9*p_tol
let walk_b = 0.9*p_tol
let p = p_guess
let k = 0
let finished = 0
let half = 0.5*vdd_value
let vhigh = 0.9*vdd_value
let h = 0.45*p_tol
let margin = 0.2*p_tol
let far = 2*p_span*p_guess

while finished lt 1

  * ----------------------------------------------------------------------------
  * One trial, both ramps
  * ----------------------------------------------------------------------------
  * FRZ keeps the breakpoints that tempco_flip.sp gives each edge, so ramp A
  * sees the time steps of that deck up to its read
  let width = p/2 - 30e-12
  alter @vck[pulse] = [ 0 $&vdd_value 0.5e-9 30e-12 30e-12 $&width $&p ]
  let freeze_a = 0.5e-9 + 1.7*p
  let frozen_a = freeze_a + 30e-12
  let freeze_b = 0.5e-9 + 2.7*p
  let frozen_b = freeze_b + 30e-12
  alter @vfz[pwl] = [ 0 0 $&freeze_a 0 $&frozen_a 0 $&freeze_b 0 $&frozen_b 0 ]
  let edge_a = 0.5e-9 + 2*p
  let edge_b = 0.5e-9 + 3*p
  let read_a = edge_a + 4e-9
  let read_b = edge_b + 4e-9
  let tstop = read_b + 0.1e-9
  save v(up) v(dn) v(ph) v(ract) v(vth) v(xs.clb)
  tran 10p $&tstop 0 50p

  set nua = ua{$&k}
  set nda = da{$&k}
  set npa = pa{$&k}
  set nca = ca{$&k}
  set nub = ub{$&k}
  set ndb = db{$&k}
  set npb = pb{$&k}
  set ncb = cb{$&k}
  meas tran $nua find v(up) at=$&read_a
  meas tran $nda find v(dn) at=$&read_a
  meas tran $npa find v(ph) at=$&edge_a
  meas tran $nca when v(xs.clb)=$&vhigh fall=1 td=$&edge_a
  meas tran $nub find v(up) at=$&read_b
  meas tran $ndb find v(dn) at=$&read_b
  meas tran $npb find v(ph) at=$&edge_b
  meas tran $ncb when v(xs.clb)=$&vhigh fall=1 td=$&edge_b
  let clock_a = $nca
  let clock_b = $ncb

  * RACT is held from the cut-off until the latch clock falls
  set nra = ra{$&k}
  set nta = ta{$&k}
  set nrb = rb{$&k}
  set ntb = tb{$&k}
  meas tran $nra find v(ract) at=$&clock_a
  meas tran $nta find v(vth) at=$&clock_a
  meas tran $nrb find v(ract) at=$&clock_b
  meas tran $ntb find v(vth) at=$&clock_b
  let lead_a = $nra - $nta
  let lead_b = $nrb - $ntb

  let vua = $nua
  let vda = $nda
  let vpa = $npa
  let vub = $nub
  let vdb = $ndb
  let vpb = $npb
  let whole = floor(p*1e12)
  let fraction = p*1e12 - whole
  echo "pair $&whole $&fraction $&vua $&vda $&vpa $&vub $&vdb $&vpb $&lead_a $&lead_b"

  * ----------------------------------------------------------------------------
  * Brackets
  * ----------------------------------------------------------------------------
  let isup = vua gt half
  let isdn = vda gt half
  if isup eq isdn
    echo "error: ramp A at $&p s is neither UP nor DN"
    let finished = 1
  end
  if isup
    if dn_a and p le lo_a
      echo "error: ramp A UP at or below a DN period"
      let finished = 1
    end
    if up_a eq 0 or p lt hi_a
      let hi_a = p
      let lead_hi_a = lead_a
    end
    let up_a = 1
  else
    if up_a and p ge hi_a
      echo "error: ramp A DN at or above an UP period"
      let finished = 1
    end
    if dn_a eq 0 or p gt lo_a
      let lo_a = p
      let lead_lo_a = lead_a
    end
    let dn_a = 1
  end

  let isup = vub gt half
  let isdn = vdb gt half
  if isup eq isdn
    echo "error: ramp B at $&p s is neither UP nor DN"
    let finished = 1
  end
  if isup
    if dn_b and p le lo_b
      echo "error: ramp B UP at or below a DN period"
      let finished = 1
    end
    if up_b eq 0 or p lt hi_b
      let hi_b = p
      let lead_hi_b = lead_b
    end
    let up_b = 1
  else
    if up_b and p ge hi_b
      echo "error: ramp B DN at or above an UP period"
      let finished = 1
    end
    if dn_b eq 0 or p gt lo_b
      let lo_b = p
      let lead_lo_b = lead_b
    end
    let dn_b = 1
  end

  * ----------------------------------------------------------------------------
  * Estimates
  * ----------------------------------------------------------------------------
  * The latch flips at a small held difference of its own, common to both
  * ramps, which put the flips 3.0, 6.1 and 1.1 ps short of a zero difference
  * at tt, ss_hot and ff_cold. It is taken as 3 ps of slope until the first
  * bracket closes, then as that bracket's mean held difference. The estimates follow the secant from the first
  * trial to the second, and again once the offset is known, and stay put in
  * between so that the steps about them double.
  let width_a = far
  if up_a and dn_a
    let width_a = hi_a - lo_a
  end
  let width_b = far
  if up_b and dn_b
    let width_b = hi_b - lo_b
  end
  let renew = k le 1
  if width_a lt p_tol and width_a le width_b and calibrated eq 0
    let offset = (lead_lo_a + lead_hi_a)/2
    let calibrated = 1
    let renew = 1
  end
  if width_b lt p_tol and width_b lt width_a and calibrated eq 0
    let offset = (lead_lo_b + lead_hi_b)/2
    let calibrated = 1
    let renew = 1
  end
  if k eq 0
    let p_first = p
    let lead_first_a = lead_a
    let lead_first_b = lead_b
  end
  let slope_a = slope
  let slope_b = slope
  if abs(p - p_first) gt 2*p_tol
    let slope_a = (lead_a - lead_first_a)/(p - p_first)
    let slope_b = (lead_b - lead_first_b)/(p - p_first)
  end
  if slope_a le 0 or slope_b le 0
    echo "error: the held difference of a ramp does not grow with the period"
    let finished = 1
  end
  if renew
    let est_a = p - (lead_a - offset)/slope_a
    let est_b = p - (lead_b - offset)/slope_b
  end

  * ----------------------------------------------------------------------------
  * Next period
  * ----------------------------------------------------------------------------
  * The narrower open bracket is searched first, so that its margin sets the
  * offset for the other, and each trial serves both. A ramp seen on one side
  * only steps just past its estimate, or by a step that doubles each time,
  * whichever is further. A bracket takes the nearest of est +-h, +-3h, +-7h
  * ... inside it, so a good estimate closes it in two trials, and is halved
  * when none lies inside.
  if width_a lt p_tol and width_b lt p_tol
    let finished = 1
  end
  if finished lt 1
    let search_a = 1
    if width_a lt p_tol
      let search_a = 0
    end
    if width_b ge p_tol and width_b lt width_a
      let search_a = 0
    end
    if search_a
      let left = lo_a
      let right = hi_a
      let seen_up = up_a
      let seen_dn = dn_a
      let est = est_a
    else
      let left = lo_b
      let right = hi_b
      let seen_up = up_b
      let seen_dn = dn_b
      let est = est_b
    end
    if search_a
      let walk = walk_a
      let walk_a = 2*walk_a
    else
      let walk = walk_b
      let walk_b = 2*walk_b
    end

    if seen_dn eq 0
      let p = est - h
      if p gt right - walk
        let p = right - walk
      end
    end
    if seen_up eq 0
      let p = est + h
      if p lt left + walk
        let p = left + walk
      end
    end
    if seen_up and seen_dn
      let d = h
      let found = 0
      while found lt 1
        let first = est + d
        let second = est - d
        if first gt left + margin and first lt right - margin
          let p = first
          let found = 1
        else
          if second gt left + margin and second lt right - margin
            let p = second
            let found = 1
          else
            if est - d le left + margin and est + d ge right - margin
              let p = (left + right)/2
              let found = 1
            end
          end
        end
        let d = 2*d + h
      end
    end
    if abs(p - p_guess) gt p_span*p_guess
      echo "error: flip beyond the span of the search"
      let finished = 1
    end
  end

  destroy all
  let k = k + 1
  if k ge 40
    echo "error: search not finished after 40 trials"
    let finished = 1
  end
end
rusage totaltime
.endc
