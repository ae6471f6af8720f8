=================
Retention model
=================

A latch keeps its state as long as both eyes of its butterfly curve stay open.
We estimate the share of latches that keep both values at a given supply with
the stability model of the reference "Analytical Stability Modeling for CMOS
Latches in Low Voltage Operation" (sections 3 and 4). ``detenta fit`` measures
the device parameters the model needs, and ``detenta retain`` turns them into
a yield against VDD. The Monte-Carlo comparison (``detenta mc``) is not built
yet.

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

Results
=======

These figures are the model's alone and have not yet been compared with
Monte-Carlo, because ``detenta mc`` is not built yet (pending key
``release:study:model_vs_mc``). Until that comparison is made they must not
be read as the retention supply of the latch.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - VDD at 99.9 %, model
     - Against Monte-Carlo
   * - dlp_1 (first sizing)
     - tt_0p50
     - 0.1627 V
     - not compared yet
   * - dlp_1 (first sizing)
     - ss_0p50
     - 0.1636 V
     - not compared yet

Both come from ``detenta retain dlp_1 --corner tt`` and ``--corner ss`` (supply
range 0.15 to 0.5 V in 10 mV steps) on 2026-12-20. The figure was made with
``detenta retain dlp_1 --vdd 0.06:0.22:0.005 --corner tt --plot doc/retention_dlp_1_tt.png``.
Above about 1 % the yield lies close to a straight line on the
normal-probability axis, as section 5.1 of the reference finds.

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
