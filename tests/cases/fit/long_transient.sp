* ten million time steps, far longer than the time-out of the test
R1 in out 1k
C1 out 0 1n
V1 in 0 sin(0 1 1meg)
.control
tran 1p 10u 0 1p
.endc
.end
