skew_tt: PCLK to PCLK_N skew that eight dlpc_1 tolerate, at tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.include skew.inc
.end
