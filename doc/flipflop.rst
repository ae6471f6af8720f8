==============
TSPC flip-flop
==============

Bits 6 to 10 of the accumulator are stored in dftspc_1, a rising-edge D
flip-flop in true single-phase clocking (TSPC). It takes CLK as it comes and
makes no inverted clock, so its clock load is three pMOS and three nMOS gates.
Its schematic is cells/dftspc_1/dftspc_1.spice.

The circuit
===========

The cell is the nine-transistor TSPC of Yuan and Svensson with an output
inverter, and eight more devices that keep its nodes driven through both
phases of the clock.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Node
     - Driven by
     - While CLK is low, and while CLK is high
   * - x
     - Mp1, Mp2, Mn1, Mns
     - Low: the inverse of D. High: kept at the value it had at the edge.
   * - xb
     - Mpxb, Mnxb
     - The inverse of x, for x's low keeper.
   * - y
     - Mp3, Mn2, Mn3
     - Low: precharged high. High: falls on the edge if x is high.
   * - qn
     - Mp4, Mn4, Mn5
     - Low: kept. High: the inverse of y.
   * - Q
     - Mop, Mon
     - The inverse of qn.

A plain TSPC leaves three nodes floating for the whole of one phase: x and
y while CLK is high, once D has moved, and qn while CLK is low. At 0.50 V
the off current of a 1.05 um pfet_01v8 is 12 to 700 times that of a
0.42 um nfet_01v8_lvt at every corner but fs_0p50 (the kit's sf section),
where it is 0.4 times. A node that floats high is therefore held there by
the pMOS leakage, while a node that floats low is pulled up. At sf_0p50 (the
kit's fs section) and at ff_0p50 that takes 4 to 13 us, less than the
15.26 us half period of the 32.768 kHz clock (see Sizing below). Each node
that can float low therefore gets an nMOS keeper, and qn, which carries
both values, gets a pMOS keeper as well.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Keeper
     - Holds
     - On when
   * - Mns
     - x high
     - Mn1's foot opens once y has fallen, so D rising after a captured 0
       cannot discharge x. Mpkx (gate y) then holds x at VPWR.
   * - Mnkx
     - x low
     - xb is high and CLK is high (through Mn3). xb follows x, so the keeper
       is off at the edge that captures a 0.
   * - Mnkq
     - qn low
     - Q is high and CLK is low (Mn5 is on, because y is precharged).
   * - Mpkq1, Mpkq2
     - qn high
     - Q is low and CLK is low.

With x held, y needs no keeper of its own. After a captured 0, x stays
high, so Mn2 and Mn3 hold y low. After a captured 1, x stays low and y
floats high, where the pMOS leakage keeps it.

No keeper is turned on by a node that changes just after the edge. A keeper
on x gated by y, which we tried first, races the evaluation of y when a 0
is captured: y is still precharged, and the keeper discharges x before y has
fallen. Keepers gated by qn race in the same way, and long-channel keepers
load the node they are meant to hold with their gate or channel charge. Every
keeper is a minimum device (0.42 um wide, 0.15 um long), and the main path
keeps dlp_1's 0.42 um nMOS and 1.05 um pMOS.

Benches
=======

dynamic_hold
------------

The deck benches/dynamic_hold.sp clocks one dftspc_1, with 4.8 fF on Q, through
two whole periods of the slowest clock: CLK is high for 30.52 us and low for
30.52 us, with edges of 100 ns. Q starts low (an initial condition on qn), so
the first rising edge captures a 1 and the second a 0, and each capture
changes Q. D moves to the other value HOLD_AFTER after each rising edge and
stays there, so the flip-flop holds each value with D at the opposite one for
the whole period. The deck writes the waveforms, and benches/held_time.py
reads them.

For each rising edge, held_time.py takes the captured value from D at the
edge, and refuses a D that lies between a tenth and nine tenths of the supply
there, or that has not moved to the other value by the falling edge. Q keeps
a value while it lies within a tenth of the supply of that value's rail. In
the high phase the held time runs from the rising edge until Q leaves the
band, after it has first reached it. In the low phase it runs from the
falling edge. A phase in which Q never leaves the band counts whole, so a
pass prints 30.52 us. A value lost while CLK is high has no low phase, and
its high phase is its figure. The figure held_us is the shortest of these, and
the script also prints each phase's time and worst_share, the least share of
the supply on the captured value's side that Q reached after it got there.

min_supply
----------

dftspc_1 joins pgen_1 and its eight dlp_1 in benches/min_supply.sp, with a
clock of its own. The deck runs the supply search of the Pulsed register
document once for each register, while the other's clock stays low. For
dftspc_1, D moves to the next value just after the hold time that follows each
rising edge, so every value is held with D at the other for a whole period.
The hold time is scaled with the supply as the gate delays are, e-fold for every
60 mV less. The figure is dftspc_1_vmin_v.

Tests
-----

tests/test_held_time.py holds the held-time script against made-up
waveforms: a value lost 20 ns short of the limit, a longer phase kept 20 ns
past it, the shorter of two captures in both orders and with either value
first, a value never captured, a waveform that stops early, a D that never
moves, one captured value only, and missing and garbled files. The bench tests
(tests/test_benches.py) run both decks on a behavioural stand-in for dftspc_1,
whose lowest working supply, leakage of the held state and hold behaviour are
set by parameters.
