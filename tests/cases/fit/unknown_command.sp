* a misspelt control command
R1 a 0 1k
V1 a 0 1
.control
op
prnt v(a)
.endc
.end
