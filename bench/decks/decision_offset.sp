* ----------------------------------------------------------------------------
* decision_offset.sp : sampler input offset under one mismatch sample
* ----------------------------------------------------------------------------
* The kit draws a device's mismatch when its instance is expanded, in netlist
* order, so every instance up to the sampler is placed exactly as in
* ramp_cell.sp. The ramp is there for its draws only, with its clock tied low,
* and the sampler sees RACT and VTH from sources. A change of order in
* ramp_cell.sp would give the offset of another draw, which costs the decision
* bench trials only.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vddr  vddr  0 {vdd}
Vdds  vdds  0 {vdd}
Vddx  vddx  0 {vdd}

* ----------------------------------------------------------------------------
* CKR driver and FRZ, as in ramp_cell.sp
* ----------------------------------------------------------------------------
Vck   ckin  0 pulse(0 {vdd} 0.5n 30p 30p {high} {per})
Rck   ckin  ck0 1k
XMc1p ck1   ck0  vddx vddx sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMc1n ck1   ck0  0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMc2p ckr   ck1  vddx vddx sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMc2n ckr   ck1  0    0    sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
Cwckr ckr   0 20f

Vfz   fzin  0 0
XMf1p fz1   fzin vddx vddx sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMf1n fz1   fzin 0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMf2p frz   fz1  vddx vddx sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMf2n frz   fz1  0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Ramp held idle, sampler on sources
* ----------------------------------------------------------------------------
Vrck  rck   0 0
Vtrim tz    0 0
Xr    vddr 0 rck tz tz tz tz tz tz tz rract rridl rvth rvlo rph ramp
Xs    vdds 0 ckr ract vth ridl vlo up dn dec alive sampler

Vra   ract  0 {0.333*vdd}
Vth   vth   0 {0.333*vdd}
Vri   ridl  0 0
Vlo   vlo   0 {0.25*vdd}

* ----------------------------------------------------------------------------
* Loads, as in ramp_cell.sp
* ----------------------------------------------------------------------------
XMlup lu    up   vddx vddx sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMlun lu    up   0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMldp ld    dn   vddx vddx sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMldn ld    dn   0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Cwup  up    0 5f
Cwdn  dn    0 5f
Cwdec dec   0 5f
Cwal  alive 0 5f

* chgtol stays at its default, since no ramp charge is integrated here; the
* offsets of trial runs came out the same as with 1e-15 in half the time
.options klu reltol=1e-4

.control
set num_threads=1
let half = vdd_value/2
let level = 0.333*vdd_value
let lo = -offset_span
let hi = offset_span
let k = 0
let done = 0
while done lt 1

  * one decision, RACT above VTH by the middle of the bracket
  let dv = (lo + hi)/2
  let vin = level + dv
  alter @vra[dc] = $&vin
  save v(up) v(dn)
  tran 10p 2.4n 0 50p
  set nu = up{$&k}
  set nd = dn{$&k}
  meas tran $nu find v(up) at=2.3e-9
  meas tran $nd find v(dn) at=2.3e-9
  let vu = $nu
  let vd = $nd
  echo "offset_trial $&dv $&vu $&vd"

  let isup = vu gt half
  if isup eq (vd gt half)
    echo "error: offset trial at $&dv V is neither UP nor DN"
    let done = 1
  end
  if isup
    let hi = dv
  else
    let lo = dv
  end
  if hi - lo lt offset_tol
    let done = 1
  end
  destroy all
  let k = k + 1
  if k ge 20
    echo "error: offset search not finished after 20 trials"
    let done = 1
  end
end
let middle = (lo + hi)/2
let width = hi - lo
echo "offset = $&middle"
echo "offset_width = $&width"
rusage totaltime
.endc
