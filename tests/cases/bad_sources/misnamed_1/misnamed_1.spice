* misnamed_1: the subcircuit carries another cell's name
.subckt misnamed_2 A VGND VNB VPB VPWR
.ends misnamed_2
