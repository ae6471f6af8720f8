* pgen_1: one high pulse on PCLK for each rising edge of CLK, for the GATE pins of up to eight dlp_1
* The pulse's own edges pass through copies of dlp_1's input stacks (nMOS 0.42 + 0.42 um, pMOS 1.05 + 1.05 um
* in series), so the chain slows down with the latch's write path over corners. The opposite edges, which
* reset the chain after CLK falls, pass through single devices. Every device is 0.15 um long.
.subckt pgen_1 CLK VGND VNB VPB VPWR PCLK

* delay pair 0
XMs0p d0 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs0n2 d0 CLK s0n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs0n1 s0n CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs1p1 s1p d0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs1p2 d1 d0 s1p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs1n d1 d0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* delay pair 1
XMs2p d2 d1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs2n2 d2 d1 s2n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs2n1 s2n d1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs3p1 s3p d2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs3p2 d3 d2 s3p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs3n d3 d2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* delay pair 2
XMs4p d4 d3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs4n2 d4 d3 s4n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs4n1 s4n d3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs5p1 s5p d4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs5p2 d5 d4 s5p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs5n d5 d4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* delay pair 3
XMs6p d6 d5 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs6n2 d6 d5 s6n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs6n1 s6n d5 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs7p1 s7p d6 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs7p2 d7 d6 s7p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs7n d7 d6 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* delayed CLK, inverted for the pulse gate
XMdp late_n d7 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMdn late_n d7 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* pulse gate: pulse_n is low while CLK is high and the delayed CLK is still low
XMgp1 pulse_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMgp2 pulse_n late_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMgn1 pulse_n CLK gm VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XMgn2 gm late_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15

* output stage for eight GATE loads, drawn as four fingers
XMop PCLK pulse_n VPWR VPB sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
XMon PCLK pulse_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15

.ends pgen_1
