* ----------------------------------------------------------------------------
* outbuf.sp : inverter chain driving the fabric clock
* ----------------------------------------------------------------------------
* Written by analog/gen/outbuf.py (make netlists); edit the script, not this file.
* Four stages, each about three times the last, into 200 fF of fabric clock
* load. P/N rises from 2.5 to 3 along the chain, which matches the rising and
* falling delays and edges at tt, so the duty set by the divider passes through.

.subckt outbuf VDD VSS IN OUT

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------
* Input under 4 fF, a light load on the divider output
Xap    a     IN    VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15       ad=0.435  as=0.435  pd=3.58  ps=3.58
Xan    a     IN    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.6  l=0.15       ad=0.174  as=0.174  pd=1.78  ps=1.78
Xbp    b     a     VDD  VDD  sky130_fd_pr__pfet_01v8  w=4.8  l=0.15       ad=1.392  as=1.392  pd=10.18 ps=10.18
Xbn    b     a     VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.8  l=0.15       ad=0.522  as=0.522  pd=4.18  ps=4.18
Xcp    c     b     VDD  VDD  sky130_fd_pr__pfet_01v8  w=5    l=0.15  m=3  ad=1.45   as=1.45   pd=10.58 ps=10.58
Xcn    c     b     VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15  m=2  ad=0.725  as=0.725  pd=5.58  ps=5.58
* Output stage, 56 um of gate against 200 fF: edges of 65 to 72 ps at tt
Xdp    OUT   c     VDD  VDD  sky130_fd_pr__pfet_01v8  w=6    l=0.15  m=7  ad=1.74   as=1.74   pd=12.58 ps=12.58
Xdn    OUT   c     VSS  VSS  sky130_fd_pr__nfet_01v8  w=3.5  l=0.15  m=4  ad=1.015  as=1.015  pd=7.58  ps=7.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cwb        b       VSS     2f
Cwc        c       VSS     3f

.ends outbuf
