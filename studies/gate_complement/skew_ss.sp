skew_ss: PCLK to PCLK_N skew that eight dlpc_1 tolerate, at ss
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp 25
.include skew.inc
.end
