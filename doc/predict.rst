Prediction
==========

The sizer's prediction step gives every row of the specification for a design file without running the block in ngspice. For each corner of ``signoff/fine_vga.limits.toml`` it solves the DC point of one half of the block from the device tables (``doc/tables.rst``), and from that point it derives the gain of each setting, the steps, the -3 dB bandwidth, the Vds - Vdsat of every signal device and the supply current. The sigmas of the steps and of the gain of every setting, and the mismatch yield, follow from the Pelgrom fit (``doc/pelgrom.rst``), and the area comes from the layout generator. The code is ``bohgainstepsizer/predict.py``; the worst-step check is ``bohgainstepsizer/worst_step.py``.

=============================================================== ===================================================================
Command                                                         Does
=============================================================== ===================================================================
``make design-tables``                                          ``build/tables/design/{nfet,pfet}_{process}_{temp}.npz``, every
                                                                switch and bias geometry of the study's search space and of the
                                                                design that the main grid lacks, for ``make size``
``make neighbour-tables``                                       the same tables of the committed design's geometries, of its
                                                                prediction copies and of every neighbour in the search space
                                                                only, which the checks read; CI builds these
``make predict``                                                the report of ``$(DESIGN)``, after ``make neighbour-tables``
``make check-worst-step``                                       the worst-step check, 21 ngspice runs under
                                                                ``build/worst_step/NAME/``
``bohgainstepsizer predict DESIGN``                             the report; ``--tables``, ``--design-tables``, ``--pelgrom``,
                                                                ``--limits`` name other inputs
``bohgainstepsizer check-worst-step DESIGN``                    the check; ``--sweep CSV`` compares with a recorded sweep instead,
                                                                ``--record CSV`` records the sweep it runs, ``--parallel N``
=============================================================== ===================================================================

``make predict`` also needs ``build/tables`` (``make tables``) and ``build/pelgrom.json`` (``make pelgrom``). A missing or garbled design file, limits file, table or fit, a corner whose process or temperature the tables lack, and a device geometry that no table holds each stop the command with a message that names the file.

Operating point
---------------

Each half is solved alone, because the halves are equal without mismatch. MR is a diode carrying the reference, so its VSG solves I(MR; VSG, VSD = VSG) = iref. MB's ``mb_units`` units share that VSG at VSD = vdd - v(g).

Every group (M1, M2 and each branch) of n units has its own switch of n times the unit switch width, with its gate at vdd and its source on vss. The drop d of a group solves n I(unit; VGS = v(g) - d, VDS = vd - d, VSB = d) = I(switch; VGS = vdd, VDS = d), with vd = v(g) for the diodes, so each unit sees the body effect of its drop. The input node v(g) solves the sum of the currents of M1 and the asserted branches equal to mb_units I(MB unit). M2's drain sits at vocm - rload I(M2), with vocm and rload taken from the corner.

The tables are interpolated at their own temperatures only, so every corner must be at -40, 27 or 125 C.

Small-signal gain and steps
---------------------------

The gain of setting s is

.. code-block:: text

    G(s) = gm(M2) D(M2) / ( sum over M1 and the asserted branches of (gm + gds) D  +  gds(MB) )
    D    = gds(switch) / ( gds(switch) + n (gm + gds + gmbs) )

