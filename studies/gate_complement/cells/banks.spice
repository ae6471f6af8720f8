* clock banks: a pulse generator, its latches and the clock wiring along their row
* The wiring is 0.2 fF/um over the row of latches at dlp_1's 4.6 um pitch plus one more pitch to the
* generator's pin: 8.28 fF for eight latches and 6.44 fF for six, on every clock net in both cases.

.include pgen_1.spice
.include dlp_1.spice
.include pgenc_1.spice
.include dlpc_1.spice

* pgen_1 and eight dlp_1
.subckt bank_a8 CLK D VGND VPWR
xpgen CLK VGND VGND VPWR VPWR gate pgen_1
cgate gate VGND 8.28f
xl0 D gate VGND VGND VPWR VPWR q0 dlp_1
xl1 D gate VGND VGND VPWR VPWR q1 dlp_1
xl2 D gate VGND VGND VPWR VPWR q2 dlp_1
xl3 D gate VGND VGND VPWR VPWR q3 dlp_1
xl4 D gate VGND VGND VPWR VPWR q4 dlp_1
xl5 D gate VGND VGND VPWR VPWR q5 dlp_1
xl6 D gate VGND VGND VPWR VPWR q6 dlp_1
xl7 D gate VGND VGND VPWR VPWR q7 dlp_1
.ends bank_a8

* pgen_1 and six dlp_1
.subckt bank_a6 CLK D VGND VPWR
xpgen CLK VGND VGND VPWR VPWR gate pgen_1
cgate gate VGND 6.44f
xl0 D gate VGND VGND VPWR VPWR q0 dlp_1
xl1 D gate VGND VGND VPWR VPWR q1 dlp_1
xl2 D gate VGND VGND VPWR VPWR q2 dlp_1
xl3 D gate VGND VGND VPWR VPWR q3 dlp_1
xl4 D gate VGND VGND VPWR VPWR q4 dlp_1
xl5 D gate VGND VGND VPWR VPWR q5 dlp_1
.ends bank_a6

* pgenc_1 and eight dlpc_1
.subckt bank_b8 CLK D VGND VPWR
xpgen CLK VGND VGND VPWR VPWR gate gate_n pgenc_1
cgate gate VGND 8.28f
cgate_n gate_n VGND 8.28f
xl0 D gate gate_n VGND VGND VPWR VPWR q0 dlpc_1
xl1 D gate gate_n VGND VGND VPWR VPWR q1 dlpc_1
xl2 D gate gate_n VGND VGND VPWR VPWR q2 dlpc_1
xl3 D gate gate_n VGND VGND VPWR VPWR q3 dlpc_1
xl4 D gate gate_n VGND VGND VPWR VPWR q4 dlpc_1
xl5 D gate gate_n VGND VGND VPWR VPWR q5 dlpc_1
xl6 D gate gate_n VGND VGND VPWR VPWR q6 dlpc_1
xl7 D gate gate_n VGND VGND VPWR VPWR q7 dlpc_1
.ends bank_b8

* pgenc_1 and six dlpc_1
.subckt bank_b6 CLK D VGND VPWR
xpgen CLK VGND VGND VPWR VPWR gate gate_n pgenc_1
cgate gate VGND 6.44f
cgate_n gate_n VGND 6.44f
xl0 D gate gate_n VGND VGND VPWR VPWR q0 dlpc_1
xl1 D gate gate_n VGND VGND VPWR VPWR q1 dlpc_1
xl2 D gate gate_n VGND VGND VPWR VPWR q2 dlpc_1
xl3 D gate gate_n VGND VGND VPWR VPWR q3 dlpc_1
xl4 D gate gate_n VGND VGND VPWR VPWR q4 dlpc_1
xl5 D gate gate_n VGND VGND VPWR VPWR q5 dlpc_1
.ends bank_b6
