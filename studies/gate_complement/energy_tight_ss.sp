energy_tight_ss: energy_ss with tighter solver tolerances, to check that the figures have converged
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp 25
.options reltol=1e-4 abstol=1e-14 vntol=1e-7
.include energy.inc
.end
