* ----------------------------------------------------------------------------
* latch_noise.sp : sampler pulses, resolution time and input noise
* ----------------------------------------------------------------------------

.param per=10n high=4.97n dv=1m

* ----------------------------------------------------------------------------
* Supplies, CKR as div16 delivers it
* ----------------------------------------------------------------------------
Vdds  vdds  0 {vdd}
Vddx  vddx  0 {vdd}
Vck   ckin  0 pulse(0 {vdd} 0.5n 30p 30p {high} {per})
Rck   ckin  ck0 1k
XMc1p ck1   ck0  vddx vddx sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMc1n ck1   ck0  0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMc2p ckr   ck1  vddx vddx sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMc2n ckr   ck1  0    0    sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
Cwckr ckr   0 20f

* ----------------------------------------------------------------------------
* Latch inputs at the ramp's threshold
* ----------------------------------------------------------------------------
* RACT sits dv above VTH for the first decision and dv below for the second.
* Both come straight from sources, so the noise run sees the latch alone.
Vra   ract  0 dc {vth_level} pwl(0 {vth_level+dv} 7n {vth_level+dv} 7.1n {vth_level-dv}) ac 1
Vth   vth   0 {vth_level}
Vlo   vlo   0 {vlo_level}
Vri   ridl  0 0

Xs    vdds 0 ckr ract vth ridl vlo up dn dec alive sampler

* Noise fixture, open during the transient
* The noise run holds the input pair's drains at their level during the
* integration phase, where the pair is saturated. At the latch's own DC
* balance the pair sits in triode and its gain is near zero.
Vhold hold  0 0
Rhp   hold  xs.dlp 1e12 noisy=0
Rhn   hold  xs.dln 1e12 noisy=0

* ----------------------------------------------------------------------------
* Loads: the pump's steering gates and logic flop inputs
* ----------------------------------------------------------------------------
XMlup lu    up   vddx vddx sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMlun lu    up   0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMldp ld    dn   vddx vddx sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMldn ld    dn   0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Cwup  up    0 5f
Cwdn  dn    0 5f
Cwdec dec   0 5f
Cwal  alive 0 5f

.control
set num_threads=1
let half = vdd_value/2

* Pulses and resolution time
option method=trap
tran 5p 20n 0 20p
let split = abs(v(xs.lup) - v(xs.ldn))
meas tran clock_fall when v(xs.clb)=half fall=1
meas tran split_rise when split=half rise=1
meas tran up_width trig v(up) val=half rise=1 targ v(up) val=half fall=1
meas tran dn_width trig v(dn) val=half rise=1 targ v(dn) val=half fall=1
set from = $&clock_fall
set to = $&split_rise
meas tran drain_level avg v(xs.dlp) from=$from to=$to
set level = $&drain_level
let resolve = split_rise - clock_fall
let bandwidth = 1/(2*resolve)
echo "resolve_s = $&resolve"
echo "up_width_s = $&up_width"
echo "dn_width_s = $&dn_width"
echo "noise_bandwidth_hz = $&bandwidth"
echo "drain_level_v = $&drain_level"
set fstop = $&bandwidth
destroy all

* Input noise in the evaluate phase
* CKR is held high with RACT equal to VTH and the drains held at their mean
* level over the resolution time. The noise is integrated from 1 MHz, below
* which the loop follows it as an offset, to 1/(2 t_res).
alter @vck[pulse] = [ $&vdd_value $&vdd_value 0 1n 1n 1 2 ]
alter vhold dc = $level
alter rhp = 100
alter rhn = 100
op
let current = (v(xs.dlp) - $level)/100
echo "drain_current_a = $&current"
noise v(xs.dlp, xs.dln) vra dec 20 1e6 $fstop
setplot noise2
echo "noise_rms_v = $&inoise_total"
.endc
