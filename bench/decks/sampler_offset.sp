* ----------------------------------------------------------------------------
* sampler_offset.sp : input offset of the sampler's decision latch
* ----------------------------------------------------------------------------
* The same search as decision_offset.sp on the sampler alone, with no
* mismatch, so the figure is the block's own systematic offset (layout
* asymmetry on the drawn cell). The decision is read from the latch outputs
* 5.2 ns into the run, near the end of CKR high, because at ss_hot a trial
* 0.1 mV from the offset had not reached UP or DN 4.4 ns into the run.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdds  vdds  0 {vdd}
Vddx  vddx  0 {vdd}

* ----------------------------------------------------------------------------
* CKR driver, as in decision_offset.sp
* ----------------------------------------------------------------------------
Vck   ckin  0 pulse(0 {vdd} 0.5n 30p 30p 4.97n 10n)
Rck   ckin  ck0 1k
XMc1p ck1   ck0  vddx vddx sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMc1n ck1   ck0  0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMc2p ckr   ck1  vddx vddx sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMc2n ckr   ck1  0    0    sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
Cwckr ckr   0 20f

* ----------------------------------------------------------------------------
* Sampler on sources
* ----------------------------------------------------------------------------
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

.csparam vdd_value = {vdd}
.options klu reltol=1e-4

.control
set num_threads=1
let level = 0.333*vdd_value
let span = 25.6e-3
let tol = 50e-6
let lo = -span
let hi = span
let k = 0
let done = 0
let failed = 0
while done lt 1

  * one decision, RACT above VTH by the middle of the bracket
  let dv = (lo + hi)/2
  let vin = level + dv
  alter @vra[dc] = $&vin
  save v(xs.lup) v(xs.ldn)
  tran 10p 5.3n 0 50p
  set nu = lup{$&k}
  set nd = ldn{$&k}
  meas tran $nu find v(xs.lup) at=5.2e-9
  meas tran $nd find v(xs.ldn) at=5.2e-9
  let split = $nu - $nd
  echo "offset_trial $&dv $&split"

  let isup = split gt 0
  if abs(split) lt 0.01
    echo "error: offset trial at $&dv V left the latch undecided"
    let failed = 1
    let done = 1
  end
  if isup
    let hi = dv
  else
    let lo = dv
  end
  if hi - lo lt tol
    let done = 1
  end
  destroy all
  let k = k + 1
  if k ge 20
    echo "error: offset search not finished after 20 trials"
    let failed = 1
    let done = 1
  end
end

* A bracket on either end of the span means the offset lies outside it
if lo le -span
  echo "error: offset below -$&span V"
  let failed = 1
end
if hi ge span
  echo "error: offset above $&span V"
  let failed = 1
end
if failed eq 0
  let offset_mv = 1e3*(lo + hi)/2
  let width_mv = 1e3*(hi - lo)
  echo "offset_mv = $&offset_mv"
  echo "offset_width_mv = $&width_mv"
end
.endc
.end
