* ----------------------------------------------------------------------------
* ramp_codes.sp : crossing runs of listed trim codes
* ----------------------------------------------------------------------------
* The control block, one transient per code with its own stop time, comes from
* bench/ramp.sh. The cell, options and start state are ramp_trim.sp's, so a
* code crosses at the same time in either deck.

.param per=20n high=4.97n
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
.include ramp_cell.sp
.options klu reltol=1e-4 chgtol=1e-15

* ramp A charging toward VTH as at a judging edge near lock, B discharged
.ic v(xr.s)={0.317*vdd} v(xr.qt)=0 v(xr.qbt)={vdd} v(xr.pha)={vdd} v(xr.phb)=0
+   v(xr.pfa)={vdd} v(xr.pfb)=0 v(xr.xf.m)={vdd} v(xr.xg.m)=0
