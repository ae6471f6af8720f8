=============
Design review
=============

The plan (detenta architecture) was reviewed once before any design work, for
ordinary operation, for limits, errors and mode changes, and for budgets. The
findings are listed in "Design review of the first-release plan" as R1 to R15.
The table below is our record of them, with the fix that the plan adopted and
the test or run that covers each one. Built so far are the template and the
tap_1, dlp_1, pgen_1 and dftspc_1 layouts, whose DRC, LVS, extraction, LEF, abutment and
originality are judged by ``signoff run signoff/detenta.toml``, the benches of
the rows pulse_write, race_through, dynamic_hold and min_supply, the retention model
with its Monte-Carlo and the sizing study, and the CI script (.ci/run). Where
the cover is not built yet, or a row it names is not met, the row names the
pending key that holds it, and CI prints the pending list at the end of each
run.

First review
============

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 36

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sampled row without a corners key is judged at the typical corner
       alone, so the pulse of pgen_1 would not be simulated at ss.
     - high
     - Every sampled row names tt_0p50 and ss_0p50, as the locked limits do.
     - The sign-off report lists both corners for each sampled row:
       pulse_write, race_through and min_supply_dlp_1 run 30 samples at
       tt_0p50 and at ss_0p50, and so do dynamic_hold and
       min_supply_dftspc_1. The rows of dfsp_1 wait for their cell
       (``release:cell:dfsp_1``).
   * - R2
     - The block sign-off needs a fast corner with minimum RC, and CI built
       Liberty for tt and ss only. The block run would fail on every change,
       and the hold of the pulsed latches (the pulse width) would not be timed
       at the fast corner.
     - high
     - CI also characterises ff_0p50, and the block configuration declares ss
       as slow, tt as typical and ff as fast.
     - Corner and slack checks of ``signoff run signoff/accumulator.toml``,
       with hold at ff_0p50. ``make lib`` characterises tt_0p50 and ss_0p50,
       and ff_0p50 joins with the block, which is not built yet
       (``release:make_block``).
   * - R3
     - A plain 9-transistor TSPC loses a floating node in 4 to 15 us at ff and
       at the fast-pMOS skew, which is shorter than the 15.26 us half period of
       the 32.768 kHz clock. The rows at tt and ss still pass.
     - high
     - The floating nodes of dftspc_1 get clock-gated keepers or stacked
       long-L off devices, and the cell is sized at ff and at the fast-pMOS
       skew. The hold and minimum-supply rows also run at ff_0p50, fs_0p50 and
       sf_0p50 in ``make corners``.
     - dftspc_1 has keepers on every node that can float (TSPC flip-flop,
       section The circuit). The dynamic_hold row runs 30 samples at tt_0p50
       and ss_0p50 in CI, and ``signoff sim signoff/corners.toml dynamic_hold``
       ran it at ff_0p50, sf_0p50 (the kit's fs section, fast pMOS) and
       fs_0p50 (TSPC flip-flop, section Sizing). The plain TSPC of
       studies/held_time loses Q in 4.1 us at sf_0p50 and 4.7 us at ff_0p50,
       and dftspc_1 without x's low keeper in 14.9 us at sf_0p50. dftspc_1
       keeps both values in all 30 samples at each of the five corners. A
       cut inner node (the fault cut_tspc_node) fails lvs. The minimum-supply
       row misses 0.40 V by one search step in one sample at ss
       (``detenta:spec:min_supply_dftspc_1``) and in 25 of 30 samples at
       sf_0p50 (``release:corners:min_supply_dftspc_1:sf_0p50``), and the
       corners run as a make target is not built (``release:make_corners``).
   * - R4
     - The CI budget does not close on 2 cores. The figures of the plan gave
       128 minutes there, and each ngspice process spends about 6 s loading
       the models.
     - high
     - One ngspice process per table or bisection, stepped with ``alter``.
       Benches that share a circuit are merged, constraint tables are 3 by 3,
       and the budget is 30 minutes on 8 cores and 60 on 2.
     - CI runs through .ci/run, and its stage times on 2 cores
       (taskset -c 0,1) are kept in the Specification, section CI run time.
       The characteriser keeps one session per deck in each worker, and
       ``make libs`` under taskset -c 0,1 in the timed run of 2026-12-21
       characterised tt_0p50 in 99 s and ss_0p50 in 123 s.
   * - R5
     - With an area mapping the adder has 37 levels and about 10 us of carry
       path at ss, which misses the 10 us period by 1 to 2 us. The latch clock
       arrives 0.6 us after the flop clock, outside the 2 % window, and the
       150 ps clock-slew bar cannot be met at 0.5 V.
     - high
     - Synthesis with a delay target and a balancing script, a delay in the
       flop branch of the clock tree matched to pgen_1, and slower_variant
       with a measured scale and the run that measured it.
     - Slack and clock checks of the block sign-off. Not built yet
       (``release:make_block``).
   * - R6
     - After synthesis of ``acc <= clr ? 0 : acc + din`` no constant net is
       left and inv_2 may not be chosen, so the routed block lacks conb_1 and
       inv_2 and the routed check fails.
     - high
     - The RTL instantiates conb_1 and inv_2 by name.
     - Routed check of ``signoff run signoff/detenta.toml``. Not built yet
       (``release:make_block``).
   * - R7
     - In a simulation without delays, D of a pulsed-latch bit depends on its
       Q while the latch is open. Bits 0 to 5 oscillate, and the block bench
       and gate-level simulation fail.
     - high
     - The block simulations use a model of the pgen_1 and dlp_1 pair that
       captures on the rising clock, kept apart from the cell models. The
       transistor-level race-through row and the hold check at ff back it.
     - race_through, and the bench, gate-level simulation and slack checks of
       the block sign-off. The race_through row runs and fails at both
       corners with 3 to 8 toggles per edge (``detenta:spec:race_through``),
       and the block is not built yet (``release:make_block``).
   * - R8
     - CI ran the targets that copy fresh views over lef/ and lib/, so the
       rebuilt check compared each view with itself and a stale LEF passed.
     - medium
     - Build-only targets write under build/ alone and CI runs only those.
       The targets that copy views into lef/ and lib/ run after the build,
       outside CI.
     - Covered. CI runs the build-only targets ``make views`` and
       ``make libs``, which write under build/ only, and the rebuilt check of
       the sign-off compares lef/\*.lef with build/lef/\*.lef and
       lib/\*/detenta.lib with build/lib/\*/detenta.lib.
   * - R9
     - A chain that just writes at ss (5 stages) gives a runt at tt and ff,
       which need 7 and 9. If a stage is one inverter, removing it flips the
       polarity of the gate and gives a wide pulse that a row with only a
       lower bound passes.
     - medium
     - Delay stages loaded like the write path of the latch, so that the pulse
       tracks it, non-inverting stage pairs, and a row bounded on both sides.
     - pulse_write at tt_0p50 and ss_0p50, with the planted fault
       short_chain (one pair less). pgen_1's pairs are non-inverting and each
       edge of the pulse passes through copies of the latch's input stacks.
       The row misses at both corners from mismatch spread
       (``detenta:spec:pulse_write``), so the sign-off cannot count the fault
       as caught (``detenta:faults:short_chain``). With one pair less the
       row falls to 1.16 at ss and stays at 1.47 at tt.
   * - R10
     - For two equal inverters, exchanging H with L (and H' with L') in
       Eq. (26) leaves the yield unchanged, so a test on a symmetric case
       cannot catch that planted fault.
     - medium
     - Eq. (26) is tested on the latch with its fitted equivalent inverter,
       against a direct 2-D integration.
     - ``tests/test_model.py`` holds Eq. (26) to a 2-D integration at 1e-7,
       and the planted fault swapped_h_l fails it in ``signoff run``. The
       case is weaker than the review thought. The exchange leaves the yield
       unchanged whenever du and dv have equal spreads, and for dlp_1 they
       differ only slightly, so the yield moves by little. Retention model,
       section Checks, gives the change and the test that prints it.
   * - R11
     - In ngspice 45, ``reset`` or ``alterparam`` in a \*_mm section draws new
       mismatch (one current moved from 59 nA to 27 nA), so a bisection that
       uses them tests a different latch at each step. A D input left at
       0.50 V while VDD dwells at 0.20 V overrides the latch.
     - medium
     - The supply is stepped with ``alter`` on its source, and D and GATE are
       driven from sources that follow the supply.
     - ``test_one_device_current_is_unchanged_across_the_supply_steps_of_a_trial``
       in ``tests/test_mc.py`` (a new seed moves the same current, so the
       probe sees mismatch). ``test_an_alter_that_ngspice_ignores_is_caught``
       holds the check that the supply dwelt where it was asked to.
   * - R12
     - At 2000 trials the 99.9 % point read as the third-worst trial spreads
       by about 17 mV, most of the 20 mV tolerance, and 2000 trials without a
       failure show only 99.85 %.
     - medium
     - The point is read from a fit rather than from one trial, the empirical
       point is kept as a cross-check, and extrapolations are labelled. The
       plan fits one normal to the per-trial retention VDD, which case 4 of the
       second review below replaces with a fit per stored value.
     - The ``make study`` report (reports/retention_study.md) gives the
       fitted and the empirical point for each sizing and corner and labels
       extrapolations. The 300-trial run in CI (``make mc-check``) holds only
       the mean and sigma against the study.
   * - R13
     - One sample had a retention VDD below 0.04 V with a 100 us dwell,
       0.155 V at 10 ms (passing again lower down) and 0.17 V at 200 ms.
     - medium
     - The dwell is doubled until no trial changes, with a spot check of
       monotonicity and a DC test of bistability on the same trials.
     - The dwell doubling and its limit are tested in ``tests/test_mc.py``
       (``test_dwell_*``), and every run prints its dwell, which the study
       report lists per sizing and corner. Each trial's retention VDD is
       compared with a DC bistability test of the same drawn latch, and the
       study report counts the disagreements. The search walks down from a
       passing supply because read-back is not monotonic
       (``test_read_back_is_not_monotonic_below_the_retention_vdd`` on a
       drawn latch, ``test_search_is_not_fooled_by_a_pass_below_the_boundary``
       on the search).
   * - R14
     - The alpha0 of the plan, taken from the gradient of Eq. (7), is well
       above the exact value.
     - low
     - Eq. (17) is used with the nMOS factor k_n W_n / L_n restored.
     - ``tests/test_vtc.py`` holds alpha0 against the simulated gradient at
       Vin = 0 with VDD = 0.16 V, with a bound that the Eq. (7) gradient
       fails. The same file simulates the inverter again at 0.3 V, above the
       range of the pfet fit, where the restored form comes out low. Retention
       model, section Checks, gives both ratios from
       ``pytest -s tests/test_vtc.py``. The flipped sign of x_alpha in
       Eq. (21) is the planted fault flipped_x_alpha, which fails the Eq. (18)
       test in ``signoff run``.
   * - R15
     - In these models the section sf has the fast nMOS and the slow pMOS,
       against the comment in the library file.
     - low
     - Skewed corners are named by what the devices do, nMOS first, so our
       fs_0p50 uses the kit section sf (Specification, section Supply and
       corners).
     - ``tests/test_fit.py`` holds it. ``detenta fit --vdd 0.15:0.6`` at
       our fs and sf (2026-12-20) printed, at 0.5 V, 523 nA for the
       nfet_01v8_lvt (W = 0.42 um) at kit section sf against 3.49 nA at
       section fs, and 11.3 nA against 215 nA for the pfet_01v8
       (W = 1.05 um).

Second review of the plan
=========================

Six further cases were raised against the plan as written. We reasoned each
one through against the plan and the device figures, and all six hold. Where
a figure in a case is an assumption or slightly off, the row says so. Only
the part of case 4 is built. For the other cases each row gives the rule that
the part must keep and the pending key that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 26 14

   * - Case
     - Failing case
     - Does it hold for the plan
     - Rule for the part when built
     - Status
   * - 1
     - A dynamic_hold bench that keeps D still can pass a plain
       9-transistor TSPC that loses data. After a 0 is captured and D then
       rises while CLK stays high, the first node X discharges, the second
       node Y floats low against the off precharge pMOS, and the output flips.
     - Held. The D-driven pull-down of the first stage still works while CLK
       is high, and a D change after the hold time is legal. With 2 fF on Y
       and 107 pA of leakage, Y rises by 0.25 V in 4.7 us, well inside the
       15.26 us half period. The 107 pA belongs to the fast-pMOS corner
       (sf_0p50), so the loss shows in ``make corners`` rather than at
       tt_0p50, where the same device leaks about 25 times less. With D still,
       X also floats high and is held only by leakage, so "holds for ever"
       overstates that state, but the conclusion stands. The keepers of the
       plan may well cover Y, yet a bench with D still would not show it if
       they did not.
     - For each captured value, the dynamic_hold bench switches D to the
       opposite value just after the hold time and keeps it there while CLK
       is held high. Q is judged for the whole hold, and nodes that legally
       follow D are not judged. The min_supply_dftspc_1 bench and its stretch
       row drive D the same way.
     - Built. benches/dynamic_hold.sp moves D 200 ns after each rising edge
       and keeps it there for the whole period, and benches/held_time.py
       refuses a run in which D has not moved by the falling edge
       (tests/test_held_time.py, test_d_that_never_moves_fails).
       benches/min_supply.sp moves dftspc_1's D just after each rising edge
       too (tests/test_benches.py,
       test_the_flip_flop_holds_with_d_already_at_the_next_value).
   * - 2
     - min_supply_dlp_1 names only dlp_1 and the slowest clock. With that
       clock on GATE the latch is open for half a period and writes easily at
       0.40 V, while in the register GATE gets the short pulse of pgen_1.
     - Held. No locked row runs pgen_1 at 0.40 V, since pulse_write is judged
       at 0.50 V and at 0.45 V in ``make corners``. The scaling in the case
       (write time 10 times, delay chain 7 times) is an assumption, but the
       arithmetic is right (1.2 x 7 / 10 = 0.84), and the delay stages are
       loaded to track the write path without any row checking that tracking
       at 0.40 V.
     - The min_supply_dlp_1 bench clocks pgen_1 with the slowest clock and
       lets its output drive eight dlp_1. All eight must capture and hold
       both values. The stretch row at 0.30 V shares the bench.
     - Built. min_supply clocks one pgen_1 driving eight dlp_1 and judges
       all eight. On the 30 samples of the sign-off run of 2026-12-22 it
       meets 0.40 V at tt (0.356 to 0.388 V), where a group outside them has
       been seen failing, and misses at ss (0.444 to 0.475 V), where the
       slowest latch needs more than the clock's 15.26 us high phase
       (``detenta:spec:min_supply_dlp_1``).
   * - 3
     - pulse_write compares the pulse of pgen_1 with the shortest writing
       pulse, which the simple bench finds with an ideal source of full swing
       and sharp edges. A slow pulse from pgen_1 that stops short of the rail
       can show a ratio above 1.2 at half supply and still fail to write.
     - Held. The row does not say how the shortest pulse is found. The nMOS
       current spans 146 nA to 1.1 pA over 0.5 V, one decade per 98 mV, so a
       pulse that peaks at 0.42 V leaves the write devices about 0.15 of their
       current, nearer a sixth than the fifth in the case. The conclusion is
       unchanged. race_through does make the pulse of pgen_1 write, but into
       one latch only.
     - The shortest writing pulse is found by driving a copy of the output
       stage of pgen_1, loaded by eight dlp_1, from a source of variable
       width, and both widths are measured at the same level. The pulse of
       pgen_1 itself must also write both values into all eight latches in
       all samples.
     - Built. The copy in the pulse_write deck is pgen_1's pulse gate and
       output stage, and it drives the same eight latches as pgen_1, whose
       own pulse must write both values into all eight. Both widths are
       measured at half supply on the GATE net. own_pulse_write judges the
       own pulse on 100 samples at ss_0p50.
   * - 4
     - The retention VDD of a trial is the worse of its two values. In a
       balanced latch, mismatch that hurts one value helps the other, so the
       per-trial VDD is m + s\|z\| for a standard normal z. This is not normal,
       and a normal fitted to it places the 99.9 % point too low.
     - Held for a balanced latch. The half-normal has mean 0.80 s and
       deviation 0.60 s, so the fitted point is m + 0.80 s + 3.09 x 0.60 s =
       m + 2.66 s, while P(\|z\| > t) = 0.1 % gives m + 3.29 s. A normal fit of
       2000 trials places its 99.9 % point with a spread of 0.054 times the
       deviation, so the 3 mV spread of the plan means a fitted deviation of
       56 mV, s = 93 mV and an error of 0.63 s, or 58 mV. dlp_1 is not
       balanced, because one side is a clocked inverter, and the size of the
       error then depends on the gap between the two means, but one normal
       still does not describe the tail.
     - For each stored value, the failure fraction is fitted as a probit line
       against VDD over its failing tail. The two failure probabilities are
       added, and the retention VDD is read where the sum reaches 0.1 %. Like
       Eq. (26), this counts a latch as failing when it loses either value,
       so the 20 mV comparison with the model is like for like. The empirical
       point stays as a cross-check.
     - ``tests/test_mcstats.py`` (a synthetic sample with a known quantile,
       the worse of two with either value worse, the fitted yield against the
       count), and the ``make study`` report, which prints the fitted yield
       against the count at the VDD where one trial in ten fails.
   * - 5
     - race_through loads pgen_1 with one latch, but pgen_1 may drive eight,
       and at ss its pulse widens with load. The pulse can pass pulse_write
       and race_through and still make the latches toggle twice at eight.
     - Held. The gates are balanced for an n/p ratio of 2.5, and at ss the
       ratio is 1.9, so added load delays the falling edge 2.5 / 1.9 = 1.32
       times as much as the rising edge and the pulse widens. At tt and ff
       (2.9 and 3.7) it narrows with load instead, which makes the one-latch
       bench the wide case there. The widths of 2.1, 2.2 and 2.35 times are
       assumed, but no row ties the double-toggle point to the 2.5 bound of
       pulse_write.
     - race_through runs with one and with eight dlp_1 on one pgen_1, each
       latch with its own inverter from Q to D, and reports the worst toggle
       count of any latch on any edge.
     - Built. race_through has one pgen_1 with one dlp_1 and another with
       eight, and reports the count furthest from one. It misses at both
       corners, with one latch as with eight (``detenta:spec:race_through``).
   * - 6
     - The plan writes switching energy in fJ next to capacitance in pF.
       Liberty has no energy unit and reads internal_power in
       capacitive_load_unit times voltage_unit squared, which is 1 pJ for
       1 pF and 1 V, so 3 fJ written as 3 reads as 3 pJ.
     - Held. The Liberty reader of OpenSTA derives its energy scale as the
       capacitance scale times the square of the voltage scale, so internal
       power in a block report would come out 1000 times too high. The
       Liberty bar (5 % or 2 ps) judges timing, and a hand check against the
       fJ figure of the characteriser shares the error.
     - internal_power is written in pJ, to match pF and V. For one cell, the
       power that OpenSTA reports from the finished Liberty file, internal
       and switching together at a known toggle rate and load, is compared
       with the simulated supply charge times VDD.
     - Built. ``test_opensta_internal_power_of_pgen_1_is_the_table_energy_per_period``
       in ``tests/test_liberty.py`` reads a library into OpenSTA and holds
       ``report_power``'s internal power within 20 % of the table energy
       times the toggle rate, worked by hand in the test.

Review of the characteriser
===========================

These rows come from the review of the characteriser, the extended retention
model and the kit comparison. R20, R21 and R23 belong to the extended model
and R25 to the kit comparison, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - CI on 2 cores: about 700 sign-off runs at 6 to 11 s of model load,
       340 constraint bisections of about 12 transients each, the tables and
       the short Monte-Carlo come to about 58 minutes before pytest, the
       layout tools and the block.
     - high
     - One pipe-mode ngspice session per cell and corner, eight copies of
       the cell per constraint transient, and every stage timed under
       taskset on 2 cores against a 45-minute line.
     - The Specification, section CI run time, which gives ``make libs`` and
       every other stage on 2 cores.
   * - R24
     - Energy less the load's C V^2 on every arc writes a falling arc low and
       negative, and the pin's rise plus fall energy then misses the
       sign-off's factor of 1.35.
     - medium
     - Subtract C V^2 only on a rising output.
     - ``test_only_a_rising_output_gives_up_the_loads_cv2`` in
       ``tests/test_characterise.py``, and the sign-off's arcs check of
       dlp_1's energy at both corners.
   * - R26
     - Verilog specify blocks written from a fresh Liberty and compared byte
       for byte fail on a rebuild whose Liberty moves within the rebuilt
       check's 1 %.
     - low
     - Write them from the committed Liberty by an exact transform, and test
       that transform.
     - ``test_committed_verilog_specify_is_the_transform_of_the_committed_library``
       and the fixture tests of the transform in ``tests/test_liberty.py``.

Retention model against the whole latch
=======================================

A review set the model's VDD at 99.9 % beside a static Monte-Carlo of the
whole latch and beside the latch without mismatch. The cases are R16 to R18
of "Design review of the first-release plan", section Review of the retention
model against the whole latch. The figures in the last column come from
``detenta study --workers 6`` and ``detenta study --model-only``
(reports/retention_study.md) and from the tests named there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The equivalent inverter of the clocked stack was fitted with the
       clock gate tied to the drain and from VDS = 0.15 V, not in the
       latch's bias. The model did not follow the 27 to 40 mV that the stack
       adds to the simulated retention VDD, and it ranked (1.5, 1, 1.5, 1)
       above (1.5, 1, 1, 1.5).
     - high
     - Both stacks are fitted with the clock gate at the supply, for supplies
       of 0.10 to 0.25 V in 25 mV steps and drain voltages from 10 mV up to
       each supply (Retention model, section Device fit). The clocked
       inverter's VTC is held against a simulated one.
     - ``test_unity_gain_points_eqs_8_to_11`` in ``tests/test_vtc.py`` for
       both inverters at 0.20 V (V_IL, V_OH, V_IH and V_OL within 8 mV, the
       largest error 5.9 mV). In ``make study`` the model now ranks
       (1.5, 1, 1.5, 1) last, as the Monte-Carlo does. The model still misses
       the Monte-Carlo by 39 to 68 mV (``release:study:model_vs_mc:*``).
   * - R17
     - For a skewed inverter Eq. (10) put V_IH above VDD, and the model moved
       1 mV from tt to ss where the latch without mismatch moves about 20 mV.
       Its 99.9 % point at ss lay below the latch's own retention VDD.
     - high
     - A supply where a unity-gain point of either inverter leaves 0 to VDD,
       or V_IL is not below V_IH, is outside the model, which gives no yield
       there. Every device is fitted over the retention range.
     - ``tests/test_model.py``: a case just inside and just outside each of
       the four edges, V_IL meeting V_IH, and a pair that never holds.
       ``test_the_model_moves_with_the_latch_from_tt_to_ss`` in
       ``tests/test_vtc.py``: for the first sizing the model's retention VDD
       without mismatch moves 27.8 mV and the latch's butterfly 19.9 mV,
       held within 10 mV. The planted fault ``no_validity_guard`` in ``signoff run``
       drops the guard and must fail the model tests.
   * - R18
     - A model figure was reported with no simulation of the whole latch
       beside it.
     - medium
     - ``detenta retain`` bisects the butterfly of the same latch without
       mismatch in ngspice, prints its retention VDD beside the model's, and
       exits with 1 when the model's 99.9 % point lies more than 1 mV below
       it. Model figures in the documents stand beside their Monte-Carlo.
     - ``tests/test_retain.py``: the bound just inside and just past, and the
       first sizing at tt, where the model's 0.1683 V lies below the
       butterfly's 0.1703 V (the Monte-Carlo gives 0.2360 V) and the command
       fails. The study report lists
       the butterfly for every run, and the model lies below it for C at tt
       and the first sizing at tt.

Routability of the first cell
=============================

The LEF views of the first landing were placed and routed with OpenROAD
outside the project, with the kit's nom tech LEF, the sky130hd track pitches
and tap_1 every 13.8 um. The case is R19 of "Design review of the
first-release plan", section Review of the first cell's routability.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - 400 dlp_1 wired at random at about 64 % utilisation do not route.
       Detailed routing still had 258 violations after 5 iterations, most at
       D, where the kit's dlxtp_1 on the same netlist reached none in 4. D's
       only on-track crossing left 0.135 um between an M1M2_PR pad and the
       cell's own met1, D and GATE shared their one met2 track, and Q's li1
       bar ran off its track with only a tab on the crossing.
     - high
     - Every signal pin has an access crossing where the tech LEF's L1M1_PR
       and M1M2_PR land on li1 centred on a track, clear of the cell's met1,
       and a pin whose only access track another pin shares needs a second
       one (Template, section Pin access). The template check holds every
       cell to it, and dlp_1 was drawn again to meet it.
     - ``detenta check`` in ``make test``, with the cases in
       ``tests/test_template.py``: a pin just clear of met1 and one just not
       clear on each side and diagonally, an off-track bar with a tab, a
       T-junction, pins sharing one met2 track, a missing pin, and a missing
       or garbled tech LEF. The routed check on the block waits for
       ``make block`` (``detenta:routed``).

Found while building
====================

These cases came up in the first layouts and fits. None of them was in either
review.

.. list-table::
   :header-rows: 1
   :widths: 34 10 30 26

   * - Case
     - Severity
     - Fix
     - Covered by
   * - With the nwell cut at the cell edge, a lone dlp_1 fails the nwell
       enclosure of its pMOS diffusion, and a one-site cell fails the 0.84 um
       nwell width.
     - medium
     - The nwell runs 0.19 um past both cell sides (Template).
     - ``signoff run``, checks drc and abutment, and the template check.
   * - tap_1 drawn with full psdm and nsdm bands meets the logic cells'
       bands at a corner, which KLayout's nsdm and psdm width and spacing
       rules flag.
     - medium
     - tap_1 carries its own implant boxes, and the stripes run on between
       them (Template).
     - ``signoff run``, checks drc and abutment.
   * - ngspice's default gmin adds a current across each junction as large
       as the off current of an nfet_01v8_lvt, so much of the plan's off
       current for that device is artefact. Retention model, section Device
       fit, gives the figures and the test that prints them.
     - medium
     - The fit and Monte-Carlo decks set gmin to 1e-15 S. Leakage decks must
       do the same. The characteriser's decks set gmin to 1e-15 S, and the
       sign-off's arcs check finds our leakage equal to its own run at
       1e-15 S.
     - ``test_the_default_gmin_adds_a_current_the_size_of_the_off_current``
       and ``test_the_off_current_carries_no_gmin`` in ``tests/test_fit.py``.
   * - The sign-off's DRC misses poly.7 (0.25 um of diffusion past a gate)
       on nfet_01v8_lvt. Magic's sky130A rules apply it to the other nMOS
       types but not to nfetlvt, and the KLayout deck that ``signoff run``
       uses (sky130A_mr.drc) has no poly.7. A diffusion step of dlp_1's
       0.63 um feedback nMOS placed too near the gate of the next device
       would pass both, as the two decks are written.
     - medium
     - ``template.diffusion_step`` places every step at least 0.25 um past
       the wider device's gate and refuses gates too close for one. The gap
       stays a pending row with a 'tool:' reason
       (``release:tool:drc_poly_7_nfet_lvt``).
     - ``tests/test_template.py``: steps on either side, and gates too close
       for a step.
   * - The model's latch is the reference's pair of inverters. In dlp_1 the
       input clocked inverter is off while the latch holds, but its stack
       leaks towards the complement of D and raises the latch's retention VDD
       without mismatch by 17 to 28 mV over the loop alone (0 mV for A at
       ss). At 0.20 V Eq. (19) also allows 1.4 to 4.8 times the threshold
       shift towards the rail that the simulated loop takes.
     - high
     - None in this release. The model misses the Monte-Carlo by 39 to
       68 mV (``release:study:model_vs_mc:*``), and the Monte-Carlo, which
       holds the input stack and the whole VTC, stays the figure of record.
     - The steps of ``make study`` (Retention model, section Where the
       accuracy goes), with ``tests/test_steps.py`` for the loop, the shifts
       and the chords on VTCs with known answers.
   * - The pfet's subthreshold slope falls from VGS = 0, so its fit holds
       only for small gate voltages (Retention model, section Device fit).
       Above that range the model overstates the pMOS current and
       underestimates alpha0.
     - low
     - Every device is now fitted over the retention range (0.10 to 0.25 V).
       At 0.20 V the model's unity-gain points lie within 6.4 mV of the
       simulated VTCs for all four sizings at tt and ss, so the fit is not
       the step that loses the accuracy (Retention model, section Where the
       accuracy goes).
     - ``tests/test_vtc.py`` at 0.20 V and at 0.3 V, and the steps of
       ``make study``.
   * - pgen_1's pulse and each latch's write time spread independently under
       mismatch, so a group outside the 30 samples left one dlp_1 unwritten
       at ss_0p50.
     - high
     - A fourth stage pair.
     - own_pulse_write, 100 samples at ss_0p50.
   * - dftspc_1's CLK high width, found on 0.5 fF, failed on a loaded Q,
       whose keepers pull qn back.
     - high
     - The longer of the widths on the light load and max_capacitance.
     - ``detenta crosscheck`` on three loads.
   * - The pending list named no miss of min_supply_dlp_1 at sf_0p50, where
       the row fails.
     - medium
     - Listed as ``release:corners:min_supply_dlp_1:sf_0p50``.
     - ``signoff sim`` at sf_0p50, outside CI.
