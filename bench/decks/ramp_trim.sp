* ----------------------------------------------------------------------------
* ramp_trim.sp : crossing time of a range of trim codes
* ----------------------------------------------------------------------------
* From the bench script: .csparam code_first, code_last, msb_pairs (1 adds the
* seven MSB transitions 15/16 .. 111/112) and vdd_value. Each code is a fresh run whose first
* ramp is released at the first CKR edge. CKR stays high 5 ns as in operation,
* and the period is long enough for the slowest code to cross.

.param per=20n high=4.97n
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
.include ramp_cell.sp
.options klu reltol=1e-4 chgtol=1e-15

* ramp A charging toward VTH as at a judging edge near lock, B discharged
.ic v(xr.s)={0.317*vdd} v(xr.qt)=0 v(xr.qbt)={vdd} v(xr.pha)={vdd} v(xr.phb)=0
+   v(xr.pfa)={vdd} v(xr.pfb)=0 v(xr.xf.m)={vdd} v(xr.xg.m)=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let count = code_last - code_first + 1 + 14*msb_pairs
let j = 0
while j lt count
  let code = code_first + j
  if j ge code_last - code_first + 1
    let extra = j - (code_last - code_first + 1)
    let code = 16*(floor(extra/2) + 1) - 1 + extra - 2*floor(extra/2)
  end
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32) - 2*floor(code/64)
  let bit6 = floor(code/64) - 2*floor(code/128)
  let level = vdd_value*bit0
  alter vb0 = $&level
  let level = vdd_value*bit1
  alter vb1 = $&level
  let level = vdd_value*bit2
  alter vb2 = $&level
  let level = vdd_value*bit3
  alter vb3 = $&level
  let level = vdd_value*bit4
  alter vb4 = $&level
  let level = vdd_value*bit5
  alter vb5 = $&level
  let level = vdd_value*bit6
  alter vb6 = $&level
  save v(ckr) v(ract) v(vth) v(xr.ga) v(xr.gb) v(xr.ma) v(xr.mb)
  tran 5p 19.5n 0 50p
  set name = ramp_code_{$&code}.txt
  wrdata $name v(ckr) v(ract) v(vth) v(xr.ga) v(xr.gb) v(xr.ma) v(xr.mb)
  destroy all
  let j = j + 1
end
rusage totaltime
.endc
