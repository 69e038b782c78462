Coarse Gm stage
===============

The coarse Gm stage is the input stage of the chain. It converts the differential input voltage into a differential output current with four cells weighted 1:1:2:4, built as the reference baseband builds its first Gm stage (the 60 GHz analog baseband document, section III.A and Fig. 3). It holds eight identical units, grouped as Gm1 (unit 0, always on), Gm2 (unit 1), Gm3 (units 2 and 3) and Gm4 (units 4 to 7). Setting s (0 to 3) turns Gm2 to Gm(s+1) on, so the transconductance is 1, 2, 4 and 8 times that of one unit and the steps are 6.02 dB.

Each unit is an NMOS differential pair (M1, M2) on an NMOS tail source (M5) with two PMOS current-source loads (M3, M4). The inputs of all units are joined, and so are their outputs. A unit is switched off at its gates: the tail gates of a group are pulled to ``vss`` and its load gates to ``vdd`` through the tool's own transmission gates, so no switch stands in the signal path or in the tail's headroom. The reference enters at ``iref`` into the PMOS diode MR, the PMOS mirror MB feeds the NMOS diode MD, and MD sets the tail gates on ``vbn``. The load gates are pin ``vbp``, which the filter's common-mode loop drives in the chain. The benches feed ``vbp`` from ``coarse_gm_bias``, a cell of real devices with its own 10 uA reference, whose PMOS diode of the load's geometry carries half a tail's current.

The block is described by ``designs/coarse_gm.toml``, rendered into ``netlist/coarse_gm.spice`` by ``make netlist BLOCK=coarse_gm`` and drawn by ``make layout BLOCK=coarse_gm``. The committed design is the sizer's optimum (section Sizing). The hand sizing below was the study's first trial and is kept as ``tests/cases/coarse_gm_hand_sizing.toml``, whose layout and extraction cases the tests still use.

Ports
-----

==================== ========= ===================================================================
Pin                  Direction Description
==================== ========= ===================================================================
``inp``, ``inn``     input     differential input voltage, common mode ``vicm``
``outp``, ``outn``   output    differential output current into the filter's common-gate input
``c1`` to ``c3``     input     thermometer gain code, setting s asserts ``c1`` to ``cs``, CMOS
                               levels
``iref``             input     reference current drawn out of the block, 10 uA nominal
``vbp``              input     gate voltage of the PMOS loads
``vdd``, ``vss``     supply    1.62 V to 1.98 V
==================== ========= ===================================================================

Subcircuits
-----------

======================= ====================================================== ============================================
Subcircuit              Contents                                               Ports
======================= ====================================================== ============================================
``coarse_gm_tails``     the 16 tail instances (M5, two a unit) and MD           ``s0`` to ``s7 vbn bn2 bn3 bn4 vss``
``coarse_gm_pairs``     the 32 input instances (M1 and M2, two each a unit)     ``inp inn outp outn s0`` to ``s7 vss``
``coarse_gm_loads``     the 32 load instances (M3 and M4, two each a unit)      ``outp outn vbp bp2 bp3 bp4 vdd``
``coarse_gm_reference`` MR (2 units) and MB (5 units)                          ``iref vbn vdd``
``cmos_tgate``          a transmission gate of the tool's own                  ``a en enb y vdd vss``
``coarse_gm_switch``    an inverter and four transmission gates of one group   ``c vbn vbp bn bp vdd vss``
``coarse_gm``           the block, with ``xswitch2`` to ``xswitch4`` on         the port table above, in that order
                        ``c1`` to ``c3``
``coarse_gm_bias``      the benches' bias cell for ``vbp``                     ``vbp iref vdd vss``
======================= ====================================================== ============================================

