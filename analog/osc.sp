* ----------------------------------------------------------------------------
* osc.sp : LC oscillator core with varactors and switched bank
* ----------------------------------------------------------------------------

.subckt osc VDD VSS VCTRL B0 B1 B2 B3 B4 VBN LP LN

* ----------------------------------------------------------------------------
* Cross-coupled pairs and tail
* ----------------------------------------------------------------------------
* lvt and wide for gm at a low Vgs, so the tail keeps 0.2 V at ss, -40 C and
* 1.71 V
Xnp    LP   LN   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  m=20  ad=1.16  as=1.16  pd=8.58   ps=8.58
Xnn    LN   LP   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  m=20  ad=1.16  as=1.16  pd=8.58   ps=8.58
* lvt at its shortest length. The tank common mode is VDD less their Vsg,
* 1.0 to 1.5 V over the corners, and the varactors are sized for that spread.
Xpp    LP   LN   VDDT  VDD  sky130_fd_pr__pfet_01v8_lvt  w=5  l=0.35  m=36  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xpn    LN   LP   VDDT  VDD  sky130_fd_pr__pfet_01v8_lvt  w=5  l=0.35  m=36  ad=1.45  as=1.45  pd=10.58  ps=10.58

* About 16 Ohm in the pair's supply lowers the tank's common mode, and with it
* the peak on LP and LN, by some 40 mV. Without it the peak reached 1.944 V
* at ff, -40 C against the 1.95 V rating (failure note 1.14). It is left
* undecoupled, because 5 pF on VDDT moved band 0 by 0.4% in trials.
XRtop  VDD  VDDT  sky130_fd_pr__res_generic_po  w=30  l=10

* 150 mirror units of the local reference VBL, about 2.3 mA at tt
Xtail  TAIL VBL  VSS   VSS  sky130_fd_pr__nfet_01v8      w=4  l=0.5  m=150  ad=1.16  as=1.16  pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Local tail reference
* ----------------------------------------------------------------------------
* VBN sees one mirror unit only, so the tail's 3 pF of gate and its kick at
* start-up stay off the shared bias line. The local diode runs at 10x the
* current, which settles VBL within a few ns.
Xbu    PBL  VBN  VSS   VSS  sky130_fd_pr__nfet_01v8      w=4  l=0.5         ad=1.16  as=1.16  pd=8.58   ps=8.58
Xbpd   PBL  PBL  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.5         ad=2.32  as=2.32  pd=16.58  ps=16.58
Xbpm   VBL  PBL  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.5  m=10   ad=2.32  as=2.32  pd=16.58  ps=16.58
Xbnd   VBL  VBL  VSS   VSS  sky130_fd_pr__nfet_01v8      w=4  l=0.5  m=10   ad=1.16  as=1.16  pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------------
* Gate on the tank, well on VCTRL, diffusions on VSS. The gate never falls
* below the diffusions, so the channel cannot invert and the capacitance falls
* monotonically from accumulation to depletion as VCTRL rises.
* 95 um of gate per side gives a band about 5% wide at 3.2 GHz
Xvp    VSS  LP   VSS   VCTRL  sky130_fd_pr__pfet_01v8  w=5  l=0.5  m=19  ad=1.45  as=1.45  pd=10.58  ps=10.58
Xvn    VSS  LN   VSS   VCTRL  sky130_fd_pr__pfet_01v8  w=5  l=0.5  m=19  ad=1.45  as=1.45  pd=10.58  ps=10.58

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------
* About 340 fF, which puts band 0 at VCTRL 1.5 V near 3.65 GHz at tt
Xcfix  LP   LN   sky130_fd_pr__cap_mim_m3_1  w=13   l=13

* ----------------------------------------------------------------------------
* Switched MIM bank, B0 = LSB, a high bit adds capacitance
* ----------------------------------------------------------------------------
* Each bit is MIM, NMOS switch, MIM across the tank. Its plates sit at 0 V
* when on and at VMID when off, through 37 kOhm from the inverted bit. An off
* plate follows the tank swing at about 0.87 of it, so from VDD it would reach
* 2.5 V at ff_cold. From VDD / 2 it stays between about 0.35 and 1.55 V, inside
* the thin-oxide rating and still reverse biased. The unit is a 34 fF MIM per
* side (a step near 0.7% at 3.2 GHz) with 12 um of switch, which keeps the
* bank's Q above 30 at ss_hot.
*
* An on bit also ties its plates to VSS through two small NMOS. The tank's
* common mode drops as the swing grows, and through 37 kOhm alone an on plate
* took about 30 ns to recover from that step, sitting up to 77 mV below VSS
* with its gate at VDD (1.95 V across the oxide at ff, 125 C). The pull-downs
* settle it within about 1 ns and add under 1 fF a plate when off.

