* ----------------------------------------------------------------------------
* outdiv.sp : output divider by 8, 16 or 32 with gate
* ----------------------------------------------------------------------------
* Written by analog/gen/outdiv.py (make netlists); edit the script, not this file.
* Every tap is a flop on the 3.2 GHz clock. A Johnson counter gives /8, and two
* toggle stages enabled from its decodes give /16 and /32, so the taps switch
* together and never ripple. Ratio and gate are loaded while every tap is low
* (the last four cycles of the 32-cycle frame) and show at the frame start.
* While EN is low the gate synchroniser, the selection registers and the
* retime flop are held closed, so OUT stays low with no clock.
*
* A TSPC flop F has nodes Fa (first stage), Fb (second), Fx (output) and Fy
* (buffered complement). Fx = not D, taken at the rising clock edge.

.subckt outdiv VDD VSS EN CK RATIO0 RATIO1 GATE OUT GATED

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* P/N of 2.7 passes the duty of CK within 4 ps at every corner
Xci1p      clkn    CK      VDD     VDD  sky130_fd_pr__pfet_01v8  w=6.75 l=0.15  ad=1.9575 as=1.9575 pd=14.08 ps=14.08
Xci1n      clkn    CK      VSS     VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
* Drives eight TSPC flops, three clock gates and the wire, about 85 fF
Xci2p      clk     clkn    VDD     VDD  sky130_fd_pr__pfet_01v8  w=20.25 l=0.15  ad=5.8725 as=5.8725 pd=41.08 ps=41.08
Xci2n      clk     clkn    VSS     VSS  sky130_fd_pr__nfet_01v8  w=7.5  l=0.15  ad=2.175  as=2.175  pd=15.58 ps=15.58
* Delayed complement for the enable latches, which close as it falls
Xrcip      rclkb   clk     VDD     VDD  sky130_fd_pr__pfet_01v8  w=2.7  l=0.15  ad=0.783  as=0.783  pd=5.98  ps=5.98
Xrcin      rclkb   clk     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
* Reset, high while EN is low
Xrsip      rst     EN      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xrsin      rst     EN      VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Johnson counter, /8 (jNx = J[N])
* ----------------------------------------------------------------------------
* Stage 2 is stronger than the clocked pull-down of stage 3, so an output held
* high dips only briefly at each clock edge, and its buffer passes none of it
* j0: J0 <= not J3
Xj0p1      j0m1    j3x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xj0p2      j0a     clk     j0m1    VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xj0n1      j0a     j3x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xj0p3      j0b     clk     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xj0n2      j0b     j0a     j0m2    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xj0n3      j0m2    clk     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xj0p4      j0x     j0b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xj0n4      j0x     clk     j0m3    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj0n5      j0m3    j0b     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj0ip      j0y     j0x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj0in      j0y     j0x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* j1: J1 <= J0
Xj1p1      j1m1    j0y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xj1p2      j1a     clk     j1m1    VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xj1n1      j1a     j0y     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xj1p3      j1b     clk     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xj1n2      j1b     j1a     j1m2    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xj1n3      j1m2    clk     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xj1p4      j1x     j1b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xj1n4      j1x     clk     j1m3    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj1n5      j1m3    j1b     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj1ip      j1y     j1x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94
Xj1in      j1y     j1x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* j2: J2 <= J1 and (J0 or J2), which breaks the invalid cycle of states
Xj2gpx     j2d     j1x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj2gpy     j2gk    j0x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj2gpz     j2d     j2x     j2gk    VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj2gnx     j2d     j1x     j2gj    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj2gny     j2gj    j0x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj2gnz     j2gj    j2x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj2p1      j2m1    j2d     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xj2p2      j2a     clk     j2m1    VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xj2n1      j2a     j2d     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xj2p3      j2b     clk     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xj2n2      j2b     j2a     j2m2    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xj2n3      j2m2    clk     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xj2p4      j2x     j2b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xj2n4      j2x     clk     j2m3    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj2n5      j2m3    j2b     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj2ip      j2y     j2x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94
Xj2in      j2y     j2x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* j3: J3 <= J2
Xj3p1      j3m1    j2y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xj3p2      j3a     clk     j3m1    VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xj3n1      j3a     j2y     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xj3p3      j3b     clk     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xj3n2      j3b     j3a     j3m2    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xj3n3      j3m2    clk     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xj3p4      j3x     j3b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xj3n4      j3x     clk     j3m3    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj3n5      j3m3    j3b     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj3ip      j3y     j3x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xj3in      j3y     j3x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Frame decodes
* ----------------------------------------------------------------------------
* p6 is high in cycle 6 of each /8 period (decoded in cycle 5, not J1 and J2),
* p2 in cycle 2 (decoded in cycle 1, J1 and not J2)
Xp6gp0     p6d     j1y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xp6gp1     p6d     j2x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xp6gn0     p6d     j1y     p6gk0   VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xp6gn1     p6gk0   j2x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xp6p1      p6m1    p6d     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xp6p2      p6a     clk     p6m1    VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xp6n1      p6a     p6d     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xp6p3      p6b     clk     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xp6n2      p6b     p6a     p6m2    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xp6n3      p6m2    clk     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xp6p4      p6x     p6b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xp6n4      p6x     clk     p6m3    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xp6n5      p6m3    p6b     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xp6ip      p6y     p6x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xp6in      p6y     p6x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xp2gp0     p2d     j1x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94
Xp2gp1     p2d     j2y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94
Xp2gn0     p2d     j1x     p2gk0   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xp2gn1     p2gk0   j2y     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xp2p1      p2m1    p2d     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xp2p2      p2a     clk     p2m1    VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xp2n1      p2a     p2d     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xp2p3      p2b     clk     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xp2n2      p2b     p2a     p2m2    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xp2n3      p2m2    clk     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xp2p4      p2x     p2b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xp2n4      p2x     clk     p2m3    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xp2n5      p2m3    p2b     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* e8 is high in cycle 7 of each /8 period, e16 in cycle 15 of each /16 period
Xe8p1      e8m1    p6y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xe8p2      e8a     clk     e8m1    VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xe8n1      e8a     p6y     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xe8p3      e8b     clk     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xe8n2      e8b     e8a     e8m2    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xe8n3      e8m2    clk     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xe8p4      e8x     e8b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xe8n4      e8x     clk     e8m3    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xe8n5      e8m3    e8b     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xe8ip      e8y     e8x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xe8in      e8y     e8x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xe16gp0    e16d    p6x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xe16gp1    e16d    t16y    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xe16gn0    e16d    p6x     e16gk0  VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xe16gn1    e16gk0  t16y    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xe16p1     e16m1   e16d    VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xe16p2     e16a    clk     e16m1   VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xe16n1     e16a    e16d    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xe16p3     e16b    clk     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xe16n2     e16b    e16a    e16m2   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xe16n3     e16m2   clk     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xe16p4     e16x    e16b    VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xe16n4     e16x    clk     e16m3   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xe16n5     e16m3   e16b    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xe16ip     e16y    e16x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xe16in     e16y    e16x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* low is high while the /16 and /32 taps are both low (cycles 24 to 31)
Xlgp0      lown    t16y    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlgp1      lown    t32y    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlgn0      lown    t16y    lgk0    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlgn1      lgk0    t32y    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xlgip      low     lown    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xlgin      low     lown    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Toggle stages, /16 and /32
* ----------------------------------------------------------------------------
* Each stage toggles on its own clock, clk gated by e8 (ck8) or e16 (ck16).
* A gate latches its enable while clk is low, and the enable moves only well
* after a rising edge, so a gated clock starts only on a clk edge. t16 moves
* only into cycle 0 of every 8 and t32 of every 16, and neither output stays
* high through one of its clock edges, so neither dips.
Xg8lp1     g8lu    e8y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
Xg8lp2     g8l     clk     g8lu    VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
Xg8ln2     g8l     rclkb   g8ld    VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xg8ln1     g8ld    e8y     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xg8p0      ck8b    clk     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xg8p1      ck8b    g8l     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xg8n0      ck8b    clk     g8k0    VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xg8n1      g8k0    g8l     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xg8ip      ck8     ck8b    VDD     VDD  sky130_fd_pr__pfet_01v8  w=2.3  l=0.15  ad=0.667  as=0.667  pd=5.18  ps=5.18
Xg8in      ck8     ck8b    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xt16p1     t16m1   t16x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xt16p2     t16a    ck8     t16m1   VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xt16n1     t16a    t16x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xt16p3     t16b    ck8     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xt16n2     t16b    t16a    t16m2   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xt16n3     t16m2   ck8     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xt16p4     t16x    t16b    VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xt16n4     t16x    ck8     t16m3   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xt16n5     t16m3   t16b    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xt16ip     t16y    t16x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xt16in     t16y    t16x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg16lp1    g16lu   e16y    VDD     VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
Xg16lp2    g16l    clk     g16lu   VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
Xg16ln2    g16l    rclkb   g16ld   VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xg16ln1    g16ld   e16y    VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xg16p0     ck16b   clk     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xg16p1     ck16b   g16l    VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xg16n0     ck16b   clk     g16k0   VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xg16n1     g16k0   g16l    VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xg16ip     ck16    ck16b   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2.3  l=0.15  ad=0.667  as=0.667  pd=5.18  ps=5.18
Xg16in     ck16    ck16b   VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xt32p1     t32m1   t32x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xt32p2     t32a    ck16    t32m1   VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xt32n1     t32a    t32x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xt32p3     t32b    ck16    VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xt32n2     t32b    t32a    t32m2   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xt32n3     t32m2   ck16    VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xt32p4     t32x    t32b    VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xt32n4     t32x    ck16    t32m3   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xt32n5     t32m3   t32b    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xt32ip     t32y    t32x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xt32in     t32y    t32x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Ratio and gate synchronisers
* ----------------------------------------------------------------------------
* Two flops per pin on cks (not J0, 400 MHz), which rises in cycle 4 of each
* /8 period, three cycles before the selection load in cycle 7. Minimum devices.
Xcki1p     cksn    j0y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xcki1n     cksn    j0y     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xcki2p     cks     cksn    VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94
Xcki2n     cks     cksn    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* The gate pair resets to closed. The ratio pairs need no reset, because a
* closed gate skips every ratio.
Xg1p1      g1m1    GATE    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg1p2      g1a     cks     g1m1    VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg1n1      g1a     GATE    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg1p3      g1b     cks     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg1n2      g1b     g1a     g1m2    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg1n3      g1m2    cks     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg1p4      g1x     g1b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg1n4      g1x     cks     g1m3    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg1n5      g1m3    g1b     g1m4    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg1n6      g1m4    EN      VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg1p6      g1x     EN      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg2p1      g2m1    g1x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg2p2      g2a     cks     g2m1    VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg2n1      g2a     g1x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg2p3      g2b     cks     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg2n2      g2b     g2a     g2m2    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg2n3      g2m2    cks     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg2p5      g2m4    rst     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg2p4      g2x     g2b     g2m4    VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg2n4      g2x     cks     g2m3    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg2n5      g2m3    g2b     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg2n6      g2x     rst     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xg2ip      g2y     g2x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xg2in      g2y     g2x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr01p1     r01m1   RATIO0  VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr01p2     r01a    cks     r01m1   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr01n1     r01a    RATIO0  VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr01p3     r01b    cks     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr01n2     r01b    r01a    r01m2   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr01n3     r01m2   cks     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr01p4     r01x    r01b    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr01n4     r01x    cks     r01m3   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr01n5     r01m3   r01b    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr02p1     r02m1   r01x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr02p2     r02a    cks     r02m1   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr02n1     r02a    r01x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr02p3     r02b    cks     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr02n2     r02b    r02a    r02m2   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr02n3     r02m2   cks     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr02p4     r02x    r02b    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr02n4     r02x    cks     r02m3   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr02n5     r02m3   r02b    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr02ip     r02y    r02x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xr02in     r02y    r02x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr11p1     r11m1   RATIO1  VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr11p2     r11a    cks     r11m1   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr11n1     r11a    RATIO1  VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr11p3     r11b    cks     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr11n2     r11b    r11a    r11m2   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr11n3     r11m2   cks     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr11p4     r11x    r11b    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr11n4     r11x    cks     r11m3   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr11n5     r11m3   r11b    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr12p1     r12m1   r11x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr12p2     r12a    cks     r12m1   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr12n1     r12a    r11x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr12p3     r12b    cks     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr12n2     r12b    r12a    r12m2   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr12n3     r12m2   cks     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr12p4     r12x    r12b    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr12n4     r12x    cks     r12m3   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr12n5     r12m3   r12b    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xr12ip     r12y    r12x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xr12in     r12y    r12x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* skipN is low when the synchronised pins ask for ratio N with the gate open;
* RATIO 3 selects /32
Xd8p0      skip8   g2x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd8p1      skip8   r02y    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd8p2      skip8   r12y    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd8n0      skip8   g2x     d8k0    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd8n1      d8k0    r02y    d8k1    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd8n2      d8k1    r12y    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd16p0     skip16  g2x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd16p1     skip16  r02x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd16p2     skip16  r12y    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd16n0     skip16  g2x     d16k0   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd16n1     d16k0   r02x    d16k1   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd16n2     d16k1   r12y    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd32p0     skip32  g2x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd32p1     skip32  r12x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd32n0     skip32  g2x     d32k0   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd32n1     d32k0   r12x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Selection registers (hNy = H[N])
* ----------------------------------------------------------------------------
* Loaded on ckh (not J3, rising in cycle 7 of each /8 period) only while low
* is high, that is in cycle 31 of the frame, after the last output edge of the
* frame. Reset selects none.
Xchi1p     ckhn    j3y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xchi1n     ckhn    j3y     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xchi2p     ckh     ckhn    VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94
Xchi2n     ckh     ckhn    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh8gp1     h8gk    low     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh8gp2     h8gk    skip8   VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh8gp3     h8d     lown    h8gk    VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh8gp4     h8d     h8x     h8gk    VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh8gn1     h8d     low     h8gj1   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8gn2     h8gj1   skip8   VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8gn3     h8d     lown    h8gj2   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8gn4     h8gj2   h8x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8p1      h8m1    h8d     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8p2      h8a     ckh     h8m1    VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8n1      h8a     h8d     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8p3      h8b     ckh     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8n2      h8b     h8a     h8m2    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8n3      h8m2    ckh     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8p4      h8x     h8b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8n4      h8x     ckh     h8m3    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8n5      h8m3    h8b     h8m4    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8n6      h8m4    EN      VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8p6      h8x     EN      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh8ip      h8y     h8x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh8in      h8y     h8x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16gp1    h16gk   low     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh16gp2    h16gk   skip16  VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh16gp3    h16d    lown    h16gk   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh16gp4    h16d    h16x    h16gk   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh16gn1    h16d    low     h16gj1  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16gn2    h16gj1  skip16  VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16gn3    h16d    lown    h16gj2  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16gn4    h16gj2  h16x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16p1     h16m1   h16d    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16p2     h16a    ckh     h16m1   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16n1     h16a    h16d    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16p3     h16b    ckh     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16n2     h16b    h16a    h16m2   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16n3     h16m2   ckh     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16p4     h16x    h16b    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16n4     h16x    ckh     h16m3   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16n5     h16m3   h16b    h16m4   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16n6     h16m4   EN      VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16p6     h16x    EN      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh16ip     h16y    h16x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh16in     h16y    h16x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32gp1    h32gk   low     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh32gp2    h32gk   skip32  VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh32gp3    h32d    lown    h32gk   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh32gp4    h32d    h32x    h32gk   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh32gn1    h32d    low     h32gj1  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32gn2    h32gj1  skip32  VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32gn3    h32d    lown    h32gj2  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32gn4    h32gj2  h32x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32p1     h32m1   h32d    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32p2     h32a    ckh     h32m1   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32n1     h32a    h32d    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32p3     h32b    ckh     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32n2     h32b    h32a    h32m2   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32n3     h32m2   ckh     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32p4     h32x    h32b    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32n4     h32x    ckh     h32m3   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32n5     h32m3   h32b    h32m4   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32n6     h32m4   EN      VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32p6     h32x    EN      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xh32ip     h32y    h32x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xh32in     h32y    h32x    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* GATED is high when no ratio is selected, so the output is held low
Xgtp0      gtk0    h8y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xgtp1      gtk1    h16y    gtk0    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xgtp2      GATED   h32y    gtk1    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
Xgtn0      GATED   h8y     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xgtn1      GATED   h16y    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xgtn2      GATED   h32y    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Tap select and retime flop
* ----------------------------------------------------------------------------
* rd is the selected tap. A selection changes only while every tap is low,
* so rd stays low through it.
Xs8p0      sel8    j0x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs8p1      sel8    h8y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs8n0      sel8    j0x     s8k0    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs8n1      s8k0    h8y     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs16p0     sel16   t16x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs16p1     sel16   h16y    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs16n0     sel16   t16x    s16k0   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs16n1     s16k0   h16y    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs32p0     sel32   t32x    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs32p1     sel32   h32y    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs32n0     sel32   t32x    s32k0   VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs32n1     s32k0   h32y    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xsrp0      rd      sel8    VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xsrp1      rd      sel16   VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xsrp2      rd      sel32   VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xsrn0      rd      sel8    srk0    VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xsrn1      srk0    sel16   srk1    VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xsrn2      srk1    sel32   VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
* Every tap moves at the start of cycle 0 or 4 of a /8 period, so the retime
* flop is clocked only into cycles 3 and 7 (gclk), three cycles after a move
* and one before the next. enb is low in cycles 2 and 6.
Xengp0     engk0   p2x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xengp1     enb     p6x     engk0   VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xengn0     enb     p2x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xengn1     enb     p6x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xgclp1     gclu    enb     VDD     VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
Xgclp2     gcl     clk     gclu    VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
Xgcln2     gcl     rclkb   gcld    VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xgcln1     gcld    enb     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xgcp0      gclkb   clk     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xgcp1      gclkb   gcl     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xgcn0      gclkb   clk     gck0    VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xgcn1      gck0    gcl     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xgcip      gclk    gclkb   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2.3  l=0.15  ad=0.667  as=0.667  pd=5.18  ps=5.18
Xgcin      gclk    gclkb   VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* Master switch and inverter, then the slave switch, which sets both output
* edges. The wide PMOS make the slave node rise as fast as it falls.
Xrtt1p     rtm1    gclk    rd      VDD  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94
Xrtt1n     rtm1    gclkb   rd      VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xrti1p     rtm2    rtm1    VDD     VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
Xrti1n     rtm2    rtm1    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xrtt2p     rts1    gclkb   rtm2    VDD  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
Xrtt2n     rts1    gclk    rtm2    VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* Reset holds the master low and the slave high, the levels that rd, low
* with no selection, would clock in, so neither device fights a switch.
Xrtr1      rtm1    rst     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xrtr2      rts1    EN      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* P/N of 2.7 centres the duty of the buffered output at tt
Xrop       OUT     rts1    VDD     VDD  sky130_fd_pr__pfet_01v8  w=3.2  l=0.15  ad=0.928  as=0.928  pd=6.98  ps=6.98
Xron       OUT     rts1    VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.2  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cwclk      clk     VSS     15f
Cwcks      cks     VSS     5f
Cwckh      ckh     VSS     5f
Cwrd       rd      VSS     3f

.ends outdiv
