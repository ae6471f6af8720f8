* a vector that the circuit doesn't have
R1 a 0 1k
V1 a 0 1
.control
op
wrdata missing.txt v(b)
.endc
.end
