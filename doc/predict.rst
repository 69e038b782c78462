Prediction
==========

The sizer's prediction step gives every row of the specification for a design file without running the block in ngspice. For each corner of ``signoff/fine_vga.limits.toml`` it solves the DC point of one half of the block from the device tables (``doc/tables.rst``), and from that point it derives the gain of each setting, the steps, the -3 dB bandwidth, the Vds - Vdsat of every signal device and the supply current. The step sigma and the mismatch yield follow from the Pelgrom fit (``doc/pelgrom.rst``), and the area comes from the layout generator. The code is ``bohgainstepsizer/predict.py``; the worst-step check is ``bohgainstepsizer/worst_step.py``.

=============================================================== ===================================================================
Command                                                         Does
=============================================================== ===================================================================
``make design-tables``                                          ``build/tables/design/{nfet,pfet}_{process}_{temp}.npz``, the
                                                                design's switch and bias geometries that are off the grid
``make predict``                                                the report of ``$(DESIGN)``, after ``make design-tables``
``make check-worst-step``                                       the worst-step check, 21 ngspice runs under ``build/worst_step/``
``bohgainstepsizer predict DESIGN``                             the report; ``--tables``, ``--design-tables``, ``--pelgrom``,
                                                                ``--limits`` name other inputs, ``--scaled`` scales off-grid devices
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

The margin of a device is abs(vds) - vdsat at its DC point, as the headroom bench prints it. The signal devices of each setting are those of ``bohgainstepsizer/signals.py``, taken from the netlist that the design renders to, so the report names each device as the bench does (``xbias/xmbp_0``). The supply current is iref + 2 mb_units I(MB unit). The area is the bounding box of ``fine_vga`` from ``bohgainstepsizer.layout.top``, drawn in memory without writing GDS.

Step sigma and yield
--------------------

Each unit's threshold shift and current-factor shift are independent normal variables with the sigmas of ``pelgrom.sigma_vt`` and ``pelgrom.sigma_beta`` at the unit's own geometry (1/1 um for the nfet units, 4/1 um for MR and the MB units). Each group's variables are the sums over its n units, so their variance is n times a unit's. At a fixed v(g), a group's current moves by D (-gm dVT + I dbeta) per unit. MR's shifts move the common VSG by dVT(MR) - (I/gm)(MR) dbeta(MR), and MB by gm(MB) times that. The node g moves by the difference of the MB and input changes over the sum of (gm + gds) D and gds(MB).

The steps are small-signal gains, so the shifts are carried into gm rather than into the DC currents. A unit's gm moves by g' (dv(g) - dVT) + gm dbeta, with g' = dgm/dVGS at its own bias (a central difference of 20 mV over the tables), and the gain of a setting is gm(M2) D(M2) over the sum of (gm + gds) D of the conducting input units and gds(MB). Its relative change is linear in every variable. The differential gain is the mean of the halves, MR being shared, and the covariance of the five steps is A S A^T, with A the step sensitivities and S the diagonal of variances.

At each of the ten corners of the mismatch row, 100,000 samples of the five steps are drawn from the normal distribution with that corner's predicted steps as means and 1.5 times every sigma (numpy's ``default_rng`` with seed 20261221, the same draws at every corner). The yield is the share of samples with every step within 2 +/- 0.3 dB.

A first form of the model carried the shifts into the DC current ratio I(M2)/I(MB). Its step sigmas came out 1.6 to 2.5 times those of 60 ngspice Monte Carlo samples at tt, 1.62 V and 27 C, because in moderate and strong inversion a threshold shift moves gm by g'/gm, less than the current's gm/ID (half of it for a square law). The small-signal form lies within 0.94 to 1.36 times the samples at all three sizings of the prediction check below on the hand sizing, and within 1.05 to 1.45 times on the sized design, whose units are 1/0.5 um (``make check-prediction``, 2026-12-21).

Prediction check
----------------

