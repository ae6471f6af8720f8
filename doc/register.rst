================
Pulsed register
================

Bits 0 to 5 of the accumulator are stored in dlp_1 latches that are opened by
a short pulse. One pgen_1 makes a high pulse on PCLK for each rising edge of
CLK and drives the GATE pins of up to eight dlp_1, so the pair behaves as a
rising-edge register whose hold time is the pulse width. The pulse must be
wide enough to write every latch, and no wider, because a wider pulse only
adds hold time.

pgen_1
======

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock; each rising edge starts one pulse
   * - PCLK
     - output
     - the pulse, high from shortly after CLK rises until the delay chain
       has passed the edge, and never longer than CLK is high
   * - VPWR, VGND, VPB, VNB
     - inout
     - supply and bodies, as in every detenta cell

CLK passes through a chain of non-inverting stage pairs, then an inverter
(late_n), and a NAND2 of CLK and late_n gives pulse_n, which a four-finger
inverter drives onto PCLK. The pulse therefore lasts from CLK rising until
late_n falls, and ends early if CLK falls first.

The latch is written through its input clocked inverter, an nMOS stack of
two 0.42 um devices for one value and a pMOS stack of two 1.05 um devices
for the other. The n/p current ratio moves from 1.9 at ss to 3.7 at ff
(Specification, section Devices), so a
chain of plain inverters that covers the write time at one corner gives a
runt at another. Each edge of the pulse's own path through the chain
therefore passes through a copy of one of these stacks. In a pair, the first
stage pulls down through two 0.42 um nMOS in series and the second pulls up
through two 1.05 um pMOS in series, and the first stage's output is loaded by
the same 2.52 um of gate as the latch's storage node. The opposite edges,
which only return the chain to rest after CLK falls, go through single
devices, so the chain returns to rest faster than it delays. With the
30.52 us clock it is back at rest before the next rising edge down to
0.36 V at tt (min_supply, section Results).

The chain has four pairs. Mismatch spreads pgen_1's pulse and each latch's
write time independently, so the pulse must cover the slowest of eight
latches in the low tail of their ratio. At ss_0p50 the natural logs of the
pulse have a median of ln(5.96 us) and a sigma of 0.172 (``signoff sim
signoff/detenta.toml pulse_write --corner ss_0p50 --samples 100``,
2026-12-22). The logs of the shortest writing pulse of eight latches have a
median of ln(1.82 us) and a sigma of 0.173 (the same command with
``--samples 300`` on the same day, when pgen_1 had three pairs; the latches
are the same, and the search reached its floor in 2 samples). Taken as
independent normal logs, a pulse shorter than the writing pulse lies
ln(5.96 / 1.82) / sqrt(0.172^2 + 0.173^2) = 4.9 sigma out. This is a model
fitted on a few hundred samples, and it says little about the far tail. The
simulations that bound it share none of its samples: own_pulse missed no
read in 3,000 groups at ss_0p50 (``signoff sim signoff/detenta.toml
own_pulse --corner ss_0p50 --samples 300 --seed S`` for S from 5 to 14,
2026-12-22). Nor did it miss one in 300 samples at each corner of the
Specification's corner table (section Results); at ss_0p50 those samples
draw pgen_1's mismatch as the fit's first 100 do.

Removing a pair never flips the pulse's polarity. A chain one pair shorter
than pgen_1's leaves margins below 1.2 at ss (planted fault short_chain,
section Results).

The output stage is sized for eight GATE loads and their wiring: a pMOS of
4.2 um and an nMOS of 1.68 um, drawn as four fingers.

The Verilog model (cells/pgen_1/pgen_1.v) raises PCLK on each rising CLK and
drops it WIDTH ns later or when CLK falls, whichever comes first. WIDTH is
the pulse of the extracted cell at ss_0p50 without mismatch, 5.29 us
(section Results).

Should the latches lose their GATE inverter?
============================================

dlp_1 makes gate_n from GATE with an inverter of its own. pgen_1 could send
both phases instead, which takes two devices out of every latch and puts a
second output stage and a second clock net in their place. We keep the local
inverter unless the complementary pulse saves both area and energy over
eight latches. The study (reports/gate_complement.md, decks in
studies/gate_complement) compared the two on schematics without mismatch,
with 0.2 fF/um of wiring on every clock net.

