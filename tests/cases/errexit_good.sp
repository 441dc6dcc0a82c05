* errexit_good.sp : a deck that runs, for the bench error test
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
print v(a)
.endc
