* wrong_module_1: a schematic that agrees with the cell
.subckt wrong_module_1 A VGND VNB VPB VPWR
.ends wrong_module_1
