* ----------------------------------------------------------------------------
* div2.sp : TSPC divide-by-2 of the 3.2 GHz clock
* ----------------------------------------------------------------------------
* One TSPC flop with its output fed back to its input. Nodes a, b and x are
* its three stages; x toggles on each rising edge of CK.

.subckt div2 VDD VSS CK CK2

* ----------------------------------------------------------------------------
* Toggle flop
* ----------------------------------------------------------------------------
* Clocked devices of 0.84 um keep the switched load on the LC buffer near
* 4 fF, and the chain still divides 5 GHz at ss_hot
Xp1        m1      x       VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xp2        a       CK      m1      VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xn1        a       x       VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xp3        b       CK      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xn2        b       a       m2      VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xn3        m2      CK      VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xp4        x       b       VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xn4        x       CK      m3      VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xn5        m3      b       VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* Drives the first stage of div16, about 5 fF
Xop        CK2     x       VDD     VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xon        CK2     x       VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cwx        x       VSS     1f

.ends div2
