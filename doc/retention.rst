=================
Retention model
=================

A latch keeps its state as long as both eyes of its butterfly curve stay open.
We estimate the share of latches that keep both values at a given supply with
the stability model of the reference "Analytical Stability Modeling for CMOS
Latches in Low Voltage Operation" (sections 3 and 4). ``detenta fit`` measures
the device parameters the model needs, and ``detenta retain`` turns them into
a yield against VDD. ``detenta mc`` simulates the whole latch with the kit's
mismatch models, and ``make study`` sets the two side by side.

Device fit
==========

``detenta fit`` sweeps one device in ngspice with the kit's combined models
and fits n, k and eta of Eq. (1) (section 3.3, with no threshold shift and no
body bias) by linear least squares on the logarithm of the drain current. The
sweep follows the latch's bias at each supply of a range, 0.10 to 0.25 V in
25 mV steps for the model: VGS from 0 to 0.6 V in 5 mV steps and VDS from
10 mV up to the supply in 10 mV steps, all in one batch process with one
thread. Only points with VGS at or below the supply take part, and only the
subthreshold part of each curve, where the local slope of ln I against VGS is
at least 0.8 of that curve's largest slope. The curves of every supply go
into one fit, so the parameters hold across the retention range.

The deck sets gmin to 1e-15 S. ngspice's default of 1 pS across each junction
adds about 0.5 pA to an off current of the same size. For example, an off
nfet_01v8_lvt (W = 1 um, L = 0.15 um, tt, 25 C, VDS = 0.5 V) carries 1.035 pA
with the default gmin and 0.536 pA with gmin = 1e-15 S, as printed by
``pytest -s tests/test_fit.py -k default_gmin``.

With ``--stack`` the same command fits the equivalent inverter of section 4.1:
two equal devices in series, the data device at the rail with its gate swept
and the clock device between it and the output. The clock device's gate sits
at the supply of each curve, as in a latch that holds its data (Design
review, R16). The fit gives n', k' and eta' with the W/L of the data device.

The Pelgrom coefficient of each device is read at run time from the kit's
``sw_mm_vth0`` parameters, so the threshold spread of a device is
sigma = A / sqrt(W L).

The table below lists the fits for dlp_1's loop devices (sizing A,
L = 0.15 um), made with
``detenta fit --dev DEVICE --vdd 0.10:0.25:0.025 --corner CORNER --w W [--stack]``
on 2026-12-20. Every fit spans VDS from 0.01 to 0.25 V.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - Corner
     - n
     - k (A)
     - eta
     - RMS ln error
     - VGS used (V)
   * - nfet_01v8_lvt
     - 0.42
     - tt
     - 1.579
     - 3.91e-14
     - 0.078
     - 0.021
     - 0 to 0.250
   * - nfet_01v8_lvt stack
     - 0.63
     - tt
     - 1.680
     - 3.85e-14
     - 0.070
     - 0.083
     - 0 to 0.215
   * - pfet_01v8
     - 0.63
     - tt
     - 1.687
     - 5.62e-13
     - 0.091
     - 0.033
     - 0 to 0.160
   * - pfet_01v8 stack
     - 0.42
     - tt
     - 1.702
     - 5.60e-13
     - 0.042
     - 0.051
     - 0 to 0.150
   * - nfet_01v8_lvt
     - 0.42
     - ss
     - 1.570
     - 4.05e-15
     - 0.079
     - 0.034
     - 0.040 to 0.250
   * - nfet_01v8_lvt stack
     - 0.63
     - ss
     - 1.768
     - 7.36e-15
     - 0.074
     - 0.127
     - 0.010 to 0.220
   * - pfet_01v8
     - 0.63
     - ss
     - 1.614
     - 1.09e-13
     - 0.071
     - 0.041
     - 0 to 0.215
   * - pfet_01v8 stack
     - 0.42
     - ss
     - 1.624
     - 6.13e-14
     - 0.036
     - 0.062
     - 0 to 0.190

The pfet's steepest slope is at VGS = 0 and falls below 0.8 of it by 0.16 V
at tt, so its fit holds only for small gate voltages. That covers the
retention range, but well above it Eq. (1) overstates the pMOS current (a
test at 0.3 V holds this).

Model
=====

``detenta retain`` reads the cell's schematic and finds the storage inverter
and the clocked inverter fed back around it. Inverter 1 is the storage
inverter with plain device fits, and inverter 2 is the equivalent inverter of
the clocked one (section 4.2, step 2). The equivalent inverter takes the
threshold spread of its data devices, since the clock devices are fully on.

