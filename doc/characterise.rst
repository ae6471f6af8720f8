================
Characterisation
================

Our Liberty comes from our own characteriser, which runs ngspice on the
netlists that ``signoff extract`` writes, with the kit's combined models. We
characterise exactly the netlist that the sign-off's arcs check simulates
again, so the two can only differ by method, never by extraction.

``make lib CORNER=tt_0p50`` runs three steps and copies the result into
lib/tt_0p50/detenta.lib, which is committed:

1. ``signoff extract signoff/detenta.toml dlp_1 pgen_1 tap_1 dftspc_1`` writes
   build/extracted/CELL.spice.
2. ``detenta lib --corner tt_0p50`` characterises every cell of the
   configuration and writes one JSON file per cell under
   build/lib/tt_0p50/cells/.
3. ``detenta liberty --corner tt_0p50`` writes build/lib/tt_0p50/detenta.lib
   from those files, then ``detenta specify`` writes the Verilog specify blocks
   from lib/ss_0p50/detenta.lib.

CI runs ``make libs``, which builds both corners under build/ only, and the
sign-off's rebuilt check holds build/lib/CORNER/detenta.lib within 1 % of the
committed file.

Method
======

Each cell and corner gets one ngspice session in pipe mode, with one thread,
and steps through its tables with ``alter`` on the sources and the load.
Loading the combined models costs about 6 s, so a session serves a whole
table. A process pool shares the cores among the cells' tables, and each
table prints a progress line on stderr.