The switch of group g passes ``vbn`` to ``bng`` and ``vbp`` to ``bpg`` while its line is high, and ``vss`` and ``vdd`` while it is low. At 1.62 V and -40 C with slow NMOS both devices of the gate that passes vbn are near cut-off, so a newly enabled group's tail gates charge for microseconds there, against nanoseconds at the other corners, before the new transconductance holds. The switch's devices switch rail to rail and carry no signal, so the headroom bench leaves them out, as it leaves out the devices of a unit that is off.

Hand sizing
-----------

This section works the hand sizing, which the sizer has since replaced. The hand sizing starts from the plan's budgets and was checked against ngspice operating points. Single devices were first swept at 25 uA and 50 uA at the corners below, then the whole block was run by ``make op-points BLOCK=coarse_gm``, which runs ``doc/hand_sizing/coarse_gm_op_points.sp`` on the committed netlist with the kit's combined models, inputs at ``vicm`` and outputs through ``rload`` to ``vocm`` (run on 2026-12-22 with ngspice 45). Margins are Vds - Vdsat of the unit-0 device at setting 0.

================ ======= ====== ======== ======= ======= ====== ====== ======== ===== ===== ====== ==========
Corner           gm unit gm/ID  g_o side tail    tail    margin margin margin   vbn   vbp   iref   supply
                 (mS)    input  (uS)     (uA)    node    M5     M1     M3       (V)   (V)   pin    setting 3
                         (1/V)                   (V)     (mV)   (mV)   (mV)                 (V)    (mA)
================ ======= ====== ======== ======= ======= ====== ====== ======== ===== ===== ====== ==========
tt, 27 C, 1.8    0.374   15.6   2.53     47.8    0.264   131    524    636      0.687 0.477 0.591  0.426
ss, 125 C, 1.62  0.314   13.0   2.50     48.1    0.287   113    468    414      0.660 0.398 0.532  0.423
ss, -40 C, 1.62  0.423   18.0   2.77     46.9    0.223   117    587    494      0.735 0.219 0.312  0.407
ff, 125 C, 1.98  0.320   13.2   2.40     48.7    0.313   141    443    773      0.630 0.779 0.916  0.438
================ ======= ====== ======== ======= ======= ====== ====== ======== ===== ===== ====== ==========

Unit current
  A tail of 50 uA puts 25 uA in each input device. MR is 2 units and MB 5 units of a ``pfet_01v8`` of 8/2 um, so MD carries 10 uA x 5/2 = 25 uA, and each tail, two instances against MD's one, carries 50 uA. The tail sits at 0.22 V to 0.31 V against MD's 0.63 V to 0.74 V, so it carries 47 uA to 49 uA.

Input pair
  An ``nfet_01v8`` of 8/1 um at 25 uA gives 0.25 mS (ss, 125 C) to 0.35 mS (ff, -40 C), too close to the 0.25 mS limit. Two instances of 8/1 um in each input device (16/1 um) give 0.31 mS to 0.43 mS in the block, a gm/ID of 13 to 18. L = 1 um keeps the device's output conductance near 2 uS. Its source, the tail node, lies 0.22 V to 0.31 V above the body, which the device tables' VSB axis of 0 to 0.8 V now covers.

Tail
  The tail's Vdsat must stay 50 mV under the tail node at ss, 125 C, 1.62 V. A tail of 12/2 um at 50 uA has a Vdsat of 0.29 V there, more than the node. Two instances of 20/2 um (40/2 um) run at a gm/ID of 10 to 15 with a Vdsat of 0.11 V to 0.17 V, and leave 113 mV at ss, 125 C and 117 mV at ss, -40 C.

Loads
  The ``pfet_01v8`` is weak at ss, -40 C: a load of 8/2 um at 25 uA needs a VSG of 1.52 V there, which left ``vbp`` at 0.14 V and starved the bias cell's NMOS sink in a first trial. Two instances of 8/2 um (16/2 um) need 1.41 V, leave ``vbp`` at 0.22 V, hold a Vdsat of 0.23 V to 0.31 V against the 0.72 V across the load at 1.62 V, and add 0.56 uS to the output conductance at ss, 125 C.

