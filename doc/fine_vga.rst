Fine-gain VGA
=============

The fine-gain VGA is a differential current-mode stage. Each half is an NMOS current mirror whose input side holds the diode M1 of ``nm`` unit devices in parallel with six switched shunt branches Mc0 to Mc5 of ``n0`` to ``n5`` units. The output device M2 holds ``nm`` units. A branch that is switched on takes its share of the input current, so the gain of setting s is ``nm / (nm + n0 + ... + n(s-1))``. A PMOS source MB biases each input node from the reference mirror MR. Every group of units has one source switch whose width is its unit count times the unit switch width, so every conducting unit sees the same switch drop.

The block takes a 3-bit binary gain code on ``g2 g1 g0``. A decoder of the tool's own CMOS gates inside the block turns code s into the thermometer lines ``c0`` to ``c5``, asserting ``c0`` to ``c(s-1)``, so settings 0 to 6 give 0 dB to -12 dB in 2 dB steps, and code 7 gives the lines of code 6.

The block is described by ``designs/fine_vga.toml``, rendered into ``netlist/fine_vga.spice`` by ``make netlist`` and drawn by ``make layout``. The committed design is the sizer's optimum (``doc/size.rst``): a unit of 2/1 um, ``nm`` = 16 with branches 4, 5, 7, 8, 10 and 13, a switch of 0.94 um per unit, and MB of 26 units of 2/0.5 um. The hand sizing below started the sizer and was signed off first, with six settings and without the decoder.

Ports
-----

======================= ========= ==============================================================
Pin                     Direction Description
======================= ========= ==============================================================
``inp``, ``inn``        input     signal current into the two input nodes, no DC current
``outp``, ``outn``      output    signal and bias current sunk from a low-impedance load
``g0``, ``g1``, ``g2``  input     binary gain code, ``g2`` the most significant bit, CMOS levels
``iref``                input     reference current drawn out of the block, 10 uA nominal
``vdd``, ``vss``        supply    1.62 V to 1.98 V
======================= ========= ==============================================================

Decoder
-------

The decoder's lines are inner nets. Each is the output of an inverter and drives the two switches of its branch, one in each half, rail to rail. Each carries a met1 label in the top cell under its flattened schematic name, so a layout fault keeps its name, but no bench probes them: a fault that joins two lines leaves only one of the two labels in the extracted netlist.

====== ================ ============================== ===============================
Line   Asserted when    Logic                          Gates
====== ================ ============================== ===============================
``c0`` s >= 1           g0 or g1 or g2                 NOR3, inverter
``c1`` s >= 2           g1 or g2                       NOR2, inverter
``c2`` s >= 3           g2 or (g1 and g0)              AOI21, inverter
``c3`` s >= 4           g2                             two inverters
``c4`` s >= 5           g2 and (g1 or g0)              OAI21, inverter
``c5`` s >= 6           g2 and g1                      NAND2, inverter
====== ================ ============================== ===============================

The gates are cells of the tool's own (``bohgainstepsizer/layout/gates.py``), drawn from ``nfet_01v8`` and ``pfet_01v8`` at L = 0.15 um with nfets of 0.42 um and pfets of 0.84 um, widened by the depth of each series stack. Each is DRC and LVS clean as a cell of its own in sign-off, and no kit standard cell is used. The decoder's 40 devices are not signal devices: they switch rail to rail and carry no signal, so the headroom bench leaves them out (``bohgainstepsizer/signals.py``). A static CMOS decoder draws no supply current once the code has settled.

Subcircuits
-----------

===================== ================================================== ======================================
Subcircuit            Contents                                           Ports
===================== ================================================== ======================================
``fine_vga_mirror``   M1 and M2 of both halves and their four switches   ``gp gn outp outn vdd vss``
``fine_vga_branches`` Mc0 to Mc5 of both halves and their switches       ``gp gn c0 c1 c2 c3 c4 c5 vss``
``fine_vga_bias``     MR and the two MB sources                          ``gp gn iref vdd``
``fine_vga_decoder``  the twelve gates of the decoder                    ``g0 g1 g2 c0 c1 c2 c3 c4 c5 vdd vss``
``cmos_*``            the six gates: ``inv``, ``nand2``, ``nor2``,        inputs, ``y vdd vss``
                      ``nor3``, ``aoi21``, ``oai21``