For each supply the model computes:

1. The unity-gain points V_IL, V_OH, V_IH and V_OL of each inverter, Eqs. (8)
   to (11), with 1/n = (1/n_p + 1/n_n)/2.
2. alpha0, the gradient of the VTC at Vin = 0. Eq. (17) as printed lacks the
   nMOS factor, and we use it with k_n W_n / L_n restored:
   alpha0 = (2/n) / ((k_p W_p/L_p)/(k_n W_n/L_n) exp((1/n_p - eta_n/n_n) VDD/vT) - 1).
   The gradient of Eq. (7) itself is (n + 2)/2 times larger.
3. alpha from Eq. (16) for each inverter, and the mean of the two for the
   pair. x_alpha from Eq. (14), with the pair's n.
4. H, L, H' and L' from Eqs. (21) and (22). The reference writes them for two
   inverters that share n and eta. We keep each inverter's own n, eta and k,
   which reduces to the printed form when they agree (a test holds this).
5. The spreads of du and dv from Eq. (20). With s1 and s2 the independent
   shifts of the two inverters, du = s1 + x_alpha s2 and dv = x_alpha s1 + s2.
6. The yield from the four-term sum of Eq. (26), with our own bivariate normal
   CDF (Drezner and Wesolowsky's method, with Genz's for correlations above
   0.925).

Where alpha reaches 1 the eye can't open, and the yield is taken as zero.

The parallelogram of Eq. (18) stands on the four unity-gain points of each
inverter. At a low supply a skewed inverter has no second unity-gain point
inside its VTC, and Eq. (10) then puts V_IH above VDD (Design review, R17).
At any supply where a unity-gain point of either inverter lies below 0 or
above VDD, or V_IL is not below V_IH, the model gives no yield and
``detenta retain`` prints the reason instead. The model holds from that edge
upwards, and the supply at the retention yield (99.9 %) is found by bisection
to 10 uV among the supplies where it holds. The point can therefore be the
edge itself, and the command says so.

The latch without mismatch bounds a yield point from below, because at a
supply where the nominal latch can't hold its data most draws can't either.
After the model, ``detenta retain`` bisects the butterfly of the same latch
in ngspice (the method of section DC test) to 1 mV, with D at either value,
and prints its retention VDD. The command exits with 1 when
the model's 99.9 % point lies more than 1 mV below it.

.. code-block:: text

   detenta retain dlp_1 [--corner tt] [--sizing P1,N1,P2,N2] [--vdd 0.10:0.40:0.01]
                        [--plot PNG] [--save-params JSON]

Monte-Carlo
===========

``detenta mc`` simulates the latch's schematic in ngspice with the \*_mm
section of the kit's combined library, in which every device instance draws
its own threshold shift. Each worker is one ngspice process with one thread,
kept open in pipe mode, and one model load (about 10 s) serves all of its
trials. Trial i is drawn with ``setseed`` and ``mc_source`` from a seed made
from the run's seed and i alone, so a run gives the same trials on any number
of workers.

.. code-block:: text

   detenta mc dlp_1 --trials 2000 --vdd 0.10:0.40 [--corner tt|ss] [--sizing P1,N1,P2,N2]
                    [--seed S] [--workers K] [--dwell T] [--out TSV] [--summary JSON] [--against JSON]
   detenta mc dlp_1 --trials 2000 --vdd 0.25 ...

With a range, every trial gives the retention VDD of each stored value. With
one supply, each trial is kept or lost there and the run gives the yield with
its 95 % interval (Clopper-Pearson). ``--sizing`` gives the storage inverter
(P1, N1) and both stacks of the clocked inverter (P2, N2) new widths in
multiples of 0.42 um, in a copy of the schematic. Bad input stops the command
with one line and exit code 2 before anything is run or written. A trial whose
simulation fails is listed by number, is left out of every figure, and makes
the command exit with 1.

One trial
---------

A trial is a set of short transients on one drawn latch. Each one writes a
value at 0.50 V with GATE high, moves D to the other value once GATE has
fallen, ramps VDD down to the test supply in 100 us, dwells, ramps back in
100 us and reads Q 20 us later. D and GATE are behavioural sources that give a
fraction of VDD, so they follow the ramped supply. We move D because the
input stack's leakage then works against the stored value, as it can in the
register. Left at the stored value, it would help the latch.

