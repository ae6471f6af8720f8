* pgen_1: one high pulse on PCLK for each rising edge of CLK, for the GATE pins of up to eight dlp_1
* Each delay stage is a copy of dlp_1's input clocked inverter with both clock devices on, so the
* chain slows down with the latch's write path over corners. Stages come in non-inverting pairs.
* Every device is 0.15 um long.
.subckt pgen_1 CLK VGND VNB VPB VPWR PCLK

* delay chain, four stage pairs
XMs0p1 s0p CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs0p2 d0 CLK s0p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs0n2 d0 CLK s0n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs0n1 s0n CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs1p1 s1p d0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs1p2 d1 d0 s1p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs1n2 d1 d0 s1n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs1n1 s1n d0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

XMs2p1 s2p d1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs2p2 d2 d1 s2p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs2n2 d2 d1 s2n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs2n1 s2n d1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs3p1 s3p d2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs3p2 d3 d2 s3p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs3n2 d3 d2 s3n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs3n1 s3n d2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

XMs4p1 s4p d3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs4p2 d4 d3 s4p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs4n2 d4 d3 s4n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs4n1 s4n d3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs5p1 s5p d4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs5p2 d5 d4 s5p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs5n2 d5 d4 s5n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs5n1 s5n d4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

XMs6p1 s6p d5 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs6p2 d6 d5 s6p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs6n2 d6 d5 s6n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs6n1 s6n d5 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs7p1 s7p d6 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs7p2 d7 d6 s7p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs7n2 d7 d6 s7n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs7n1 s7n d6 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* delayed CLK, inverted for the pulse gate
XMdp late_n d7 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMdn late_n d7 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* pulse gate: pulse_n is low while CLK is high and the delayed CLK is not
XMgp1 pulse_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMgp2 pulse_n late_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMgn1 pulse_n CLK gm VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XMgn2 gm late_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15

* output stage for eight GATE loads, four fingers
XMop PCLK pulse_n VPWR VPB sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
XMon PCLK pulse_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15

.ends pgen_1
