* ----------------------------------------------------------------------------
* coldstart.sp : enable from cold, bias through divided clock
* ----------------------------------------------------------------------------
* en rises at 20 ns with rst_n high. The logic is not built yet, so its outputs
* sit at the codes of SETTLE: pump off, PRE on, band 16, gate closed.

Vdd   vdd   0 {vdd}
Ven   en    0 pwl(0 0 20n 0 20.2n {vdd})
Vrstn rstn  0 {vdd}

Vt0   t0    0 0
Vt1   t1    0 0
Vt2   t2    0 0
Vt3   t3    0 0
Vt4   t4    0 0
Vt5   t5    0 0
Vt6   t6    0 {vdd}
Vb0   b0    0 0
Vb1   b1    0 0
Vb2   b2    0 0
Vb3   b3    0 0
Vb4   b4    0 {vdd}

Vhi   hi    0 0
Vpre  pre   0 {vdd}
Vcpen cpen  0 0
Vr0   r0    0 0
Vr1   r1    0 0
Vgate gate  0 0

Xcore vdd 0 en rstn t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 hi pre cpen r0 r1 gate
+     clk_out ckr ph up dn dec alive gated vctrl oscp hammock_core
Cload clk_out 0 200f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option klu
save v(ckr) v(oscp) v(vctrl) v(en)
tran 6.25p $&t_stop 0 6.25p
wrdata coldstart_wave.txt v(ckr) v(oscp)
rusage totaltime
.endc
