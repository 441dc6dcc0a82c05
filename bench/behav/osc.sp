* ----------------------------------------------------------------------------
* osc.sp : behavioural twin of oscillator and feedback divider
* ----------------------------------------------------------------------------
* Bench fixture only. LP and LN carry a quadrature oscillator at the divided
* frequency (f/32), so the run needs no 3.2 GHz time steps. Its quadratic law
* (twin_f0, twin_kvco, twin_k2 about 0.9 V) is fitted to the oscillator runs
* of the loop bench at the corner. twin_chirp (Hz/s) sweeps the frequency for
* the runs that find the decision flip.

.subckt osc VDD VSS VCTRL B0 B1 B2 B3 B4 VBN LP LN
Cx  LP VSS 1p
Cy  LN VSS 1p
Bx  VSS LP i = 1p*(-2*pi*(twin_f0 + twin_kvco*(v(VCTRL) - 0.9) + twin_k2*(v(VCTRL) - 0.9)*(v(VCTRL) - 0.9) + twin_chirp*time)/32*v(LN)
+               + 2e8*(1 - v(LP)*v(LP) - v(LN)*v(LN))*v(LP)) + (time < 1n ? 1e-3 : 0)
By  VSS LN i = 1p*( 2*pi*(twin_f0 + twin_kvco*(v(VCTRL) - 0.9) + twin_k2*(v(VCTRL) - 0.9)*(v(VCTRL) - 0.9) + twin_chirp*time)/32*v(LP)
+               + 2e8*(1 - v(LP)*v(LP) - v(LN)*v(LN))*v(LN))
.ends osc

.subckt coil LP LN VSS
Rx LP VSS 1e12
Ry LN VSS 1e12
.ends coil

.subckt lcbuf VDD VSS LP LN OSCP OSCN
Ep OSCP VSS LP VSS 1
En OSCN VSS LN VSS 1
.ends lcbuf

.subckt div2 VDD VSS CK CK2
E2 CK2 VSS CK VSS 1
.ends div2

* divided clock squared, then given real edges by two kit inverters
.subckt div16 VDD VSS CK2 CKR
Bsq  SQ  VSS v = v(VDD)*(0.5 - 0.5*tanh(30*v(CK2)))
XMp1 CKB SQ  VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1 CKB SQ  VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 CKR CKB VDD VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2 CKR CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends div16

.subckt outdiv VDD VSS EN CK RATIO0 RATIO1 GATE OUT GATED
Rout   OUT   VSS 1k
Bgated GATED VSS v = v(VDD) - v(GATE)
.ends outdiv

.subckt outbuf VDD VSS IN OUT
Eout OUT VSS IN VSS 1
.ends outbuf
