* a MOSFET whose model is not defined
M1 d g 0 0 nomodel w=1u l=1u
Vd d 0 1
Vg g 0 1
.control
op
.endc
.end
