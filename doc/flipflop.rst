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
inverter, and nine more devices that keep its nodes driven through both
phases of the clock. It is 13 sites wide (Template, section dftspc_1).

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
     - Mp3, Mpky, Mn2, Mn3
     - Low: precharged high. High: falls on the edge if x is high, so y is
       the NAND of x and CLK.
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
where it is 0.4 times. A node that floats low is therefore pulled up, and at
sf_0p50 (the kit's fs section) and at ff_0p50 that takes 4 to 13 us, less
than the 15.26 us half period of the 32.768 kHz clock (see Sizing below). A
node that floats high is held by the pMOS leakage at most corners, but at
fs_0p50 the nMOS wins, and y, left high after a captured 1, let Q go after
230 us (schematic, no mismatch). Every node therefore gets a keeper for each
value that it can float at.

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
   * - Mpky
     - y high
     - x is low. With CLK low, Mp3 holds y high anyway.

After a captured 0, x stays high, so Mn2 and Mn3 hold y low. Without Mpky,
the characteriser's leakage runs at ss_0p50 found the supply current of the
two states with CLK high and Q high still moving after 1.6 ms, because y was
still settling.

No keeper is turned on by a node that changes just after the edge. A keeper
on x gated by y, which we tried first, races the evaluation of y when a 0
is captured: y is still precharged, and the keeper discharges x before y has
fallen. Keepers gated by qn race in the same way, and long-channel keepers
load the node they are meant to hold with their gate or channel charge. The
keepers are minimum devices (0.42 um wide, 0.15 um long), and the main path
keeps dlp_1's 0.42 um nMOS and 1.05 um pMOS, but for Mn2 and Mn3, which
discharge y, at 0.63 um (see Sizing). Mnkx shares b's diffusion with Mn2, and
its gate is too close to Mn2's for a step in the diffusion, so it is 0.63 um
wide as well.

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
D moves 200 ns after the edge at 0.50 V, and e-fold later for every 40 mV less
supply, because the hold is set by y's fall through two stacked nMOS in weak
inversion, which slows faster than the gate delays (e-fold for every 60 mV).
It moves no later than a quarter of the period (7.63 us), which it reaches
below 0.354 V. The figure is dftspc_1_vmin_v.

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

Sizing
======

Every main-path device keeps dlp_1's widths, and every keeper is a minimum
device, so the sizing evidence is whether each node keeps its value at the
corners where the leakage is worst. The runs below are the dynamic_hold deck
at 0.50 V. The plain TSPC (studies/held_time/plain_tspc.spice, the nine
transistors and the output inverter without keepers) ran as a schematic
without mismatch, from ``studies/held_time/hand_check.py --plain``. dftspc_1
ran on its extracted netlist with 30 mismatch samples, from ``signoff sim
signoff/corners.toml dynamic_hold --corner C --samples 30`` on 2026-12-21,
with Mn2 and Mn3 at 0.63 um.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Corner
     - Plain TSPC, held time
     - dftspc_1, 30 samples
   * - tt_0p50
     - 30.52 us
     - 30.52 us in all 30 (CI run, see Results)
   * - ss_0p50
     - 30.52 us
     - 30.52 us in all 30 (CI run, see Results)
   * - ff_0p50
     - 4.7 us after a 1, 12.4 us after a 0
     - 30.52 us in all 30, Q at least 0.941 of the supply on its side
   * - sf_0p50 (kit fs, fast pMOS)
     - 6.8 us after a 1, 4.1 us after a 0
     - 30.52 us in all 30, Q at least 0.909 of the supply on its side
   * - fs_0p50 (kit sf, fast nMOS)
     - 30.52 us
     - 30.52 us in all 30, Q at least 0.937 of the supply on its side

The first drawing had Mn2 and Mn3 at 0.42 um, and at sf_0p50 it kept
30.52 us in 23 samples, while seven lost the capture of a 0 at the edge (a
held time of 0). The nMOS stack of Mn2 and Mn3 sank only 1.2 nA from y there
(18 nA at tt), so y took about 1.5 us to fall, and D rising 200 ns after the
edge discharged x through Mn1 and Mns before Mns had opened. Without mismatch
the cell captured with D moving 50 ns after the edge, and in a 16-sample run
of our own at the kit's fs section, the two samples that failed with D moving
at 200 ns captured and held with D moving at 2 us. The hold time of dftspc_1
therefore spreads widely under mismatch where the nMOS are slow. In a
30-sample run of our own at ss, widening Mn2 and Mn3 to 0.63 um took the
failures from two to none, and with that width all 30 samples keep both
values at every corner above.

The minimum-supply row was run at the two fast corners in the same way
(``signoff sim signoff/corners.toml min_supply``). At ff_0p50 dftspc_1
works down to 0.200 to 0.225 V, and at sf_0p50 it needs 0.388 to 0.456 V,
with 25 of 30 samples above 0.40 V. That stands on the pending list. The
failing samples were not examined, and the slow nMOS stack of y is the first
suspect.

Hand check of the held time
---------------------------

``studies/held_time/hand_check.py`` takes the extracted netlist, removes x's
low keeper Mnkx, and runs the dynamic_hold deck on it without mismatch. x
then floats low after a captured 1, and the pMOS leakage through Mp1 and Mp2
pulls it up. The same script measures, on that netlist in the held state,
the current that the cell drives into x held at 0 V, x's capacitance (from an
AC run at 1 kHz), and the level of x at which Q falls to half the supply in a
DC sweep. The hand figure is the time D takes to move (225 ns) plus C times
that level over the current. On 2026-12-21:

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance of x
     - Leakage into x
     - Trip level
     - By hand
     - Bench
   * - sf_0p50 (kit fs)
     - 5.46 fF
     - 230 pA
     - 0.389 V
     - 9.49 us
     - 14.93 us
   * - ff_0p50
     - 5.31 fF
     - 116 pA
     - 0.269 V
     - 12.62 us
     - 21.23 us