where gm, gds and gmbs are those of the group's n units at their DC point and D is the share that the group's switch leaves (the switch holds the group's source node with its triode conductance). Step k is 20 log10(G(k) / G(k + 1)), and its deviation is step k - 2 dB. The differential gain is the mean of the halves, which are equal, so the steps of a half are those of the block.

Without D the ff corners miss. The kit's ``nfet_01v8`` is binned in W at L = 0.15 um (bins from 0.42, 0.55, 1, 3, 5 and 7 um) and its corner threshold shift carries a width factor, so at ff the 3 um to 12 um switches pass different currents per width and the groups get unequal drops. At ff_low_cold, setting 5, a direct operating point of the schematic gives drops of 0.99 mV (M1, 12 um) to 1.29 mV (Mc0, 3 um). The unequal drops leave unequal D. With D taken as 1 the worst-step check below fails: ff_low_hot and ff_high_hot, step 2 miss by 0.0138 dB and 0.0122 dB against 0.0100 dB, and the worst moves to ss_low_hot.

Bandwidth
---------

The bandwidth is the frequency at which the output current of a small nodal solution falls 3 dB below its value at 1 MHz, as the gain bench measures it. The nodes are g, the output (held by rload) and the source node of every conducting group (held by its switch's gds). The capacitance on g is

============================ ==========================================================================================
Device                       Capacitance on g
============================ ==========================================================================================
M1 and asserted branch units cgg - cgd - 0.4 (cgs - cgd) + the drain junction, because the drain of a diode takes back 40%
                             of the channel charge that the gate moves (the kit's charge partition, ``xpart = 0``)
M2 units                     cgg
units of off branches        cgg - cgd + cdb with VGS = 0 and VSB = 0.2 V
MB units                     the drain junction + cgd
wiring                       ``WIRING_F`` = 140 fF
============================ ==========================================================================================

A drain junction is the table's cdb with VGS = 0 at the same drain-body voltage, where the table holds no intrinsic part. M2's drain also takes 0.4 (cgs - cgd) + cgd from g as a transcapacitance to the output, which raises the predicted bandwidth at setting 5 by 12% at tt, as the gain bench's bandwidth lies above g's own pole. The output pole itself, 50 ohm against about 10 fF, lies far above 10 GHz. The source of an off branch floats to 0.48 V to 0.64 V (direct operating points of the schematic at tt, ss_low_hot and ff_low_cold, setting 0), above the tables' VSB axis, so an off unit is looked up at the axis' top of 0.2 V.

The wiring allowance is the capacitance that brings the schematic's 446.7 MHz at ss_low_hot, setting 0 down to the 249.1 MHz of the extracted netlist in the sign-off run of 2026-12-21. It is 0.79 times the 174.0 fF that an AC run of the schematic gives on g there (``test_node_capacitance_against_an_ac_run``). The allowance is one constant for any candidate, so it holds for layouts near the hand sizing's size.

Headroom, supply and area
-------------------------

The margin of a device is abs(vds) - vdsat at its DC point, as the headroom bench prints it. The signal devices of each setting are those of ``bohgainstepsizer/blocks/fine_vga/signals.py``, taken from the netlist that the design renders to, so the report names each device as the bench does (``xbias/xmbp_0``). The supply current is iref + 2 mb_units I(MB unit). The area is the bounding box of ``fine_vga`` from ``bohgainstepsizer.layout.top``, drawn in memory without writing GDS.

Step sigma and yield
--------------------

Each unit's threshold shift and current-factor shift are independent normal variables with the sigmas of ``pelgrom.sigma_vt`` and ``pelgrom.sigma_beta`` at the unit's own geometry. Each group's variables are the sums over its n units, so their variance is n times a unit's, and a group's sum acts as a shift of 1/n of it on each of its units. MR's shifts move the common VSG by dVT(MR) - (I/gm)(MR) dbeta(MR), and MB's units by that less their own shifts.

The steps are small-signal gains, so the shifts are carried into the gains by linearising them about each setting's DC point. Three nodes move:

- g, which the MB current holds: it moves by the change of the MB current less that of the input groups at a fixed g, over the sum of (gm + gds) D of the conducting input groups and gds(MB);
- each group's source node, which its switch holds: it moves by (1 - D) / (gm + gds + gmbs) times the change of a unit's current at a fixed source;
- M2's drain, which rload holds.

Each unit's gm, gds and gmbs then follow the VGS, VDS and VSB that these nodes leave it (its threshold shift counted as a fall of VGS) by the tables' slopes, differences of 20 mV over the tables where the grid allows and one-sided at an axis' edge. Each group's D follows its units' gm + gds + gmbs and its switch's gds. The gain of a setting is gm(M2) D(M2) over the sum of (gm + gds) D of the conducting input units and gds(MB), so its relative change is linear in every variable. The differential gain is the mean of the halves, MR being shared. The covariance of the gains of the seven settings is G S G^T, with G their sensitivities in dB and S the diagonal of variances, and the covariance of the six steps follows from it by differences.

At each of the ten corners of the mismatch row, 100,000 samples of the six steps are drawn from the normal distribution with that corner's predicted steps as means and 1.5 times every sigma (numpy's ``default_rng`` with seed 20261221, the same draws at every corner). The yield is the share of samples with every step within 2 +/- 0.3 dB. The report prints the step sigmas and the gain sigma of every setting at each mismatch corner, and the ``gain_sigma`` row is the predicted sigma of the setting-0 gain.

A first form of the model carried the shifts into the DC current ratio I(M2)/I(MB), and its step sigmas came out 1.6 to 2.5 times the Monte Carlo spread. The second form carried them into gm with g fixed at each group's source and gave about 1.2 times the spread at every sizing. To find the cause, 300 ngspice samples of the earlier optimum (seeds 7101 to 7400, tt, 1.62 V, 27 C) were run with the ``delvto`` of every device printed, and the five steps of that block were regressed on each group's summed draw. The draws' spreads agreed with the Pelgrom law within 6%, so the unit sigma was not the cause. The sensitivity of step k to branch k's units was 0.78 to 0.88 times the second form's (-1.53 dB/V of summed shift against -1.94 for branch 0), while M2's agreed. A shift of a branch unit moves its group's source node, which takes back part of every unit's VGS and lowers D, and the second form held that node fixed. The present form gives -1.61 dB/V there, and the same model solved again with branch 0's units shifted by 2 mV gives -1.58 dB/V. A threshold shift acts as a VGS shift of the same size on the kit's device: a single 1/0.5 um ``nfet_01v8`` with ``delvto`` 5 mV higher and one with its gate 5 mV lower give gm within 0.01% of each other (an operating point at tt, 27 C).

Prediction check
----------------

``make prediction-mc`` records 200 single-block Monte Carlo samples of the schematic each of the design and of copies with the unit area halved and doubled (unit W of 0.5 and 2 um at the design's L), at tt, 1.62 V and 27 C, in ``tests/cases/fine_vga_prediction_mc.csv``. Each sample is its own ngspice run of one block with its own fixed seed, run in parallel by ``bohgainstepsizer/montecarlo.py``. Each sizing draws seeds of its own (21001 to 21200, 22001 to 22200 and 23001 to 23200), so that one low draw can't show in all three, as it did when the three shared 60 seeds. A sample holds the six steps and the setting-0 gain. The record carries a SHA-256 hash of the design file, the rendered netlists of the three sizings and the block's ``mc`` bench, so a stale record fails.

``make check-prediction`` refits the Pelgrom law to the grid points of ``build/pelgrom.json`` with the law as ``pelgrom.py`` states it, holds every grid point within 1/1.5 to 1.5 of the refitted law, and holds every predicted step sigma and the predicted sigma of the setting-0 gain of the three sizings within 1/1.5 to 1.5 of the recorded ones. It prints ``prediction check passed`` or ``prediction check failed``. The planted law-patch fault (W for sqrt(WL) in ``pelgrom.sigma_vt``) fails the grid at 14 of the 24 points, by 0.58 to 4.2 times.

The record of the committed design was made by ``make prediction-mc`` on 2026-12-22 (600 ngspice runs, about 15 minutes on 8 cores), and ``make check-prediction`` gave these ratios of predicted to sampled sigma:

============ ======== ======== ======== ======== ======== ======== ==============
Sizing       Step 0   Step 1   Step 2   Step 3   Step 4   Step 5   Setting-0 gain
============ ======== ======== ======== ======== ======== ======== ==============
optimum      1.095    1.036    1.140    0.986    1.086    0.959    0.922
half area    0.895    0.942    0.966    0.895    1.010    0.965    0.896
double area  0.833    0.878    0.975    1.041    0.971    0.923    0.879
============ ======== ======== ======== ======== ======== ======== ==============

The half-area copy has units of 1/1 um and the double-area copy units of 2/2 um, since 4/1 um lies off the grid. The mean of the eighteen step ratios is 0.978, against about 1.2 before the source nodes were freed, so the prediction is no longer biased high; 13 of the 18 lie within the tool's aim of 1/1.1 to 1.1, and the five outside lie within 0.83 to 1.14. A sample sigma of 200 draws has a standard error of 5%, and the step sigmas of this block are 0.003 dB to 0.011 dB, so the printed steps' resolution of 1e-5 dB adds nothing of note. The setting-0 gain sigma is predicted 0.88 to 0.92 times the sampled one at all three sizings. On the extracted block, the 500 samples of ``make mc500 CORNER=ff_low_cold`` (``doc/fine_vga.rst``) put the predicted step sigmas of the schematic at 0.99 to 1.12 times the sampled ones, and the setting-0 gain sigma at 1.11 times.

The records of the two earlier optima, made the same way on 2026-12-22 before the decoder and setting 6, gave 0.949 to 1.097 (1/0.5 um units, the committed design of that day) and 0.970 to 1.133.

Geometries off the grid
-----------------------

The nfet units must be geometries of the tables' grid, and a design whose unit is not stops with an error. The switches (n times the unit switch width at L = 0.15 um) and most bias units are off the grid. ``make design-tables`` sweeps, with the tables' own runner, every switch width that a point of the sizer's search space can have (417, from 0.42 um to 24 um) and every bias geometry of the space off the grid (12 pfets of 4, 6 and 8 um), together with those of any design named on its command line, at the 15 processes and temperatures of the tables. A switch has its gate on vdd and its source and body on vss and drops a few mV, so its tables sweep VGS from 1.58 V to 2.00 V, VDS from 0 to 0.1 V and VSB at 0 and 0.1 V only, which keeps a deck of 417 switches to 5 s. The bias units are swept on the main axes. The prediction and the study read both from ``build/tables/design``, and a geometry that no table holds stops with an error.

The study once scaled every off-grid device from the grid's widest W of the same L instead, a 12/0.15 um switch as six 2/0.15 um devices. That was measured and dropped, because the kit's ``nfet_01v8`` is binned in W and its corner shift carries a width factor:

================================================ ===================================== ==================================
Scaled device                                    Direct (ngspice)                      Error of the scaling
================================================ ===================================== ==================================
MR's VSG at 10 uA, ss_low_hot                    1.1545 V                              -20.1 mV
MR's VSG at 10 uA, tt and ff_low_cold            1.2574 V, 1.3199 V                    -16.7 mV, -15.3 mV
an MB unit's current, ss_low_hot, setting 0      9.891 uA                              -0.01%, MR's error cancels
switch drops, ff_low_cold, setting 5             0.99 mV (12 um) to 1.29 mV (3 um)     1.30 mV for every group
================================================ ===================================== ==================================

With the scaled look-up the worst-step check of the earlier optimum failed at ff_low_hot and ff_high_hot, step 2 (0.0205 dB and 0.0181 dB apart against 0.0100 dB), and 114 candidates of the first study that were feasible scaled failed with their own tables (``doc/size.rst``).

Report
------

``bohgainstepsizer predict`` prints each row of the limits file with its limit, the predicted worst value, where it falls (corner, and the step, setting or device) and whether it meets the limit. The bandwidth row includes the wiring allowance, so it stands for the extracted block. It then prints the signed worst step and, at each mismatch corner, the yield, the step sigmas and the sigma of the gain of every setting. Rows whose figure the prediction does not cover (THD and noise) are printed as not predicted.

The hand sizing's report against the signed-off figures of ``signoff run signoff/fine_vga.toml`` (2026-12-21, extracted netlist) is below. The prediction was run with ``make predict`` on 2026-12-21 with the Pelgrom fit of ``make pelgrom`` (A_VT 3.348 mV um for the nfet).

============ ================== ========================================= ======================================
Row          Limit              Predicted                                 Signed off
============ ================== ========================================= ======================================
step         1.8 dB to 2.2 dB   1.8877 dB, ff_low_cold, step 0            1.888 dB, ff_low_cold, step 0
bandwidth    at least 150 MHz   229.3 MHz, ss_low_hot, setting 0          249.1 MHz, ss_low_hot, setting 0
supply       at most 0.6 mA     0.1707 mA, ff_high_hot, setting 5         0.1708 mA, ff_high_hot
headroom     at least 50 mV     491.0 mV, MB at setting 0                 489.5 mV, MB
mismatch     at least 0.95      0.9996 (ff_low_cold), 1.0000 at 5 corners 1.00 at every mismatch corner
area         at most 6000 um2   1999.2 um2                                1999.2 um2
headroom_all at least 50 mV     463.4 mV, sf_low_hot, Mc0 at setting 5    463.3 mV, sf_low_hot, Mc0 at 5
gain0        -0.5 dB to 0.5 dB  -0.1313 dB, fs_low_hot                    -0.133 dB, fs_low_hot
============ ================== ========================================= ======================================

The predicted signed worst step is -0.1123 dB at ff_low_cold, step 0. With the linearisation of today, the predicted step sigmas of the hand sizing are 0.011 dB to 0.024 dB and its setting-0 gain sigma 0.030 dB to 0.056 dB, the largest at ff_low_cold (``bohgainstepsizer predict tests/cases/hand_sizing.toml``).

Worst-step check
----------------

``make check-worst-step`` runs the schematic ``netlist/fine_vga.spice`` at the 21 corners of the limits file, one ngspice run per corner in ``build/worst_step/fine_vga/CORNER/`` with one thread each, as many at a time as the machine has cores (``PARALLEL`` sets the count). Each deck includes the kit's section of the corner with its includes written out in full, with the corner's resistor and capacitor files where the limits file names them, as sign-off's decks do. Each deck takes the gain bench's drive lines (``headroom.drive_lines``) and prints the gain of each setting at 1 MHz. The check first refuses a schematic that is not the rendering of the design. It compares every one of the 126 signed deviations from 2 dB (six steps at 21 corners) with the sweep's. Each must agree within 0.01 dB or 25% of the swept deviation, whichever is larger, and the worst predicted deviation must fall on the same corner and step as the swept one.

The worst is the largest magnitude of deviation. Magnitudes equal to the sweep's printed resolution of 1e-5 dB are a tie, which goes to the corner that comes first in the limits file and then to the lower step, whatever the order the values come in. A sweep that prints other than seven gains, or a gain that is not a number, fails the run.

The sweep is recorded in ``tests/cases/worst_step_sweep.csv`` by ``bohgainstepsizer check-worst-step designs/fine_vga.toml --record tests/cases/worst_step_sweep.csv``. Its first line says so, and it holds the SHA-256 of the design file and of the schematic, so a record of another design or schematic fails as stale. The tests compare against this record and run no sweep.

``make check-worst-step PARALLEL=2`` on 2026-12-22 for the committed design (51 ngspice runs: 30 design-table decks and the 21 corners, about 90 s of wall time on this machine) passed:

============================= ========================================================
Figure                        Value
============================= ========================================================
deviations compared           126, at 21 corners
largest disagreement          0.0037 dB, at ss_low_hot, step 0 (0.0315 dB allowed)
predicted worst               ff_low_cold, step 0, -0.1462 dB
swept worst                   ff_low_cold, step 0, -0.1456 dB
============================= ========================================================

Three deliberate bugs in ``tests/faults/`` are each applied with ``patch -p1`` to a copy of the package, and each must make the check fail on the record: ``predict_half_deviation`` halves every reported deviation, ``predict_double_gds`` doubles every gds that the look-up returns, and ``predict_flipped_sign`` flips the sign of every deviation. On the committed design, doubling gds fails 4 of the 126 deviations, all step 0 at hot corners, and moves the predicted worst to ss_low_hot.

Second simulations
------------------

Each other figure is compared with a second simulation or the generator in ``tests/test_predict.py``, at the tolerance given, which catches a factor of 2 or a swapped sense. The figures below are those of the committed design (2026-12-22). The bandwidth and node capacitance are compared without the wiring allowance.

========================================== ================================ ================================ ===========
Figure                                     Predicted                        Second simulation                Tolerance
========================================== ================================ ================================ ===========
bandwidth, ss_low_hot, settings 0 to 6     451.5 to 814.7 MHz               gain bench, 500.4 to 816.0 MHz   15%
                                           (-9.8% at setting 0, -0.2% at
                                           setting 6)
capacitance on g, ss_low_hot, setting 0    499.1 fF                         AC run, 437.1 fF                 20%
supply, ss_low_hot, settings 0 to 6        0.51641 to 0.52423 mA            gain bench, 0.51678 to 0.52411   1%
                                                                            mA, within 0.07%
headroom, ss_low_hot, 1087 margins         worst apart by 3.7 mV (MR at     headroom bench, least 451.3 mV   10 mV
                                           setting 0), least 453.8 mV
headroom, ss_low_hot, 1087 margins, switch worst apart by 7.2 mV (MBp at    headroom bench, least 284.0 mV   10 mV
of 0.14 um per unit (0.56 um for Mc0)      setting 0), least 276.8 mV
area                                       3932.3 um2                       ``layout --bbox``, 3932.3 um2    0.01 um2
floating source of Mc0 and Mc4 at setting  solved from the units' current   operating point of the schematic 30 mV
0, ss_low_hot and ff_low_hot               and the off switch's leakage
gain sensitivity to each group's           linearised                       the model solved again with the  5% of the
threshold, M1, M2, Mc0, Mc2, ss_low_cold                                    group shifted by +/- 2 mV        largest
step 0 against branch 0's threshold,       linearised                       two gain runs of the schematic   10%
tt_low_cold                                                                 with the branch's gates 4 mV off
setting-0 gain sigma, ss_low_cold          gain covariance                  the shares of M1 and M2 summed   10%
========================================== ================================ ================================ ===========

The bandwidth is low by up to 10% at setting 0, where the off units' share of the capacitance on g is largest. Their sources are solved where the units pass what the off switch leaks (0.60 V to 0.67 V at setting 0), which the VSB axis of 0.8 V allows; with the axis ending at 0.2 V the off units were looked up there and the bandwidth was 15% low. The rest of the difference is the off unit's gate capacitance into its floating source, which the model counts as to ground. The other capacitances of the hand sizing agreed within 2% in AC runs of single devices at the block's operating point (a diode unit 3.81 fF against 3.88 fF, an M2 unit 5.86 fF against 5.84 fF, an MB unit's drain 0.90 fF against 0.90 fF, at tt).

The tests build the tables they need in their own folder when ``build/tables`` lacks one, and the design tables when ``build/tables/design`` lacks a geometry of the search space or of the test's two sizings. On this machine ``tests/test_predict.py`` (39 cases) took 72 s with both present.

Coarse Gm stage
---------------

The coarse Gm stage's equations are ``bohgainstepsizer/blocks/coarse_gm/equations.py``. They read the block's device list, not its netlist.

Operating point
  MR carries ``iref`` and sets MB's gate; MB's current into the diode MD sets ``vbn``. The benches' bias cell is solved the same way: its MR, its MB into MN, and MS at ``vbp`` drawing from the PMOS diode of the load's geometry, so the load current carries the cell's mirror errors (at ss_low_cold MS sits 0.22 V above ground and passes 23.4 uA, not 25 uA). The tail node of a unit that is on is where its pair, sources on the node (body effect by the VSB axis), passes what its tail passes at ``vbn``. The output level is ``vocm`` plus ``rload`` times the units' load current less their pair current, solved with the tail node. A unit that is off has its tail node where its off tail leaks what its pair passes.

Transconductance and steps
  A unit's transconductance is one input device's gm: under balanced drive the tail node carries no signal. A setting of n units gives n gm / (1 + n g_o R) with g_o the input device's and the load's gds and R = ``rload``. The block's gain rises with the setting, so ``RISING`` turns the shared steps to the higher setting's gain less the lower's, as the gain bench prints them.

Bandwidth
  The nodal equations of one side's input (``rsrc`` against every input device's gate, cgg less cgd to ground and cgd to the output) and output (``rload`` and g_o against the drain junctions, the loads' cgd and ``WIRING_F``) give the -3 dB frequency. ``WIRING_F`` = 272.4 fF on each output node was calibrated once so that the least predicted bandwidth, fs_low_cold at setting 3, is the signed-off 258.5 MHz of the extracted block. Without it the prediction is 358.4 MHz against 363.1 MHz from the gain bench on the schematic. Settings 0 to 2 are predicted low (937, 706 and 530 MHz against 1845, 859 and 561 MHz) but never bind.

Mismatch
  Each unit's tail, its two input devices and its two loads, and MR, MB and MD, have a threshold and a current-factor shift of the fitted Pelgrom sigma, each the mean over the group's instances. A linear system of every tail node that is on and the two outputs carries them to each input device's gm and gds and each load's gds, by the tables' slopes; a unit's transconductance is the mean of its two input devices' gm and the output conductance the mean of the two sides'. ``spread`` turns the setting-0 variance in dB^2 into the relative sigma of gm0 (sigma in dB / 8.686).

Design tables
  Every geometry of the block lies off the grid. ``make design-tables BLOCK=coarse_gm`` writes every geometry of the study's space (``doc/coarse_gm.rst``, section Sizing), of the design and of its half- and double-area copies of the prediction check to ``build/tables/design/coarse_gm/``, 30 tables of 15 nfet and 10 pfet geometries in 72 s with ``PARALLEL=6`` (2026-12-22). They have 10 mV gate and 50 mV drain points, because the tail sits 0.1 V to 0.15 V above its knee, where the main tables' drain points lie 0.2 V apart. A folder of their own keeps them apart from the fine VGA's switch tables, whose axes differ.

The hand sizing's report (``bohgainstepsizer predict tests/cases/coarse_gm_hand_sizing.toml``, 2026-12-22, the fit of ``make pelgrom``) against its signed-off figures, from the run before the study was built. The sized design's predicted and signed-off figures are compared in ``doc/coarse_gm.rst``, section Results.

============ ===================== ========================================= ============================================
Row          Limit                 Predicted                                 Signed off (extracted)
============ ===================== ========================================= ============================================
step         5.82 dB to 6.22 dB    5.9218 dB, ff_low_cold, step 2            5.9218 dB, ff_low_cold, step 2
gm0          0.25 mS to 0.50 mS    0.3120 mS, ss_low_hot                     0.3125 mS, ss_low_hot
bandwidth    at least 150 MHz      258.5 MHz, fs_low_cold, setting 3         258.5 MHz, fs_low_cold, setting 3 (the
                                                                             calibration)
supply       at most 0.8 mA        0.4396 mA, ff_high_hot, setting 3         0.4381 mA, tt_high_hot (the schematic
                                   (tt_high_hot 0.4386 mA)                   gives 0.43791 mA at ff_high_hot)
headroom     at least 50 mV        113.8 mV, ss_low_hot, M5 of unit 0        113.3 mV, ss_low_hot, M5 unit 0
mismatch     at least 0.95         1.0000 at every mismatch corner           1.00 at every mismatch corner
area         at most 6000 um2      5338.1 um2                                5338.1 um2
headroom_all at least 50 mV        104.0 mV, fs_high_hot, M5                 103.3 mV, fs_high_hot, M5
gain_sigma   at most 0.46%         0.82% (ss_low_hot) to 1.17% (ff_low_cold) 0.98% to 1.38%, ff_low_cold
============ ===================== ========================================= ============================================

The predicted step sigmas at ss_low_hot are 0.0178, 0.0126 and 0.0089 dB, against 0.018, 0.013 and 0.008 dB from 40 samples of the schematic in sign-off. The setting-0 variance is 45% MR's, 24% MD's, 18% MB's and 12% the unit's tail; the input devices and loads add under 0.01%. The gain_sigma row is predicted about 15% under the 40-sample figures, within about 1.5 times their standard error of 11%.

``make check-worst-step BLOCK=coarse_gm`` compares the 63 signed deviations from 6.02 dB (three steps at 21 corners) with a sweep of ``netlist/coarse_gm.spice``, recorded in ``tests/cases/coarse_gm_worst_step_sweep.csv`` by ``bohgainstepsizer check-worst-step designs/coarse_gm.toml --record tests/cases/coarse_gm_worst_step_sweep.csv``. For the sized design it passed on 2026-12-22: the largest disagreement was 0.0011 dB at sf_high_hot, step 0 (0.0100 dB allowed), and both worsts were ff_low_cold, step 2 (-0.1321 dB predicted, -0.1318 dB swept). The swept deviations lie between -0.025 dB and -0.132 dB, above the 0.01 dB floor, so the block keeps the shared floor. The hand sizing's sweep had given -0.019 dB to -0.098 dB and the same worst. The planted ``tests/faults/coarse_gm_ideal_steps.patch`` leaves g_o out of every setting and predicts steps of 6.0205 dB to 6.0211 dB; it fails all 63 deviations and the worst.

``make prediction-mc BLOCK=coarse_gm`` records 200 samples each of the design and of its half- and double-area copies in ``tests/cases/coarse_gm_prediction_mc.csv``, at the block's ``PREDICTION_CORNER`` (tt, 1.62 V, 27 C, ``vicm`` = 1.0 V, ``rload`` = 1 kohm, ``rsrc`` = 500 ohm), with the seeds of ``PREDICTION_SEEDS`` (31001 to 31200, 32001 to 32200 and 33001 to 33200, apart from the fine VGA's). A sample is one ngspice run of the ``mc`` bench and holds the three steps and ``gm0_ms``. ``scaled`` multiplies by W the tail (and so MD), the input pair, the loads (and so the bias cell's PMOS diode) and the reference mirror MR and MB, at every L and count, so every ratio of the loader holds. MR and MB scale too because they carry about 62% of the setting-0 variance at this corner (MD 25%, the unit's tail 13%), so a copy without them would move that sigma by a third of the area's change. The bias cell's own mirror and sink stay, as the block's equations give them no mismatch.

``make check-prediction BLOCK=coarse_gm`` compares each predicted step sigma with the samples' sigma, and the predicted ``spread`` with the samples' sigma over mean of ``gm0_ms``, because the block's ``gain_sigma`` row takes ``statistic = "sigma/mean"``; the check reads the statistic from the limits file. The record of the sized design (2026-12-22, 600 ngspice runs, 6 minutes with ``PARALLEL=6``) gave these ratios of predicted to sampled sigma, and the check passed:

=========== =========== =========== =========== ============== =============== ============
Sizing      Step 0      Step 1      Step 2      Setting-0 gm0  Sampled step 0  Sampled gm0
=========== =========== =========== =========== ============== =============== ============
optimum     1.027       0.888       0.942       0.930          0.0220 dB       0.62%
half area   0.873       0.927       0.936       0.854          0.0228 dB       0.57%
double area 0.955       1.044       0.975       0.997          0.0235 dB       0.60%
=========== =========== =========== =========== ============== =============== ============

The record of the hand sizing gave ratios of 0.894 to 1.056, and a sampled gm0 sigma of 0.86% to 1.03%. The paragraph below describes the copies of the hand sizing.

The half-area copy has a 10/2 um tail, 4/1 um inputs, 4/2 um loads and 4/2 um MR and MB units, the double-area copy twice the design's widths. The twelve ratios lie within 0.894 to 1.056, against a standard error of 5% for a sigma of 200 samples. The spread of the three sizings is narrow: at a fixed current a narrower tail runs at a lower gm/ID (9.7, 13.5 and 16.8 for the half, the design and the double), which offsets the larger sigma(VT), so the predicted step 0 is 0.0184, 0.0215 and 0.0213 dB and the sampled 0.0204, 0.0204 and 0.0225 dB. The copies therefore test the model's gm/ID against the area more than the area law alone. The planted law patch (W for sqrt(WL) in ``pelgrom.sigma_vt``) fails the grid at the same 14 points as for the fine VGA, and also every one of the twelve ratios of this block, at 0.18 to 0.51, because its devices are 4 um to 40 um wide. A trial sign-off of the fault alone (``signoff run --only faults`` on a copy of ``signoff/coarse_gm.toml`` with it, 2026-12-22) caught it, once its entry named in ``needs`` the main and design tables of tt at 27 C: the project is over 3 GB, and the copies that sign-off makes lack built files of over 1 MB unless a fault needs them. ``make signoff BLOCK=coarse_gm`` builds the block's design tables first (``STUDIED`` and ``PREDICTED`` in the Makefile).

``tests/test_coarse_gm_predict.py`` compares the other figures with second simulations at the tolerances given:

============================================ ================================ ================================ ===========
Figure                                       Predicted                        Second simulation                Tolerance
============================================ ================================ ================================ ===========
unit gm, ss_low_hot, setting 0               0.3128 mS                        operating point, 0.3136 mS       3%
tail node and output level, ss_low_hot       0.2868 V, 0.9002 V               0.2865 V, 0.9002 V               10 mV
margins of M5, M1 and M3, ss_low_hot         113.8, 468.1, 414.6 mV           113.3, 468.1, 414.0 mV           10 mV
supply, fs_low_cold, settings 0 to 3         0.08182 to 0.41039 mA            gain bench, 0.08183 to 0.41048   2%
bandwidth without wiring, fs_low_cold, 3     358.4 MHz                        gain bench, 363.1 MHz            5%
gm0, fs_low_cold                             0.4210 mS                        gain bench, 0.4219 mS            3%
step 0 against unit 1's tail threshold,      -0.1914 dB for 4 mV              two gain runs with the tail's    10%
tt_low_cold                                                                   gates 2 mV off either way,
                                                                              -0.1923 dB
gm0 against MR's and MD's thresholds,        +0.1962 dB and +0.2667 dB for    two gain runs each with the      10%
ss_low_hot                                   4 mV                             gates 2 mV off either way,
                                                                              +0.1964 dB and +0.2668 dB
sigma of step 0, ss_low_hot                  0.0178 dB                        8.686 dB x a x gm/ID x sigma(VT) 10%
                                                                              / sqrt(2), 0.0182 dB
============================================ ================================ ================================ ===========
