* ----------------------------------------------------------------------------
* coldstart.sp : enable from cold, bias through divided clock
* ----------------------------------------------------------------------------
* en rises at 20 ns with rst_n high. The logic is not built yet, so its outputs
* sit at the codes of SETTLE: pump off, PRE on, band 16.

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Ven   en    0 pwl(0 0 20n 0 20.2n {vdd})
Vrstn rstn  0 {vdd}
Vcpen cpen  0 0
Vpre  pre   0 {vdd}
Vb0   b0    0 0
Vb1   b1    0 0
Vb2   b2    0 0
Vb3   b3    0 0
Vb4   b4    0 {vdd}

* ----------------------------------------------------------------------------
* Blocks from enable to CKR, joined as in the analog core
* ----------------------------------------------------------------------------

Xenable vdd 0 en rstn cpen enable pen                  hammock_enable
Xbias   vdd 0 enable vbn vbp vcn vcp                   bias
Xlpf    vdd 0 vctrl pre                                lpf
Xosc    vdd 0 vctrl b0 b1 b2 b3 b4 vbn lp ln           osc
Xcoil   lp ln 0                                        coil
Xlcbuf  vdd 0 lp ln oscp oscn                          lcbuf
Xdiv2   vdd 0 oscp ck2                                 div2
Xdiv16  vdd 0 ck2 ckr                                  div16

* ----------------------------------------------------------------------------
* Loads of the blocks left out
* ----------------------------------------------------------------------------
* CKR: the ramp's and the sampler's first clock inverters and the wire
XMlrp  lr   ckr  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMlrn  lr   ckr  0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlsp  ls   ckr  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMlsn  ls   ckr  0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwckr  ckr  0 20f
* OSCN: the output divider's clock inverter and the wire
XMlop  lo   oscn vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMlon  lo   oscn 0   0   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
Cwoscn oscn 0 10f
* VBN and VCTRL: the pump's mirror units and wires
Cwvbn  vbn   0 10f
Cwvc   vctrl 0 15f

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
