* A kit whose typical section has lost its pMOS, so that ngspice can't build any cell
.lib tt
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
m1 d g s b nsq w={w*1e-6} l={l*1e-6}
.model nsq nmos level=1 vto=0.25 kp=20u
.ends
.endl tt
