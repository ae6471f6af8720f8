* ok_1: template only
.subckt ok_1 VGND VPWR
.ends ok_1