* Off-plate bias at VDD / 2. About 10 uA through the divider; the off plates
* draw no DC current, and the MIM holds VMID against the tank's feedthrough.
Xrm1   VDD   VMID  VSS   sky130_fd_pr__res_high_po  w=0.35 l=100
Xrm2   VMID  VSS   VSS   sky130_fd_pr__res_high_po  w=0.35 l=100
Xcm    VMID  VSS   sky130_fd_pr__cap_mim_m3_1  w=30   l=30

Xi0p   B0N  B0   VMID  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xi0n   B0N  B0   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
Xc0p   LP   A0   sky130_fd_pr__cap_mim_m3_1  w=4.15 l=4.15  m=1
Xc0n   LN   N0   sky130_fd_pr__cap_mim_m3_1  w=4.15 l=4.15  m=1
Xs0    A0   B0   N0    VSS  sky130_fd_pr__nfet_01v8  w=3  l=0.15  m=4   ad=0.87  as=0.87  pd=6.58  ps=6.58
Xr0p   A0   B0N  VSS   sky130_fd_pr__res_high_po  w=0.35 l=40
Xr0n   N0   B0N  VSS   sky130_fd_pr__res_high_po  w=0.35 l=40
Xg0p   A0   B0   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xg0n   N0   B0   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

Xi1p   B1N  B1   VMID  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xi1n   B1N  B1   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
Xc1p   LP   A1   sky130_fd_pr__cap_mim_m3_1  w=4.15 l=4.15  m=2
Xc1n   LN   N1   sky130_fd_pr__cap_mim_m3_1  w=4.15 l=4.15  m=2
Xs1    A1   B1   N1    VSS  sky130_fd_pr__nfet_01v8  w=3  l=0.15  m=8   ad=0.87  as=0.87  pd=6.58  ps=6.58
Xr1p   A1   B1N  VSS   sky130_fd_pr__res_high_po  w=0.35 l=40
Xr1n   N1   B1N  VSS   sky130_fd_pr__res_high_po  w=0.35 l=40
Xg1p   A1   B1   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xg1n   N1   B1   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

Xi2p   B2N  B2   VMID  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xi2n   B2N  B2   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
Xc2p   LP   A2   sky130_fd_pr__cap_mim_m3_1  w=4.15 l=4.15  m=4
Xc2n   LN   N2   sky130_fd_pr__cap_mim_m3_1  w=4.15 l=4.15  m=4
Xs2    A2   B2   N2    VSS  sky130_fd_pr__nfet_01v8  w=3  l=0.15  m=16  ad=0.87  as=0.87  pd=6.58  ps=6.58
Xr2p   A2   B2N  VSS   sky130_fd_pr__res_high_po  w=0.35 l=40
Xr2n   N2   B2N  VSS   sky130_fd_pr__res_high_po  w=0.35 l=40
Xg2p   A2   B2   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xg2n   N2   B2   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

Xi3p   B3N  B3   VMID  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xi3n   B3N  B3   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
Xc3p   LP   A3   sky130_fd_pr__cap_mim_m3_1  w=4.15 l=4.15  m=8
Xc3n   LN   N3   sky130_fd_pr__cap_mim_m3_1  w=4.15 l=4.15  m=8
Xs3    A3   B3   N3    VSS  sky130_fd_pr__nfet_01v8  w=3  l=0.15  m=32  ad=0.87  as=0.87  pd=6.58  ps=6.58
Xr3p   A3   B3N  VSS   sky130_fd_pr__res_high_po  w=0.35 l=40
Xr3n   N3   B3N  VSS   sky130_fd_pr__res_high_po  w=0.35 l=40
Xg3p   A3   B3   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xg3n   N3   B3   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

Xi4p   B4N  B4   VMID  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xi4n   B4N  B4   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
Xc4p   LP   A4   sky130_fd_pr__cap_mim_m3_1  w=4.15 l=4.15  m=16
Xc4n   LN   N4   sky130_fd_pr__cap_mim_m3_1  w=4.15 l=4.15  m=16
Xs4    A4   B4   N4    VSS  sky130_fd_pr__nfet_01v8  w=3  l=0.15  m=64  ad=0.87  as=0.87  pd=6.58  ps=6.58
Xr4p   A4   B4N  VSS   sky130_fd_pr__res_high_po  w=0.35 l=40
Xr4n   N4   B4N  VSS   sky130_fd_pr__res_high_po  w=0.35 l=40
Xg4p   A4   B4   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xg4n   N4   B4   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
CwLP   LP    VSS  20f
CwLN   LN    VSS  20f
CwTAIL TAIL  VSS  10f
CwVDDT VDDT  VSS  10f

.ends osc
