* buf_1: template with an input and an output pin
.subckt buf_1 A VGND VNB VPB VPWR Y
.ends buf_1
