Sizer
=====

``make size`` runs an optuna study over the block's sizing, with every figure of every candidate from the prediction step (``doc/predict.rst``), and writes the smallest candidate that meets every constraint as a design file. The code is ``bohgainstepsizer/size.py``.

=============================================================== ===================================================================
Command                                                         Does
=============================================================== ===================================================================
``make size``                                                   the study; writes ``$(SIZED)``, by default ``designs/fine_vga.toml``
``bohgainstepsizer size``                                       the same; ``-o`` names the design file, ``--work`` the folder of
                                                                the report, the trial record and the design tables (``build/size``),
                                                                ``--parallel`` the worker processes (4), ``--trials`` a shorter
                                                                count for tests, ``--tables``, ``--limits``, ``--pelgrom`` the inputs
=============================================================== ===================================================================

It needs ``build/tables`` (``make tables``) and ``build/pelgrom.json`` (``make pelgrom``); a missing table, fit or limits file stops it before the first trial with a message naming the file. The design file and the report are written through a temporary file and renamed, and the design file is read back before the rename, so a failed run overwrites nothing. The report goes to ``build/size/report.txt`` and is printed; every trial's variables and figures go to ``build/size/trials.csv``.

Variables
---------

=================== ============================================================ =======================================
Variable            Range                                                        Hand sizing
=================== ============================================================ =======================================
``unit_w``          0.5, 1, 2 um, the nfet grid                                  1
``unit_l``          0.15, 0.5, 1, 2 um                                           1
``counts``          nm and n0 to n4, one of 20 sets (below)                      ``12: 3 4 5 6 8``
``n5``              1 to 12                                                      10
``switch_unit_w``   0.14 to 1 um in steps of 0.02 um                             1
``mb_units``        2 to 16, the bias current in 10 uA units per half            8
``bias_w``          0.5, 1, 2 um (the pfet grid) and 4, 6, 8 um (scaled from 2)  4
``bias_l``          0.15, 0.5, 1, 2 um                                           1
=================== ============================================================ =======================================

