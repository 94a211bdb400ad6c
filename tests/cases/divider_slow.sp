rc transient far longer than its time-out
V1 in 0 pulse(0 1.8 0 1n 1n 5n 10n)
R1 in mid 1k
C1 mid 0 1p
.control
tran 1p 10m
meas tran vend find v(mid) at=10m
print vend
.endc
.end
