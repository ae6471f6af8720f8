* dlp_1: pulsed latch, D to Q while GATE is high
* The storage loop uses sizing A of the retention study: P1, N1, P2, N2 = 1.5, 1, 1, 1.5 times 0.42 um.
* The other inverters keep nMOS 0.42 um and pMOS 1.05 um. Every device is 0.15 um long.
.subckt dlp_1 D GATE VGND VNB VPB VPWR Q

* clock inverter
XMgp gate_n GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMgn gate_n GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* input clocked inverter, on while GATE is high
XMip1 ip D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMip2 x gate_n ip VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMin2 x GATE in VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMin1 in D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* storage inverter
XMsp y x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMsn y x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* feedback clocked inverter, on while GATE is low
XMfp1 fp y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMfp2 x GATE fp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMfn2 x gate_n fn VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XMfn1 fn y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15

* output inverter
XMop Q x VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMon Q x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

.ends dlp_1
