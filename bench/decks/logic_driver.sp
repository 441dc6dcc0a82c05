* ----------------------------------------------------------------------------
* logic_driver.sp : output stage of a logic pin into the analog core
* ----------------------------------------------------------------------------

.subckt logic_driver OUT IN VDD VSS
* About the drive of a small standard-cell output, 2:1 for equal edges
XMp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw  OUT VSS 5f
.ends logic_driver
