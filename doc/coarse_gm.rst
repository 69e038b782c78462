Coarse Gm stage
===============

The coarse Gm stage is the input stage of the chain. It converts the differential input voltage into a differential output current with four cells weighted 1:1:2:4, built as the reference baseband builds its first Gm stage (the 60 GHz analog baseband document, section III.A and Fig. 3). It holds eight identical units, grouped as Gm1 (unit 0, always on), Gm2 (unit 1), Gm3 (units 2 and 3) and Gm4 (units 4 to 7). Setting s (0 to 3) turns Gm2 to Gm(s+1) on, so the transconductance is 1, 2, 4 and 8 times that of one unit and the steps are 6.02 dB.

Each unit is an NMOS differential pair (M1, M2) on an NMOS tail source (M5) with two PMOS current-source loads (M3, M4). The inputs of all units are joined, and so are their outputs. A unit is switched off at its gates: the tail gates of a group are pulled to ``vss`` and its load gates to ``vdd`` through the tool's own transmission gates, so no switch stands in the signal path or in the tail's headroom. The reference enters at ``iref`` into the PMOS diode MR, the PMOS mirror MB feeds the NMOS diode MD, and MD sets the tail gates on ``vbn``. The load gates are pin ``vbp``, which the filter's common-mode loop drives in the chain. The benches feed ``vbp`` from ``coarse_gm_bias``, a cell of real devices with its own 10 uA reference, whose PMOS diode of the load's geometry carries half a tail's current.

The block is described by ``designs/coarse_gm.toml``, rendered into ``netlist/coarse_gm.spice`` by ``make netlist BLOCK=coarse_gm`` and drawn by ``make layout BLOCK=coarse_gm``. The committed design is the hand sizing below.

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

The switch of group g passes ``vbn`` to ``bng`` and ``vbp`` to ``bpg`` while its line is high, and ``vss`` and ``vdd`` while it is low. Its devices switch rail to rail and carry no signal, so the headroom bench leaves them out, as it leaves out the devices of a unit that is off.

Hand sizing
-----------

The hand sizing starts from the plan's budgets and was checked against ngspice operating points. Single devices were first swept at 25 uA and 50 uA at the corners below, then the whole block was run by ``make op-points BLOCK=coarse_gm``, which runs ``doc/hand_sizing/coarse_gm_op_points.sp`` on the committed netlist with the kit's combined models, inputs at ``vicm`` and outputs through ``rload`` to ``vocm`` (run on 2026-12-22 with ngspice 45). Margins are Vds - Vdsat of the unit-0 device at setting 0.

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

Layout
------

Every cell below is drawn by the tool's own gdstk generators (``bohgainstepsizer/blocks/coarse_gm/layout/`` and, for the transmission gate, ``bohgainstepsizer/layout/passgates.py``) from ``nfet_01v8`` and ``pfet_01v8`` layers, and is DRC, LVS and extraction clean as a cell of its own in ``signoff run signoff/coarse_gm.toml``. ``make check-layout BLOCK=coarse_gm`` finds every ring closed and every row of matched units ending in dummies, and ``make check-extracted BLOCK=coarse_gm`` finds every unit a separate device of the unit size. The sizes are those of ``bohgainstepsizer layout designs/coarse_gm.toml --bbox``.

======================= =================== =========== ================= ==================================================
Cell                    Size (um)           Area (um2)  Devices, dummies  Arrangement
======================= =================== =========== ================= ==================================================
``coarse_gm_tails``     55.810 x 22.510     1256.3      17, 2             one row, MD in the middle, each unit's two
                                                                          instances mirrored about it
``coarse_gm_pairs``     39.630 x 19.260     763.3       32, 4             two crossed rows, M1 and M2 of a unit on one
                                                                          centroid
``coarse_gm_loads``     55.395 x 19.510     1080.8      32, 4             two crossed rows, M3 and M4 of a unit on one
                                                                          centroid
``coarse_gm_reference`` 27.630 x 10.665     294.7       7, 2              one row
``cmos_tgate``          3.265 x 8.725       28.5        2                 the logic gates' frame, so it abuts them
``coarse_gm_switch``    16.840 x 10.755     181.1       10                an inverter and four transmission gates abutted
``coarse_gm``           73.040 x 73.085     5338.1      118, 12           the arrays in a column, a channel of met1 tracks
                                                                          on their left and the three switches beyond it
``coarse_gm_bias``      34.140 x 33.555     1145.6      11, 4             the PMOS row over the NMOS sinks
======================= =================== =========== ================= ==================================================

The groups of each array are spread from its centre outward, so the centroids of Gm1 to Gm4 coincide, which ``tests/test_coarse_gm_layout.py`` checks on the GDS to 5 nm. The centroid is exact for a linear gradient only. In the top cell the reference, tails, input pairs and loads are stacked from the bottom, which was the least of the 24 orders tried (5338 um2 to 5492 um2). The channel's met1 tracks, reached by met2 stubs, carry every inner net, and the three switches stand at the far left, turned a quarter so that their pins face the channel. The ``vss`` pin is the tails' rail plate and the ``vdd`` pin the loads', so no tail or load current passes through a channel track. ``c1`` and ``c2`` lie on the bottom edge, ``c3`` on the top edge and every other pin on the right edge. The inner nets ``s0`` to ``s7``, ``vbn``, ``bn2`` to ``bn4``, ``bp2`` to ``bp4`` and the switches' ``cb`` lines carry met1 labels under their flattened schematic names.

Results
-------

