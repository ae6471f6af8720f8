* pgenc_1: pgen_1 with a complementary output, PCLK high and PCLK_N low during each pulse
* Delay chain and pulse gate as in pgen_1.spice. PCLK_N comes from pulse_n through an inverter and its own
* driver, and PCLK from pulse_n through a transmission gate held on and its own driver, so both outputs are
* two stages from the pulse gate. Every device is 0.15 um long.
.subckt pgenc_1 CLK VGND VNB VPB VPWR PCLK PCLK_N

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

* delay pair 4
XMs8p d8 d7 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs8n2 d8 d7 s8n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs8n1 s8n d7 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMs9p1 s9p d8 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs9p2 d9 d8 s9p VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMs9n d9 d8 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* delayed CLK, inverted for the pulse gate
XMdp late_n d9 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMdn late_n d9 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* pulse gate: pulse_n is low while CLK is high and the delayed CLK is still low
XMgp1 pulse_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMgp2 pulse_n late_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMgn1 pulse_n CLK gm VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XMgn2 gm late_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15

* matched stage for PCLK, a transmission gate held on
XMtn pulse_late VPWR pulse_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMtp pulse_late VGND pulse_n VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15

* PCLK driver for eight GATE loads, two pMOS fingers and one nMOS
* The nMOS is kept to one finger so that PCLK falls with PCLK_N's rise at tt (sizing in report.md).
XMop PCLK pulse_late VPWR VPB sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
XMon PCLK pulse_late VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* PCLK_N predriver
XMpp pulse pulse_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMpn pulse pulse_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* PCLK_N driver for eight GATE_N loads, three pMOS fingers and two nMOS
XMnp PCLK_N pulse VPWR VPB sky130_fd_pr__pfet_01v8 w=3.15 l=0.15
XMnn PCLK_N pulse VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15

.ends pgenc_1