The test supply is changed with ``alter`` on the supply's waveform. In the
\*_mm sections ``reset`` and ``alterparam`` draw new mismatch (R11), and a
test holds one device's current unchanged across the supply steps of a
trial. Note that ngspice ignores an ``alter`` it can't read without a word,
so every transient also checks that the supply dwelt where it was asked to.

Below its retention VDD a latch has one state left, and on the way back up it
falls into the value nearer that state. A value can therefore read back
correctly again well below the supply where it was first lost. For example,
trial 1 of seed 1 of dlp_1's first sizing at tt, with a 0.1 s dwell, keeps
Q = 1 at 0.13 V, loses it at 0.152 V and keeps it at 0.17 V, as
``pytest -s tests/test_mc.py -k monotonic`` prints. A bisection over the whole
range can stop in such a pocket, so the search walks down in 10 mV steps from a supply known to
keep the value, to the first loss, and bisects only that step, to 1 mV.

DC test
-------

Every trial is also tested in DC on the same drawn latch. The schematic copy
carries a 0 V source between y and the gates of the feedback inverter's data
devices, which changes nothing in a transient. A DC sweep of that source
from +VDD to 0 forces the latch into Q = 0 and releases it, following the
state for as long as it exists, and a sweep from -VDD to 0 does the same for
Q = 1. With GATE low and D at the other value, a value holds when its sweep
ends with x and y in that value's order, and the latch is bistable when both
hold. The lowest bistable supply is found by bisection to 1 mV and is compared
with the trial's retention VDD, the worse of its two values. A difference of
more than one step (1 mV) is printed and listed, never dropped. The transient
search starts 30 mV above the bistable supply and first checks the top of
the range.

A third method, with no mismatch, checks both. The open-loop butterfly drives
the feedback gates from a source, and the latch is bistable where y against
that input crosses the diagonal three times.
``pytest -s tests/test_mc.py -k butterfly`` prints the transient search and
the butterfly for dlp_1's first sizing at tt, which must agree within one
step.

Dwell
-----

A short dwell hides slow failures (R13). The dwell starts at 1 ms and is
doubled until no trial of the probe set (trials 0 to 7 of the run's seed)
changes its retention VDD, and the run uses the first doubling that changed
none. A run that has not settled after 12 doublings (4.1 s) fails. The
comparison uses the worse of each trial's two values. Below that supply the
other value reads back by chance, as above, and its own VDD moves from one
dwell to the next even at seconds. The dwell is printed with each run.

Yield figures
-------------

The 99.9 % point comes from a fit per stored value (the second review's case
4). For each value, the largest 10 % of the trials' retention VDDs (at least
10) are plotted against the normal quantile of their exceedance, (j - 0.5)/n
for the j-th largest, and a straight line gives that value's failure
probability against VDD. A trial that loses the value even at the top of the
range keeps its place in the order but stays out of the line. Trials that
keep the value down to the bottom of the range are left out of the tail, and
a value lost above the bottom by fewer than 10 trials adds nothing only when
no trial loses it at the point itself. The two failure probabilities are
added, which counts a latch as failing when it loses either value, as Eq. (26)
does, and the retention VDD is where the sum reaches 0.1 %.

Beside it the command prints the empirical point, the ceil(0.999 n)-th
smallest of the trials' worse values (the third largest of 2000), and labels
the fitted point an extrapolation when no trial fails above it. As a hand
check it also prints, at the VDD where one trial in ten fails, the yield that
the fits give and the counted yield.

Results
=======

