* ----------------------------------------------------------------------------
* bias_start.sp : cold start of the bias from EN
* ----------------------------------------------------------------------------

Vana   ana    0      {vdd}
Ven    en     0      pulse(0 {vdd} 50n 100p 100p 1 2)
Vlo    lo     0      0

* The pump loads every bias output as in the IP, and the oscillator takes
* one VBN unit for its local tail reference.
Xbias  ana 0 en vbn vbp vcn vcp                        bias
Xcp    ana 0 lo lo en lo vbn vbp vcn vcp vctrl         cp
Vhold  vctrl  0      0.9
XMosc  ana    vbn    0    0  sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwvbn  vbn    0      20f

.control
set num_threads=1
option klu method=trap
tran 100p 2u 0 1n
set wr_vecnames
set wr_singlescale
wrdata bias_start_wave.txt v(en) v(vbn) v(vbp) v(vcn) v(vcp) i(vana) v(ana)
.endc