The count sets are taken from every nm from 4 to 24 in steps of 4 (the mirror's common-centroid rows need a multiple of 4) and every count within 2 of the nearest count to branch k of ideal 2 dB steps, round(nm 10^(k/10) (10^0.1 - 1)). A set is kept where its ideal steps lie within 0.25 dB of 2 dB and where it stays within 180 devices with one unit in branch 5 and 2 MB units. That leaves 5 sets of nm = 12 and 15 of nm = 16: nm of 4 and 8 have no set within 0.28 dB, and nm of 20 and more needs at least 195 devices. The screen lets a set through whose ideal error the systematic error could bring back, which moves the worst step by 0.05 dB in the hand sizing. Branch 5 is a variable of its own, because no setting from 0 to 5 asserts ``c5``: its units only add area, devices and off capacitance on g.

Constraints
-----------

================== =================================== ========================== ================================================
Constraint         Limit in the study                  Specification              Why the margin
================== =================================== ========================== ================================================
step               worst deviation from 2 dB at the    1.8 to 2.2 dB              0.05 dB for extraction and the model; the worst-
                   21 corners at most 0.15 dB                                     step check agrees within 0.0028 dB with its own
                                                                                  tables, the scaled look-up misses by up to
                                                                                  0.067 dB (below)
yield              at least 0.99 at every mismatch     at least 0.95, 40 samples  40 samples of a true yield of 0.99 hold 38 of
                   corner, every sigma times 1.5                                  40 with 99% probability; the 1.5 covers the
                                                                                  prediction check's sigma ratios of 0.94 to 1.36
headroom           at least 80 mV at ss_low_hot        at least 50 mV             30 mV for extraction and the margins' 2.5 mV
                                                                                  model error
bandwidth          at least 200 MHz, every setting     at least 150 MHz after     the figure includes the 140 fF wiring allowance,
                   and corner, wiring allowance        extraction                 so it stands for the extracted block; 25% more
                   included                                                       for the model's 11.6% and for wiring that
                                                                                  does not shrink with the block
supply             at most 0.5 mA at every setting     at most 0.6 mA             0.1 mA for the model (0.06% against the bench)
devices            at most 180                         180 in ``check-extracted`` none: the count is exact
iref               vdd - VSG(MR) at least 200 mV at    none (the port table's     the current source that feeds ``iref`` in the
                   every corner                        10 uA reference)           receiver needs room below MR; the hand sizing
                                                                                  leaves 240 mV
================== =================================== ========================== ================================================

The bandwidth is predict.py's with its wiring allowance. Without it a 200 MHz limit would not hold the specification: the signed-off block lost 44% of its bandwidth to wiring, 446.7 MHz to 249.1 MHz at ss_low_hot, and 200 MHz less 44% is 112 MHz. The allowance is one constant, so for a block smaller than the hand sizing it overstates the wiring.

The iref constraint is the project's own. Without it a run of the study chose MB and MR units of 0.5/0.5 um, which leave the ``iref`` pin 54.5 mV above ``vss`` at sf_low_cold: the bench's ideal source still forces 10 uA there, but no real source would.

The device count is the layout generator's: the transistors placed in ``fine_vga``, which are ``Design.device_count()`` and the 14 shorted dummies at the ends of the seven rows. The area is the bounding box of ``fine_vga`` from the generator, drawn in memory without GDS.

Each constraint is passed to optuna with ``Trial.set_constraint`` as its excess over the limit divided by the limit, so zero or less meets it. A candidate that the layout or the prediction refuses (a switch below 0.42 um, no DC point, an MR that can't carry 10 uA) gets 1 for every constraint. A constraint is binding when its figure lies within 0.01 dB (step), 0.005 (yield), 5 mV, 10 MHz, 0.025 mA, 2 devices or 10 mV (iref) of its limit.

Study
-----

The sampler is optuna's TPE, multivariate, with seed 20261221 and 20 start-up trials, over a fixed count of 400 trials (``TRIALS``); it minimises the area. Trial 0 is the hand sizing of ``doc/fine_vga.rst``, enqueued. Each candidate is predicted at the 21 corners with the scaled look-up (``--scaled``), one corner a task in 4 worker processes of one numpy thread each, and each distinct design is predicted once. The study runs no ngspice. Two runs of the same seed and count give the same trials, figures and optimum.

The scaled look-up models a group switch as the grid's 2/0.15 um device scaled in W, so every group sees the same drop. A real narrow switch drops more per width than a wide one, so the drops differ between groups and the steps move. The optimum is therefore predicted again with design tables of its own switch and bias geometries, and must meet every constraint with them too. The feasible candidates are taken smallest first (equal areas by the least step error), their design tables built for ten at a time (``build/size/tables/batch_N``, one set of 15 or 30 ngspice decks), and the first that holds with its own tables is kept. Up to 160 candidates are checked; if none holds, nothing is written.

Design file
-----------

The written file holds the design's four tables and a ``[predicted]`` table that the loader ignores: each row of the limits file with its predicted worst value, where it falls, the limit and the status, and besides them ``step_error``, ``bandwidth_unwired`` (without the wiring allowance), ``iref_pin`` (vdd - VSG(MR), the least voltage left for the current source that feeds ``iref``) and ``devices``. All are from the design's own tables. The loader rejects any other top-level key, any unknown key in the four tables, and a ``predicted`` that is not a table.

Results
-------

The committed optimum comes from ``make size PARALLEL=7``, run on 2026-12-21 with the tables of ``make tables`` and the fit of ``make pelgrom``, after the mirror's unit finger was given room for its three straps at short gate lengths (``doc/fine_vga.rst``). An earlier run of the same study, before that change and before the iref constraint, gave the same trials on a repeat, line for line in ``trials.csv``.

================================ ======================================================================
Figure                           Value
================================ ======================================================================
trials                           400, of which 375 distinct designs, 176 feasible with the scaled look-up
                                 and 17 refused by the layout or the prediction
best area                        1436.4 um2 at trial 20, against the hand sizing's 1999.2 um2 (-28.2%)
smaller feasible candidates      114 (1345.3 um2 and more), each failing step or yield with its own tables
binding constraints              step (0.1410 dB) and yield (0.9913), both with the optimum's own tables
ngspice runs                     none in the study; 210 for the design tables of the 120 smallest
                                 candidates, in 12 sets
wall time                        200 s for the study and 145 s for the own-table checks, 347 s in all
================================ ======================================================================

The optimum is a unit of 1/0.5 um, nm = 12 with branches 3, 4, 5, 6, 8 and 11, a switch of 0.68 um per unit, and 9 MB units of 4/1 um, so each half carries about 90 uA. Branch 5 is never switched on in settings 0 to 5, so its 11 units cost area and nothing else; the study found no smaller feasible design with fewer. Its predicted figures against the hand sizing's, both with their own design tables:

================== ================== ========================================== ==========================================
Row                Limit              Optimum                                    Hand sizing
================== ================== ========================================== ==========================================
step               1.8 to 2.2 dB      1.8590 dB, ff_low_cold, step 0             1.8877 dB, ff_low_cold, step 0
bandwidth          at least 150 MHz   414.6 MHz, ss_low_hot, setting 0           229.3 MHz, ss_low_hot, setting 0
supply             at most 0.6 mA     0.1908 mA, ff_high_hot, setting 5          0.1707 mA, ff_high_hot, setting 5
headroom           at least 50 mV     507.4 mV, MB at setting 0                  491.0 mV, MB at setting 0
mismatch           at least 0.95      0.9913, ff_low_cold                        1.0000 at every corner
area               at most 6000 um2   1436.4 um2                                 1999.2 um2
headroom_all       at least 50 mV     500.0 mV, fs_low_hot, MB at setting 0      463.4 mV, sf_low_hot, Mc0 at setting 5
gain0              -0.5 to 0.5 dB     -0.1071 dB, fs_low_hot                     -0.1313 dB, fs_low_hot
worst step error   at most 0.15 dB    0.1410 dB, ff_low_cold, step 0             0.1123 dB, ff_low_cold, step 0
iref pin           at least 200 mV    240.3 mV, sf_low_cold                      240.3 mV, sf_low_cold
devices            at most 180        171                                        167
================== ================== ========================================== ==========================================

With the scaled look-up the optimum's worst step error is 0.0979 dB and its least yield 0.9977, against 0.1410 dB and 0.9913 with its own tables. The smaller candidates mostly have narrower switches, where the scaled look-up misses most. In the earlier run one of them (0.34 um per unit) had a worst step error of 0.1217 dB scaled and 0.1886 dB with its own tables, its M1 switch dropping 2.86 mV against Mc0's 3.34 mV at ff_low_cold, setting 5, where the scaled look-up gives 3.27 mV to both. A candidate outside the study's draws, a unit of 1/0.5 um with a 0.8 um switch and 9 MB units of 0.5/0.5 um at 1281.2 um2, met every constraint of the earlier run with its own tables, so the study does not find the least area: tables of the switch widths of the search grid, used in the study itself, would let it.

Monte Carlo at 1.5 times the mismatch
-------------------------------------

The ``mc`` bench was run outside CI on the optimum's schematic (``designs/fine_vga.toml`` rendered with ``bohgainstepsizer.netlist``) through ``montecarlo.run`` with ``mismatch_factor=1.5``, which puts ``.param mismatch_factor=1.5`` after the kit's models, 40 samples of seeds 1001 to 1040 at each corner, four runs at a time (2026-12-21).

============= ============== ========================== ======================
Corner        Held           Step sigmas                Worst step error
============= ============== ========================== ======================
ss_low_cold   40 of 40       0.045 to 0.069 dB          0.204 dB
tt_low_hot    40 of 40       0.033 to 0.053 dB          0.191 dB
============= ============== ========================== ======================

Both hold the 38 of 40 that the check asks for. The factor was checked on the earlier optimum: a deck of 100 ``nfet_01v8`` of 1/1 um at ss_mm, -40 C with one seed gives a threshold spread of 4.023 mV with the kit's factor and 6.034 mV with 1.5, a ratio of 1.49999, and the same 40 seeds at ss_low_cold give step sigmas 1.485 to 1.502 times those with the kit's factor.

Tests
-----

``tests/test_size.py`` (26 tests, 22 s on this machine with ``build/tables`` present) checks a value just past and just inside each constraint (0.15 dB, 0.99, 80 mV, 200 MHz, 0.5 mA, 181 and 180 devices, 200 mV), that a refused candidate fails every constraint, the binding margins, the worst corner of each figure picked with the corners in either order, the count sets, the layout's device count against ``Design.device_count()`` and the dummies, the ``[predicted]`` table and unknown keys in a design file, a missing and a garbled design file, that a failed run overwrites nothing, that two studies of five trials with the same seed agree trial by trial, and that the optimum of a three-trial study, read back from its file and predicted with design tables built from it, keeps a yield of at least 0.99 at every mismatch corner. It also checks that ``montecarlo.deck`` adds ``.param mismatch_factor=1.5`` right after the models when asked and nothing at the default of 1. The tests use ``tests/cases/pelgrom_test.json`` as the fit.