.. list-table::
   :header-rows: 1

   * - Eight latches and their generator
     - Local inverter
     - Complementary pulse
   * - Area, sites (estimated for the complementary cells)
     - 107
     - 104 or 105
   * - Clock energy per cycle, tt (D low)
     - 18.56 fJ
     - 17.77 fJ
   * - Clock energy per cycle, ss (D low)
     - 17.75 fJ
     - 17.06 fJ
   * - Generator's pulse, tt and ss
     - 736 and 3048 ns
     - 813 and 3443 ns

The energy saving is about 4 % with eight latches and 2 % with six, and
would be lost if the second clock net were a few micrometres longer than the
first. The area saving rests on a 9-site latch whose GATE_N pin is not drawn
and on a generator counted to within a site, and with six latches it is 0 or
1 site. The study does not show an area saving, so the local inverter stays.
The complementary pulse would also be 10 to 13 % wider, which adds hold
time, and every bank would need a second clock net. The figures are for the
five-pair chain that pgen_1 had when the study ran, which both sides share.

Benches
=======

Each row of the specification that concerns this register has a SPICE deck
in benches/, named as the bench that the row's figure names. The sign-off
runs every deck on the extracted netlists, at tt_0p50 and ss_0p50, for 30
mismatch samples. Every deck searches inside one ngspice process with
``alter`` on its sources, so a sample keeps its mismatch through the search
and the models are loaded once.

pulse_write
-----------

pgen_1 drives eight dlp_1. A copy of pgen_1's pulse gate and output stage
(the subcircuit pulse_copy in the deck, device for device, with the gate's
delayed input tied high) drives the same eight latches, and two resistors
switch GATE between the two drivers, so both pulses are judged on latches
with the same mismatch. Both pulses are measured at half supply on the GATE
net.

1. One rising CLK edge gives the pulse's rough width, the time unit of the
   rest of the run.
2. Three rising CLK edges, four units apart, capture 0, 1 and 0. Every latch
   is read a tenth of a unit before the next edge. The second pulse is
   pgen_1's width.
3. The copy's source writes 0, then a pulse of trial width writes 1, a wide
   pulse writes 1 again, and a pulse of trial width writes 0. The trial
   starts at 1.25 times pgen_1's width, and seven bisections between 0.3 and
   1.25 times it follow. The copy's width at the shortest trial that writes
   both values into all eight latches is the shortest writing pulse.

Every latch is read 2.9 units after the end of the pulse that wrote it, for
pgen_1's pulses and the copy's alike, because a latch written near its limit
takes microseconds to regenerate at ss.

The figure margin is pgen_1's width over the shortest writing pulse. It is 0
when pgen_1's own pulse fails to write both values into all eight latches,
or when the copy does not write even at 1.25 times that width. The search
resolution is 0.74 % of pgen_1's width, so the printed margin lies at most
2 % below the true one at the upper limit of 2.5. When every trial writes,
the search ends at its floor and the printed margin is a lower bound. In
the run of section Results the least margin printed from the floor is 3.43,
well past the upper limit. The copy is a schematic
without wiring, and the GATE net lacks PCLK's 1.12 fF of wiring (the netlist
of ``signoff extract``, 2026-12-22) while the copy drives it. The first
transient holds CLK high for 99 us, so the deck also runs at 0.40 V and ss,
where the pulse lasts 42.7 us (section Minimum supply).

own_pulse
---------

The pulse write row asks pgen_1's own pulse to write both values into all
eight latches in every sample, and pulse_write judges that on its 30 samples
only. own_pulse judges the same clause on more samples, and costs about a
tenth of a pulse_write run. pgen_1 drives eight dlp_1 from the slowest clock,
a 30.52 us period with 100 ns edges. Rising edges at 2, 32.52 and 63.04 us
capture 0, 1 and 0. D moves a quarter period before each capturing edge, so
it is steady from 7.63 us before the edge until 22.89 us after it. Every
latch is read just before the next rising edge. The figure missed counts the
reads, of 24, that do not hold the captured value within 10 % of a rail. The
row own_pulse_write asks for none in 100 samples at ss_0p50, where the write
margin is least. That is as many as CI's time allows.

