own_pulse: pgen_1's own pulse writes eight dlp_1 on the slowest clock

* pgen_1 drives the GATE pins of eight dlp_1, as in pulse_write and min_supply
xpgen clk VGND VGND VPWR VPWR gate pgen_1
x0 d gate VGND VGND VPWR VPWR q0 dlp_1
x1 d gate VGND VGND VPWR VPWR q1 dlp_1
x2 d gate VGND VGND VPWR VPWR q2 dlp_1
x3 d gate VGND VGND VPWR VPWR q3 dlp_1
x4 d gate VGND VGND VPWR VPWR q4 dlp_1
x5 d gate VGND VGND VPWR VPWR q5 dlp_1
x6 d gate VGND VGND VPWR VPWR q6 dlp_1
x7 d gate VGND VGND VPWR VPWR q7 dlp_1

vdd VPWR 0 {vdd}
vss VGND 0 0
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)

.control
set num_threads=1

* The clock has the slowest period, 30.52 us, with 100 ns edges. Rising edges at 2, 32.52 and
* 63.04 us capture 0, 1 and 0. D moves a quarter period before the next rising edge, so that it is
* steady from 7.63 us before each capturing edge until 22.89 us after it. Every latch is read just
* before the next rising edge, a whole period after the pulse that wrote it. The figure missed
* counts the reads, of 24, that do not hold the captured value within 10 % of a rail.
let supply = @vdd[dc]
let high = 0.9*supply
let low = 0.1*supply
alter @vclk[pwl] = [ 0 0 2u 0 2.1u $&supply 17.26u $&supply 17.36u 0 32.52u 0 32.62u $&supply 47.78u $&supply 47.88u 0 63.04u 0 63.14u $&supply 78.3u $&supply 78.4u 0 ]
alter @vd[pwl] = [ 0 0 24.89u 0 24.99u $&supply 55.41u $&supply 55.51u 0 ]
tran 40n 93.5u

let half = supply/2
meas tran width trig v(gate) val=$&half rise=2 targ v(gate) val=$&half fall=2
let missed = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran q find v(q$k) at=32.4u
  if q > low
    let missed = missed + 1
  end
  meas tran q find v(q$k) at=62.92u
  if q < high
    let missed = missed + 1
  end
  meas tran q find v(q$k) at=93.44u
  if q > low
    let missed = missed + 1
  end
end
echo pulse_width = $&width
echo missed = $&missed
.endc
.end
