=============
Specification
=============

detenta is a 12-track standard-cell library for SKY130 whose cells run from a
single 0.50 V supply (VPWR against VGND). The targets on this page are binding
for the first release. The rows that the sign-off command judges are carried
by the locked limits of the sign-off configuration, under the row names given
in the tables below. The targets are given first, and the figures that the
sign-off has measured so far follow in section Results.

Supply and corners
==================

A corner name gives the process and then the supply, with 0p50 for the nominal
supply and 0p45 for 0.45 V. All corners are at 25 C. We name the skewed corners
by what the devices do, with the nMOS letter first. In the combined models of
the kit the section labelled sf has the fast nMOS and the slow pMOS, against
the comment at the top of the library file, so our fs_0p50 is built on the kit
section sf and our sf_0p50 on the kit section fs.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 58

   * - Corner
     - nMOS
     - pMOS
     - Kit section
     - Where it is judged
   * - tt_0p50
     - typical
     - typical
     - tt
     - Sign-off configuration (corner of the locked limits) for all rows, and
       ``make corners``
   * - ss_0p50
     - slow
     - slow
     - ss
     - Sign-off configuration (corner of the locked limits) for all rows, and
       the block clock period in ``signoff run signoff/accumulator.toml``
   * - ff_0p50
     - fast
     - fast
     - ff
     - Liberty in CI, the hold check of the block sign-off, and
       ``make corners``
   * - fs_0p50
     - fast
     - slow
     - sf
     - ``make corners``
   * - sf_0p50
     - slow
     - fast
     - fs
     - ``make corners``
   * - tt_0p45
     - typical
     - typical
     - tt
     - ``make corners``
   * - ss_0p45
     - slow
     - slow
     - ss
     - ``make corners``

Devices
=======

Every transistor is a pfet_01v8 or an nfet_01v8_lvt. The drive figures below
are taken from the plan (detenta architecture, section Devices at 0.5 V), for
the combined models at 27 C, W = 1 um, L = 0.15 um and
\|VGS\| = \|VDS\| = 0.5 V, with the off current taken at VGS = 0. They set the
template and the n/p sizing. ``detenta fit`` will measure them again per kit
section and print them with its test.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Device
     - On, tt
     - On, ss
     - On, ff
     - Off, tt
   * - nfet_01v8_lvt
     - 146 nA
     - 36 nA
     - 621 nA
     - 1.1 pA
   * - pfet_01v8
     - 51 nA
     - 19 nA
     - 169 nA
     - 10.5 pA
   * - nMOS over pMOS on current
     - 2.9
     - 1.9
     - 3.7
     -

Gates are balanced with the pMOS about 2.5 times as wide as the nMOS. In the
kit section sf (our fs_0p50), ``detenta fit`` gives on currents of 743 nA for
the nMOS and 10.8 nA for the pMOS at 25 C, the temperature of our corners, with
the size and voltages above. In the kit section fs (our sf_0p50) it gives 107
pA for an off pfet_01v8 of W = 0.42 um at 25 C, and we take this as the worst
case for a floating node that an off pMOS pulls on (``detenta fit``,
2026-12-22). The off current of the nfet_01v8_lvt in the table was taken with
ngspice's default gmin, which adds a current of about the same size, so the
device itself leaks less (Retention model, section Device fit).

Mismatch is a threshold shift on each device instance, drawn in the \*_mm
sections of the combined library, with sigma(dVth) = A / sqrt(W L mult). The
model and the Monte-Carlo read A from the kit file at run time, and the values
below serve only as a cross-check.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Device
     - A
   * - nfet_01v8_lvt
     - 5.456 mV um
   * - pfet_01v8
     - 5.856 mV um

Registers and block
===================

