dynamic_hold: dftspc_1 keeps Q with the clock held high and then low for 30.52 us while D has moved

* Q starts low, so the first edge captures a 1 and the second a 0, each a change of Q. D moves to the
* other value hold_after past each rising edge and stays there for the rest of the period.
xdut d clk VGND VGND VPWR VPWR q dftspc_1
cq q VGND 4.8f
.ic v(xdut.qn)={vdd}

vdd VPWR 0 {vdd}
vss VGND 0 0

.param half_period=30.52u ramp=100n hold_after=200n
.param rise_1=2u fall_1={rise_1 + half_period} rise_2={fall_1 + half_period} fall_2={rise_2 + half_period}

vclk clk 0 pwl(0 0 {rise_1 - ramp/2} 0 {rise_1 + ramp/2} {vdd} {fall_1 - ramp/2} {vdd} {fall_1 + ramp/2} 0
+ {rise_2 - ramp/2} 0 {rise_2 + ramp/2} {vdd} {fall_2 - ramp/2} {vdd} {fall_2 + ramp/2} 0)
vd d 0 pwl(0 {vdd} {rise_1 + hold_after} {vdd} {rise_1 + hold_after + ramp} 0
+ {rise_2 + hold_after} 0 {rise_2 + hold_after + ramp} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 124.08u 0 50n
wrdata dynamic_hold.txt v(VPWR) v(clk) v(d) v(q)
.endc
.end
