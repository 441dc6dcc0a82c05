* errexit_breakpoint.sp : a deck that ends its transient at its own breakpoint
V1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
stop when v(b) > 0.5
tran 10p 100n
print length(time)
.endc
