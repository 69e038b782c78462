Sizer
=====

``make size`` runs an optuna study over the block's sizing, with every figure of every candidate from the prediction step (``doc/predict.rst``), and writes the smallest candidate that meets every constraint as a design file. The code is ``bohgainstepsizer/size.py``, and each block's search space, constraints and first trials are its own (``space.py`` in the block's folder). This page describes the fine VGA's study; the coarse Gm's is in ``doc/coarse_gm.rst``, section Sizing.

=============================================================== ===================================================================
Command                                                         Does
=============================================================== ===================================================================
``make size``                                                   the study of ``BLOCK``; writes ``$(SIZED)``, by default ``designs/BLOCK.toml``
``make check-optimum``                                          the neighbour check of ``$(DESIGN)``, in CI
``bohgainstepsizer size``                                       the same; ``-o`` names the design file, ``--work`` the folder of
                                                                the report and the trial record (``build/size``; ``make size``
                                                                gives ``build/size/BLOCK``),
                                                                ``--parallel`` the worker processes (4), ``--trials`` a shorter
                                                                count for tests, ``--tables``, ``--limits``, ``--pelgrom`` the inputs
=============================================================== ===================================================================

It needs ``build/tables`` (``make tables``), ``build/tables/design`` (``make design-tables``) and ``build/pelgrom.json`` (``make pelgrom``); a missing table, a design table without every geometry of the search space, a missing fit or limits file stops it before the first trial with a message naming the file. ``make check-optimum`` needs only the design tables of the design and its neighbours, which ``make neighbour-tables`` builds and CI reads. The design file and the report are written through a temporary file and renamed, and the design file is read back before the rename, so a failed run overwrites nothing. The report goes to ``report.txt`` in the work folder and is printed; every trial's variables and figures go to ``trials.csv`` beside it.

Variables
---------

=================== ============================================================ =======================================
Variable            Range                                                        Hand sizing
=================== ============================================================ =======================================
``unit_w``          0.5, 1, 2 um, the nfet grid                                  1
``unit_l``          0.15, 0.5, 1, 2 um                                           1
``nm``              4 to 24 in steps of 4                                        12
``o0`` to ``o5``    -2 to 2, the offset of branch k from its base count          0 (branches 3, 4, 5, 6, 8 and 10)
``switch_unit_w``   0.14 to 1 um in steps of 0.02 um                             1
``mb_units``        2 to 32, the bias current in 10 uA units per half            8
``bias_w``          0.5, 1, 2, 4, 6, 8 um                                        4
``bias_l``          0.15, 0.5, 1, 2 um                                           1
=================== ============================================================ =======================================

Branch k of nm units holds its base count round(nm 10^(k/10) (10^0.1 - 1)), the nearest to ideal 2 dB steps, plus its offset (nm steps by 4 because the mirror's common-centroid rows need a multiple of 4). Branch 5 is sized like the others, for setting 6 at -12 dB. A point whose count set holds a branch under one unit, whose six ideal steps lie more than 0.25 dB from 2 dB, or which needs more than 400 devices with 2 MB units lies outside the space and is refused. That leaves 1307 count sets: 14 of nm = 12, 56 of 16, 238 of 20 and 999 of 24. nm of 4 and 8 has no set within 0.28 dB. The screen lets a set through whose ideal error the systematic error could bring back, which moves the worst step by 0.05 dB in the hand sizing.

Constraints
-----------

================== =================================== ========================== ================================================
Constraint         Limit in the study                  Specification              Why the margin
================== =================================== ========================== ================================================
step               worst deviation from 2 dB at the    1.8 to 2.2 dB              0.05 dB for extraction and the model; the worst-
                   21 corners at most 0.15 dB                                     step check agrees within 0.0043 dB
yield              at least 0.99 at every mismatch     at least 0.95, 40 samples  40 samples of a true yield of 0.99 hold 38 of
                   corner, every sigma times 1.5                                  40 with 99% probability; the 1.5 covers the
                                                                                  prediction check's sigma ratios of 0.83 to 1.14
headroom           at least 80 mV at ss_low_hot        at least 50 mV             30 mV for extraction and the margins' 2.5 mV
                                                                                  model error
bandwidth          at least 200 MHz, every setting     at least 150 MHz after     the figure includes the 140 fF wiring allowance,
                   and corner, wiring allowance        extraction                 so it stands for the extracted block; 25% more
                   included                                                       for the model's 11.6% and for wiring that
                                                                                  does not shrink with the block
supply             at most 0.59 mA at every setting    at most 0.6 mA             10 uA: the model lies within 0.04% of the gain
                                                                                  bench, and MB's current spreads by about 1% in
                                                                                  Monte Carlo
gain_sigma         the gain sigma of every setting at  at most 0.05 dB, a stretch the block's share of the I/Q budget
                   every mismatch corner at most       row over 40 samples        (the plan, section I/Q gain budget); no margin,
                   0.05 dB                                                        as the prediction lies 0.96 to 1.08 times
                                                                                  the sampled sigma
devices            at most 400                         400 in ``check-extracted`` none: the count is exact
iref               vdd - VSG(MR) at least 200 mV at    none (the port table's     the current source that feeds ``iref`` in the
                   every corner                        10 uA reference)           receiver needs room below MR; the hand sizing
                                                                                  leaves 240 mV
================== =================================== ========================== ================================================

The bandwidth is the fine VGA's equations' (``bohgainstepsizer/blocks/fine_vga/equations.py``) with their wiring allowance. Without it a 200 MHz limit would not hold the specification: the hand sizing's signed-off block lost 44% of its bandwidth to wiring, 446.7 MHz to 249.1 MHz at ss_low_hot, and 200 MHz less 44% is 112 MHz. The allowance is one constant, so for a block smaller than the hand sizing it overstates the wiring.

The gain-sigma constraint holds the block's share of the I/Q gain budget at every setting, not only setting 0. The sigma grows with the setting, because M2 carries the MB current over the conducting input units (a quarter of it at setting 6) and its gm in weaker inversion follows a threshold shift more. It falls with the units' L and with the current, so the share is bought with the supply. With the supply held at 0.57 mA and the share at 0.045 dB, no trial of the study met every constraint, and only the hand sizing met every constraint but the share; with the supply at 0.59 mA and the share at 0.045 dB, the least gain sigma of a trial that met every other constraint was 0.0465 dB, at 0.574 mA. The share is therefore held at 0.05 dB itself. Where no trial meets every constraint, ``make size`` writes nothing and names the least gain sigma of the trials that meet every other one.

The device limit of 180 was set by the first plan for run time. With about 1 s an ngspice run it is 400, in the study and in ``make check-extracted``, so nm of 20 and 24 join the space.

The iref constraint is the project's own. Without it a run of the study chose MB and MR units of 0.5/0.5 um, which leave the ``iref`` pin 54.5 mV above ``vss`` at sf_low_cold: the bench's ideal source still forces 10 uA there, but no real source would.

The device count is the layout generator's: the transistors placed in ``fine_vga``, which are ``Design.device_count()`` and the 14 shorted dummies at the ends of the seven rows. The area is the bounding box of ``fine_vga`` from the generator, drawn in memory without GDS.

Each constraint is passed to optuna with ``Trial.set_constraint`` as its excess over the limit divided by the limit, so zero or less meets it. A candidate that the screen, the layout or the prediction refuses (a count set outside the screen, a switch below 0.42 um, no DC point, an MR that can't carry 10 uA) gets 1 for every constraint. A constraint is binding when its figure lies within 0.01 dB (step), 0.005 (yield), 5 mV, 10 MHz, 0.025 mA, 2 devices or 10 mV (iref) of its limit.

Study
-----

The sampler is optuna's TPE, multivariate, with seed 20261221 and 20 start-up trials, over a fixed count of 400 trials (``TRIALS``); it minimises the area. Trial 0 is the hand sizing of ``doc/fine_vga.rst``, enqueued, and trial 1 a point where the share can hold: units of 2/1 um, nm = 24 and 29 MB units. Each candidate is predicted at the 21 corners with the look-ups of its own geometries, one corner a task in the worker processes (4 by default, ``--parallel``) of one numpy thread each, and each distinct design is predicted once. The study runs no ngspice: ``make design-tables`` has swept every switch width and bias geometry of the space beforehand (``doc/predict.rst``). Two runs of the same seed and count give the same trials, figures and optimum.

The study's feasible trials are then improved by descents over their neighbours. A descent starts from the best feasible trial of each class of unit W, unit L, bias W and bias L, the twelve smallest classes at most (``STARTS``), because a neighbour step moves these only one grid step at a time. From its point it takes every wide neighbour of less area (one variable at any value of its grid, alone or with a second variable one grid step away, which lets it cross the steps that the rows of the layout put into the area), smallest first in batches of four times the pool, and moves to the smallest that meets every constraint (equal areas by the least step error). A neighbour is first predicted at the corners where the point lies worst and at ss_low_hot, and predicted at every corner only when none of these breaks a constraint. A descent stops where no smaller neighbour is feasible, or after 40 moves (``MOVES``), and the smallest end of all descents is written. It is therefore a local minimum of the area in the neighbourhood that ``make check-optimum`` checks. If no trial is feasible, nothing is written.

Neighbour check
---------------

``make check-optimum`` (``bohgainstepsizer check-optimum DESIGN``) reads the design, finds its point in the search space (a design outside the space fails), predicts the design and every neighbour of less area than it at the 21 corners, and prints each with the constraints it fails. It fails when the design itself fails a constraint or when a smaller neighbour meets every one, and prints ``optimum check passed`` or ``optimum check failed``. A neighbour that can't be predicted counts as failing and is listed. It runs in CI.

Planted on ``tests/cases/not_least.toml``, the committed optimum with bias units of 4/0.5 um, it fails: its neighbour with 2/0.5 um units is smaller and meets every constraint. The earlier optima (``earlier_optimum.toml``, 1436.4 um2, sized with a scaled switch look-up, and ``first_descent.toml``, 1349.1 um2, sized before the VSB axis reached the off branches' floating sources) fail the gain-sigma share themselves, and ``outside_the_draws.toml``, the design that met every constraint of the first study outside its draws, fails the iref constraint (its bias units of 0.5/0.5 um leave the pin 54.5 mV at sf_low_cold). ``test_the_optimum_is_no_larger_than_a_design_that_meets_every_constraint`` holds the optimum to the area of every case design that meets every constraint, ``decoder_descent.toml`` (5103.2 um2, an optimum of an earlier run of this study) among them.

Design file
-----------

The written file holds the design's four tables and a ``[predicted]`` table that the loader ignores: each row of the limits file with its predicted worst value, where it falls, the limit and the status, and besides them ``step_error``, ``bandwidth_unwired`` (without the wiring allowance), ``iref_pin`` (vdd - VSG(MR), the least voltage left for the current source that feeds ``iref``) and ``devices``. All are from the tables of the design's own geometries. The loader rejects any other top-level key, any unknown key in the four tables, and a ``predicted`` that is not a table.

Results
-------

The committed optimum comes from ``make size PARALLEL=7``, run on 2026-12-22 with the tables of ``make tables``, the design tables of ``make design-tables`` and the fit of ``make pelgrom``.

================================ ======================================================================
Figure                           Value
================================ ======================================================================
trials                           400, of which 241 distinct designs, 78 feasible trials and 148
                                 refused by the screen, the layout or the prediction
best trial                       5352.0 um2 at trial 392 (units of 2/1 um, nm = 24)
descents                         from 4 trials, one a class; the best from trial 231 (6082.5 um2) in
                                 four moves: bias units of 2/0.5 um (5220.9 um2), nm = 20 with a
                                 switch of 0.76 um per unit (4398.5 um2), nm = 16 with 0.94 um
                                 (4105.3 um2), then 26 MB units and branch 5 at its base count
                                 (3932.3 um2)
optimum                          3932.3 um2, against the hand sizing's 1999.2 um2 and the earlier
                                 optimum's 1348.5 um2, neither of which holds setting 6 and the share
binding constraints              step (0.1462 dB) and gain sigma (0.0496 dB at ff_low_cold, setting 6)
``make check-optimum``           passed (``doc/predict.rst`` and CI)
ngspice runs                     none in the study; 30 decks for the design tables beforehand
wall time                        147 s for the study and 1177 s for the descents, 7 worker processes
================================ ======================================================================

The optimum is a unit of 2/1 um, nm = 16 with branches 4, 5, 7, 8, 10 and 13, a switch of 0.94 um per unit, and 26 MB units of 2/0.5 um, so each half carries about 260 uA. The area is three times that of the block without the share: the gain sigma at setting 6 needs the longer units and the current, and the current needs the wider mirror. Its predicted figures against the hand sizing's:

================== ================== ========================================== ==========================================
Row                Limit              Optimum                                    Hand sizing
================== ================== ========================================== ==========================================
step               1.8 to 2.2 dB      1.8538 dB, ff_low_cold, step 0             1.8877 dB, ff_low_cold, step 0
bandwidth          at least 150 MHz   349.6 MHz, ss_low_hot, setting 0           235.8 MHz, ss_low_hot, setting 0
supply             at most 0.6 mA     0.5401 mA, ff_high_hot, setting 6          0.1708 mA, ff_high_hot, setting 6
headroom           at least 50 mV     453.8 mV, MB at setting 0                  490.9 mV, MB at setting 0
mismatch           at least 0.95      1.0000 at every corner                     1.0000 at every corner
area               at most 6000 um2   3932.3 um2                                 2764.3 um2 with the decoder
headroom_all       at least 50 mV     451.4 mV, fs_low_hot, MB at setting 0      456.9 mV, sf_low_hot, Mc0 at setting 6
gain0              -0.5 to 0.5 dB     -0.2589 dB, fs_low_hot                     -0.1313 dB, fs_low_hot
gain_sigma         at most 0.05 dB    0.0259 dB at setting 0, 0.0496 dB at       0.0555 dB at setting 0, 0.1027 dB at
                                      setting 6, ff_low_cold                     setting 6, ff_low_cold
worst step error   at most 0.15 dB    0.1462 dB, ff_low_cold, step 0             0.1123 dB, ff_low_cold, step 0
iref pin           at least 200 mV    267.6 mV, sf_low_cold                      240.3 mV, sf_low_cold
devices            at most 400        281                                        207
================== ================== ========================================== ==========================================

An earlier run of this study ended its best descent at 3997.6 um2, where ``make check-optimum`` found a feasible neighbour of 3932.3 um2. The screen of a batch of neighbours at the worst corners stopped reading a candidate's corners at the first that broke a constraint, so the next candidate was judged on the wrong corners and a feasible one was refused. Each candidate's corners are now read in full before they are judged (``test_a_screen_of_several_candidates_keeps_each_to_its_own_corners``), and the run above took that neighbour.

Monte Carlo at 1.5 times the mismatch
-------------------------------------

The ``mc`` bench was run outside CI on the optimum's schematic (``netlist/fine_vga.spice``) through ``montecarlo.run`` with ``mismatch_factor=1.5``, which puts ``.param mismatch_factor=1.5`` after the kit's models, 40 samples of seeds 1001 to 1040 at each corner, eight runs at a time (2026-12-22).

============= ============== ========================== ======================
Corner        Held           Step sigmas                Worst step error
============= ============== ========================== ======================
ss_low_cold   40 of 40       0.012 to 0.017 dB          0.150 dB
tt_low_hot    40 of 40       0.009 to 0.012 dB          0.141 dB
============= ============== ========================== ======================

Both hold the 38 of 40 that the check asks for. The factor was checked on the earlier optimum: a deck of 100 ``nfet_01v8`` of 1/1 um at ss_mm, -40 C with one seed gives a threshold spread of 4.023 mV with the kit's factor and 6.034 mV with 1.5, a ratio of 1.49999, and the same 40 seeds at ss_low_cold give step sigmas 1.485 to 1.502 times those with the kit's factor.

Tests
-----

``tests/test_size.py`` (57 cases) checks a value just past and just inside each constraint (0.15 dB, 0.99, 80 mV, 200 MHz, 0.59 mA, 0.05 dB, 401 and 400 devices, 200 mV), a corner that alone breaks a constraint only past its limit, that a refused candidate fails every constraint, the binding margins, the worst corner of each figure picked with the corners in either order, the count sets and a count set outside the screen, the layout's device count against ``Design.device_count()`` and the dummies, the ``[predicted]`` table and unknown keys in a design file, a missing and a garbled design file, that a failed run overwrites nothing, design tables that miss a geometry of the space, that two studies of five trials with the same seed agree trial by trial, that the optimum of a three-trial study keeps a yield of at least 0.99 at every mismatch corner, that a study with no feasible trial names the least gain sigma of the trials that meet every other constraint (with the trials in either order), and that a screen of several candidates keeps each to its own corners in either order. It checks the neighbours (one or two grid steps, the edges of a grid, the screen) and the wide neighbours of the descent, that a design reads back as its point of the space and one outside it does not, that the design tables hold every switch of a sample of candidates, and a descent on a stand-in evaluator, with and without a limit on its moves. The studies, the screen and the neighbour checks run on two small search spaces of the fine VGA, whose grids hold the designs that the tests check and whose design tables the tests build once a run (``STUDIED`` and ``EARLIER``); no test reads the tables of the whole space. ``make check-optimum`` is run on ``not_least.toml``, which must fail on its smaller neighbour, and on the earlier optimum, which must fail the share itself, and the committed optimum must be no larger than any case design that meets every constraint (``earlier_optimum.toml``, ``outside_the_draws.toml``, ``first_descent.toml``, ``decoder_descent.toml`` and ``not_least.toml``). It also checks that ``montecarlo.deck`` adds ``.param mismatch_factor=1.5`` right after the models when asked and nothing at the default of 1. The tests use ``tests/cases/pelgrom_test.json`` as the fit, and the fit of ``make pelgrom`` where they judge the committed optimum.
