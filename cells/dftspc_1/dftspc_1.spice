* dftspc_1: TSPC D flip-flop, rising edge, with keepers on the nodes that float
* In a plain TSPC the pMOS off current pulls a floating low node up within the half period of the
* slowest clock at ff and when the pMOS is fast, and the nMOS off current pulls y down when the nMOS is
* fast. Each node gets keepers that are on only in the state they keep, so every node is driven in both
* phases of the clock. The keepers are switched by nodes that are settled at the clock edge, so none
* races the stage it keeps.
* Main path: nMOS 0.42 um and pMOS 1.05 um, but 0.63 um for the second stage's nMOS stack (Mn2, Mn3), which
* discharges y. Keepers and the x inverter are 0.42 um, except Mnkx at 0.63 um, because it shares b's diffusion
* with Mn2 too closely for a step. Every device is 0.15 um long.
.subckt dftspc_1 D CLK VGND VNB VPB VPWR Q

* first stage: x follows the inverse of D while CLK is low
XMp1 a D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMp2 x CLK a VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMn1 x D s VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* Mn1's foot opens once y has fallen, so that D moving after the edge cannot pull x low
XMns s y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* x inverter and the keepers of x: high through Mpkx once y has fallen, low through Mnkx and Mn3 while CLK is high
XMpxb xb x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMnxb xb x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMpkx x y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMnkx x xb b VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15

* second stage: y is precharged while CLK is low and falls on the rising edge if x is high. Mpky holds it
* high while CLK is high and x is low, so that y is the NAND of x and CLK.
XMp3 y CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMpky y x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMn2 y x b VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XMn3 b CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15

* third stage: qn is the inverse of y while CLK is high
XMp4 qn y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMn4 qn CLK c VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMn5 c y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* keepers of qn while CLK is low, when y is high: low through Mnkq and Mn5, high through Mpkq2 and Mpkq1
XMnkq qn Q c VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMpkq1 k CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMpkq2 qn Q k VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output inverter
XMop Q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMon Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

.ends dftspc_1
