* dlpc_1: dlp_1 without its GATE inverter, with gate_n taken from the GATE_N pin
* Devices as in dlp_1.spice, less XMgp and XMgn. Every device is 0.15 um long.
.subckt dlpc_1 D GATE GATE_N VGND VNB VPB VPWR Q

* input clocked inverter, on while GATE is high and GATE_N low
XMip1 ip D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMip2 x GATE_N ip VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMin2 x GATE in VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMin1 in D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* storage inverter
XMsp y x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMsn y x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* feedback clocked inverter, on while GATE is low and GATE_N high
XMfp1 fp y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMfp2 x GATE fp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMfn2 x GATE_N fn VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XMfn1 fn y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15

* output inverter
XMop Q x VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMon Q x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

.ends dlpc_1
