* unlisted_port_1: the schematic lacks the Verilog model's output Y
.subckt unlisted_port_1 A VGND VNB VPB VPWR
.ends unlisted_port_1
