Pelgrom coefficients
====================

The sizer's mismatch step takes the Pelgrom coefficients of ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` from single-device Monte Carlo in ngspice 45. ``make pelgrom`` runs it and writes ``build/pelgrom.json`` and the fit report ``build/pelgrom.txt``; the code is ``bohgainstepsizer/pelgrom.py``.

The law
-------

.. math::

   \sigma(V_T) = \frac{A_{VT}\, f(W, L)}{\sqrt{W L}}, \qquad
   \frac{\sigma(\beta)}{\beta} = \frac{A_\beta}{\sqrt{W L}}

with W and L in um, A_VT in mV um and A_beta in % um. For ``nfet_01v8`` f is the kit's length, width and area factor (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999); for ``pfet_01v8`` f = 1. Only A_VT and A_beta are fitted.

The law lives in ``geometry_factor(device, w, l)``, ``sigma_vt(device, w, l, a_vt)`` (mV) and ``sigma_beta(w, l, a_beta)`` (%); the fit and the checks call these and nothing else, so the law is edited there alone.

.. code-block:: python

    from bohgainstepsizer import pelgrom

    fit = pelgrom.load("build/pelgrom.json")    # {"nfet": Coefficients(a_vt, a_beta), "pfet": ...}
    pelgrom.sigma_vt("nfet", 1, 0.15, fit["nfet"].a_vt)   # mV
    pelgrom.sigma_beta(1, 0.15, fit["nfet"].a_beta)        # %

``load`` raises ``pelgrom.PelgromError`` naming the file for a missing file, text that is not JSON, another kit or format, or a device without finite coefficients.

The kit's mismatch model
------------------------