The input driver is a straight ramp. Delay is taken at 50 % of the supply.
Transition is taken from 20 % to 80 % and written divided by 0.6, so a table
entry is the full ramp time that the next stage sees. The library says so
with 20 % and 80 % slew thresholds and a slew derate of 0.6.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Table
     - How it is taken
   * - Delay and transition
     - 7 by 7 over input transition (20 ns to 2 us) and load (0.5 fF to
       47 fF, about 8 times the library's largest input capacitance, which is
       pgen_1's CLK), in equal ratios, on the slowest side state that the
       arc's ``when`` allows
   * - Setup and hold
     - 3 by 3 over the transitions of D and of GATE or CLK (20, 200 and 2000 ns), by
       bisection with eight copies of the cell per transient, each copy with
       its own data offset, to 1 % of the value
   * - Minimum pulse width
     - bisection of the shortest GATE pulse that writes either value
       (dlp_1), of the CLK high and low times that keep 95 % of the
       output pulse (pgen_1), and of the shortest CLK high and low times
       that still capture and keep either value, on the light load and on
       max_capacitance, the longer of the two (dftspc_1)
   * - Pin capacitance
     - charge over swing on a ramped input, rise and fall, with the larger
       of the two as the pin's capacitance
   * - Leakage
     - supply current after the cell has settled, for every input and stored
       state
   * - Energy
     - charge from VPWR over the edge times the supply, less the standing
       current over the same window, and less the load's C V^2 on a rising
       output only, because a falling output empties the load into ground

A setup passes when Q crosses half the supply within three nominal D to Q
delays of D's edge and ends within a tenth of its rail. We take D to Q rather
than GATE to Q as the nominal delay because D is the pin that moves Q in a
setup run, and a slow D edge would otherwise count as a failure. Minimum
pulse widths are taken at the middle transition of the constraint axis
(200 ns). A hold
passes while Q stays short of half the supply.

Liberty is in ns, pF, V, nW and mA. Liberty has no unit of energy, so
internal_power is read in the unit of capacitance times the unit of voltage
squared, which makes our energy tables pJ. The OpenSTA test in
tests/test_liberty.py reads a library into OpenSTA and holds
``report_power``'s internal power to the table energy times the toggle rate,
so a table written in fJ would be off by 1000 and fail.

pgen_1's arcs run from CLK rising to PCLK rising (the start of the pulse) and
to PCLK falling (its end), and PCLK carries ``pulse_clock :
rise_triggered_high_pulse``.

dftspc_1 is written as a flip-flop (``ff`` with ``clocked_on : "CLK"``), with
one arc from CLK rising to Q and the setup and hold of D against CLK rising.
Its setup passes when Q crosses half the supply within three nominal CLK to Q
delays of CLK's edge, stays past it and ends within a tenth of its rail. In a
hold run Q starts at the other value and must take the one that D held at the
edge, while D moves away after it. Node b, between Mn2 and Mn3, charges slowly
through Mn2 while CLK is low, and that moves the constraints by a few ns. At
tt the setup of D rising moves from -25 ns to -31 ns as CLK's low time grows
from 0.5 to 15 us. Each constraint and pulse width of dftspc_1 is therefore
the worse of two runs, one after CLK has been low for six nominal delays and
one after 15.26 us, half the slowest clock period. Once CLK falls, qn's
keepers are chosen by Q, so while a loaded Q has not yet switched, the keeper
of the old value pulls qn back, and the shortest CLK high time grows with the
load on Q. Each pulse width of dftspc_1 is therefore found on the light load
and on max_capacitance, and the Liberty gives the longer, which holds on every
load of the table (Checks below).

Results
=======

The figures below are from ``make libs`` on 2026-12-22, with pgen_1 drawn
with four stage pairs. Delays, transitions and energies are at the middle
entry of each table (200 ns input transition, 4.95 fF load at both corners),
and setup and hold at 200 ns on both pins.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - tt_0p50
     - ss_0p50
   * - dlp_1 GATE to Q, rise / fall
     - 274 / 356 ns
     - 1203 / 1083 ns
   * - dlp_1 D to Q, rise / fall
     - 301 / 311 ns
     - 1317 / 814 ns
   * - dlp_1 setup, D rise / fall
     - 288 / 170 ns
     - 1018 / 376 ns
   * - dlp_1 hold, D rise / fall
     - -274 / -160 ns
     - -963 / -344 ns
   * - dlp_1 minimum GATE high
     - 265 ns
     - 930 ns
   * - dlp_1 capacitance, D / GATE
     - 1.78 / 3.58 fF
     - 1.70 / 3.46 fF
   * - dlp_1 leakage, mean of six states
     - 7.4 pW
     - 1.0 pW
   * - dlp_1 energy, GATE to Q rise / fall
     - 1.5 / 1.5 fJ
     - 1.5 / 1.5 fJ
   * - pgen_1 CLK to PCLK, pulse start / end
     - 235 / 1473 ns
     - 781 / 6060 ns
   * - pgen_1 minimum CLK high / low
     - 1261 / 581 ns
     - 5393 / 2256 ns
   * - pgen_1 capacitance, CLK
     - 6.15 fF
     - 6.07 fF
   * - pgen_1 leakage, mean of two states
     - 29.4 pW
     - 3.9 pW
   * - pgen_1 energy, pulse start / end
     - 4.5 / 4.1 fJ
     - 4.2 / 4.3 fJ
   * - dftspc_1 CLK to Q, rise / fall
     - 253 / 344 ns
     - 1007 / 1200 ns
   * - dftspc_1 setup, D rise / fall
     - 2 / 330 ns
     - 112 / 615 ns
   * - dftspc_1 hold, D rise / fall
     - 6 / -298 ns
     - -29 / -573 ns
   * - dftspc_1 minimum CLK high / low
     - 314 / 309 ns
     - 1115 / 587 ns
   * - dftspc_1 capacitance, D / CLK
     - 1.82 / 4.55 fF
     - 1.78 / 4.51 fF
   * - dftspc_1 leakage, mean of eight states
     - 9.3 pW
     - 1.1 pW
   * - dftspc_1 energy, CLK to Q rise / fall
     - 0.48 / 1.34 fJ
     - 0.50 / 1.29 fJ

Checks
======

The sign-off's liberty check reads both libraries with OpenSTA and Yosys and
compares them with the other views, and every item passes. Its arcs check
simulates dlp_1's delays, transitions, setup, hold, capacitance, leakage and
energy again at both corners, and every item passes.

The arcs check runs dftspc_1 at each setup and hold from its own start, and
its first run failed the hold of D falling at tt (CLK 20 ns, D 200 ns): our
table gave -257 ns, and the cell still failed at -244.5 ns. Our hold run
dropped CLK one delay after the deadline, and a capture near the limit can
leave x half risen, which the keepers settle later. At tt that took 2.1 us
and turned Q back. The characteriser now keeps CLK high for 12 nominal
delays after each constraint's edge, and a hold's 15.26 us rest comes before
D returns to the old value. The table then gave -221.4 ns for that entry,
and -236.6 ns once Mn2 and Mn3 were widened, and every dftspc_1 item of arcs
passed at both corners.

The sign-off cannot judge pgen_1's logic or arcs once a Liberty exists. Its
step between vectors then comes from the Liberty's slowest edges (5.85 us at
tt_0p50 and 24.8 us at ss_0p50), so it reads PCLK only after each pulse has
ended and finds no input sequence that shows an arc. Both items stand on the
pending list with a reason that starts with "tool:".

