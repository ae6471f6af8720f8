* Behavioural stand-ins for pgen_1 and dlp_1, for testing the benches' searches.
* pgen_1's pulse lasts pgen_rc*ln(2) at half supply: PCLK is high while CLK is high and an RC copy of CLK is not.
* The copy follows a falling CLK fifty times faster, as the real chain resets faster than it delays.
* A latch's storage node follows D through latch_rc while GATE is above half supply, so a pulse writes
* when it stays above half supply for at least latch_rc*ln(2), and only while the supply exceeds latch_floor.
* A 0 is written through latch_rc times zero_factor. Q follows the storage node through a second node that
* moves only while GATE is low, unless transparent is 1, so that a latch fed back through an inverter
* toggles once per pulse, or races while transparent.
* With GATE low the node regenerates to the rail it is nearer, with a time constant of latch_rc/regen_speed.

.subckt pgen_1 CLK VGND VNB VPB VPWR PCLK
cdelay late VGND 1p
bdelay VGND late I = max(V(CLK,VGND) - V(late,VGND), 0)*1p/({pgen_rc}) + min(V(CLK,VGND) - V(late,VGND), 0)*1p/({pgen_rc}/50)
bout PCLK VGND V = (V(CLK,VGND) > 0.5*V(VPWR,VGND)) && (V(late,VGND) < 0.5*V(VPWR,VGND)) ? V(VPWR,VGND) : 0
.ends pgen_1

.subckt dlp_1 D GATE VGND VNB VPB VPWR Q
cstore s VGND 1p
bwrite VGND s I = ((V(GATE,VGND) > 0.5*V(VPWR,VGND)) && (V(VPWR,VGND) > {latch_floor})) ? (V(D,VGND) - V(s,VGND))*1p/({latch_rc}*(V(D,VGND) > V(s,VGND) ? 1 : {zero_factor})) : ((V(s,VGND) > 0.5*V(VPWR,VGND)) ? V(VPWR,VGND) - V(s,VGND) : -V(s,VGND))*1p/({latch_rc}/{regen_speed})
cfollow h VGND 1p
bfollow VGND h I = ((V(GATE,VGND) < 0.5*V(VPWR,VGND)) || ({transparent} > 0)) ? (V(s,VGND) - V(h,VGND))*1p/({latch_rc}/20) : 0
eout Q VGND h VGND 1
.ends dlp_1

.subckt dlp_1_slow D GATE VGND VNB VPB VPWR Q
cstore s VGND 1p
bwrite VGND s I = ((V(GATE,VGND) > 0.5*V(VPWR,VGND)) && (V(VPWR,VGND) > {slow_floor})) ? (V(D,VGND) - V(s,VGND))*1p/({slow_rc}) : ((V(s,VGND) > 0.5*V(VPWR,VGND)) ? V(VPWR,VGND) - V(s,VGND) : -V(s,VGND))*1p/({slow_rc}/20)
eout Q VGND s VGND 1
.ends dlp_1_slow

* dftspc_1 as a master and a slave: the master follows D while CLK is low, unless transparent_flop is 1, and
* the slave qn takes the master's inverse while CLK is high and the supply exceeds flop_floor. With CLK low,
* qn leaks towards VPWR through flop_leak, so a held 1 is lost after about flop_leak*ln(2).
.subckt dftspc_1 D CLK VGND VNB VPB VPWR Q
cmaster m VGND 1p
bmaster VGND m I = ((V(CLK,VGND) < 0.5*V(VPWR,VGND)) || ({transparent_flop} > 0)) ? (V(D,VGND) - V(m,VGND))*1p/({flop_rc}) : 0
cslave qn VGND 1p
bslave VGND qn I = ((V(CLK,VGND) > 0.5*V(VPWR,VGND)) && (V(VPWR,VGND) > {flop_floor})) ? (V(VPWR,VGND) - V(m,VGND) - V(qn,VGND))*1p/({flop_rc}) : (V(VPWR,VGND) - V(qn,VGND))*1p/({flop_leak})
eout Q VGND VPWR qn 1
.ends dftspc_1