The ``_mm`` sections of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` (``tt_mm`` and the others) set ``MC_MM_SWITCH=1``. The matching constants are in ``$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice``, under "Matching constants": ``sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03`` and ``sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03``, in V um. The file notes that the difference of two devices has the constant times sqrt(2/area), so these are single-device coefficients.

``continuous/models_fet.spice`` uses them in each device's sub-circuit. ``sky130_fd_pr__nfet_01v8`` sets ``swx_vth`` to the constant times ``AGAUSS(0,1.0,1)/sqrt(l*w*mult)`` and passes ``delvto = swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)`` to the BSIM4 instance, which is f above. ``sky130_fd_pr__pfet_01v8`` adds the constant times ``AGAUSS(0,1.0,1)/sqrt(l*w*mult)`` to ``delvto`` outside its geometry factor, so f = 1. From these numbers, sigma(VT) of a 1/1 um nfet is 3.356 x 1.056 x 1.210 x 1.055 = 4.52 mV, of a 1/1 um pfet 5.856 mV. The ``deltox`` and ``mulu0`` lines beside them are commented out: the kit varies the threshold of these devices and nothing else, so its own A_beta is 0.

In ngspice 45 ``AGAUSS(nom, avar, sigma)`` is nom + avar/sigma times a standard normal draw, and a sub-circuit's ``.param`` lines are evaluated again for every instance, so each instance draws its own ``delvto``. The decks confirm it: the reader takes each instance's ``delvto`` as ngspice reports it and stops if two of the 200 are equal. ``.option seed=N`` fixes the draws: the same seed and instance order give the same draws, and without the option two runs of the same deck draw differently.

Decks
-----

One deck per device and geometry, 24 in all, each in its own folder with ``.spiceinit`` (``set ngbehavior=hsa``, ``set num_threads=1``). A deck holds 200 diode-connected instances of W x L, each fed from one gate-drain node ``g`` through its own zero-volt sense source, with source and body grounded, at 27 C. A single ``.dc`` sweeps ``g`` from 0 to 1.8 V (a pfet's to -1.8 V) in 5 mV steps and saves every instance's sense current and its BSIM4 ``gm``, ``gds`` and ``delvto``. The seed of a deck is 100 plus the geometry's place in the grid for the nfet (101 to 112) and 200 plus it for the pfet (201 to 212), so no two decks share a sequence.

The deck includes the ``tt_mm`` section of the kit's library with each ``.include`` written out in full (``spice.models``, as for the device tables), and the decks run through the same spicelib ``SimRunner`` as the tables. The ``nfet_0.5_0.15`` deck took 1.23 s this way against 4.91 s through ``.lib``, with the same raw data and the same sigma(VT) of 44.1354 mV (run alone on 2026-12-23); the earlier form, which cut the device's sub-circuit out of the model file, gave the same fit to the last digit. A deck takes 0.84 s and 31 MB in ngspice (the mean of the 2-way run below).

A missing ``$PDK_ROOT`` or library, another kit, an ngspice run that fails, a missing, truncated or garbled raw file, a sweep that does not match, a current or ``gm`` of the wrong sign, repeated draws, or an instance whose current does not cross the forced current inside the sweep each stop the command with a message naming the file.

Measurements
------------

sigma(VT). Each diode is forced to 5 uA per square (W/L) for the nfet and 2 uA per square for the pfet, the same density at every geometry. This puts both devices at gm/ID of 6.3 to 9.4 /V, the edge of strong inversion: the current is far above leakage, and a current-factor spread s would add only s/(gm/ID) to the VGS spread (1.1 to 1.6 mV for 1%). The VGS at the forced current is read off each instance's own swept curve, by a cubic in log ID through the four points around the crossing; on a four-instance deck this agrees with the operating point of a current source in each diode, with the same seed and draws, within 1 uV (``tests/test_pelgrom.py``).

A diode's drain follows its gate, so a threshold step moves its VGS by only gm/(gm + gds) of the step. The VGS spread is therefore multiplied by 1 + gds/gm, taken from the instances' BSIM4 ``gm`` and ``gds`` at the forced current: 1.06 for the nfet at L = 0.15 um, 1.07 to 1.13 for the pfet there, and 1.012 or less at L of 0.5 um and more.

sigma(beta)/beta. The current at a fixed VGS of 1.8 V, where gm/ID is lowest (1.1 to 2.3 /V) and a current factor would have its largest share of the current spread. The part of each instance's ln ID that its own threshold shift explains is taken out by a straight line fitted through the instances' (VGS at the forced current, ln ID at 1.8 V), and the spread of what is left about that line, with one degree of freedom more taken off, is the current-factor term. The line's slope stands for -gm/ID and also takes the threshold's effect on the mobility, which a slope of BSIM4's gm/ID alone leaves in the remainder.

The standard error of a spread of n = 200 samples is sigma/sqrt(2(n - 1)), 5.0% of it. Each A is a weighted least-squares fit of the measured sigmas to the law, weighting each point by one over its standard error squared (``scipy.optimize.least_squares``, started from the linear solution).

Checks
------

The command fails, naming the point, when a measured sigma(VT) lies more than four standard errors (20% at 200 samples) from the fitted law, when a current-factor term exceeds 5% of the threshold's share of the current spread at 1.8 V (gm/ID times sigma(VT)), or when a fitted A_VT lies more than 10% from the kit's 3.356 or 5.856 mV um. It writes the JSON and the report in either case and then exits with 1, so ``make pelgrom`` stops.

The kit draws no current factor for these devices (its ``deltox`` and ``mulu0`` lines are commented out), so its own A_beta is 0 and the current-factor law has nothing to fit: the remainder is the curvature of the threshold's own effect, which does not scale as 1/sqrt(WL). A_beta is fitted and reported, and its law's miss at every point is printed, but the four-standard-error rule is applied to sigma(VT) alone. The 5% share check stands in its place, because what the sizer needs is that the current factor can be left out of the step sigma, which then follows from the threshold shifts alone.

``tests/test_pelgrom.py`` runs in 0.7 to 1.1 s on this machine. It fits sample spreads of 200 normal draws from the kit's law (and A_beta = 0.02 % um) at 20 fixed seeds, all passing (worst point 3.78 standard errors); raises the nfet 1/0.15 um point of one of them 1.5 times, failing at that point; fits the width law A f/W to samples of the kit's law, whose worst point misses by a factor of 4.5 (nfet) and 3.9 (pfet), 15 standard errors, so the check rejects it; and puts a point 1e-6 beyond and within four standard errors, a current-factor term 1e-6 beyond and within its 5% share, and an A_VT 1e-4 beyond and within 10% of the kit's. It runs one nfet deck of four instances for the current-source comparison above, and checks a missing, garbled and truncated raw file, a missing, garbled and incomplete JSON, and the made-up kit ``nokit``.

Results
-------

From ``make pelgrom PARALLEL=2``, run on 2026-12-21; the runs with 8 and with 2 parallel ngspice runs of the run-time table below print the same coefficients.

====== ==================== ============ ========== ====================== ===========
Device A_VT (mV um)         Kit (mV um)  Difference A_beta (% um)          Kit (% um)
====== ==================== ============ ========== ====================== ===========
nfet   3.348                3.356        -0.2%      0.0013                 0
pfet   5.534                5.856        -5.5%      0.0050                 0
====== ==================== ============ ========== ====================== ===========

The fit of the ``delvto`` spreads ngspice drew gives 3.327 and 5.758 mV um (-0.9% and -1.7%), the sampling error of these seeds. The rest of the pfet's difference is its L = 0.15 um points, whose VGS spread is only 0.75 to 0.81 of the drawn spread, 0.84 to 0.87 after the feedback factor; the law has no length term for the pfet, so the fit spreads that shortfall over the grid. The worst sigma(VT) miss is -1.63 standard errors for the nfet (1/0.5 um) and -2.85 for the pfet (0.5/0.15 um).

sigma(VT) in mV. gm/ID (1/V) at the forced current; VGS: spread of the VGS at the forced current; feedback: 1 + gds/gm; drawn: spread of the drawn ``delvto``; miss in standard errors.

====== ====== ====== ===== ===== ======== ===== ========= ====== ===== =====
Device W (um) L (um) gm/ID VGS   feedback drawn sigma(VT) stderr fit   miss
====== ====== ====== ===== ===== ======== ===== ========= ====== ===== =====
nfet   0.5    0.15   8.06  41.61 1.061    42.39 44.14     2.21   44.05 +0.04
nfet   0.5    0.5    8.84  12.77 1.012    13.03 12.92     0.65   13.34 -0.66
nfet   0.5    1      8.98  7.88  1.011    7.96  7.97      0.40   8.08  -0.29
nfet   0.5    2      9.19  5.17  1.011    5.18  5.22      0.26   5.26  -0.15
nfet   1      0.15   8.37  19.60 1.058    20.40 20.74     1.04   20.36 +0.36
nfet   1      0.5    9.02  6.51  1.012    6.64  6.59      0.33   7.13  -1.63
nfet   1      1      9.10  4.57  1.010    4.61  4.62      0.23   4.51  +0.45
nfet   1      2      9.08  3.17  1.007    3.17  3.19      0.16   3.01  +1.10
nfet   2      0.15   8.73  10.54 1.057    10.96 11.14     0.56   11.18 -0.08
nfet   2      0.5    9.22  4.21  1.010    4.27  4.25      0.21   4.30  -0.24
nfet   2      1      9.42  2.77  1.009    2.79  2.80      0.14   2.79  +0.04
nfet   2      2      9.42  2.02  1.006    2.01  2.03      0.10   1.89  +1.40
pfet   0.5    0.15   6.49  16.45 1.075    20.43 17.68     0.89   20.21 -2.85
pfet   0.5    0.5    7.74  11.76 1.009    12.18 11.87     0.59   11.07 +1.35
pfet   0.5    1      7.98  7.68  1.004    7.81  7.70      0.39   7.83  -0.32
pfet   0.5    2      7.94  5.44  1.002    5.41  5.44      0.27   5.53  -0.33
pfet   1      0.15   6.25  12.09 1.123    16.17 13.58     0.68   14.29 -1.04
pfet   1      0.5    7.58  8.29  1.008    8.32  8.35      0.42   7.83  +1.26
pfet   1      1      7.90  6.07  1.002    5.99  6.08      0.30   5.53  +1.79
pfet   1      2      7.76  3.72  1.001    3.69  3.73      0.19   3.91  -1.00
pfet   2      0.15   6.49  8.45  1.127    11.02 9.53      0.48   10.10 -1.20
pfet   2      0.5    7.70  5.85  1.009    5.87  5.90      0.30   5.53  +1.25
pfet   2      1      7.87  3.94  1.003    3.92  3.95      0.20   3.91  +0.20
pfet   2      2      7.83  3.09  1.001    3.04  3.10      0.16   2.77  +2.12
====== ====== ====== ===== ===== ======== ===== ========= ====== ===== =====

sigma(beta)/beta in %, at VGS = 1.8 V. Threshold: gm/ID times sigma(VT) in %, the threshold's share of the current spread; miss in standard errors, not judged; share: sigma(beta)/beta over the threshold's part, judged against 5%.

====== ====== ====== ========= ================ ====== ====== ====== =====
Device W (um) L (um) Threshold sigma(beta)/beta stderr fit    miss   share
====== ====== ====== ========= ================ ====== ====== ====== =====
nfet   0.5    0.15   4.892     0.1787           0.0090 0.0047 +19.42 3.65%
nfet   0.5    0.5    1.687     0.0166           0.0008 0.0026 +16.84 0.98%
nfet   0.5    1      1.088     0.0057           0.0003 0.0018 +13.57 0.53%
nfet   0.5    2      0.726     0.0022           0.0001 0.0013 +8.26  0.30%
nfet   1      0.15   2.310     0.0331           0.0017 0.0033 +17.94 1.43%
nfet   1      0.5    0.857     0.0050           0.0003 0.0018 +12.67 0.58%
nfet   1      1      0.581     0.0020           0.0001 0.0013 +6.88  0.34%
nfet   1      2      0.424     0.0008           0.0000 0.0009 -1.62  0.20%
nfet   2      0.15   1.183     0.0105           0.0005 0.0024 +15.48 0.89%
nfet   2      0.5    0.544     0.0016           0.0001 0.0013 +4.06  0.30%
nfet   2      1      0.349     0.0008           0.0000 0.0009 -3.70  0.22%
nfet   2      2      0.282     0.0004           0.0000 0.0006 -14.00 0.13%
pfet   0.5    0.15   2.438     0.0384           0.0019 0.0184 +10.40 1.58%
pfet   0.5    0.5    2.366     0.0216           0.0011 0.0101 +10.66 0.91%
pfet   0.5    1      1.625     0.0097           0.0005 0.0071 +5.27  0.60%
pfet   0.5    2      1.206     0.0060           0.0003 0.0050 +3.09  0.49%
pfet   1      0.15   1.732     0.0237           0.0012 0.0130 +9.00  1.37%
pfet   1      0.5    1.762     0.0107           0.0005 0.0071 +6.61  0.60%
pfet   1      1      1.304     0.0060           0.0003 0.0050 +3.21  0.46%
pfet   1      2      0.840     0.0023           0.0001 0.0036 -10.98 0.27%
pfet   2      0.15   1.217     0.0102           0.0005 0.0092 +1.96  0.84%
pfet   2      0.5    1.267     0.0059           0.0003 0.0050 +2.79  0.46%
pfet   2      1      0.903     0.0026           0.0001 0.0036 -6.93  0.29%
pfet   2      2      0.724     0.0020           0.0001 0.0025 -5.03  0.28%
====== ====== ====== ========= ================ ====== ====== ====== =====

Every current-factor term lies under its 5% share: the largest is 3.65% for the nfet at 0.5/0.15 um and 1.58% for the pfet at 0.5/0.15 um. Against its law the term misses by up to 19 standard errors, which shows that the kit's remainder is no current-factor mismatch.

Files
-----

============================================ ==================================================================
Path                                         Content
============================================ ==================================================================
``build/pelgrom.json``                       the fit: ``kit``, ``format`` (1), ``samples`` (200) and per device
                                             ``a_vt_mv_um``, ``a_beta_pct_um`` and ``points`` with ``w``, ``l``,
                                             ``sigma_vt_mv``, ``stderr_vt_mv``, ``fit_vt_mv``, ``sigma_beta_pct``,
                                             ``stderr_beta_pct``, ``fit_beta_pct``, ``vt_current_pct``
``build/pelgrom.txt``                        the report: every point's sigmas, standard errors, fits and misses,
                                             the VGS spread, feedback factor, drawn spread and gm/ID, the
                                             checks' failures
``build/pelgrom/runs/{device}_{w}_{l}/``     one deck's folder, e.g. ``nfet_0.5_0.15``: ``deck.sp``, ``run.sp``,
                                             ``models.spice``, ``.spiceinit``, ``run.cmd``, ``run.log``,
                                             ``run.exe.log``, ``run.raw`` (2.7 MB; 64 MB for the 24)
============================================ ==================================================================

Both files are written through a temporary file and renamed. ``bohgainstepsizer pelgrom`` takes ``-o`` (the JSON; the report goes beside it as ``.txt`` and the decks under its stem), ``--parallel`` (default: the machine's cores; ``make pelgrom PARALLEL=2``) and ``--kit`` (only ``sky130``).

Run times
---------

``make pelgrom`` on this machine (8 cores, ngspice 45, spicelib 1.6.4), run on 2026-12-21 under ``/usr/bin/time -v`` from an empty ``build/pelgrom``, with a load average below 1 before each run:

==================================== ============ ============ ============ ============ ===========
Command                              ngspice runs Wall time    CPU time     CPU use      Peak memory
==================================== ============ ============ ============ ============ ===========
``make pelgrom`` (8 parallel runs)   24           5.1 s        20.3 s       398%         186 MB
``make pelgrom PARALLEL=2``          24           10.9, 13.8 s 19.6, 24.1 s 179%, 174%   186 MB
==================================== ============ ============ ============ ============ ===========

The timed runs were made while the current factor was still taken as the spread left over after (gm/ID)^2 sigma^2(VT), a check that failed at nine points, and they exited with 1. The decks and the ngspice runs are the same in the present form. CPU time is user plus system time of make and its children. Peak memory is the largest single process, the Python process that holds the 24 sweeps; each ngspice run peaks at 31 MB, so 8 at once add about 250 MB.