Output conductance
  The input device and the load give 2.40 uS to 2.77 uS a unit side. With 4 and 8 units on, step 2 is 20 log10(2 (1 + 4 g R)/(1 + 8 g R)), which at g = 2.53 uS and R = 1 kohm is 6.021 dB - 0.086 dB = 5.935 dB. The gain bench gives 5.9346 dB at tt. The plan's budget of 0.05 dB for this term would need about 1.4 uS a unit side, which longer inputs or cascodes would buy with gate capacitance or headroom. The hand sizing keeps the loss, 0.10 dB at its worst, because the step row holds it with 0.10 dB to spare.

Mismatch
  The fitted threshold spread of a 20/2 um ``nfet_01v8`` is 3.35 mV um / sqrt(40 um2) = 0.53 mV, so a unit's tail of two instances spreads by 0.37 mV, or 0.45% to 0.56% of its current at a gm/ID of 12 to 15. Step 0 is the ratio of two units to one, so it moves by half the difference of the two units' transconductances, and a unit's transconductance moves by about 0.6 times its current. The sigma of step 0 is then about 8.7 dB x 0.6 x 0.5% / sqrt(2) = 0.018 dB, against the band of 0.3 dB. The 40 samples of the mismatch bench at ss_low_hot gave 0.018 dB. The absolute transconductance of setting 0 also carries MR against MB and MD against the tail, which is why it misses the 0.46% share (see below).

Supply and size
  Eight tails of 48 uA, MD's 25 uA and the 10 uA reference give 0.42 mA to 0.44 mA at setting 3, against 0.8 mA. The block holds 16 tail, 32 input and 32 load instances, MD, 7 reference units and 30 switch devices, 118 devices, and the bias cell 11 more.

Sizing
------

``make size BLOCK=coarse_gm`` runs the study of ``doc/size.rst`` over the variables below and writes its optimum to ``designs/coarse_gm.toml`` with the predicted figures in a ``[predicted]`` table. Each candidate is predicted by the block's equations from the design tables of its own geometries, which ``make design-tables BLOCK=coarse_gm`` builds for every geometry of the space on the block's own axes (``build/tables/design/coarse_gm``). The code is ``bohgainstepsizer/blocks/coarse_gm/space.py``.

==================== ============================== ==========================================================
Variable             Values                         Note
==================== ============================== ==========================================================
tail W, L            10, 20, 40 um; 2, 4, 8 um      MD takes the tail's geometry
input W, L           4, 8, 16 um; 0.5, 1 um
load W, L            4, 8, 16 um; 2, 4 um           the bias cell's PMOS diode takes the load's geometry
instances            2 or 4 for tail, input, load   each unit's devices, mirrored about the array's centre
reference W, L       4, 8, 16 um; 2, 4, 8 um        MR and MB
MR, MB, MD           1 to 4, 1 to 20, 1 to 4        the tail current is 10 uA x MB / MR x tail instances / MD,
                                                    held to 20 uA to 100 uA
==================== ============================== ==========================================================

The bias cell keeps its 8/2 um mirror and 20/2 um sink, with the least counts that give its diode half a tail's current. The constraints and their margins follow the fine VGA's where the rows are alike.

================== ========================================= ========================= ==========================================
Constraint         Limit in the study                        Specification             Why the margin
================== ========================================= ========================= ==========================================
step               worst deviation from 6.02 dB at the 21    5.82 dB to 6.22 dB        0.05 dB for the model; the worst-step
                   corners at most 0.15 dB                                             check agrees within 0.0011 dB
gm0_low, gm0_high  0.27 mS to 0.48 mS at setting 0           0.25 mS to 0.50 mS        8% and 4% for the model and extraction
yield              at least 0.99 at every mismatch corner,   at least 0.95, 40 samples as the fine VGA's
                   every sigma times 1.5
headroom           at least 80 mV at ss_low_hot              at least 50 mV            as the fine VGA's
bandwidth          at least 170 MHz, every setting, wiring   at least 150 MHz after    the allowance is set on the hand
                   allowance included                        extraction                sizing's extracted wiring