``make study`` runs the model and 2000 Monte-Carlo trials (seed 1) for four
sizings at tt and ss. reports/retention_study.md gives every figure, the
orderings, the per-value fits, the DC comparison, the steps below and the run
times, and its two plots show the yield against VDD on a normal-probability
axis. The table repeats the VDD at 99.9 % from that report, where the
Monte-Carlo is from ``detenta study --workers 6`` and the model from
``detenta study --model-only``. "Before" is the model before the repair of
R16 and R17, from the first run of the study (``detenta study --workers 8``,
2000 trials, seed 1). This table keeps those figures, because the study no
longer computes them.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Corner
     - Model before
     - Model after
     - Monte-Carlo
     - After - Monte-Carlo
   * - A (1.5, 1, 1, 1.5)
     - tt
     - 0.1723 V
     - 0.1747 V
     - 0.2183 V
     - -43.6 mV
   * - B (1.5, 1, 1.5, 1)
     - tt
     - 0.1689 V
     - 0.1763 V (edge)
     - 0.2434 V
     - -67.1 mV
   * - C (4.5, 3, 4.5, 3)
     - tt
     - 0.1288 V
     - 0.1268 V
     - 0.1711 V
     - -44.3 mV
   * - first (2.5, 1, 2.5, 1)
     - tt
     - 0.1627 V
     - 0.1683 V (edge)
     - 0.2360 V
     - -67.7 mV
   * - A
     - ss
     - 0.1911 V
     - 0.1953 V (edge)
     - 0.2386 V
     - -43.4 mV
   * - B
     - ss
     - 0.1716 V
     - 0.2070 V (edge)
     - 0.2643 V
     - -57.3 mV
   * - C
     - ss
     - 0.1199 V
     - 0.1196 V
     - 0.1587 V
     - -39.1 mV
   * - first
     - ss
     - 0.1636 V
     - 0.1961 V (edge)
     - 0.2555 V
     - -59.4 mV

"Edge" marks a point at the lowest supply where the model holds. After the
repair the model moves with the corner, by 21 to 31 mV from tt to ss for A,
B and the first sizing where the Monte-Carlo moves 19 to 21 mV, and it ranks
B last at both corners, as the Monte-Carlo does. At ss its order
C < A < first < B is the Monte-Carlo's. At tt it puts the first sizing below
A. It still lies 39 to 68 mV below the Monte-Carlo in every run, outside the
20 mV of the specification, and each run is a pending row with both figures.
For C at tt and for the first sizing at tt the model's point even lies below
the latch's own retention VDD without mismatch, which ``detenta retain``
reports as an error.

dlp_1's sizing
--------------

dlp_1 takes sizing A, the smallest of the study's sizings whose Monte-Carlo
VDD at 99.9 % is at most 0.25 V at both corners. B (0.2643 V at ss) and the
first sizing (0.2555 V at ss) miss that bound, and C meets it with three
times the width. The storage inverter has a 0.63 um pMOS and a 0.42 um nMOS,
and the feedback clocked inverter 0.42 um pMOS and 0.63 um nMOS (Template,
section dlp_1).

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Model
     - Without mismatch (butterfly)
     - Monte-Carlo, probit
     - Monte-Carlo, empirical
   * - dlp_1 (sizing A)
     - tt_0p50
     - 0.1747 V
     - 0.1475 V
     - 0.2183 V
     - 0.2172 V
   * - dlp_1 (sizing A)
     - ss_0p50
     - 0.1953 V (edge)
     - 0.1568 V
     - 0.2386 V
     - 0.2377 V

The model's figures also come from ``detenta retain dlp_1 --corner tt`` and
``--corner ss``. The figure below was made with
``detenta retain dlp_1 --vdd 0.10:0.40:0.005 --corner tt --plot doc/retention_dlp_1_tt.png``
and shows the model alone. It starts at 0.1716 V, where the model begins to
hold and Eq. (26) already gives 99.84 %, and rises on a straight line on the
normal-probability axis. The Monte-Carlo of the same latch, in
reports/retention_study_tt.png (A), reaches 99.9 % at 0.2183 V.

.. image:: retention_dlp_1_tt.png

Where the accuracy goes
-----------------------

The study follows the model step by step against simulations of the same
latch without mismatch, and the tables "Where the model loses its accuracy" of
reports/retention_study.md give every figure (``detenta study --model-only``).
The loop alone is the storage inverter and the clocked inverter with its
clock devices fully on, closed on each other with nothing else on x, from
their simulated VTCs in one ngspice session. The butterfly is that of the
whole latch, with GATE low and D at the value that leaks against the state.

1. Device fits, unity-gain points and x_alpha. At 0.20 V the model's V_IL and
   V_IH lie within 6.4 mV of the simulated VTCs of both inverters in all
   eight runs. x_alpha of Eq. (14), -0.711, is within 1 % of the slopes from
   the simulated unity-gain points to the alpha-gain points beyond them. The
   clocked inverter's V_OL is 3 to 12 mV low and its alpha0 0.60 to 0.80 of
   the simulated gradient, because the stack needs more drain voltage than
   Eq. (1) gives it. H, L', H' and L from the model's points lie within 8 mV
   of the same constants from the simulated points. These steps are not
   where the tens of millivolts go.