race_through
------------

One pgen_1 drives one dlp_1, another drives eight, and every latch has its
own minimum inverter from Q to D (feedback_inverter in the deck). CLK rises
four times, 15 us apart, and stays high for 7.5 us. The deck writes the waveforms, and
benches/count_toggles.py counts, for every latch and every clock period, the
full swings of Q between 30 % and 70 % of the supply. A swing that stops
between the two never counts. The figure toggles_per_edge is the count
furthest from one, the larger where two are as far.

min_supply
----------

pgen_1 drives eight dlp_1 from a clock of 30.52 us period, and D moves on
each falling CLK edge. Three rising edges capture 0, 1 and 0, and every
latch must hold each value for a whole period. The supply, CLK and D start
at 0.45 V and walk down in steps of 50 mV to the first supply where a latch
fails, then three bisections follow. A register that fails at 0.45 V is
tried at 0.50 V, and the bisection runs between the two. The figure dlp_1_vmin_v is the lowest
passing supply found, to 6.25 mV. A register that fails at 0.50 V is
reported at 0.55 V, and one that passes at 0.20 V stops there. The largest
time step follows the supply (40 ns at 0.50 V, e-fold for every 60 mV less),
because every delay grows about that fast.

Tests
-----

tests/test_benches.py runs the decks of pulse_write, own_pulse, race_through
and min_supply on behavioural stand-ins for pgen_1 and dlp_1
(tests/cases/benches/standins.spice), whose pulse, shortest writing pulse
and lowest working supply are set by parameters. The tests take a ratio just
inside and just past each limit of pulse_write, a pulse 5 % either side of
the stand-in latch's write time for own_pulse, a pulse that writes only one
value, a pulse that never comes, a supply just above and just below 0.40 V
and 0.30 V, and a slow latch in the first and in the last place.
tests/test_count_toggles.py holds the toggle count against made-up waveforms
with known counts, and against missing and garbled files, which must fail.

Results
=======

The sign-off judges the rows on the mismatch samples of each corner, 30 per
corner and 100 at ss_0p50 for own_pulse_write. The figures below are from
``signoff run signoff/detenta.toml`` on 2026-12-22, with pgen_1 drawn with
four stage pairs.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_0p50
     - ss_0p50
   * - pulse_write
     - 1.2 to 2.5
     - 2.33 to 3.93, 26 samples above
     - 1.73 to 4.29, 21 samples above
   * - own_pulse_write
     - no read missed
     - not judged in CI
     - none missed in 100 samples
   * - race_through
     - exactly 1
     - 4 to 8 toggles
     - 6 to 10 toggles
   * - min_supply_dlp_1
     - at most 0.40 V
     - 0.356 to 0.388 V
     - 0.444 to 0.475 V
   * - min_supply_dlp_1_stretch
     - at most 0.30 V
     - 0.356 to 0.388 V
     - 0.444 to 0.475 V

pgen_1's own pulse writes 0, 1 and 0 into all eight latches in every sample
of pulse_write at both corners and of own_pulse_write. pulse_write, race_through and
min_supply_dlp_1 miss, and the misses stand on the pending list with these
figures.

own_pulse with ``signoff sim signoff/corners.toml own_pulse --corner CORNER
--samples 300`` on 2026-12-22 missed no read at any of the seven corners of
the Specification's corner table:

.. list-table::
   :header-rows: 1

   * - Corner
     - pgen_1's pulse in 300 samples
   * - tt_0p50
     - 0.96 to 1.76 us
   * - ss_0p50
     - 3.53 to 9.10 us
   * - ff_0p50
     - 0.32 to 0.49 us
   * - sf_0p50 (the kit's fs section)
     - 4.20 to 11.32 us
   * - fs_0p50 (the kit's sf section)
     - 1.96 to 2.84 us
   * - tt_0p45
     - 2.03 to 4.42 us
   * - ss_0p45
     - 9.27 to 15.60 us, ended by CLK falling in the longest

Pulse write
-----------

Without mismatch (``signoff sim signoff/detenta.toml pulse_write --samples
0``, 2026-12-22) the pulse is 1.21 us at tt and 5.29 us at ss, and the shortest writing
pulse 0.31 us at tt. At ss every trial wrote, so the printed 1.24 us is the
search's floor and the true figure lies below it; the margin is 3.89 at tt
and at least 4.26 at ss. The 30 samples of the sign-off run of section
Results (read from its run logs) spread much further:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p50
     - ss_0p50
   * - pgen_1's pulse
     - 0.94 to 1.59 us (1.68 times)
     - 3.55 to 7.87 us (2.22 times)
   * - shortest writing pulse, worst of eight latches
     - 0.35 to 0.51 us (1.47 times)
     - 1.31 to 2.83 us (2.16 times)

In 5 samples at tt and 4 at ss every trial wrote, and their margins, 3.43
and above, are lower bounds.

The row asks every sample to lie between 1.2 and 2.5, a window 2.08 times
wide. At ss the shortest writing pulse alone spreads 2.16 times, so even a
pulse of fixed width would leave samples outside, and pgen_1's own devices
spread the pulse as much again. At 0.5 V both devices work near threshold,
where a threshold shift of one sigma (21.7 mV for a 0.42 um nfet_01v8_lvt)
changes the current below threshold by exp(21.7 / 40.6) = 1.7 times, with n =
1.58 from the device fit at tt (Retention model, section Device fit) and kT/q
= 25.7 mV. Each value is written through a few small devices in series, the
two 0.42 um nMOS of the input stack for one value and the GATE inverter's 0.42
um nMOS with the pMOS stack for the other, so every latch draws its own write
time and the slowest of eight sets the shortest writing pulse.

The pair count is chosen on the side of writing (section pgen_1). Every
sample outside the row lies above 2.5, where the pulse is longer than it
needs to be, which costs hold time and no function. With one pair less (the
planted fault short_chain, in the sign-off's faults check) the row reads 1.47
to 3.22 at tt and 1.16 to 4.10 at ss, with one sample below 1.2 at ss. The
sign-off cannot count the fault as caught while the row fails without it.

Race-through
------------

While GATE is high a dlp_1 passes D to Q, and the inverter returns the new Q
to D, so the latch oscillates for as long as the pulse lasts. Four to ten
toggles within pulses of 0.94 to 7.87 us mean that each pass round the loop
takes between a tenth and a quarter of the pulse, while every pulse that
writes all eight latches must be longer than the slowest latch's shortest
writing pulse. No pulse width meets both rows. A latch fed from its own output
through a single inverter needs a delay in its data path longer than the
pulse, or a latch that is not transparent while it is written, and either
is a change to the plan that needs its own review.

Minimum supply
--------------

At tt the register captures and holds both values down to 0.356 to 0.388 V
with the 30.52 us clock in the 30 samples of ``signoff run
signoff/detenta.toml`` on 2026-12-22, so the row is met on those samples
only. It has been seen failing at 0.40 V and tt_0p50 in a group outside the
30, run before pgen_1 had its fourth stage pair, where pgen_1's own pulse
left one latch unwritten (section pgen_1). No group outside the 30 has been
run at 0.40 V and tt_0p50 since. At ss it stops between 0.444 and 0.475 V. At
0.40 V and ss, without mismatch, pgen_1's pulse would last 42.7 us and the
latches need at most 9.2 us, the search's floor (``signoff sim
signoff/detenta.toml pulse_write --corner ss_0p50 --at vdd=0.4 --samples
0``, 2026-12-22). CLK is high for only 15.26 us, and the pulse ends when CLK falls. At
0.50 V the slowest of the 30 samples needs 2.83 us, 2.3 times the 1.24 us
floor of the run without mismatch, and the same factor applied to 9.2 us
gives about 21 us, beyond the clock's high phase.

At sf_0p50 (the kit's fs section) the row fails, with 0.456 to 0.481 V in
10 samples (``signoff sim signoff/corners.toml min_supply --corner
sf_0p50 --samples 10``, 2026-12-22), because there the off current of the
pMOS beats the on current of the nMOS that holds the storage loop's low node.