supply             at most 0.78 mA                           at most 0.8 mA            20 uA for the model
gain_sigma         relative sigma of every setting's         at most 0.46%, a stretch  the least share that the study met within
                   transconductance at most 0.70% at every   row over 40 samples       the area row (below)
                   mismatch corner
iref               vdd - VSG(MR) at least 200 mV             none                      as the fine VGA's
area               at most 6000 um2                          at most 6000 um2          none: the generators draw it exactly
================== ========================================= ========================= ==========================================

The block's share of the I/Q gain budget, 0.46%, is out of reach within the area row. The setting-0 transconductance follows the tail current of unit 0, which MR against MB, MD against the unit's tail and the tail's own two instances set. In strong inversion a mirror's current spread falls with its L and its current but not with its W, so the share is bought with long mirrors and more MD instances, and every MD and tail instance that is added lengthens the tail row that sets the block's width. Four runs of the study (2026-12-22, 400 trials each, seed 20261221), each through ``size.size`` with only the gain_sigma constraint's limit set by a driver script that is not committed, held the share at 0.46%, 0.60%, 0.65% and 0.70%. The first three met no trial, and the least sigma of a trial that met every other constraint was 0.666%, 0.632% and 0.658%. The fourth met it, so the study holds 0.70% and the share stands on ``signoff/pending`` with its figure. At 0.75% the optimum was 5130.6 um2 at 0.731%.

The optimum of the 0.70% run is trial 202, 5514.7 um2, which no descent could shrink: tails of two 20/2 um instances, input devices of two 4/0.5 um instances, loads of two 4/2 um instances, one MR and nine MB units of 16/4 um and four MD instances, 45 uA a tail. Against the hand sizing it takes a quarter of the input area and half the load area, puts nearly six times the reference area and four times MD's count into the bias, and adds 176.6 um2 to the block. ``make check-optimum BLOCK=coarse_gm`` predicts the 24 of its 149 neighbours that are smaller and finds that each fails a constraint, and runs in CI. Planted on ``tests/cases/coarse_gm_not_least.toml``, the optimum with ten MB units and 50 uA a tail, which meets every constraint at 5559.3 um2, it fails on the smaller neighbour of nine MB units (``tests/test_coarse_gm_space.py``, on a search space of the committed geometries in which only the counts move, so that the test builds the design tables of five geometries and not the 3.8 GB of the whole space). Constraints binding at the optimum are gain_sigma (0.691%) and iref (200.7 mV at sf_low_cold).

Monte Carlo at the lowest predicted yield
-----------------------------------------

The sizer predicts a yield of 1.0000 at every mismatch corner (at 1.5 times sigma), so the corner of least margin stands in for that of least yield: ff_low_cold, where the worst step error (0.132 dB) and the step and transconductance sigmas are largest. ``make mc500 BLOCK=coarse_gm CORNER=ff_low_cold`` ran 500 single-block samples there on the extracted netlists of the sized design's sign-off run (the block and the benches' bias cell), each its own ngspice run with its own seed (1001 to 1500), five at a time (2026-12-22, 7 minutes). All 500 held every step within 6.02 +/- 0.3 dB.

================== ========== =========== =================== ==================
Figure             Mean       Sigma       Range               Predicted sigma
================== ========== =========== =================== ==================
step 0             5.987 dB   0.0279 dB   5.894 to 6.064 dB   0.0272 dB
step 1             5.953 dB   0.0205 dB   5.897 to 6.015 dB   0.0192 dB
step 2             5.889 dB   0.0138 dB   5.849 to 5.933 dB   0.0135 dB
setting-0 gm0      0.3828 mS  0.69%       0.375 to 0.391 mS   0.69%
================== ========== =========== =================== ==================