2. The input stack. The model's latch is the reference's pair of inverters.
   In dlp_1 the input clocked inverter is off while the latch holds, but its
   stack leaks towards the complement of D. The whole latch becomes bistable
   17 to 28 mV above the loop alone in seven runs, and at the same supply for
   A at ss. The model has no term for it.
3. The parallelogram without mismatch. Fed with the simulated points and
   gradients, Eq. (18) opens 1 to 13 mV below the loop alone.
4. The parallelogram against a shift. At 0.20 V we shift one inverter's VTC
   alone until the loop keeps one state. Where the shift moves V_IL and V_IH
   down, the simulated loop and Eq. (19) agree within 13 mV. Where it moves
   them up, towards the rail, the simulated loop gives out after 16 to 68 mV
   and Eq. (19) only after 59 to 118 mV, 1.4 to 4.8 times as far. Since the
   constants from the simulated points lie within 8 mV of the model's, the
   construction itself, not its inputs, overstates that side of the eye.

Step 4 fits the spread of the Monte-Carlo. Its 99.9 % point lies 42 to 82 mV
above the butterfly, while Eq. (26) spreads the model's yield over a few millivolts
above its own supply without mismatch (3 mV for A at tt, 12 mV for C at tt,
29 mV for C at ss). The validity guard, which holds the model at the supply
where a V_IH reaches VDD, brings the model's point to within -2 to +39 mV
of the butterfly, but it carries no spread. With the equations of the
reference the model can't reach the 20 mV of the specification on these
latches. Closing the gap would take the input stack's leakage in the latch
and a bound on the shift towards the rail that follows the VTC near VDD.

Checks
======

.. list-table::
   :header-rows: 1

   * - Part
     - Held against
   * - Bivariate normal CDF
     - scipy.stats.multivariate_normal on a grid of limits up to 8 and
       correlations up to 0.9999, to 1e-7
   * - Eq. (26)
     - a direct 2-D integration of the normal density for the first sizing
       at tt, at 0.10, 0.13 and 0.16 V, to 1e-7
   * - Eqs. (19) to (22)
     - Eq. (18) evaluated directly on 400 threshold draws (fixed seed) at
       four supplies, and the constants computed again from the model's
       unity-gain points
   * - Eqs. (8) to (11)
     - the simulated VTCs of both inverters of the first sizing at tt at
       0.20 V, within 8 mV (the largest error in
       ``pytest -s tests/test_vtc.py`` is 5.9 mV, the clocked inverter's V_IL)
   * - alpha0
     - the simulated gradient at Vin = 0 at 0.20 V, within 30 %. In
       ``pytest -s tests/test_vtc.py`` the restored form is 0.874 times the
       simulated gradient and the Eq. (7) gradient 1.58 times. At 0.3 V,
       above the fit's range, the simulated gradient is 1.84 times the
       restored form.
   * - The fit
     - a hand calculation on the curves of the top supply (n from two gate
       voltages, eta from a straight line through every drain voltage at
       one gate voltage, k from one point), within 10, 20 and 15 %
   * - Validity
     - a supply just inside and one just outside each of the four edges, and
       V_IL meeting V_IH
   * - Movement from tt to ss
     - the butterfly of the first sizing without mismatch, within 10 mV (the
       model moves 27.8 mV and the latch 19.9 mV in
       ``pytest -s tests/test_vtc.py -k moves``)
   * - The bound
     - the model's point 1.1 mV and 0.9 mV below the butterfly, and the first
       sizing at tt, which ``detenta retain`` fails
   * - The steps on simulated VTCs
     - tanh VTCs with known unity-gain points, alpha-gain slopes and
       crossings, one with a point past the rail and one that never reaches
       a gain of -1. The shifts from Eq. (19) against Eq. (18) evaluated
       directly on the model's own inverters, just inside and just past each.

Exchanging H with L (and H' with L') in Eq. (26) leaves the yield unchanged
whenever du and dv have the same spread, which holds for any two inverters
with equal shift spreads, not only for two equal inverters. For the first
sizing at tt the spread of dv is 0.35 % smaller than that of du, and the
exchange moves the yield by 2.4e-4 at 0.10 V, 1.4e-4 at 0.13 V and 1.7e-5 at
0.16 V, as printed by ``pytest -s tests/test_model.py -k exchanging`` on the
parameters in ``tests/cases/retain/first_tt.json``. The planted fault is
caught only because the Eq. (26) test is held that tightly.
