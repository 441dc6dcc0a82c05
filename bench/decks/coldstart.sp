* ----------------------------------------------------------------------------
* coldstart.sp : enable from cold, bias through divided clock
* ----------------------------------------------------------------------------
* en rises at 20 ns with rst_n high. hammock_ctrl runs in Icarus through d_cosim
* on the transistor CKR and drives the pump enable, PRE and band pins, so the
* analog blocks start from the logic's reset outputs.

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Ven   en    0 pwl(0 0 20n 0 20.2n {vdd})
Vrstn rstn  0 {vdd}

* ----------------------------------------------------------------------------
* Logic in Icarus
* ----------------------------------------------------------------------------
* The bridges switch at VDD/2 with no unknown band, because an unknown level
* between two thresholds would clock the logic twice on a slow CKR edge.

.model logic_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p)
.model logic_ph  d_tff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=20p fall_delay=20p ic=0)
.model hammock_logic d_cosim simulation="ivlng" sim_args=["hammock_cosim.vvp"]

Abin [en rstn ckr 0 vdd vdd vdd 0 vdd 0] [den drstn dckr ddec dalive dhi dgated dlo dcsn dsdi] logic_in

* The ramp and the output divider are left out: ALIVE is held high, GATED
* reports the gate closed, and PH toggles on CKR as the ramp's own flop does.
Aph  dhi dckr dlo dlo dph dphn                                logic_ph

* Pins: en rst_n ckr dec alive ph gated sck csn sdi fuse_trim[6:0] ratio_pin[1:0]
* Drives: band[4:0] trim[6:0] cpen hi pre ratio[1:0] gate lock stall cal_fail
*         sdo released settling
Alogic [den drstn dckr ddec dalive dph dgated dlo dcsn dsdi
+       dhi dlo dlo dlo dlo dlo dlo dlo dlo]
+      [db4 db3 db2 db1 db0 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dcpen dhiout dpre dr1 dr0
+       dgate dlock dstall dfail dsdo drel dset]                 hammock_logic

* Each control pin is driven by an inverter of the logic's output stage, fed
* from the bridge with the level inverted.
Aout [~dcpen ~dpre ~db0 ~db1 ~db2 ~db3 ~db4 drel dset]
+    [ncpen npre nb0 nb1 nb2 nb3 nb4 lrel lset]                 logic_out
Xdcpen cpen ncpen vdd 0 logic_driver
Xdpre  pre  npre  vdd 0 logic_driver
Xdb0   b0   nb0   vdd 0 logic_driver
Xdb1   b1   nb1   vdd 0 logic_driver
Xdb2   b2   nb2   vdd 0 logic_driver
Xdb3   b3   nb3   vdd 0 logic_driver
Xdb4   b4   nb4   vdd 0 logic_driver
Cwlrel lrel 0 1f
Cwlset lset 0 1f

.include logic_driver.sp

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
* OSCN: the output divider's two clock inverters, its flops, clock gates and
* wire lumped on the second, and the wire
XMlo1p lo1  oscn vdd vdd sky130_fd_pr__pfet_01v8 w=6.75  l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
XMlo1n lo1  oscn 0   0   sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XMlo2p lo2  lo1  vdd vdd sky130_fd_pr__pfet_01v8 w=20.25 l=0.15 ad=5.8725 as=5.8725 pd=41.08 ps=41.08
XMlo2n lo2  lo1  0   0   sky130_fd_pr__nfet_01v8 w=7.5   l=0.15 ad=2.175  as=2.175  pd=15.58 ps=15.58
Clo2   lo2  0 85f
Cwoscn oscn 0 10f
* VBN and VCTRL: the pump's mirror units and wires
Cwvbn  vbn   0 10f
Cwvc   vctrl 0 15f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option klu
save v(ckr) v(oscp) v(vctrl) v(en) v(lrel) v(lset) v(pre) v(cpen) v(b0) v(b1) v(b2) v(b3) v(b4)
tran 6.25p $&t_stop 0 6.25p
wrdata coldstart_wave.txt v(ckr) v(oscp)
wrdata coldstart_logic.txt v(en) v(ckr) v(lrel) v(lset) v(pre) v(cpen) v(b0) v(b1) v(b2) v(b3) v(b4)
rusage totaltime
.endc