Over 500 samples the setting-0 transconductance spreads by 0.69%, against the 0.62% of the 40 samples in sign-off at this corner, about 1.5 times the share of 0.46%. The predicted sigmas lie within 7% of the sampled ones (step 1 the furthest).

.. figure:: figures/coarse_gm_mc500_ff_low_cold.svg

   Histograms of the three steps of the 500 samples at ff_low_cold on the extracted netlists of the sign-off run of 2026-12-22, with the band's edges in red.

Layout
------

Every cell below is drawn by the tool's own gdstk generators (``bohgainstepsizer/blocks/coarse_gm/layout/`` and, for the transmission gate, ``bohgainstepsizer/layout/passgates.py``) from ``nfet_01v8`` and ``pfet_01v8`` layers, and is DRC, LVS and extraction clean as a cell of its own in ``signoff run signoff/coarse_gm.toml``. ``make check-layout BLOCK=coarse_gm`` finds every ring closed and every row of matched units ending in dummies, and ``make check-extracted BLOCK=coarse_gm`` finds every unit a separate device of the unit size. The sizes are those of ``bohgainstepsizer layout designs/coarse_gm.toml --bbox`` for the sized design. The hand sizing's top cell was 73.040 x 73.085 um (5338.1 um2), with 118 devices and 12 dummies.

======================= =================== =========== ================= ==================================================
Cell                    Size (um)           Area (um2)  Devices, dummies  Arrangement
======================= =================== =========== ================= ==================================================
``coarse_gm_tails``     64.330 x 22.510     1448.1      20, 2             one row, MD in the middle, each unit's two
                                                                          instances mirrored about it
``coarse_gm_pairs``     31.170 x 13.790     429.8       32, 4             two crossed rows, M1 and M2 of a unit on one
                                                                          centroid
``coarse_gm_loads``     55.395 x 11.510     637.6       32, 4             two crossed rows, M3 and M4 of a unit on one
                                                                          centroid
``coarse_gm_reference`` 60.150 x 18.665     1122.7      10, 2             one row
``cmos_tgate``          3.265 x 8.725       28.5        2                 the logic gates' frame, so it abuts them
``coarse_gm_switch``    16.840 x 10.755     181.1       10                an inverter and four transmission gates abutted
``coarse_gm``           81.560 x 67.615     5514.7      124, 12           the arrays in a column, a channel of met1 tracks
                                                                          on their left and the three switches beyond it
``coarse_gm_bias``      45.500 x 38.400     1747.2      17, 6             the mirror's PMOS row and the diode's row
                                                                          over the NMOS sinks
======================= =================== =========== ================= ==================================================

The groups of each array are spread from its centre outward, so the centroids of Gm1 to Gm4 coincide, which ``tests/test_coarse_gm_layout.py`` checks on the GDS to 5 nm. The centroid is exact for a linear gradient only. In the top cell the reference, tails, input pairs and loads are stacked from the bottom, which was the least of the 24 orders tried on the hand sizing (5338 um2 to 5492 um2). The channel's met1 tracks, reached by met2 stubs, carry every inner net, and the three switches stand at the far left, turned a quarter so that their pins face the channel. The ``vss`` pin is the tails' rail plate and the ``vdd`` pin the loads', so no tail or load current passes through a channel track. ``c1`` and ``c2`` lie on the bottom edge, ``c3`` on the top edge and every other pin on the right edge. The inner nets ``s0`` to ``s7``, ``vbn``, ``bn2`` to ``bn4``, ``bp2`` to ``bp4`` and the switches' ``cb`` lines carry met1 labels under their flattened schematic names.

Results
-------

The sized block was signed off with ``signoff run signoff/coarse_gm.toml`` (2026-12-22, signoff 1.6c), whose last line is SIGNOFF PASS. Each row was run on the netlist that Magic extracted from ``build/gds/coarse_gm.gds``, with wiring capacitance, at the corners that the limits file gives it: all 21 for step, gm0, bandwidth, supply and headroom_all, ss_low_hot for headroom, the ten mismatch corners with 40 samples each for mismatch and gain_sigma, and tt for thd and noise. Every row that gates is met. The predicted column is the ``[predicted]`` table that ``make size BLOCK=coarse_gm`` wrote into ``designs/coarse_gm.toml``. The hand sizing column is the sign-off run of the hand sizing on the same day, before the study was built.