``make prediction-mc`` records 60 single-block Monte Carlo samples of the schematic each of the design and of copies with the unit area halved and doubled (unit W of 0.5 and 2 um at the design's L), at tt, 1.62 V and 27 C, in ``tests/cases/prediction_mc.csv``. Each sample is its own ngspice run of one block with its own fixed seed (5001 to 5060), run in parallel by ``bohgainstepsizer/montecarlo.py``; the record carries a SHA-256 hash of the design file, the netlist template and the ``mc`` bench, so a stale record fails. ``make check-prediction`` refits the Pelgrom law to the grid points of ``build/pelgrom.json`` with the law as ``pelgrom.py`` states it, holds every grid point within 1/1.5 to 1.5 of the refitted law, and holds every predicted step sigma of the three sizings within 1/1.5 to 1.5 of the recorded one. It prints ``prediction check passed`` or ``prediction check failed``. The planted law-patch fault (W for sqrt(WL) in ``pelgrom.sigma_vt``) fails the grid at 14 of the 24 points, by 0.58 to 4.2 times.

Geometries off the grid
-----------------------

The nfet units must be geometries of the tables' grid, and a design whose unit is not stops with an error. The switches (n times the unit switch width at L = 0.15 um) and the bias unit (a 4/1 um pfet) are off the grid. ``make design-tables`` sweeps them at exactly their own W and L with the tables' own runner, and the prediction reads them from ``build/tables/design``. Scaling them from the grid's widest W of the same L instead (``--scaled``: a 12/0.15 switch as six 2/0.15 devices, the 4/1 unit as two 2/1 devices) was measured and costs too much for the checks below.

================================================ ===================================== ==================================
Scaled device                                    Direct (ngspice)                      Error of the scaling
================================================ ===================================== ==================================
MR's VSG at 10 uA, ss_low_hot                    1.1545 V                              -20.1 mV
MR's VSG at 10 uA, tt and ff_low_cold            1.2574 V, 1.3199 V                    -16.7 mV, -15.3 mV
an MB unit's current, ss_low_hot, setting 0      9.891 uA                              -0.01%, MR's error cancels
switch drops, ff_low_cold, setting 5             0.99 mV (12 um) to 1.29 mV (3 um)     1.30 mV for every group
================================================ ===================================== ==================================

With ``--scaled`` the worst-step check fails at ff_low_hot and ff_high_hot, step 2 (0.0205 dB and 0.0181 dB apart against 0.0100 dB), its largest disagreement is 0.0256 dB at ff_low_cold, step 0, and it puts the worst at ss_low_hot instead of ff_low_cold (``bohgainstepsizer check-worst-step designs/fine_vga.toml --sweep tests/cases/worst_step_sweep.csv --scaled``). Its margin of MR at ss_low_hot is 21.3 mV below the headroom bench's 862.0 mV. The design tables hold the switch widths of one design, so a sizer's candidates need their own or the scaled look-up with these errors.

Report
------

``bohgainstepsizer predict`` prints each row of the limits file with its limit, the predicted worst value, where it falls (corner, and the step, setting or device) and whether it meets the limit. The bandwidth row includes the wiring allowance, so it stands for the extracted block. It then prints the signed worst step and the yield and step sigmas at each mismatch corner. Rows whose figure the prediction does not cover (THD and noise) are printed as not predicted.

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

The predicted signed worst step is -0.1123 dB at ff_low_cold, step 0. The predicted step sigmas of the small-signal model are 0.012 dB to 0.024 dB, the largest at ff_low_cold.

Worst-step check
----------------

``make check-worst-step`` runs the schematic ``netlist/fine_vga.spice`` at the 21 corners of the limits file, one ngspice run per corner in ``build/worst_step/CORNER/`` with one thread each, two at a time (``PARALLEL`` sets the count). Each deck takes the gain bench's drive lines (``headroom.drive_lines``) and prints the gain of each setting at 1 MHz. The check first refuses a schematic that is not the rendering of the design. It compares every one of the 105 signed deviations from 2 dB with the sweep's. Each must agree within 0.01 dB or 25% of the swept deviation, whichever is larger, and the worst predicted deviation must fall on the same corner and step as the swept one.

The worst is the largest magnitude of deviation. Magnitudes equal to the sweep's printed resolution of 1e-5 dB are a tie, which goes to the corner that comes first in the limits file and then to the lower step, whatever the order the values come in. A sweep that prints other than six gains, or a gain that is not a number, fails the run.

The sweep is recorded in ``tests/cases/worst_step_sweep.csv`` by ``bohgainstepsizer check-worst-step designs/fine_vga.toml --record tests/cases/worst_step_sweep.csv``. Its first line says so, and it holds the SHA-256 of the design file and of the schematic, so a record of another design or schematic fails as stale. The tests compare against this record and run no sweep.

``make check-worst-step PARALLEL=2`` on 2026-12-21 (51 ngspice runs: 30 design-table decks and the 21 corners, 37 s of wall time on this machine) passed:

============================= ========================================================
Figure                        Value
============================= ========================================================
deviations compared           105, at 21 corners
largest disagreement          0.0028 dB, at ss_low_hot, step 0 (0.0269 dB allowed)
predicted worst               ff_low_cold, step 0, -0.1123 dB
swept worst                   ff_low_cold, step 0, -0.1117 dB
============================= ========================================================

Three deliberate bugs in ``tests/faults/`` are each applied with ``patch -p1`` to a copy of the package, and each must make the check fail on the record: ``predict_half_deviation`` halves every reported deviation, ``predict_double_gds`` doubles every gds that the look-up returns, and ``predict_flipped_sign`` flips the sign of every deviation. Doubling gds fails 13 of the 105 deviations and moves the worst to ss_low_hot.

Second simulations
------------------

Each other figure is compared with a second simulation or the generator in ``tests/test_predict.py``, at the tolerance given, which catches a factor of 2. The bandwidth and node capacitance are compared without the wiring allowance.

========================================== ================================ ================================ ===========
Figure                                     Predicted                        Second simulation                Tolerance
========================================== ================================ ================================ ===========
bandwidth, ss_low_hot, settings 0 to 5     395.1 to 645.8 MHz               gain bench, 446.7 to 664.0 MHz   15%
                                           (-11.6% at setting 0, -2.7% at
                                           setting 5)
capacitance on g, ss_low_hot, setting 0    199.1 fF                         AC run, 174.0 fF                 20%
supply, ss_low_hot, settings 0 to 5        0.16815 to 0.16903 mA            gain bench, 0.16825 to 0.16902   1%
                                                                            mA, within 0.06%
headroom, ss_low_hot, 522 margins, hand    worst apart by 1.95 mV           headroom bench, least 489.4 mV   10 mV
sizing                                     (MB at setting 5), least 491.0
headroom, ss_low_hot, 522 margins, switch  worst apart by 2.52 mV           headroom bench, least 421.0 mV   10 mV
of 0.14 um per unit (0.42 um for Mc0)      (MB at setting 5), least 422.9
area                                       1999.2 um2                       ``layout --bbox``, 1999.2 um2    0.01 um2
step sigma of one step, ss_low_cold,       within 10% of the hand estimate  g'/gm sigma(VT) sqrt(1/n + 1/N)  10%
threshold shifts of the units alone                                         n / (N + n), over sqrt(2)
========================================== ================================ ================================ ===========

The bandwidth is low by up to 11.6% because an off unit's capacitance comes out 32% high (2.12 fF against 1.60 fF in an AC run of a single off unit with its source floating, at tt), which is the tables' VSB axis ending at 0.2 V. At setting 0, with 36 off units, that is about 19 fF of the 25 fF excess on g. The other capacitances agree within 2% in AC runs of single devices at the block's operating point (a diode unit 3.81 fF against 3.88 fF, an M2 unit 5.86 fF against 5.84 fF, an MB unit's drain 0.90 fF against 0.90 fF, at tt). A VSB point near 0.6 V in the tables would let the floating source be solved.

The tests build the tables they need in their own folder when ``build/tables`` lacks one of the 22, and always build the design tables of both sizings, 22 decks. On this machine ``tests/test_predict.py`` (32 tests) took 28 s with ``build/tables`` present, and building the 22 main decks adds 6.4 s.
