energy_ss: pgen_1 with dlp_1 against pgenc_1 with dlpc_1, clock energy per cycle at ss
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp 25
.include energy.inc
.end