``fine_vga``          the block                                          the port table above, in that order
===================== ================================================== ======================================

The switches of M1 and M2 have their gates on ``vdd``. The switch of branch k is driven by ``ck``.

Hand sizing
-----------

The hand sizing starts from the budgets of the plan and is checked against the ngspice operating points below. They come from ``make op-points``, which runs ``doc/hand_sizing/fine_vga_op_points.sp`` on the kit's combined models at each listed corner (run on 2026-12-21 with ngspice 45).

============== ========== =========== ======= ======== ============ ========== ========== =========== ===========
Corner         VGS unit   Vdsat unit  gm/ID   Cgg unit VGS unit     gm/ID      VSG bias   Vdsat bias  switch drop
               6.7 uA (V) (V)         (1/V)   (fF)     2.1 uA (V)   2.1 uA     10 uA (V)  (V)         6.7 uA (mV)
============== ========== =========== ======= ======== ============ ========== ========== =========== ===========
tt, 27 C, 1.8  0.829      0.215       7.93    5.37     0.715        12.8       1.257      0.248       5.48
ss, -40 C      0.876      0.182       9.21    5.49     0.778        14.8       1.350      0.219       5.60
ss, 125 C      0.831      0.273       6.33    5.24     0.692        10.6       1.154      0.291       9.32
ff, -40 C      0.822      0.171       9.80    5.48     0.729        15.5       1.320      0.214       4.29
ff, 125 C      0.774      0.259       6.77    5.21     0.643        11.1       1.123      0.286       6.94
============== ========== =========== ======= ======== ============ ========== ========== =========== ===========

The unit is an ``nfet_01v8`` of W/L 1/1 um, the bias unit a ``pfet_01v8`` of W/L 4/1 um and the switch unit an ``nfet_01v8`` of 1 um per unit at L = 0.15 um. Corners other than tt are at 1.62 V.

Counts
  ``nm`` = 12 and branch counts 3, 4, 5, 6, 8 and 10 give the cumulative counts 12, 15, 19, 24, 30 and 38, so the ideal gains are 12/12 to 12/38 and every ideal step lies within 0.062 dB of 2 dB.

Unit current
  MB is 8 bias units against the single unit of MR, so each half carries 8 x 10 uA = 80 uA. A unit then carries 80/12 = 6.7 uA at setting 0 and 80/38 = 2.1 uA at setting 5. At W/L 1/1 the unit sits at a gm/ID of 6.3 to 9.8 at setting 0 and 10.6 to 15.5 at setting 5.

Threshold mismatch
  The kit's threshold spread of a 1/1 ``nfet_01v8`` is 3.356 mV um times its geometry factor (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999) = 1.348, which gives 4.52 mV. Step s compares the current of branch s (n units) with the current of the N units that conduct before it, and M2 cancels. The relative spread of that ratio is gm/ID x sigma(VT) x sqrt(1/n + 1/N). With the largest gm/ID of the table (14.8 at ss, -40 C) the step sigma of one half is 0.075 dB at step 0 (n = 3, N = 12) and 0.049 dB at step 4. The differential gain is the mean of the halves, so the worst differential step sigma is 0.053 dB, within the plan's 0.06 dB. The current-factor term is left to the mismatch fit of the sizer. This estimate takes the shift into the current through gm/ID, which is pessimistic for the small-signal steps: a threshold shift moves a unit's gm by dgm/dVGS, less than gm/ID in moderate inversion, and the sizer's prediction and 60 Monte Carlo samples both give about 0.015 dB at tt, 1.62 V and 27 C (``doc/predict.rst``).

Switch
  A unit switch of 1 um passes 6.7 uA for 4.3 mV to 9.3 mV. A group switch is its unit count times 1 um wide (12 um for M1 and M2, 3 um to 10 um for the branches), so every conducting unit sees the same drop.