Each sampled row runs 30 mismatch samples at every corner it names, except
own_pulse_write, which runs 100 at ss_0p50. In CI the rows are judged at
tt_0p50 and ss_0p50, and ``make corners`` repeats them at the other five
corners. Each target below includes the rule that its bench must
keep.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Item
     - Target
     - Where it is judged
   * - Slowest clock
     - 30.52 us period (32.768 kHz)
     - Used by dynamic_hold and the min_supply rows
   * - Pulse write margin
     - The pulse of pgen_1, loaded by eight dlp_1, is between 1.2 and 2.5
       times as wide as the shortest pulse that writes the latch, for both
       values and in all samples. The shortest writing pulse is found by
       driving a copy of the output stage of pgen_1, loaded by eight dlp_1,
       from a source of variable width, and both widths are measured at the
       same level. The pulse of pgen_1 itself must also write both values into
       all eight latches.
     - pulse_write, and own_pulse_write for the pulse of pgen_1 itself on
       100 samples at ss_0p50
   * - Race-through
     - pgen_1 driving dlp_1, with an inverter from Q back to D, gives one
       toggle per rising CLK edge, with no missed and no extra toggle. The
       bench runs with one and with eight dlp_1 on one pgen_1, each latch with
       its own inverter, and the worst latch on the worst edge counts.
     - race_through
   * - Dynamic hold
     - dftspc_1 keeps Q while the clock is held high, and again while it is
       held low, each time for at least the slowest clock period. For each
       captured value, D is switched to the opposite value just after the hold
       time and kept there while CLK is held high, and Q is judged for the
       whole hold.
     - dynamic_hold
   * - Minimum supply
     - dlp_1, dftspc_1 and dfsp_1 each capture and hold both values at 0.40 V
       when clocked with the slowest clock. For dlp_1 the slowest clock drives
       pgen_1, whose output drives eight dlp_1, and all eight must capture and
       hold both values. The dftspc_1 bench moves D as the dynamic hold bench
       does.
     - min_supply_dlp_1, min_supply_dftspc_1 and min_supply_dfsp_1
   * - Minimum supply, stretch
     - The same at 0.30 V
     - min_supply_dlp_1_stretch, min_supply_dftspc_1_stretch and
       min_supply_dfsp_1_stretch, marked as stretch rows
   * - Block clock period
     - 10 us at ss_0p50, with launch, logic, setup and derate inside it
     - Slack check of ``signoff run signoff/accumulator.toml``
   * - Liberty
     - Delays and constraints re-simulate within 5 % or 2 ps. internal_power
       is written in pJ, to match capacitance in pF and voltage in V.
     - Liberty and arc checks of ``signoff run signoff/detenta.toml``
   * - CI run time
     - At most 60 minutes, on a machine with 8 cores or with 2
     - .ci/run, with times kept in the CI notes

Retention
=========

The retention targets compare the analytical model of the reference
"Analytical Stability Modeling for CMOS Latches in Low Voltage Operation"
(sections 3 and 4) with ngspice Monte-Carlo on the kit mismatch. A latch is
retained at a given VDD when it keeps both values.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Item
     - Target
     - Where it is judged
   * - Retention yield
     - 99.9 % of latches keep both values (3.09 sigma). In Monte-Carlo the
       failure fraction of each stored value is fitted as a probit line
       against VDD over its failing tail, the two failure probabilities are
       added, and the retention VDD is read where the sum reaches 0.1 %.
     - ``detenta retain`` for the model and ``detenta mc`` for Monte-Carlo
   * - Model against Monte-Carlo
     - The VDD at the retention yield agrees within 20 mV at each of the
       three sizings below
     - ``make study``, with each miss entered as a pending row
   * - Sizings
     - The three normalised sizings (p1, n1, p2, n2) of the reference
       (section 5.3, Table 1), with 1 scaled to W = 0.42 um:
       (1.5, 1, 1, 1.5), (1.5, 1, 1.5, 1) and (4.5, 3, 4.5, 3), and the
       sizing dlp_1 was first drawn with (2.5, 1, 2.5, 1), with 2000 trials
       each at tt and at ss
     - ``make study``
   * - dlp_1 sizing
     - The smallest of the three sizings whose VDD at the retention yield is
       at most 0.25 V at tt and at ss
     - ``make study``
   * - Model bound
     - The model's VDD at the retention yield never lies more than 1 mV
       below the retention VDD of the same latch without mismatch (its
       butterfly in ngspice)
     - ``detenta retain``, which exits with 1, and the study report
   * - Short Monte-Carlo
     - 300 trials of dlp_1 at tt (seed 2, 0.10 to 0.40 V) keep the mean and
       the sigma of each stored value's retention VDD within four standard
       errors of the study's run at the same sizing and corner. With n = 300,
       N the study's trials, and sigma and mu4 the study's sigma and fourth
       central moment, the mean may move by 4 sigma sqrt(1/n + 1/N) and the
       sigma by 4 sqrt(mu4 - sigma^4) / (2 sigma) sqrt(1/n + 1/N). The fourth
       moment is used because values kept down to 0.10 V pile up there and
       make the sample far from normal.
     - ``make mc-check`` in ``make test``, against reports/retention_study.json

