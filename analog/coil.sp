* ----------------------------------------------------------------------------
* coil.sp : pi model of the 2 nH tank inductor
* ----------------------------------------------------------------------------
* The kit has no inductor, so the coil is plain L, R and C. The series
* resistance follows the top metal (res_generic_m5: tc1 3.5e-3/K, tc2
* -7.5e-7/K2 about 30 C), which sets Q = 10 at 3.2 GHz and 27 C and about 7.4
* at 125 C. coil_scale comes from the corner header and spreads L alone.

.subckt coil LP LN VSS

* ----------------------------------------------------------------------------
* Series branch
* ----------------------------------------------------------------------------
* 4.06 Ohm at 30 C is 4.02 Ohm at 27 C, so wL/R = 40.2/4.02 = 10
.model coil_metal r (tc1=3.5e-3 tc2=-7.5e-7 tnom=30)

Lcoil  LP   mid   {2n*coil_scale}
Rcoil  mid  LN    4.064  coil_metal

* ----------------------------------------------------------------------------
* Shunt capacitance to substrate
* ----------------------------------------------------------------------------
* About 1.2 mm of 10 um top metal over substrate, area and fringe, split in
* half, with the crossing's underpass on the LN end
Cpi_p  LP   VSS   60f
Cpi_n  LN   VSS   63f

.ends coil