============ ===================== ============= ============== ============== ======================= ==========================
Row          Limit                 Predicted     Signed off     Hand sizing    Worst corner            Notes
                                                                signed off
============ ===================== ============= ============== ============== ======================= ==========================
step         5.82 dB to 6.22 dB    5.8879 dB     5.8882 dB      5.9218 dB      ff_low_cold, step 2     greatest 5.9945 dB
gm0          0.25 mS to 0.50 mS    0.2753 mS     0.2756 mS      0.3125 mS      ss_low_hot              greatest 0.3840 mS
                                                                                                       (0.3833 mS predicted)
bandwidth    at least 150 MHz      441.5 MHz     582.1 MHz      258.5 MHz      ss_low_cold, setting 3  predicted at fs_low_cold
                                                                                                       with the allowance set on
                                                                                                       the hand sizing's wiring
supply       at most 0.8 mA        0.4614 mA     0.4600 mA      0.4381 mA      tt_high_hot, setting 3  predicted at ff_high_hot
headroom     at least 50 mV        97.2 mV       96.6 mV        113.3 mV       ss_low_hot              predicted on M5 of unit 0
                                                                                                       at setting 3
mismatch     at least 0.95         1.0000        1.00           1.00           every mismatch corner   400 samples
area         at most 6000 um2      5514.7 um2    5514.7 um2     5338.1 um2     bounding box
headroom_all at least 50 mV        84.8 mV       84.1 mV        103.3 mV       fs_high_cold            stretch
thd          at most -40 dB        not predicted -41.6 dB       -41.5 dB       tt                      stretch
noise        no limit              not predicted 8.01 nV/rtHz   7.05 nV/rtHz   tt                      stretch
gain_sigma   at most 0.46%         0.69%         0.62%          1.38%          ff_low_cold             stretch, missed at 5 of
                                                                                                       the 10 corners, 0.43% to
                                                                                                       0.62%
============ ===================== ============= ============== ============== ======================= ==========================

The prediction lies within 0.0003 dB of the worst step, 0.7 uS of gm0, 0.7 mV of both headroom rows and 0.3% of the supply. The bandwidth is predicted 24% low. The wiring allowance was set on the hand sizing, whose taller input and load arrays likely carry more wiring; the sized block's wiring was not measured. The sized block keeps the share of the I/Q gain budget at five of the ten mismatch corners and misses it by up to 0.16 percentage points at the cold ones, against 0.98% to 1.38% for the hand sizing, so ``iq_match:coarse_gm_share`` stays on ``signoff/pending`` with its figure. The smaller input pair costs 0.95 nV/rtHz of input noise, which the specification does not limit.

.. figure:: figures/coarse_gm_gain.svg

   Transconductance against setting at the 21 corners, on a log scale, from the sign-off run of 2026-12-23, tt in red.

.. figure:: figures/coarse_gm_steps.svg

   Each step's deviation from 6.02 dB at the 21 corners, with the band of the step row, from the same run.

.. figure:: figures/coarse_gm_bandwidth.svg

   -3 dB bandwidth against setting at the 21 corners, from the same run.

The figures are drawn by ``make plots BLOCK=coarse_gm`` from ``build/signoff/coarse_gm/spec/values.csv`` of the sign-off run of 2026-12-23, with matplotlib; each names the run in its title. The transconductance of each setting is gm0 times the ratio of each step taken in turn. That run, the first with the THD bench of two windowed periods (``doc/ci.rst``), ended in SIGNOFF PASS with every figure of the table above to the digits given there, and -41.58 dB of THD. Step 2 lies lowest at every corner, 0.10 dB to 0.13 dB under 6.02 dB, where four more units load the outputs; steps 0 and 1 lie within 0.07 dB.

