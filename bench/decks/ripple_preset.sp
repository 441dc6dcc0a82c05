* ----------------------------------------------------------------------------
* ripple_preset.sp : VCTRL pulled from 0.3 V by PRE
* ----------------------------------------------------------------------------

Vlpf   lvdd   0      {vdd}
Vpre   pre    0      pulse(0 {vdd} 10n 100p 100p 1 2)
Xlpf   lvdd 0 vctrl pre                                lpf

.ic v(vctrl)=0.3

.control
set num_threads=1
option klu method=trap
tran 100p 2u 0 1n
set wr_vecnames
set wr_singlescale
wrdata ripple_preset_wave.txt v(pre) v(vctrl) v(lvdd)
.endc
