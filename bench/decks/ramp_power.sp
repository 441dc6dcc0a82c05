* ----------------------------------------------------------------------------
* ramp_power.sp : supply power of ramp and sampler near lock
* ----------------------------------------------------------------------------
* From the bench script: .param per, high, b0..b6 for the nominal code. Ten
* CKR periods; the last four (two of each ramp) are averaged and their
* cut-off gating is written out for hmeas ramp-gating.

.include ramp_cell.sp
.options klu reltol=1e-4 chgtol=1e-15

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 100.5n 0 50p
wrdata ramp_gating.txt v(xr.ckc) v(xr.pfa) v(xr.pfb)
meas tran ramp_idd avg i(vddr) from=60.5n to=100.5n
meas tran sampler_idd avg i(vdds) from=60.5n to=100.5n
let ramp_mw = -ramp_idd*vdd_value*1e3
let sampler_mw = -sampler_idd*vdd_value*1e3
echo "ramp_mw = $&ramp_mw"
echo "sampler_mw = $&sampler_mw"
rusage totaltime
.endc
