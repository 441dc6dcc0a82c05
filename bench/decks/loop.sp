* ----------------------------------------------------------------------------
* loop.sp : closed loop from preset codes and a frequency error
* ----------------------------------------------------------------------------
* The logic is not built yet, so its outputs are held at the codes of TRACK:
* pump on, HI low, PRE low, gate open (the flip sweeps hold the pump off).

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Ven   en    0 {vdd}
Vrstn rstn  0 {vdd}

Vt0   t0    0 {trim0}
Vt1   t1    0 {trim1}
Vt2   t2    0 {trim2}
Vt3   t3    0 {trim3}
Vt4   t4    0 {trim4}
Vt5   t5    0 {trim5}
Vt6   t6    0 {trim6}
Vb0   b0    0 {band0}
Vb1   b1    0 {band1}
Vb2   b2    0 {band2}
Vb3   b3    0 {band3}
Vb4   b4    0 {band4}

Vhi   hi    0 0
Vpre  pre   0 0
Vcpen cpen  0 {pump_on*vdd}
Vr0   r0    0 0
Vr1   r1    0 0
Vgate gate  0 {vdd}

* ----------------------------------------------------------------------------
* IP and fabric load
* ----------------------------------------------------------------------------

Xcore vdd 0 en rstn t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 hi pre cpen r0 r1 gate
+     clk_out ckr ph up dn dec alive gated vctrl oscp hammock_core
Cload clk_out 0 200f

.ic v(vctrl)={vctrl_start} v(xcore.lp)={lp_start} v(xcore.ln)={ln_start}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option klu
save v(ckr) v(ph) v(up) v(dn) v(vctrl) v(oscp) v(xcore.ract) v(xcore.vth) v(xcore.xramp.vthi) v(xcore.vlo) i(vdd)
if write_op > 0
  op
  wrnodev loop_op.ic
end
tran $&t_step $&t_stop 0 $&t_step
wrdata loop_wave.txt v(ckr) v(ph) v(up) v(dn) v(vctrl) v(oscp) v(xcore.ract) v(xcore.vth) v(xcore.xramp.vthi) v(xcore.vlo)
meas tran loop_idd avg i(vdd) from=$&window_start to=$&t_stop
let analog_power_mw = -loop_idd*$&vdd_value*1e3
print analog_power_mw
rusage totaltime
.endc