The block was signed off with ``signoff run signoff/coarse_gm.toml`` (2026-12-22, signoff 1.6c), whose last line is SIGNOFF PASS. Each row was run on the netlist that Magic extracted from ``build/gds/coarse_gm.gds``, with wiring capacitance, at the corners that the limits file gives it: all 21 for step, gm0, bandwidth, supply and headroom_all, ss_low_hot for headroom, the ten mismatch corners with 40 samples each for mismatch and gain_sigma, and tt for thd and noise. Every row that gates is met. The schematic column is the same run's rows on ``netlist/coarse_gm.spice``, made before the top cell was drawn (the same day, with the top cell's ``[[cell]]`` entry given no layout). The predicted column is ``bohgainstepsizer predict designs/coarse_gm.toml`` from the block's equations, compared in full in ``doc/predict.rst``.

============ ======================= ============= ============== ============== ======================= ==========================
Row          Limit                   Predicted     Signed off     Schematic      Worst corner            Notes
============ ======================= ============= ============== ============== ======================= ==========================
step         5.82 dB to 6.22 dB      5.9218 dB     5.9218 dB      5.9218 dB      ff_low_cold, step 2     greatest 5.9999 dB
gm0          0.25 mS to 0.50 mS      0.3120 mS     0.3125 mS      0.3124 mS      ss_low_hot              greatest 0.4296 mS
bandwidth    at least 150 MHz        258.5 MHz     258.5 MHz      361.1 MHz      fs_low_cold, setting 3  wiring of 1.13 pF in all;
                                                                                                         the prediction's wiring
                                                                                                         allowance is set here
supply       at most 0.8 mA          0.4396 mA     0.4381 mA      0.4381 mA      tt_high_hot, setting 3  predicted at ff_high_hot
headroom     at least 50 mV          113.8 mV      113.3 mV       113.3 mV       ss_low_hot, M5 unit 0   loads 413 mV, inputs
                                                                                                         468 mV
mismatch     at least 0.95           1.0000        1.00           1.00           every mismatch corner   400 samples
area         at most 6000 um2        5338.1 um2    5338.1 um2     not drawn      bounding box
headroom_all at least 50 mV          104.0 mV      103.3 mV       103.3 mV       fs_high_hot, M5         stretch
thd          at most -40 dB          not predicted -41.5 dB       -41.5 dB       tt                      stretch
noise        no limit                not predicted 7.05 nV/rtHz   7.05 nV/rtHz   tt                      stretch, 4.07 nV/rtHz of
                                                                                                         it from the sources
gain_sigma   at most 0.46%           1.17%         1.38%          1.34%          ff_low_cold             stretch, missed
============ ======================= ============= ============== ============== ======================= ==========================

The steps fall short of 6.02 dB by the output conductance, most at step 2, and the least step lies 0.10 dB inside the limit. At ss_low_hot, 40 samples of the mismatch bench on the schematic gave step sigmas of 0.018, 0.013 and 0.008 dB and a worst step error of 0.112 dB. The extracted wiring moves the bandwidth most, from 361 MHz to 259 MHz, because the outputs and the joined inputs run the height of the block. THD holds its row with 1.5 dB to spare.

The gain_sigma row is the block's share of the I/Q gain budget, 0.04 dB. It is missed at every mismatch corner, 0.98% to 1.38% over 40 samples, highest at the cold corners. The setting-0 transconductance carries the spread of the reference mirror (MR against MB, 8/2 um units at a gm/ID near 9) and of MD against the tail, about 0.6% and 0.5% by hand, and the hand sizing does not buy the four times larger mirror and tail that would halve them. The share is left to the block's sizer and stands on ``signoff/pending`` as ``iq_match:coarse_gm_share`` with its figure.

Faults
------

Each fault is a patch in ``tests/faults/`` that sign-off applies to a copy of the project, rebuilds with ``make layout BLOCK=coarse_gm`` and runs on the one row it names. Both were caught in the sign-off run above.

=================== ===================================================================== ================== ======================================
Fault               Planted by                                                            Row                Faulty copy
=================== ===================================================================== ================== ======================================
``tail_open``       the vias of both tail drain straps of unit 7 (Gm4) to the ``s7`` bus ``spec:step``      4.784 dB at ff_low_cold, 4.80 dB at tt
                    left out, so Gm4 holds three working units
``load_drain_open`` the vias of both M3 drain straps of unit 0 to the ``outn`` bus left  ``spec:headroom``  -305.5 mV at ss_low_hot
                    out, a via missed in a strap as a layout slip can miss it
=================== ===================================================================== ================== ======================================

A cut source via on M1 of unit 0, tried first as the second fault, left the gain bench's -3 dB measure without a crossing, so every run of the row gave no value, which sign-off does not count as a catch. It was dropped for the open load drain, which breaks a row that binds with a value.

Crossing run
------------

The shortest bench (``mc``, four AC points at 1 MHz) and the gain bench were run once outside CI on the extracted netlist of the final layout at the two range crossings of the limits file, with ``signoff sim signoff/coarse_gm.toml mc gain --corner NAME --samples 0 --out FOLDER`` (2026-12-22).

============= ======================= ================ ================ ===============
Corner        Worst step error        Steps (dB)       Bandwidth        Supply
============= ======================= ================ ================ ===============
ss_low_cold   0.094 dB                5.926 to 5.997   258.7 MHz        0.4068 mA
ff_low_hot    0.089 dB                5.931 to 5.996   279.7 MHz        0.4235 mA
============= ======================= ================ ================ ===============

Both meet every row. The kit's passive corners do not apply, because the block holds no kit resistor or capacitor, only ``nfet_01v8`` and ``pfet_01v8`` devices and the extracted wiring capacitance, which the kit's passive corners do not move.
