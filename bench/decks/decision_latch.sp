* ----------------------------------------------------------------------------
* decision_latch.sp : resolution time of the decision latch against its input
* ----------------------------------------------------------------------------
* The sampler alone, CKR through the usual driver; RACT and VTH sit behind the
* ramp's output impedance (2 kohm and 2 pF) with RACT above VTH by dv. The time
* runs from the latch clock to the first latch output, or the first of UP and
* DN, crossing half the supply; inputs below the latch's own offset resolve DN.

.param per=10n high=4.97n dv=1m
Vdds  vdds  0 {vdd}
Vddx  vddx  0 {vdd}
Vck   ckin  0 pulse(0 {vdd} 0.5n 30p 30p {high} {per})
Rck   ckin  ck0 1k
XMc1p ck1   ck0  vddx vddx sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMc1n ck1   ck0  0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMc2p ckr   ck1  vddx vddx sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMc2n ckr   ck1  0    0    sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

Vra   ra0   0 {0.333*vdd+dv}
Vth   th0   0 {0.333*vdd}
Vlo   vlo   0 {0.25*vdd}
Vri   ridl  0 0
Rra   ra0   ract 2k
Rth   th0   vth  2k
Cra   ra0   0 2p
Cth   th0   0 2p

Xs    vdds 0 ckr ract vth ridl vlo up dn dec alive sampler
.options klu reltol=1e-4 chgtol=1e-15

.control
set num_threads=1
let half = vdd_value/2
let k = 0
foreach d 1e-5 1e-4 1e-3 1e-2 1e-1
  alterparam dv = $d
  reset
  tran 5p 4n 0 20p
  set nc = clk{$&k}
  set nl = lat{$&k}
  set nu = pin{$&k}
  let split = abs(v(xs.lup) - v(xs.ldn))
  let either = v(up) + v(dn)
  meas tran $nc when v(xs.clb)=half fall=1
  meas tran $nl when split=half rise=1
  meas tran $nu when either=half rise=1
  let latch = ($nl - $nc)*1e12
  let pin = ($nu - $nc)*1e12
  echo "resolve $d $&latch $&pin"
  destroy all
  let k = k + 1
end
.endc