``detenta crosscheck`` stands in for pgen_1's arcs, and ``make test`` runs it
at both corners after ``make libs``. It simulates pgen_1's CLK to PCLK and
dlp_1's D to Q at the middle entry of their tables in plain ngspice runs of
the extracted netlists, and holds each delay and transition within the
sign-off's bar of 5 % of the ngspice value or 2 ps. It also runs dlp_1 with
D rising at the table's setup before GATE falls, where the latch must store
the new value, and 10 % later, where it must not. The sign-off re-simulates
no minimum pulse width, so the same command holds dlp_1's GATE width the same
way (the table's width writes both values, and a pulse 10 % shorter fails to
write one of them), and it holds pgen_1's energy per pulse within 10 % of the
energy drawn from VPWR in a plain transient. dftspc_1 gets the same checks of
its CLK to Q, its setup of D rising, its hold of D falling and its CLK high
width, each run after both rests, where 10 % short must miss after at least
one of them. The Liberty gives one CLK high width for every load, so the
table's width must take both values with Q on the light load, on the middle
load of the table and on max_capacitance, and 10 % short must miss a value
on the light load or on max_capacitance, where the characteriser searches. A
miss that signoff/pending lists under
release:crosscheck:LISTING:CORNER is printed with its key and does not fail
the command, and a listed row under which every check passes does. In the
runs of 2026-12-22 every delay and transition agreed within 0.7 %:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure, table against ngspice
     - tt_0p50
     - ss_0p50
   * - pgen_1 pulse start
     - 234.80 / 234.81 ns
     - 781.48 / 781.89 ns
   * - pgen_1 pulse end
     - 1473.10 / 1473.01 ns
     - 6060.20 / 6060.12 ns
   * - dlp_1 D to Q, rise
     - 300.88 / 300.96 ns
     - 1316.70 / 1317.60 ns
   * - dlp_1 D to Q, fall
     - 311.44 / 311.41 ns
     - 813.56 / 813.18 ns
   * - dlp_1 setup at the table, and 10 % short
     - stores 1, keeps 0
     - stores 1, keeps 0
   * - dlp_1 GATE width at the table, and 10 % short
     - 265.06 ns writes both, 238.55 ns does not write 1
     - 929.53 ns writes both, 836.58 ns does not write 1
   * - pgen_1 energy per pulse
     - 8.628 / 8.624 fJ
     - 8.527 / 8.529 fJ
   * - dftspc_1 CLK to Q, rise
     - 253.19 / 253.17 ns
     - 1007.40 / 1007.52 ns
   * - dftspc_1 CLK to Q, fall
     - 343.85 / 343.86 ns
     - 1199.50 / 1201.07 ns
   * - dftspc_1 setup of D rising at the table, and 10 % short
     - 2.23 ns takes 1, 2.01 ns misses after the short rest
     - 112.15 ns takes 1, 100.94 ns misses after the short rest
   * - dftspc_1 hold of D falling at the table, and 10 % short
     - -297.89 ns keeps 1, -327.68 ns does not
     - -573.18 ns keeps 1, -630.50 ns does not
   * - dftspc_1 CLK high at the table on 0.5, 4.95 and 49 fF, and 10 % short
     - 313.80 ns takes both on each, 282.42 ns misses both on 49 fF
     - 1115.00 ns takes both on each, 1003.50 ns misses 1 on 49 fF

The Verilog specify blocks are written from lib/ss_0p50/detenta.lib, each
number being the middle entry of its table, and a test repeats the transform
and holds the committed Verilog equal to it. pgen_1's Verilog model ends its
pulse a fixed WIDTH after CLK, so a simulation that applies the specify
delays ends the pulse late. This stands on the pending list too.
