* output stages of pgen_1 and pgenc_1 behind a copy of their pulse gate, for benches that drive them from a source
* Devices as in pgen_1.spice and pgenc_1.spice. The pulse gate's delayed input is held high, so its
* output pulse follows the width of A.

.subckt pulse_gate A VGND VNB VPB VPWR PULSE_N
XMgp1 PULSE_N A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMgp2 PULSE_N VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMgn1 PULSE_N A gm VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XMgn2 gm VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
.ends pulse_gate

* pgen_1's output stage
.subckt stage_a A VGND VNB VPB VPWR PCLK
xgate A VGND VNB VPB VPWR pulse_n pulse_gate
XMop PCLK pulse_n VPWR VPB sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
XMon PCLK pulse_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
.ends stage_a

* pgenc_1's PCLK path
.subckt pclk_path PULSE_N VGND VNB VPB VPWR PCLK
XMtn pulse_late VPWR PULSE_N VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMtp pulse_late VGND PULSE_N VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMop PCLK pulse_late VPWR VPB sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
XMon PCLK pulse_late VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends pclk_path

* pgenc_1's PCLK_N path
.subckt pclk_n_path PULSE_N VGND VNB VPB VPWR PCLK_N
XMpp pulse PULSE_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMpn pulse PULSE_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMnp PCLK_N pulse VPWR VPB sky130_fd_pr__pfet_01v8 w=3.15 l=0.15
XMnn PCLK_N pulse VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends pclk_n_path

* pgenc_1's output stages
.subckt stage_b A VGND VNB VPB VPWR PCLK PCLK_N
xgate A VGND VNB VPB VPWR pulse_n pulse_gate
xpclk pulse_n VGND VNB VPB VPWR PCLK pclk_path
xpclk_n pulse_n VGND VNB VPB VPWR PCLK_N pclk_n_path
.ends stage_b

* pgenc_1's output stages, each behind its own pulse gate so that PCLK_N can be moved against PCLK
.subckt stage_b_split A A_N VGND VNB VPB VPWR PCLK PCLK_N
xgate A VGND VNB VPB VPWR pulse_n pulse_gate
xgate_n A_N VGND VNB VPB VPWR pulse_n_moved pulse_gate
xpclk pulse_n VGND VNB VPB VPWR PCLK pclk_path
xpclk_n pulse_n_moved VGND VNB VPB VPWR PCLK_N pclk_n_path
.ends stage_b_split
