pulse_tt: shortest pulse that writes eight dlp_1 from pgen_1's stage and eight dlpc_1 from pgenc_1's, at tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.include pulse.inc
.end
