* ----------------------------------------------------------------------------
* div16.sp : four TSPC divide-by-2 stages to the 100 MHz reference clock
* ----------------------------------------------------------------------------
* Each stage is a TSPC toggle flop (nodes sNa, sNb, sNx) clocked by the
* buffered output of the stage before, so the stages ripple. Only CKR leaves
* the block, and the loop sees the ripple delay as a constant phase.

.subckt div16 VDD VSS CK2 CKR

* ----------------------------------------------------------------------------
* Stage 1, 800 MHz
* ----------------------------------------------------------------------------
* 1.6 GHz clock: about 0.7 of the div2 flop
Xs1p1      s1m1    s1x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xs1p2      s1a     CK2     s1m1    VDD  sky130_fd_pr__pfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xs1n1      s1a     s1x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs1p3      s1b     CK2     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xs1n2      s1b     s1a     s1m2    VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xs1n3      s1m2    CK2     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xs1p4      s1x     s1b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs1n4      s1x     CK2     s1m3    VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xs1n5      s1m3    s1b     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xs1ip      s1y     s1x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs1in      s1y     s1x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Stage 2, 400 MHz
* ----------------------------------------------------------------------------
* 800 MHz and slower: minimum devices
Xs2p1      s2m1    s2x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs2p2      s2a     s1y     s2m1    VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs2n1      s2a     s2x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs2p3      s2b     s1y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs2n2      s2b     s2a     s2m2    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs2n3      s2m2    s1y     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs2p4      s2x     s2b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs2n4      s2x     s1y     s2m3    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs2n5      s2m3    s2b     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs2ip      s2y     s2x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs2in      s2y     s2x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Stage 3, 200 MHz
* ----------------------------------------------------------------------------
Xs3p1      s3m1    s3x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs3p2      s3a     s2y     s3m1    VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs3n1      s3a     s3x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs3p3      s3b     s2y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs3n2      s3b     s3a     s3m2    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs3n3      s3m2    s2y     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs3p4      s3x     s3b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs3n4      s3x     s2y     s3m3    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs3n5      s3m3    s3b     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs3ip      s3y     s3x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xs3in      s3y     s3x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Stage 4, 100 MHz
* ----------------------------------------------------------------------------
* Stronger third stage, so x rises nearly as fast as it falls
* and CKR stays within 0.4% of 50% duty
Xs4p1      s4m1    s4x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs4p2      s4a     s3y     s4m1    VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs4n1      s4a     s4x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs4p3      s4b     s3y     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xs4n2      s4b     s4a     s4m2    VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xs4n3      s4m2    s3y     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xs4p4      s4x     s4b     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1   ps=3.1
Xs4n4      s4x     s3y     s4m3    VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78
Xs4n5      s4m3    s4b     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174  as=0.174  pd=1.78  ps=1.78

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
* Drives the ramp, the sampler and the logic, about 50 fF with wiring.
* CKR edges are about 90 ps at tt.
Xb1p       ckrn    s4x     VDD     VDD  sky130_fd_pr__pfet_01v8  w=2.2  l=0.15  ad=0.638  as=0.638  pd=4.98  ps=4.98
Xb1n       ckrn    s4x     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xb2p       CKR     ckrn    VDD     VDD  sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32   as=2.32   pd=16.58 ps=16.58
Xb2n       CKR     ckrn    VSS     VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cws1y      s1y     VSS     1f
Cws2y      s2y     VSS     1f
Cws3y      s3y     VSS     1f

.ends div16
