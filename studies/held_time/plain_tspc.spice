* A plain nine-transistor TSPC flip-flop, without keepers, named dftspc_1 so that the dynamic_hold deck takes it
.subckt dftspc_1 D CLK VGND VNB VPB VPWR Q
XMp1 a D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMp2 x CLK a VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMn1 x D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMp3 y CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMn2 y x b VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMn3 b CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMp4 qn y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMn4 qn CLK c VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMn5 c y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMop Q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMon Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends dftspc_1
