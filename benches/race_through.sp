race_through: pgen_1 with one and with eight dlp_1, each latch fed back through its own inverter

* one latch on its own pgen_1
xone clk VGND VGND VPWR VPWR gate_one pgen_1
xa0 da0 gate_one VGND VGND VPWR VPWR qa0 dlp_1
xia0 qa0 VGND VGND VPWR VPWR da0 feedback_inverter

* eight latches on another
xeight clk VGND VGND VPWR VPWR gate_eight pgen_1
xb0 db0 gate_eight VGND VGND VPWR VPWR qb0 dlp_1
xb1 db1 gate_eight VGND VGND VPWR VPWR qb1 dlp_1
xb2 db2 gate_eight VGND VGND VPWR VPWR qb2 dlp_1
xb3 db3 gate_eight VGND VGND VPWR VPWR qb3 dlp_1
xb4 db4 gate_eight VGND VGND VPWR VPWR qb4 dlp_1
xb5 db5 gate_eight VGND VGND VPWR VPWR qb5 dlp_1
xb6 db6 gate_eight VGND VGND VPWR VPWR qb6 dlp_1
xb7 db7 gate_eight VGND VGND VPWR VPWR qb7 dlp_1
xib0 qb0 VGND VGND VPWR VPWR db0 feedback_inverter
xib1 qb1 VGND VGND VPWR VPWR db1 feedback_inverter
xib2 qb2 VGND VGND VPWR VPWR db2 feedback_inverter
xib3 qb3 VGND VGND VPWR VPWR db3 feedback_inverter
xib4 qb4 VGND VGND VPWR VPWR db4 feedback_inverter
xib5 qb5 VGND VGND VPWR VPWR db5 feedback_inverter
xib6 qb6 VGND VGND VPWR VPWR db6 feedback_inverter
xib7 qb7 VGND VGND VPWR VPWR db7 feedback_inverter

* a minimum inverter from Q back to D
.subckt feedback_inverter A VGND VNB VPB VPWR Y
XMp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMn Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends feedback_inverter

vdd VPWR 0 {vdd}
vss VGND 0 0

* four rising edges 15 us apart, CLK high for 7.5 us
vclk clk 0 pulse(0 {vdd} 1u 100n 100n 7.4u 15u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 60u
wrdata race_through.txt v(VPWR) v(clk) v(qa0) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7)
.endc
.end
