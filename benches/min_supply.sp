min_supply: the lowest supply at which each register captures and holds both values on a 30.52 us clock

* dlp_1 is clocked through pgen_1, which drives eight of them
xpgen clk_latch VGND VGND VPWR VPWR gate pgen_1
x0 d gate VGND VGND VPWR VPWR q0 dlp_1
x1 d gate VGND VGND VPWR VPWR q1 dlp_1
x2 d gate VGND VGND VPWR VPWR q2 dlp_1
x3 d gate VGND VGND VPWR VPWR q3 dlp_1
x4 d gate VGND VGND VPWR VPWR q4 dlp_1
x5 d gate VGND VGND VPWR VPWR q5 dlp_1
x6 d gate VGND VGND VPWR VPWR q6 dlp_1
x7 d gate VGND VGND VPWR VPWR q7 dlp_1

* the flip-flop has a clock of its own, so that each register's search leaves the other idle
xff d clk_flop VGND VGND VPWR VPWR qf dftspc_1

vdd VPWR 0 {vdd}
vss VGND 0 0
vclk_latch clk_latch 0 pwl(0 0 1 0)
vclk_flop clk_flop 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)

.control
set num_threads=1

* the state lives in the const plot, which every transient can read and write
setplot const
let supply = 0
let high = 0
let low = 0
let passes = 0
let passing = 0
let failing = 0
let bisecting = 0
let tries = 0
let largest = 0
let vmin = 0

* register 0 is dlp_1 through pgen_1 and register 1 is dftspc_1
foreach register 0 1
  let supply = 0.45
  let passing = 0
  let failing = 0
  let bisecting = 0
  let tries = 0

  * A trial at one supply: rising edges at 2, 32.52 and 63.04 us capture 0, 1 and 0, and Q is read just
  * before the next rising edge, a full period later. For dlp_1, D moves to the next value on each
  * falling edge. For dftspc_1 it moves just after the hold time that follows each rising edge, so that
  * the flip-flop holds each value with D at the other for the whole period. The flip-flop's hold time
  * is set by its stacked nMOS in weak inversion and grows e-fold for every 40 mV less supply, faster
  * than the gate delays, so D moves that much later, but never later than a quarter of the period.
  * The sources follow the supply, so no input drives a register above its own rail.
  * The supply walks down from 0.45 V in 50 mV steps to the first failure, then three bisections follow.
  * A register that fails at 0.45 V is tried at 0.50 V, and the bisection runs between the two.
  * Gate delays grow about e-fold for every 60 mV less supply, and the largest time step follows them.
  while tries < 12
    let largest = 40n*exp((0.5 - supply)/0.06)
    let hold_after = 200n*exp((0.5 - supply)/0.04)
    if hold_after > 7.63u
      let hold_after = 7.63u
    end
    alter vdd dc = $&supply
    if $register = 0
      alter @vclk_latch[pwl] = [ 0 0 2u 0 2.1u $&supply 17.26u $&supply 17.36u 0 32.52u 0 32.62u $&supply 47.78u $&supply 47.88u 0 63.04u 0 63.14u $&supply 78.3u $&supply 78.4u 0 ]
      alter @vclk_flop[pwl] = [ 0 0 1 0 ]
    else
      alter @vclk_latch[pwl] = [ 0 0 1 0 ]
      alter @vclk_flop[pwl] = [ 0 0 2u 0 2.1u $&supply 17.26u $&supply 17.36u 0 32.52u 0 32.62u $&supply 47.78u $&supply 47.88u 0 63.04u 0 63.14u $&supply 78.3u $&supply 78.4u 0 ]
    end
    if $register = 0
      alter @vd[pwl] = [ 0 0 17.26u 0 17.36u $&supply 47.78u $&supply 47.88u 0 ]
    else
      let move_1 = 2.05u + hold_after
      let moved_1 = move_1 + 0.1u
      let move_2 = 32.57u + hold_after
      let moved_2 = move_2 + 0.1u
      let move_3 = 63.09u + hold_after
      let moved_3 = move_3 + 0.1u
      alter @vd[pwl] = [ 0 0 $&move_1 0 $&moved_1 $&supply $&move_2 $&supply $&moved_2 0 $&move_3 0 $&moved_3 $&supply ]
    end
    tran $&largest 93.5u
    let high = 0.9*supply
    let low = 0.1*supply
    let passes = 1
    if $register = 0
      set outputs = ( q0 q1 q2 q3 q4 q5 q6 q7 )
    else
      set outputs = ( qf )
    end
    foreach output $outputs
      meas tran q find v($output) at=32.0u
      if q > low
        let passes = 0
      end
      meas tran q find v($output) at=62.5u
      if q < high
        let passes = 0
      end
      meas tran q find v($output) at=93.0u
      if q > low
        let passes = 0
      end
    end
    if passes = 1
      let passing = supply
    else
      let failing = supply
    end
    let tries = tries + 1

    if bisecting > 0
      let bisecting = bisecting + 1
      let supply = (passing + failing)/2
      if bisecting > 3
        let tries = 12
      end
    else
      if passing > 0
        if failing > 0
          let bisecting = 1
          let supply = (passing + failing)/2
        else
          let supply = supply - 0.05
          if supply < 0.199
            let tries = 12
          end
        end
      else
        if supply < 0.49
          let supply = 0.5
        else
          let tries = 12
        end
      end
    end
  end

  * a register that fails at 0.50 V is reported at 0.55 V, above the nominal supply
  let vmin = passing
  if passing = 0
    let vmin = 0.55
  end
  if $register = 0
    echo dlp_1_vmin_v = $&vmin
  else
    echo dftspc_1_vmin_v = $&vmin
  end
end
.endc
.end
