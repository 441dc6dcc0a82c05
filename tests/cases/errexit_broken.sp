* errexit_broken.sp : a deck that ngspice refuses, for the bench error test
V1 a 0 1
X1 a 0 nosuchcell
.control
set num_threads=1
op
.endc