Prediction check
----------------

``make check-prediction BLOCK=coarse_gm`` compares the predicted sigmas with 200 mismatch samples of the schematic at each of three sizings, at tt, 1.62 V and 27 C, recorded by ``make prediction-mc BLOCK=coarse_gm`` in ``tests/cases/coarse_gm_prediction_mc.csv`` with the design's hash (2026-12-22, seeds 31001, 32001 and 33001). Half and double scale the W of the tail (with MD), input devices, loads and reference mirror. Every ratio lies within the check's 1/1.5 to 1.5.

============ =============== =============== =============== ===============================
Sizing       Step 0          Step 1          Step 2          Setting-0 transconductance
============ =============== =============== =============== ===============================
optimum      0.0226 / 0.0220 0.0159 / 0.0179 0.0112 / 0.0119 0.58% / 0.62%, ratio 0.930
             dB, ratio 1.027 dB, ratio 0.888 dB, ratio 0.942
half         0.0199 / 0.0228 0.0140 / 0.0151 0.0098 / 0.0105 0.48% / 0.57%, ratio 0.854
             dB, ratio 0.873 dB, ratio 0.927 dB, ratio 0.936
double       0.0224 / 0.0235 0.0158 / 0.0151 0.0111 / 0.0114 0.60% / 0.60%, ratio 0.997
             dB, ratio 0.955 dB, ratio 1.044 dB, ratio 0.975
============ =============== =============== =============== ===============================

Each cell gives the predicted against the sampled sigma. The transconductance's spread does not fall with the W of its mirrors, as a strong-inversion mirror's should not, and both the prediction and the samples show the half sizing the lower, because the narrower reference runs at a lower gm/ID.

Faults
------

Each fault is a patch in ``tests/faults/`` that sign-off applies to a copy of the project, rebuilds with ``make layout BLOCK=coarse_gm`` and runs on the one row it names. Both were caught in the sign-off run of the sized block above, as was ``law_patch``, the planted law of the prediction check (``doc/predict.rst``).

=================== ====================================================================== ================== ======================================
Fault               Planted by                                                             Row                Faulty copy
=================== ====================================================================== ================== ======================================
``tail_open``       the vias of both tail drain straps of unit 7 (Gm4) to the ``s7`` bus   ``spec:step``      4.760 dB at ff_low_cold
                    left out, so Gm4 holds three working units
``load_drain_open`` the vias of both M3 drain straps of unit 0 to the ``outn`` bus left    ``spec:headroom``  -407.6 mV at ss_low_hot
                    out, a via missed in a strap as a layout slip can miss it
=================== ====================================================================== ================== ======================================

A cut source via on M1 of unit 0, tried first as the second fault, left the gain bench's -3 dB measure without a crossing, so every run of the row gave no value, which sign-off does not count as a catch. It was dropped for the open load drain, which breaks a row that binds with a value.

Crossing run
------------

The shortest bench (``mc``, four AC points at 1 MHz) and the gain bench were run once outside CI on the extracted netlist of the sized block at the two range crossings of the limits file, with ``signoff sim signoff/coarse_gm.toml mc gain --corner NAME --samples 0 --out FOLDER`` (2026-12-22).

============= ======================= ================ ================ ===============
Corner        Worst step error        Steps (dB)       Bandwidth        Supply
============= ======================= ================ ================ ===============
ss_low_cold   0.111 dB                5.909 to 5.992   582.1 MHz        0.4234 mA
ff_low_hot    0.128 dB                5.892 to 5.986   619.4 MHz        0.4434 mA
============= ======================= ================ ================ ===============

Both meet every row. The kit's passive corners do not apply, because the block holds no kit resistor or capacitor, only ``nfet_01v8`` and ``pfet_01v8`` devices and the extracted wiring capacitance, which the kit's passive corners do not move.
