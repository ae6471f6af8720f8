* tap_1: well and substrate tie, no devices
.subckt tap_1 VGND VPWR
.ends tap_1