The bench holds 1.6 to 1.7 times as long as the hand figure. The hand figure
stops when x reaches the DC trip level, while y still has to be discharged
through Mn2, whose gate is only just above that level, before Q falls. Both
are well short of 30.52 us, so x needs its keeper.

Results
=======

The sign-off runs both rows on the extracted netlist at tt_0p50 and ss_0p50
with 30 samples each. The figures are from ``signoff run
signoff/detenta.toml`` on 2026-12-22, with Mn2 and Mn3 at 0.63 um.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_0p50
     - ss_0p50
   * - dynamic_hold
     - at least 30.52 us
     - 30.52 us in all 30
     - 30.52 us in all 30
   * - min_supply_dftspc_1
     - at most 0.40 V
     - 0.269 to 0.306 V
     - 0.356 to 0.400 V
   * - min_supply_dftspc_1_stretch
     - at most 0.30 V
     - one above 0.30 V
     - all above 0.30 V

With Mn2 and Mn3 at 0.42 um, dynamic_hold lost the capture of a 0 in three
samples at ss, and 15 samples of min_supply_dftspc_1 at ss lay above 0.40 V,
up to 0.456 V (with D moving e-fold later for every 60 mV then). The
min_supply deck draws pgen_1's mismatch before the flip-flop's, so the
flip-flop's 30 samples change whenever pgen_1 changes. One sample of an
earlier draw (``signoff run signoff/detenta.toml``, 2026-12-21) reached
0.406 V at ss, a single search step over 0.40 V. It was
not examined, and it stays on the pending list.

The Liberty figures of dftspc_1 are in the document Characterisation. Its
minimum CLK high time grows with the load on Q, because Q switches qn's
keepers, so the Liberty gives the width that max_capacitance needs
(Characterisation, section Method). Its
area is 24.40 um², 1.22 times the kit's sky130_fd_sc_hd__dfxtp_1 (20.02 um²),
which has 24 devices to our 20 in a row two thirds as tall.
