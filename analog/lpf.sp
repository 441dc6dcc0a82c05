* ----------------------------------------------------------------------------
* lpf.sp : second-order loop filter with 0.9 V preset
* ----------------------------------------------------------------------------

.subckt lpf VDD VSS VCTRL PRE

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
* R is 44 Ohm at tt, so it stays under 56 Ohm at high sheet resistance and
* 125 C (55 Ohm), with res_generic_po tc1 at 0.89e-3/K.
XRz    VCTRL  vz     sky130_fd_pr__res_generic_po w=10   l=9                  ; 0.9 squares
XC1    vz     VSS    sky130_fd_pr__cap_mim_m3_1   w=50   l=50   m=8           ; 40 pF
XC2    VCTRL  VSS    sky130_fd_pr__cap_mim_m3_1   w=44.5 l=44.5               ; 4 pF, charge shared in R C1 C2 / (C1 + C2) = 0.16 ns

* ----------------------------------------------------------------------------
* Preset divider
* ----------------------------------------------------------------------------
XMpip  preb   PRE    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMpin  preb   PRE    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* Both legs carry a switch, so the divider draws nothing while PRE is low.
* The two switches are sized for equal on-resistance (about 450 Ohm at tt),
* which keeps vmid within 20 mV of VDD / 2 at every corner.
XMtop  dtop   preb   VDD    VDD  sky130_fd_pr__pfet_01v8     w=16   l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XRtop  dtop   vmid   VSS         sky130_fd_pr__res_high_po   w=1.41 l=13.13             ; 3.3 kOhm
XRbot  vmid   dbot   VSS         sky130_fd_pr__res_high_po   w=1.41 l=13.13
XMbot  dbot   PRE    VSS    VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Preset switch
* ----------------------------------------------------------------------------
* Sized for a source resistance near 2.7 kOhm, a 120 ns time constant on 44 pF
XMswn  VCTRL  PRE    vmid   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMswp  VCTRL  preb   vmid   VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cwvmid vmid   VSS    5f
Cwpreb preb   VSS    2f

.ends lpf
