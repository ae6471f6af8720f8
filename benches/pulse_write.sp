pulse_write: pgen_1 into eight dlp_1, and the shortest pulse that writes the same eight

* The eight latches take GATE from pgen_1 or from a copy of its pulse gate and output stage.
* The two resistors switch the drivers, so both use the same latches with the same mismatch.
xpgen clk VGND VGND VPWR VPWR pulse pgen_1
xcopy source VGND VGND VPWR VPWR copy pulse_copy
rpgen pulse gate 1e-3
rcopy copy gate 1e15
x0 d gate VGND VGND VPWR VPWR q0 dlp_1
x1 d gate VGND VGND VPWR VPWR q1 dlp_1
x2 d gate VGND VGND VPWR VPWR q2 dlp_1
x3 d gate VGND VGND VPWR VPWR q3 dlp_1
x4 d gate VGND VGND VPWR VPWR q4 dlp_1
x5 d gate VGND VGND VPWR VPWR q5 dlp_1
x6 d gate VGND VGND VPWR VPWR q6 dlp_1
x7 d gate VGND VGND VPWR VPWR q7 dlp_1

* pgen_1's pulse gate and output stage, device for device, with the gate's delayed input held high
.subckt pulse_copy A VGND VNB VPB VPWR Y
XMgp1 pulse_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMgp2 pulse_n VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMgn1 pulse_n A gm VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XMgn2 gm VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XMop Y pulse_n VPWR VPB sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
XMon Y pulse_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
.ends pulse_copy

vdd VPWR 0 {vdd}
vss VGND 0 0
vclk clk 0 pwl(0 0 1 0)
vsource source 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)

.control
set num_threads=1

* the state lives in the const plot, which every transient can read and write
setplot const
let supply = @vdd[dc]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let ramp = 100n
let unit = 0
let step = 0
let stop = 0
let pulse_width = 0
let shortest = 0
let writes = 1
let written = 1
let lower = 0
let upper = 0
let trial = 0
let tries = 0
let margin = 0
let at_0 = 0
let at_1 = 0
let at_2 = 0
let e1 = 0
let e1r = 0
let e2 = 0
let e2r = 0
let e3 = 0
let e3r = 0
let e4 = 0
let e4r = 0
let e5 = 0
let e5r = 0
let e6 = 0
let e6r = 0
let d1 = 0
let d1r = 0
let d2 = 0
let d2r = 0

* one rising clock edge gives the time unit, the rough width of the pulse
alter @vclk[pwl] = [ 0 0 1u 0 1.1u $&supply ]
tran 100n 100u
meas tran rough trig v(gate) val=$&half rise=1 targ v(gate) val=$&half fall=1
let unit = rough

* pgen_1's own pulse captures 0, 1 and 0 on rising edges four units apart, D moving between them
let e1 = unit
let e1r = e1 + ramp
let e2 = 3*unit
let e2r = e2 + ramp
let e3 = 5*unit
let e3r = e3 + ramp
let e4 = 7*unit
let e4r = e4 + ramp
let e5 = 9*unit
let e5r = e5 + ramp
let e6 = 11*unit
let e6r = e6 + ramp
let d1 = 3*unit
let d1r = d1 + ramp
let d2 = 7*unit
let d2r = d2 + ramp
alter @vclk[pwl] = [ 0 0 $&e1 0 $&e1r $&supply $&e2 $&supply $&e2r 0 $&e3 0 $&e3r $&supply $&e4 $&supply $&e4r 0 $&e5 0 $&e5r $&supply $&e6 $&supply $&e6r 0 ]
alter @vd[pwl] = [ 0 0 $&d1 0 $&d1r $&supply $&d2 $&supply $&d2r 0 ]
let step = unit/25
let stop = 13*unit
tran $&step $&stop
meas tran width_pgen trig v(gate) val=$&half rise=2 targ v(gate) val=$&half fall=2
let pulse_width = width_pgen
let at_0 = 4.9*unit
let at_1 = 8.9*unit
let at_2 = 12.9*unit
foreach k 0 1 2 3 4 5 6 7
  meas tran q find v(q$k) at=$&at_0
  if q > low
    let writes = 0
  end
  meas tran q find v(q$k) at=$&at_1
  if q < high
    let writes = 0
  end
  meas tran q find v(q$k) at=$&at_2
  if q > low
    let writes = 0
  end
end

* the copy drives the same latches: set 0, write 1 with the trial width, set 1, write 0 with it
* Each latch is read 2.9 units after the trial pulse ends, as after pgen_1's own pulses, because a
* latch written near its limit takes microseconds to regenerate at ss.
alter @vclk[pwl] = [ 0 0 1 0 ]
alter rpgen = 1e15
alter rcopy = 1e-3
let unit = pulse_width
let e1 = 0.5*unit
let e1r = e1 + ramp
let e2 = 2.5*unit
let e2r = e2 + ramp
let e3 = 3.5*unit
let e3r = e3 + ramp
let e5 = 8*unit
let e5r = e5 + ramp
let e6 = 10*unit
let e6r = e6 + ramp
let e4 = 11*unit
let e4r = e4 + ramp
let d1 = 3*unit
let d1r = d1 + ramp
let d2 = 10.5*unit
let d2r = d2 + ramp
alter @vd[pwl] = [ 0 0 $&d1 0 $&d1r $&supply $&d2 $&supply $&d2r 0 ]
let step = unit/25
let stop = 15.5*unit
let lower = 0.3*pulse_width
let upper = 1.25*pulse_width

* the trial at the upper end first, then a bisection
while tries < 8
  if tries = 0
    let trial = upper
  else
    let trial = (lower + upper)/2
  end
  let at_2 = e3 + trial
  let t_end = at_2 + ramp
  let b_end = e4 + trial
  let b_endr = b_end + ramp
  let at_1 = t_end + 2.9*unit
  let at_0 = b_endr + 2.9*unit
  alter @vsource[pwl] = [ 0 0 $&e1 0 $&e1r $&supply $&e2 $&supply $&e2r 0 $&e3 0 $&e3r $&supply $&at_2 $&supply $&t_end 0 $&e5 0 $&e5r $&supply $&e6 $&supply $&e6r 0 $&e4 0 $&e4r $&supply $&b_end $&supply $&b_endr 0 ]
  tran $&step $&stop
  let written = 1
  foreach k 0 1 2 3 4 5 6 7
    meas tran q find v(q$k) at=$&at_1
    if q < high
      let written = 0
    end
    meas tran q find v(q$k) at=$&at_0
    if q > low
      let written = 0
    end
  end
  if written = 1
    let upper = trial
    meas tran width_copy trig v(gate) val=$&half rise=2 targ v(gate) val=$&half fall=2
    let shortest = width_copy
  else
    let lower = trial
    if tries = 0
      let tries = 8
    end
  end
  let tries = tries + 1
end

if writes = 1
  if shortest > 0
    let margin = pulse_width/shortest
  end
end
echo pulse_width = $&pulse_width
echo shortest = $&shortest
echo writes = $&writes
echo margin = $&margin
.endc
.end
