* clk_1: template with one clock pin
.subckt clk_1 CK VGND VNB VPB VPWR
.ends clk_1
