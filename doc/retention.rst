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

``detenta fit`` sweeps one device in ngspice with the kit's combined models,
VGS from 0 to 0.6 V in 5 mV steps at each drain voltage of the supply range
(0.15 to 0.6 V in 50 mV steps by default), in one batch process with one
thread. It then fits n, k and eta of Eq. (1) (section 3.3, with no threshold
shift and no body bias) by linear least squares on the logarithm of the drain
current. Only points with VGS at or below VDS take part, as in a latch, and
only the subthreshold part of each curve, where the local slope of ln I
against VGS is at least 0.8 of that curve's largest slope.

The deck sets gmin to 1e-15 S. ngspice's default of 1 pS across each junction
adds about 0.5 pA to an off current of the same size. For example, an off
nfet_01v8_lvt (W = 1 um, L = 0.15 um, tt, 25 C, VDS = 0.5 V) carries 1.035 pA
with the default gmin and 0.536 pA with gmin = 1e-15 S, as printed by
``pytest -s tests/test_fit.py -k default_gmin``.

With ``--stack`` the same command fits the equivalent inverter of section 4.1:
two equal devices in series, the data device at the rail with its gate swept
and the clock device fully on between it and the output. The fit gives n', k'
and eta' with the W/L of the data device.

The Pelgrom coefficient of each device is read at run time from the kit's
``sw_mm_vth0`` parameters, so the threshold spread of a device is
sigma = A / sqrt(W L).

The table below lists the fits for dlp_1's devices (L = 0.15 um, nMOS
0.42 um, pMOS 1.05 um wide), made with
``detenta fit --dev DEVICE --vdd 0.15:0.6 --corner CORNER --w W --l 0.15 [--stack]``
on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Device
     - Corner
     - n
     - k (A)
     - eta
     - RMS ln error
     - VGS used (V)
   * - nfet_01v8_lvt
     - tt
     - 1.589
     - 4.63e-14
     - 0.051
     - 0.048
     - 0 to 0.600
   * - nfet_01v8_lvt stack
     - tt
     - 1.675
     - 4.01e-14
     - 0.061
     - 0.049
     - 0 to 0.545
   * - pfet_01v8
     - tt
     - 1.684
     - 2.71e-13
     - 0.130
     - 0.035
     - 0 to 0.155
   * - pfet_01v8 stack
     - tt
     - 1.826
     - 2.48e-13
     - 0.113
     - 0.033
     - 0 to 0.165
   * - nfet_01v8_lvt
     - ss
     - 1.535
     - 4.29e-15
     - 0.052
     - 0.036
     - 0.025 to 0.600
   * - nfet_01v8_lvt stack
     - ss
     - 1.631
     - 3.75e-15
     - 0.065
     - 0.073
     - 0.050 to 0.560
   * - pfet_01v8
     - ss
     - 1.569
     - 4.88e-14
     - 0.098
     - 0.042
     - 0 to 0.210
   * - pfet_01v8 stack
     - ss
     - 1.689
     - 4.62e-14
     - 0.086
     - 0.041
     - 0 to 0.220

The pfet's steepest slope is at VGS = 0 and falls below 0.8 of it by 0.16 V
at tt, so its fit holds only for small gate voltages. That covers retention
near 0.16 V, but above about 0.2 V Eq. (1) overstates the pMOS current. At
0.5 V the tt fit gives 0.89 uA where its own sweep has 47.7 nA, 19 times less
(both from the stored result of the tt pfet fit above).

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

Where alpha reaches 1 the eye can't open, and the yield is taken as zero. The
supply at the retention yield (99.9 %) is found by bisection to 10 uV.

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
trial 1 of seed 1 of dlp_1 at tt, with a 0.1 s dwell, keeps Q = 1 at 0.13 V,
loses it at 0.152 V and keeps it at 0.17 V, as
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
the butterfly at tt, which must agree within one step.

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

The model's VDD at 99.9 % is below the Monte-Carlo's at every sizing and
corner of the study, by 39 to 93 mV, and it ranks the sizings in another
order. reports/retention_study.md gives every figure, the orderings, the
per-value fits, the DC comparison and the run times, and its two plots show
the yield against VDD on a normal-probability axis. The table below repeats
dlp_1's own sizing from that report, made by ``detenta study --workers 8``
(2000 trials, seed 1). Each miss of the 20 mV tolerance is a pending row,
and the repair of the model is the next step of the study.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Model
     - Monte-Carlo, probit
     - Monte-Carlo, empirical
   * - dlp_1 (first sizing)
     - tt_0p50
     - 0.1627 V
     - 0.2360 V
     - 0.2359 V
   * - dlp_1 (first sizing)
     - ss_0p50
     - 0.1636 V
     - 0.2555 V
     - 0.2559 V

The model's figures also come from ``detenta retain dlp_1 --corner tt`` and
``--corner ss``. The figure below was made with
``detenta retain dlp_1 --vdd 0.06:0.22:0.005 --corner tt --plot doc/retention_dlp_1_tt.png``
and shows the model alone. Above about 1 % its yield lies close to a straight
line on the normal-probability axis, as section 5.1 of the reference finds,
and the Monte-Carlo's does too (reports/retention_study_tt.png).

.. image:: retention_dlp_1_tt.png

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
     - a direct 2-D integration of the normal density for dlp_1 at tt, at
       0.10, 0.13 and 0.16 V, to 1e-7
   * - Eqs. (19) to (22)
     - Eq. (18) evaluated directly on 400 threshold draws (fixed seed) at
       four supplies
   * - Eqs. (8) to (11)
     - the simulated VTC of the storage inverter at 0.16 V, within 8 mV (the
       largest error in ``pytest -s tests/test_vtc.py`` is 3.7 mV, on V_IL)
   * - alpha0
     - the simulated gradient at Vin = 0 at 0.16 V, within 30 %. In
       ``pytest -s tests/test_vtc.py`` the restored form is 1.040 times the
       simulated gradient and the Eq. (7) gradient 1.89 times. At 0.3 V, above
       the range of the pfet fit, the simulated gradient is 1.67 times the
       restored form in the same run.
   * - The fit
     - a hand calculation from two points of one sweep (n from the slope,
       eta from two drain voltages)

Exchanging H with L (and H' with L') in Eq. (26) leaves the yield unchanged
whenever du and dv have the same spread, which holds for any two inverters
with equal shift spreads, not only for two equal inverters. For dlp_1 the
spread of dv is 0.18 % larger than that of du, and the exchange moves the
yield by 2.1e-4 at 0.10 V, 1.0e-4 at 0.13 V and 1.1e-5 at 0.16 V, as printed
by ``pytest -s tests/test_model.py -k exchanging`` on the parameters in
``tests/cases/retain/dlp_1_tt.json``. The planted fault is caught only
because the Eq. (26) test is held that tightly.