Headroom
  M2 holds 0.9 V - 9.3 mV - 0.273 V = 0.62 V above its Vdsat at ss, 125 C. MB holds 1.62 V - 0.876 V - 0.219 V = 0.53 V at ss, -40 C, above the plan's 0.4 V. MR leaves the ``iref`` pin at 1.62 V - 1.350 V = 0.27 V at ss, -40 C, for the current source that feeds it.

Bandwidth
  At setting 0 the twelve M1 units give 12 x 6.7 uA x 7.93/V = 0.64 mS at tt. The 24 conducting gates on ``g`` hold about 24 x 5.4 fF = 0.13 pF, so the pole lies near 0.64 mS / (2 pi 0.13 pF) = 790 MHz before the off branches, the bias drain and wiring. The gain bench gives 557 MHz at tt.

Supply and size
  The supply current is 10 uA + 2 x 80 uA = 170 uA, and the block holds 120 units, 16 group switches (M1, M2 and six branches in each half; the plan's budget row counts 2 x 7) and 17 bias units, 153 devices against the plan's 180.

Results
-------

The sized block was signed off with ``signoff run signoff/fine_vga.toml`` (2026-12-22, signoff 1.6c), whose last line is SIGNOFF PASS. Each row was run on the netlist that Magic extracted from ``build/gds/fine_vga.gds``, with wiring capacitance, at the corners that the limits file gives it: all 21 for step, bandwidth, supply, gain0 and headroom_all, ss_low_hot for headroom, the ten mismatch corners with 40 samples each for mismatch and gain_sigma, and tt for thd and noise. Every row is met, the stretch rows too. The predicted column is the sizer's, from the tables of the design's own geometries; the last column is the hand sizing's own sign-off run of 2026-12-21, with six settings and no decoder.

============ ======================= ================ ================ ======================= ==============
Row          Limit                   Predicted        Signed off       Worst corner            Hand sizing
============ ======================= ================ ================ ======================= ==============
step         1.8 dB to 2.2 dB        1.8538 dB        1.854 dB         ff_low_cold, step 0     1.888 dB
bandwidth    at least 150 MHz        349.6 MHz        324.1 MHz        ss_low_hot, setting 0   249.1 MHz
supply       at most 0.6 mA          0.5401 mA        0.5413 mA        ff_high_hot             0.1708 mA
headroom     at least 50 mV          453.8 mV         451.2 mV         ss_low_hot, MB          489.5 mV
mismatch     at least 0.95           1.0000           1.00             every mismatch corner   1.00
area         at most 6000 um2        3932.3 um2       3932.3 um2       bounding box            1999.2 um2
headroom_all at least 50 mV          451.4 mV         448.9 mV         fs_low_hot              463.3 mV
gain0        -0.5 dB to 0.5 dB       -0.259 dB        -0.258 dB        fs_low_hot              -0.133 dB
thd          at most -40 dB          not predicted    -108.2 dB        tt                      -84.5 dB
noise        no limit                not predicted    21.2 pA/rtHz     tt                      12.8 pA/rtHz
gain_sigma   at most 0.05 dB         0.0259 dB        0.0246 dB        ff_low_cold             not run
============ ======================= ================ ================ ======================= ==============

The predicted mismatch figure is the yield at 1.5 times the predicted sigma; the signed-off one is the share of 40 samples. The greatest step is 2.128 dB, at ff_high_cold. In the 400 mismatch samples of the sign-off run the worst step error was 0.166 dB, against the band of 0.3 dB. The predicted bandwidth includes the sizer's wiring allowance of 140 fF, set on the hand sizing's layout, and lies 8% over the signed-off figure: the block is twice as wide as the one the allowance was set on.

The gain_sigma row measures the block's share of the I/Q gain budget at setting 0, 0.016 dB (ss_low_hot) to 0.025 dB (ff_low_cold) over 40 samples. The share holds at every setting: the sizer predicts the gain sigma of each setting and holds the largest, 0.0496 dB at setting 6 and ff_low_cold, to 0.05 dB. The prediction of the setting-0 gain sigma lies at 0.92 times the recorded samples (``doc/predict.rst``).

.. figure:: figures/fine_vga_gain.svg

   Gain against setting at the 21 corners, from the sign-off run of 2026-12-23, tt in red.

.. figure:: figures/fine_vga_steps.svg

   Each step's deviation from 2 dB at the 21 corners, with the band of the step row, from the same run.

.. figure:: figures/fine_vga_bandwidth.svg

   -3 dB bandwidth against setting at the 21 corners, from the same run.

The figures are drawn by ``bohgainstepsizer plots`` (``make plots``) from ``build/signoff/fine_vga/spec/values.csv`` of the sign-off run of 2026-12-23, with matplotlib; each names the run in its title. That run, the first with the THD bench of two windowed periods (``doc/ci.rst``), ended in SIGNOFF PASS with every figure of the table above to the digits given there, and -108.18 dB of THD.

Monte Carlo at the lowest predicted yield
-----------------------------------------

The sizer predicts a yield of 1.0000 at every mismatch corner (at 1.5 times sigma), so the corner of least margin stands in for that of least yield: ff_low_cold, where the worst step error (0.146 dB) and the step sigmas are largest. ``bohgainstepsizer mc500 ff_low_cold`` ran 500 single-block samples there on the extracted netlist of the sized design's sign-off run, each its own ngspice run with its own seed (1001 to 1500), eight at a time (2026-12-22). All 500 held every step within 2 +/- 0.3 dB.

============== ========== =========== =================== =========================
Figure         Mean       Sigma       Range               Predicted sigma (schematic)
============== ========== =========== =================== =========================
step 0         1.855 dB   0.0089 dB   1.831 to 1.880 dB   0.0088 dB
step 1         1.903 dB   0.0085 dB   1.878 to 1.927 dB   0.0095 dB
step 2         2.128 dB   0.0098 dB   2.100 to 2.160 dB   0.0108 dB
step 3         1.926 dB   0.0103 dB   1.898 to 1.962 dB   0.0107 dB
step 4         1.924 dB   0.0099 dB   1.890 to 1.955 dB   0.0111 dB
step 5         1.991 dB   0.0110 dB   1.957 to 2.023 dB   0.0116 dB
setting-0 gain -0.157 dB  0.0234 dB                       0.0259 dB
============== ========== =========== =================== =========================

.. figure:: figures/fine_vga_mc500_ff_low_cold.svg

   Histograms of the six steps of the 500 samples at ff_low_cold on the extracted netlist of the sign-off run of 2026-12-22, with the band's edges in red.

Layout
------

``make layout`` draws the block and its cells with the tool's own gdstk generators, and each is signed off as a cell of its own. The sizes are from ``bohgainstepsizer layout designs/fine_vga.toml --bbox`` and the device counts from ``make check-extracted`` on the sign-off run of the sized design.

.. list-table::
   :header-rows: 1
   :widths: 20 14 10 40 8

   * - Cell
     - Size (um)
     - Area (um2)
     - Contents
     - Devices
   * - ``fine_vga_mirror``
     - 69.29 x 17.51
     - 1213.3
     - two rows of 32 units in a common-centroid pattern
     - 72
   * - ``fine_vga_branches``
     - 62.07 x 14.77
     - 916.8
     - four rows of 24 slots, interleaved about the centre, one slot of each half empty
     - 114
   * - ``fine_vga_bias``
     - 75.77 x 4.67
     - 353.8
     - one row of 53 PMOS units with MR at the centre
     - 55
   * - ``fine_vga_decoder``
     - 48.03 x 10.36
     - 497.4
     - the twelve gates in one row
     - 40
   * - ``cmos_inv`` to ``cmos_oai21``
     - 2.92 to 5.66 x 8.73
     - 25.5 to 49.4
     - one gate each, its nfets in a P+ ring and its pfets in an N-well ring
     - 2 to 6
   * - ``fine_vga``
     - 76.78 x 51.22
     - 3932.3
     - the cells, stacked, with the decoder at the bottom
     - 281

The decoder's twelve gates abut in one row, sharing their rails, with a met1 channel above them that joins the gates. It lies below the branch array, and each control line crosses the channel between them on a met1 track of its own, from the decoder's output pin to the branch array's control pin; a line whose drop lies within a met2 space of another line's rise takes a track two levels away from it. The decoder's vss joins the array's ring through a met1 plate, and its vdd rises on met1 to the mirror's vdd line. ``g0`` to ``g2`` are the block's pins on the bottom edge.

The device counts include 14 shorted dummies, one at each end of every row. Every unit is its own diffusion island, every group switch is a single finger, and a P+ guard ring on ``vss`` surrounds each NMOS cell. The bias row sits in an N-well guard ring on ``vdd``.

In the mirror, the rows read (A B C D D C B A) and (C D A B B A D C), each repeated nm/4 times (four times here), where A and B are M1 and M2 of the positive half and C and D those of the negative half, so every device has its centroid at the array centre. The mirror's units carry three met1 straps side by side (source, gate, drain), so at a gate length under about 0.5 um the generator lengthens their source and drain regions to keep the straps 0.14 um apart. In the branch array the positive half fills the outer rows and the negative half the inner rows, mirrored left to right. Branches of a multiple of four units are exactly centred and the odd ones lie next to the centre. A half of 47 branch units fills two rows of 24 slots with one slot empty beside the centre. The bias row reads a dummy, MB of both halves alternating, MR, the same mirrored, and a dummy. The branch array is placed above the decoder with ``c0`` to ``c5`` and ``vss`` on its lower edge, the mirror above it and the bias at the top with ``iref`` on the top edge. Every pin is a labelled met2 shape in the top cell, and every group source net, each control line ``c0`` to ``c5`` and each inner net of the decoder carries a met1 label in the top cell under its flattened schematic name.

Benches
-------

The mismatch and gain_sigma rows draw 40 samples at each of their ten corners, 400 runs in all, with the kit's mismatch models and the seeds that sign-off supplies; each sample prints its steps and its setting-0 gain.

The benches are plain ngspice decks under ``benches/``.

========= ======================================================================== ==========================================
Bench     Stimulus                                                                 Prints
========= ======================================================================== ==========================================
``gain``  AC, half the differential current into each input, settings 0 to 6       ``step_db``, ``bw_mhz``, ``idd_ma``, ``gain0_db``
``mc``    AC at 1 MHz, settings 0 to 6, one mismatch sample a run                  ``steps_held``, ``worst_step_err_db``, ``step_db``, ``gain0_db``
``thd``   20 uA peak differential sine at 10 MHz, setting 0, two windowed periods  ``thd_db`` from the first five harmonics
``noise`` noise analysis at 10 MHz, setting 0                                      ``out_noise_pa``, differential output current
========= ======================================================================== ==========================================

The tests run each bench on an ideal stand-in of the block (``tests/cases/ideal_fine_vga.spice``) whose steps, pole, supply current, third-order term and output noise are known in closed form.

The gain bench (``benches/fine_vga/gain.sp``) drives each input with half the differential AC current, holds each output through ``rload`` to ``vocm``, drives each code bit through 1 kohm from a source at 0 V or ``{vdd}`` and draws 10 uA out of ``iref``. It steps the code from 0 to 6, and prints ``step_db`` (six values), ``bw_mhz`` and ``idd_ma`` (seven values each) and ``gain0_db``. One run covers the seven settings at one corner. The stand-in of the tests decodes the code as the block does, code 7 as code 6.

Faults
------

Four faults are planted by sign-off, each as a patch in ``tests/faults/`` applied to a copy of the project, which is then rebuilt and run on the one row that must catch it. All four are caught. The figures are from the sign-off run of the sized design (2026-12-22).

.. list-table::
   :header-rows: 1
   :widths: 18 40 14 28

   * - Fault
     - Patch
     - Row
     - Result
   * - ``mc2_half_width``
     - Mc2 with 3 of its 7 units, in the design file and the committed netlist, so schematic and layout alike; ``tests/cases/render_cases.py`` writes the patch from the design file
     - ``spec:step``
     - caught, with a step of 0.952 dB at ff_low_cold
   * - ``output_drain_open``
     - the drain straps of M2 in the positive half left out of the mirror cell
     - ``spec:headroom``
     - caught, with a margin of -297.9 mV at ss_low_hot
   * - ``controls_shorted``
     - a met2 bar joining the inner lines ``c4`` and ``c5`` just below the branch array, between the decoder and the branch switches, so that the two decoder outputs fight at setting 5
     - ``spec:step``
     - caught, with a step of 0 dB at ss_low_cold (steps from 0 to 3.915 dB)
   * - ``law_patch``
     - W for sqrt(WL) in the Pelgrom law of ``pelgrom.sigma_vt``
     - ``make check-prediction``
     - caught: the command exits with 2 and prints ``prediction check failed``

The extracted netlists of the three layout faults were read once, from the fault runs of that sign-off run. All hold the clean block's 281 devices but the half-width copy, which holds 273: four units fewer in each half. In the copy with the drain straps cut, no device has its drain on ``outp``, where 16 M2 units of the clean netlist have. In the copy with the lines joined, the net ``c4`` holds both decoder outputs and the four switch gates of branches 4 and 5, and the ``c5`` label survives only as a node that Magic ties to ``c4`` through a 1 ohm label resistor, so no bench may probe either line by name. The shorted ports of the earlier block, which sign-off refused to extract, are gone: ``c0`` to ``c5`` are inner nets since the decoder moved into the block. ``tests/test_faults.py`` still runs the gain bench on the schematic with ``c4`` and ``c5`` joined inside the block, where step 4 leaves the band.

Crossing run
------------

The shortest bench (``mc``, seven AC points at 1 MHz) and the gain bench were run once outside CI on the extracted netlist of the final sized layout at the two range crossings of the limits file, with ``signoff sim signoff/fine_vga.toml mc gain --corner NAME --samples 0 --out FOLDER`` (2026-12-22).

============= ======================= ================ ================ ===============
Corner        Worst step error        Steps            Bandwidth        Supply
============= ======================= ================ ================ ===============
ss_low_cold   0.117 dB                1.896 to 2.117   466.3 MHz        0.5137 mA
ff_low_hot    0.129 dB                1.871 to 2.097   352.7 MHz        0.5274 mA
============= ======================= ================ ================ ===============

Both meet every row. The kit's passive corners (resistor and capacitor low and high) do not apply, because the block holds no kit resistor or capacitor, only ``nfet_01v8`` and ``pfet_01v8`` devices and the extracted wiring capacitance, which the kit's passive corners do not move.

Verification
------------

Sign-off runs the kit's KLayout deck and Magic's full rules on every laid-out cell, extracts it with Magic, compares it with its subcircuit in netgen and runs the benches on the extracted netlist. The project adds three checks of its own.

======================== ============================================================================================
Check                    Fails where
======================== ============================================================================================
``make check-layout``    an NMOS diffusion lies in no closed P+ ring, a PMOS diffusion in no closed N-well ring, or
                         a row of matched units ends in a device that is not a shorted dummy; the gates and the
                         decoder hold no matched units and are judged on their rings alone
``make check-extracted`` a unit is merged with another or has another W or L, a unit or switch is missing, a device
                         of the decoder is missing, merged or of another W or L, or the cell holds more than 400
                         devices
headroom bench           a signal device of the schematic has no extracted match, or ngspice fails
======================== ============================================================================================

The layout check reads the GDS with KLayout's Python module, extracts the transistors with a small layer stack of its own (diffusion, poly, li1, met1 and met2 with their contacts) and groups the units of the unit size into rows. Its tests plant a gap in the P+ ring, a missing ring and a missing dummy at each end of a row in copies of the generated layout.

The headroom bench (``bohgainstepsizer.headroom``) reads ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, flattens the schematic and the netlist under test, and matches every signal device of the schematic to a device of the same type and gate net. A device whose two diffusions equal the schematic's, in either order, is matched first, and a device with one diffusion on an expected net is matched after that. It runs the seven settings in one ngspice process and prints ``sat_margin_mv`` = abs(vds) - vdsat for each signal device of each setting.

================================= ===================================================================
Devices                           Status in the headroom bench
================================= ===================================================================
MR, MB, M1, M2                    signal devices at every setting
units of branch k                 signal devices at settings above k
units of branch k, setting <= k   excluded, because they carry no current and their sources float
group switches                    excluded, because they run in triode by design
================================= ===================================================================

The definition is kept in ``bohgainstepsizer/blocks/fine_vga/signals.py``, for the bench and the sizer alike.
