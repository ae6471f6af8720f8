* divider
R1 in out 1k
R2 out 0 3k
V1 in 0 2
.control
op
wrdata divider.txt v(out) v(in)
.endc
.end