Results
=======

Each sampled row's worst figure per corner, from ``signoff run
signoff/detenta.toml`` on 2026-12-22 (30 samples per corner and 100 at
ss_0p50 for own_pulse_write, extracted netlists, pgen_1 with four stage
pairs). The documents Pulsed register and TSPC flip-flop give the range of
every row and the reason for each miss, and each miss stands on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Row
     - Limit
     - Worst at tt_0p50
     - Worst at ss_0p50
   * - pulse_write
     - 1.2 to 2.5
     - 3.93 (sample 2), missed
     - 4.29 (sample 8), missed
   * - own_pulse_write
     - no read missed
     - not judged
     - none missed in 100 samples, met
   * - race_through
     - exactly 1
     - 8 (sample 18), missed
     - 10 (sample 4), missed
   * - min_supply_dlp_1
     - at most 0.40 V
     - 0.388 V (sample 9), met
     - 0.475 V (sample 8), missed
   * - min_supply_dlp_1_stretch
     - at most 0.30 V
     - 0.388 V (sample 9), missed
     - 0.475 V (sample 8), missed
   * - dynamic_hold
     - at least 30.52 us
     - 30.52 us in every sample, met
     - 30.52 us in every sample, met
   * - min_supply_dftspc_1
     - at most 0.40 V
     - 0.306 V (sample 11), met
     - 0.400 V (sample 14), met
   * - min_supply_dftspc_1_stretch
     - at most 0.30 V
     - 0.306 V (sample 11), missed
     - 0.400 V (sample 14), missed
   * - min_supply_dfsp_1 and its stretch row
     -
     - not built
     - not built

min_supply_dlp_1 is met at tt_0p50 on these 30 samples only. A group outside
them has been seen failing at 0.40 V and tt_0p50, with one latch left
unwritten by pgen_1's own pulse, before pgen_1 had its fourth stage pair
(Pulsed register, section Minimum supply).

CI run time
===========

.ci/run makes the venv and runs ``make test``. The stages below were timed
on 2026-12-22 as ``make STAGE`` under ``taskset -c 0,1`` in a clean clone with
an empty HOME, while a second clean clone's .ci/run used the other six cores:
setup, pytest, check and crosscheck at commit 55be69d, and mc-check and
signoff at commit 7fc134f, since the later commits change neither the
circuits nor the benches that those two stages run. The .ci/run beside the
first four took 1227 s from start to end. The budget is 60 minutes on 2
cores, and a change that would take the sum past 45 minutes must be made
cheaper before it lands.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Stage
     - 2 cores
   * - setup (venv and package)
     - 52 s
   * - pytest
     - 116 s
   * - check (views and the template check)
     - 6 s
   * - mc-check (300-trial Monte-Carlo)
     - 86 s
   * - crosscheck (extraction, ``make libs`` at both corners and
       ``detenta crosscheck``)
     - 749 s
   * - signoff (whole run, planted faults included)
     - 1275 s
   * - Sum
     - 38.1 min

Within the crosscheck stage, the characteriser took 295 s at tt_0p50 and
343 s at ss_0p50, and ``detenta crosscheck`` 45 s and 50 s. dftspc_1 takes
most of the characterisation, because each of its constraints and widths is
the worse of two CLK rests and keeps CLK high for 12 delays after the edge,
and each width is searched on two loads (Characterisation, section Method). Within the sign-off, the spec rows took
826 s (pulse_write, race_through, dynamic_hold and min_supply, 30 samples at
each of two corners, and own_pulse_write, 100 samples at ss_0p50) and the
planted faults 444 s, nearly all of it short_chain, which runs pulse_write
again on a patched copy with one worker. Liberty, logic and arcs took 61 s
together. The sign-off runs some checks side by side, so these add up to
more than the stage.
