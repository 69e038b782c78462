TIA
===

The TIA is the output stage of the chain. It turns the fine VGA's differential output current into a differential voltage for the ADC, built as the reference baseband builds its TIA (the 60 GHz analog baseband document, section III.C and Fig. 6). An NMOS pair M1, M2 on an NMOS tail M5 drives PMOS current-source loads M3, M4, and a feedback resistor Rf with a capacitor Cf across it runs from each output back to the input of its own side. Two common-mode loops hold the DC levels. The first compares the output common mode with ``vocm`` and drives the controlled part of the tail. The second compares the input common mode with ``vicm`` and drives the gates of the PMOS sources Mp, which supply the DC current that the fine VGA's output mirror sinks (50 uA to 300 uA a side).

The block is described by ``designs/tia.toml``, rendered into ``netlist/tia.spice`` by ``make netlist BLOCK=tia`` and drawn, every cell and the block itself, by ``make layout BLOCK=tia``. The design is the hand sizing below. It is laid out and signed off after extraction except for the bandwidth and peaking rows, which the extracted drains and wiring push past their limits (section Results). The tool does not size the block yet.

Ports
-----

==================== ========= ===================================================================
Pin                  Direction Description
==================== ========= ===================================================================
``inp``, ``inn``     input     signal current from the fine VGA's outputs; the block sources their
                               DC current
``outp``, ``outn``   output    differential output voltage into the ADC, common mode ``vocm``
``vocm``             input     output common-mode reference, 0.9 V
``vicm``             input     input common-mode reference, 1.0 V
``iref``             input     reference current drawn out of the block, 10 uA nominal
``vdd``, ``vss``     supply    1.62 V to 1.98 V
==================== ========= ===================================================================

Subcircuits
-----------

================= ================================================================ ==========================================
Subcircuit        Contents                                                         Ports
================= ================================================================ ==========================================
``tia_pair``      M1 and M2, four 20/0.25 um ``nfet_01v8`` instances each          ``inp inn outp outn tail vss``
``tia_tail``      M5c, two 20/1 um instances on the first loop's ``g5``, and M5f,  ``tail g5 nb vss``
                  six 20/1 um instances on the bias ``nb``
``tia_loads``     M3 and M4, four 10/1 um ``pfet_01v8`` instances each, mirroring  ``outp outn iref vdd``
                  MR
``tia_sources``   Mp of each side, six 40/3.5 um ``pfet_01v8`` instances each      ``inp inn gp vdd``
``tia_bias``      MR and MB (2/1 um PMOS) and MN (4/1 um NMOS diode on ``nb``)     ``iref nb vdd vss``
``tia_startup``   seven devices that pull ``gp`` low and tie ``g5`` to ``nb``      ``gp g5 nb icm iref vdd vss``
                  until both loops hold
``tia_amp_out``   the first loop's amplifier: an NMOS pair of 4/1 um on a 0.5/2 um ``a b out nb vdd vss``
                  tail, 8/1 um PMOS mirrors and a 4/1 um NMOS mirror to a single
                  output
``tia_amp_in``    the second loop's amplifier, the same cell on a 1/1 um tail      ``a b out nb vdd vss``
``tia_feedback``  Rf of each side, two ``res_high_po`` segments of 2/37.6 um in    ``outp inp outn inn vss``
                  series
``tia_sense``     the sense pairs (output to ``ocm``, input to ``icm``) and the    ``outp outn inp inn ocm icm vocm vicm vss``
                  reference resistors (``ocm`` to ``vocm``, ``icm`` to ``vicm``,
                  two in parallel each), all ``res_high_po`` of 0.35/26.3 um
``tia_cf``        Cf of each side, a 3.72 x 3.72 um ``cap_mim_m3_1``               ``inp outp inn outn``
``tia_cc``        the first loop's compensation, a 22.2 x 22.2 um ``cap_mim_m3_1`` ``g5 vss``
                  from ``g5`` to ``vss``
``tia``           the block                                                        the port table above, in that order
================= ================================================================ ==========================================

``tia_amp_out`` takes ``vocm`` on ``a`` and ``ocm`` on ``b`` and drives ``g5``: a rise of the output common mode raises ``g5`` and the tail current, which pulls the outputs down. ``tia_amp_in`` takes ``vicm`` and ``icm`` and drives ``gp``: a rise of the input common mode raises ``gp`` and cuts Mp's current. ``test_the_loop_amplifiers_sense_and_drive_as_their_loops_need`` in ``tests/test_tia.py`` holds both senses. The start-up devices carry no signal and are left out of the headroom bench.

Hand sizing
-----------

The hand sizing was worked from ngspice operating points of the whole block with both loops closed. ``make op-points BLOCK=tia`` runs ``doc/hand_sizing/tia_op_points.sp`` on the committed netlist at the corners below, each with the resistor and capacitor corner that the limits file gives its process, once at 50 uA and once at 300 uA of DC input current (run on 2026-12-23 with ngspice 45). Margins are Vds - Vdsat of instance 0 of each device at 300 uA, where they are least.

================ ====== ====== ====== ============ ====== ====== ====== ======= ============== ==========
Corner           Rf     gm     tail   Mp at 50 uA, margin margin margin margin  input common   supply
                 (kohm) M1     (uA)   300 uA (uA)  M1     M5f    M3     Mp      mode less vicm less 2 idc
                        (mS)                       (mV)   (mV)   (mV)   (mV)    (mV)           (mA)
================ ====== ====== ====== ============ ====== ====== ====== ======= ============== ==========
tt, 27 C, 1.8    12.61  3.44   351.5  57.8, 307.4  581    110    585    491     0.5, -3.4      0.380
tt, -40 C, 1.62  12.26  3.98   351.4  57.5, 307.0  640    95     445    357     -5.3, -10.1    0.379
tt, 125 C, 1.62  13.36  2.74   341.4  57.4, 306.9  510    122    356    264     0.9, -4.4      0.370
ss, -40 C, 1.62  13.88  3.99   356.5  56.5, 306.1  651    81     440    357     -5.6, -10.7    0.383
ss, 125 C, 1.62  15.13  2.75   346.4  56.5, 306.0  522    106    350    264     0.5, -4.8      0.374
ff, -40 C, 1.62  10.51  3.99   347.3  58.7, 308.2  629    108    450    357     -4.9, -9.6     0.375
ff, 125 C, 1.62  11.46  2.73   337.4  58.6, 308.1  498    138    362    264     1.3, -3.9      0.367
================ ====== ====== ====== ============ ====== ====== ====== ======= ============== ==========

Rf
  Two ``res_high_po`` segments of 2/37.6 um in series give 12.61 kohm at tt, 27 C, and 10.51 kohm (res low, -40 C) to 15.13 kohm (res high, 125 C) at the corners above, -17% and +20%, as the plan's spread. With the loop gain's loss of about 7%, the transimpedance lands at 9.7 kohm to 14.0 kohm against the row's 9 to 15 kohm. Each segment holds 75.2 um2, so its body mismatch is 2.06% um / sqrt(75.2 um2) = 0.24%, 0.17% for Rf of two segments and 0.12% for the differential transimpedance, which follows the mean of the two sides' Rf. The rest of the gain_sigma row comes mostly from the loads' reference MR (2/1 um), whose mismatch moves the current, and so the gm, of both halves together: 4/2 um devices for MR and MB took the row from 0.168% to 0.126% in a trial, but moved the loads' current and the first loop's step response past its limit (table below).

Mp's current
  Mp carries the DC input current and the current that Rf passes from the input at ``vicm`` to the output at ``vocm``: (1.0 V - 0.9 V) / 12.61 kohm = 7.93 uA at tt, against 7.80 uA read (57.80 uA - 50 uA). Six 40/3.5 um instances a side keep 264 mV of margin at 125 C with 300 uA.

Loop gain and transimpedance
  One half at tt, 27 C, 1.8 V and 50 uA: the input node sees the input sense resistor Rs = 27.13 kohm to the virtual ground ``icm`` and Mp's output conductance (0.56 uS), so with Rf to a grounded output R_in' = 1 / (36.86 + 0.56 + 79.31 uS) = 8.57 kohm. The output node sees M1 (56.46 uS), M3 (5.79 uS), the output sense resistor and Rf, so R_out' = 1 / 178.42 uS = 5.60 kohm. The open-loop transimpedance is gm R_in' R_out' = 3.44 mS x 8.57 kohm x 5.60 kohm = 165.3 kohm, the loop gain T = 165.3 / 12.61 = 13.1, and the transimpedance Rf T / (1 + T) = 11.72 kohm, against 11.69 kohm from the gain bench on the schematic (+0.2%). ``test_the_hand_transimpedance_lies_within_5_percent_of_the_gain_bench_at_tt`` solves the two node equations from the same operating points against a fresh run of the gain bench and fails beyond 5%, and ``test_the_hand_calculation_catches_a_factor_of_two`` holds that twice Rf moves it past 1.8 times. The sense resistors are about twice Rf, so each divides T by about 1.5; sense resistors of 10 kohm, the reference's, would have cost T a factor of about 2.3.

Poles and Cf
  Each half has two nodes, the input (csrc, M1's gate and Mp's drain) and the output (cload and the drains), joined by Rf and a feedback capacitance, so the transimpedance is a second-order low pass with f0 = sqrt(D0 / D2) / 2 pi and Q = sqrt(D0 D2) / D1, where D0 = G_i G_o + (G_i + G_o + gm) G_f, D1 = G_i C_o + C_i G_o + (G_i + G_o + gm) C_F + (C_i + C_o) G_f and D2 = C_i C_o + (C_i + C_o) C_F. ``doc/hand_sizing/tia_poles.sp`` reads C_i, C_o and the feedback capacitance C_F from the block's node admittances at 100 MHz and the conductances from its operating point (``bohgainstepsizer op-points --block tia --deck doc/hand_sizing/tia_poles.sp``, 2026-12-23). On the schematic at tt, 27 C, 1.8 V and 50 uA, C_i = 283 fF, C_o = 533 fF and C_F = 47.0 fF, of which Cf is 30.0 fF (the kit's model of the 3.72 x 3.72 um MiM capacitor). Then f0 = 196 MHz, Q = 0.83, the -3 dB point 224.8 MHz and the peak 0.34 dB, against 224.7 MHz to 226.3 MHz and 0.35 dB from the gain bench. Without Cf the same deck gives Q = 1.18 to 1.30. The schematic carries no drain areas, so it holds no drain junction capacitance. A copy of the deck that includes the extracted netlist of the sign-off run below and takes the schematic's conductances, since the extracted devices carry no names to read them from (run once on 2026-12-23, not committed), reads C_i = 494 fF, C_o = 680 fF and C_F = 47.2 fF at tt: Mp's six 40 um drains a side, the pair's and the loads' drains and the wiring add about 210 fF to each input and 150 fF to each output. Then f0 = 136 MHz, Q = 1.00, the -3 dB point 173.2 MHz and the peak 1.23 dB, against 173.9 MHz and 1.25 dB from the extracted gain bench. This is why the bandwidth and peaking rows, met on the schematic, are missed after extraction (section Results).

Offset
  The offset is set by Mp's current mismatch times the transimpedance. Each of Mp's 12 instances has a threshold sigma of 5.856 mV um / sqrt(140 um2) = 0.495 mV (the kit's coefficient), so each side of six spreads by 0.202 mV and the difference by 0.286 mV. At ss, -40 C, 1.62 V and 300 uA, gm/ID of Mp is 1.860 mS / 306.1 uA = 6.08 /V, so the current differs by 0.174%, 0.53 uA, and the output by 0.53 uA x 12.98 kohm = 6.9 mV. The pair adds its 1.31 mV input offset (four 20/0.25 um instances a side) times 1 + Rf / R_in of about 1.6, 2.1 mV, and the loads about 0.4 mV, so the hand sigma is 7.2 mV. The 40 samples of the offset row at ss_low_cold spread by 7.39 mV on the schematic and 5.76 mV on the extracted block (population sigma; each run draws its own samples), and all 200 of each run held within 20 mV. In strong inversion the current mismatch for a given Vov headroom falls with L and not with W, so Mp's L sets the offset and its W/L sets how low ``gp`` must go (section Resizing for area).

Tail, loads and bias
  MR (2/1 um) takes the 10 uA reference and the loads mirror it twenty times, 168 uA a side at tt, below the ratio's 200 uA because the loads' Vds (0.90 V) is less than MR's (1.35 V). MB (2/1 um) feeds MN (4/1 um) with 10 uA, and M5f, thirty times MN, carries the fixed part of the tail. The first loop trims the rest through M5c, so the tail (351.5 uA at tt) carries both loads and the current through the two Rf. The tail node lies 0.19 V to 0.31 V above ``vss``, and M5f keeps 81 mV at ss, -40 C, the least margin of the table.

Loops and compensation
  Each loop's amplifier is a symmetric OTA biased from ``nb``: 0.625 uA in the first loop's tail (0.5/2 um) and 2.5 uA in the second's (1/1 um). The first loop's dominant pole is the 1.0 pF capacitor on ``g5``; the second's is Mp's gate, 12 instances of 40/3.5 um. ``doc/hand_sizing/tia_loops.sp`` breaks each loop at its amplifier's output and measures its gain by double injection, voltage and current, on a copy of the block's instances (``test_the_loop_deck_holds_the_blocks_instances_with_the_loops_broken`` holds the copy to the netlist). Run by ``bohgainstepsizer op-points --block tia --deck doc/hand_sizing/tia_loops.sp`` (2026-12-23) at the seven corners above and both currents, the first loop has 41 dB to 48 dB of DC gain, its unity gain at 1.0 MHz to 4.0 MHz and 61.8 degrees of phase margin at least (ff, -40 C, 50 uA); the second loop has 48 dB to 58 dB, 1.4 MHz to 3.9 MHz and 73.7 degrees at least (ss, -40 C, 300 uA). The reference resistors from ``ocm`` to ``vocm`` and from ``icm`` to ``vicm`` hold each sense point near its reference, which damps both loops; in exploration runs on earlier sizings without them (not committed) the loops rang. The cm_step row, overshoot for a 50 mV step of each reference, reads 8.9% at most on the schematic and 13.1% after extraction (sf_high_cold).

Start-up
  In exploration runs of the startup bench without a start-up circuit (earlier sizings, not committed), the block stayed away from its operating point at some corners, with Mp off and the input nodes low. ``tia_startup`` watches Mp through a 5/1 um replica on ``gp`` against a 0.5/2 um sink from ``nb``. While the replica carries less than the sink (Mp off) or the input common mode lies low, a weak 0.5/2 um pull-up on ``iref``'s gate holds node ``su`` high, which pulls ``gp`` low through a 4/0.5 um switch and ties ``g5`` to ``nb`` so the tail conducts. Once Mp conducts and the input common mode has risen, ``su`` falls and the devices turn off. The startup row reads -11.8 mV to +3.1 mV 2 us after the ramp at every corner, on the schematic and after extraction.

Supply
  The loads (336 uA), the current through both Rf (15.6 uA), MR and MB (20 uA), the two amplifiers and the start-up devices give 0.367 mA to 0.383 mA less the two DC input currents, against 0.6 mA.

Headroom
  The least margin of a signal device at ss_low_hot is M5f's, 106.1 mV at 300 uA (the row holds 50 mV). Over all corners the least is the second amplifier's output device, which pulls ``gp`` low, 67.2 mV at sf_low_cold (the stretch row headroom_all).

Resizing for area
-----------------

The first hand sizing (12 Mp instances of 30/3 um a side and sense resistors of 0.7/52.6 um, signed off on the schematic on 2026-12-23) drew its Mp array alone at about 3600 um2, which with the other cells left no room in the 6000 um2 area row. Each variant below was run with ``signoff run`` on the schematic of a copy of the design (2026-12-23, copies not committed); offset is the population sigma of the 40 samples at ss_low_cold, cm_step and peaking are the worst over the 21 corners, and headroom_all was not run where the copy's devices were named apart from the committed design's, which the headroom command reads. The 8 x 20/4 um run gave no cm_step value.

========================= ============ ======== ========== ======== ========== ============ ===========================
Mp a side, sense          in_cm        cm_step  peaking    offset   gain_sigma headroom_all Verdict
resistors                 (mV)         (%)      (dB)       (mV)     (%)        (mV)
========================= ============ ======== ========== ======== ========== ============ ===========================
12 x 30/3, 0.7/52.6       -8.4         7.8      0.69       7.3      0.158      67.9         the first sizing, too large
6 x 30/3, 0.7/52.6        -13.5        7.0      0.54       8.6      0.169      not run      offset over the plan's 7.5 mV
8 x 30/3, 0.7/52.6        -10.4        6.0      0.59       8.9      0.192      not run      offset and gain_sigma missed
6 x 30/4, 0.35/52.6       -34.1        19.5     0.93       6.6      0.143      not run      in_cm missed: ``gp`` runs out
8 x 20/4, 0.35/52.6       -79.0        no value 0.90       6.8      0.175      not run      in_cm missed: ``gp`` runs out
6 x 35/3.5, 0.35/52.6     -13.6        18.3     0.67       7.5      0.142      not run      cm_step near its limit
6 x 35/3.5, 0.7/52.6      -13.6        7.1      0.57       7.4      0.168      not run      sense row too large
6 x 35/3.5, 0.7/52.6,     -13.6        20.2     0.49       7.4      0.126      not run      cm_step missed
MR and MB 4/2 um
6 x 35/3.5, 0.35/26.3     -13.6        8.3      0.62       7.4      0.165      44.5         headroom_all missed (``gp``)
6 x 40/3.5, 0.35/26.3,    -11.8        26.6     0.65       7.6      0.189      49.9         cm_step, gain_sigma and
tail 8 x 10/0.5, Rf                                                                          headroom_all missed
4 x 2/18.8 um
6 x 40/3.5, 0.35/26.3     -11.8        8.9      0.65       7.4      0.164      67.2         committed
========================= ============ ======== ========== ======== ========== ============ ===========================

Mp's offset follows 1/L at a given current and W/L, and ``gp`` must fall further as W/L falls: at W/L = 60 a side the second amplifier's output device is left 44.5 mV at sf_low_cold. The committed 6 x 40/3.5 um (W/L = 68.6, 840 um2 a side) keeps the offset sigma of the 12 x 30/3 um sizing with 78% of its gate area and 67.2 mV of headroom. The sense resistors of 0.35/26.3 um hold about the same resistance as before in a quarter of the area, and sense resistors of twice the value raised the loop gain but made the first loop ring (cm_step 18% to 20%).

Benches
-------

Each bench is a plain ngspice deck under ``benches/tia/`` that prints every figure of a corner in one run, at both DC input currents by ``alterparam`` and ``reset`` where its row asks both. The fine VGA's output devices are stood in by a current sink of ``idc`` x tanh(v / 50 mV), which sinks ``idc`` down to a few tens of mV and nothing below ground, as transistors would, so a bench that starts at a rail sees the same failure as the chain.

============ ============================================================ ================================================
Bench        Prints                                                       Test on the stand-in (``tests/test_tia_benches.py``)
============ ============================================================ ================================================
``gain``     ``zt_kohm``, ``bw_mhz``, ``peak_db``, ``zin_ohm``,           a linear two-pole stand-in whose transimpedance,
             ``out_cm_err_mv``, ``in_cm_err_mv`` and ``idd_ma`` at each   bandwidth and peak are known in closed form;
             DC current                                                   one without a band edge fails
``cmstep``   ``overshoot_pct`` of each loop for a 50 mV step of ``vocm``  second-order loops of known damping; loops that
             and of ``vicm``, at each DC current                          ignore their references, or settle away from the
                                                                          step, fail
``startup``  ``cm_err_mv`` of both common modes 2 us after ``vdd``        a stand-in that settles and one that stays at a
             ramps from 0 V in 1 us, at 300 uA                            rail
``headroom`` ``sat_margin_mv`` of every signal device at each DC current  (the shared headroom command's tests)
``mc``       ``offset_held`` (1 within +/- 20 mV), ``offset_mv`` and      a stand-in at each side of the 20 mV edge
             ``zt_kohm``, at 300 uA
``thd``      ``thd_db`` at 10 MHz with 0.5 V peak differential output     a cubic stand-in of known third harmonic, and a
             at 300 uA                                                    linear one
``noise``    ``in_noise_pa``, the input-referred differential noise       the thermal noise of an input resistor, with and
             current density at 10 MHz, at 300 uA                         without a pole
============ ============================================================ ================================================

``cmstep`` fails its run when a loop settles more than 10 mV away from where its 50 mV step should take it, so a loop that does not follow its reference can't read as 0% overshoot.

Layout
------

Every cell is drawn by the tool's own gdstk generators with the kit's layers and no kit cell: the matched arrays by the shared ``bohgainstepsizer/layout/matched.py``, the resistor rows and MiM capacitors by ``bohgainstepsizer/layout/resistor.py`` and ``capacitor.py``, and the loop amplifiers, the bias and the start-up cell by ``bohgainstepsizer/blocks/tia/layout/amplifier.py`` and ``support.py``. Each cell, and the block, is DRC, LVS and extraction clean in the sign-off run below. ``make check-layout BLOCK=tia`` finds every ring closed, every row of matched transistors in the four array cells and every resistor row ending in a shorted dummy at each end; the block's top cell holds three of the arrays turned a quarter, so their rows are judged in their own cells. ``make check-extracted BLOCK=tia`` finds, in every cell and in the whole block, each transistor a separate device of its schematic size and each resistor and capacitor a device of its own within 1% of the schematic's W and L. Sizes are those of ``bohgainstepsizer layout designs/tia.toml --bbox``.

================ =================== =========== ==========================================================
Cell             Size (um)           Area (um2)  Arrangement
================ =================== =========== ==========================================================
``tia_pair``     15.550 x 22.510     350.0       one row, M2 M1 M2 M1 M1 M2 M1 M2, a dummy at each end
``tia_tail``     20.250 x 22.510     455.8       one row, M5c and M5f each centred, a dummy at each end
``tia_loads``    20.470 x 12.665     259.3       one row, M3 and M4 on one centroid, a dummy at each end
``tia_sources``  63.510 x 42.665     2709.7      one row of 12 Mp on one centroid, a dummy at each end and
                                                 an N-tap column in the middle for latch-up; its vdd plate is
                                                 a 3 um band at the bottom, off the drain strips
``tia_bias``     5.230 x 10.160      53.1        MR and MB over MN
``tia_startup``  10.755 x 13.190     141.9       the two PMOS over the five NMOS
``tia_amp_out``  11.695 x 16.155     188.9       the NMOS row in a P+ ring under the PMOS row in an N-well
                                                 ring, each PMOS over the NMOS that shares its drain
``tia_amp_in``   10.695 x 16.155     172.8       the same
``tia_feedback`` 16.430 x 43.790     719.5       one row of four Rf segments (p, n, n, p), a dummy at each end
``tia_sense``    9.850 x 32.490      320.0       one row of the eight sense and reference resistors, a dummy
                                                 at each end
``tia_cf``       13.960 x 5.560      77.6        the two Cf side by side, pins on met3
``tia_cc``       24.460 x 24.040     588.0       one MiM capacitor, pins on met3
``tia``          64.390 x 90.300     5814.4      below
================ =================== =========== ==========================================================

The input sources lie along the bottom of the block. Above them stand four columns, left to right: the tail, the pair and the second amplifier with the bias; the start-up cell and the sense row; the feedback row; the loads and the first amplifier. The tail, pair, second amplifier and loads are turned a quarter. Two cells whose facing sides both carry an n-well stand an n-well space apart (1.27 um), others an implant space (0.38 um). The MiM capacitors stand over the input sources, turned over so that their pins face up: Cc at the right end and Cf at the left end just under the sources' buses. The MiM pins of these two cells are met3 pads with nothing under them, so that they can stand over cells wired in met2 (``capacitor.mim(..., raised=True)``), and the bottom plate's pad stands a pad further out so that a via3 on it keeps its met4 clear of the plate.

The block is wired over its cells, whose own wiring stays on met2 and below. Each net takes one met3 trunk across the block at a height of its own, and every pin joins it either where the trunk crosses the pin's metal (a via2 straight onto a bus of a turned array) or by a met4 drop from the pin, after a short met3 jog where a neighbour's drop stands in the way. ``block.Wiring`` chooses, net by net, the trunk height whose joins clear everything already drawn and cost the least metal; a net for which no height serves is split into a lower and an upper part, the upper dropping onto the lower's trunk, and if a net still finds no height the nets are wired again with it first. The committed design is wired in the first order, one net in two parts. A via2 lands on a pin or a bus with a landing widened by two grid steps on one side only, so the arrays' buses stand 0.42 um apart rather than 0.40 um. The block's pins are met2 pads in a row over the input sources, above their vdd band. Routing the committed design takes about 40 s.

Faults
------

Each fault of the plan is a ``[[fault]]`` of ``signoff/tia.toml`` and a patch in ``tests/faults/`` whose first lines say that it is a deliberate test bug. All three were caught in the sign-off run below, each with a value that breaks its row.

=============== ================================================== =========== ===================================================
Fault           Planted by                                         Row         Caught with
=============== ================================================== =========== ===================================================
rf_open         the via under the outp pin of Rf's positive side   zt          20.3 kohm to 46.8 kohm at all 42 points
                left out
mp_half_width   Mp of the positive side with 3 of its 6 instances, offset      no sample within 20 mV at any of the five corners
                in the schematic and the layout alike
loop1_open      the first amplifier's output not wired to ``g5``   out_cm      137 mV to 298 mV at all 42 points
=============== ================================================== =========== ===================================================

The plan's fourth fault, the L-for-sqrt(WL) patch of the resistor mismatch law, needs the resistor fit of the tool's sizing and stands on ``signoff/pending`` under ``tia:*``.

Results
-------

The block was signed off with ``signoff run signoff/tia.toml`` (2026-12-23, signoff 1.6c) on the netlist that Magic extracted from ``build/gds/tia.gds`` with wiring capacitance, whose last line is SIGNOFF OPEN: DRC, LVS, extraction, the rebuilt netlist and the three faults pass, and every row is met except bandwidth and peaking, which stand on ``signoff/pending`` with their figures. The schematic column is ``signoff sim signoff/tia.toml ... --schematic`` of the same netlist on the same day.

============ ===================== ================ ================ ======================= =====================================
Row          Limit                 Schematic        Extracted        Worst corner            Notes
============ ===================== ================ ================ ======================= =====================================
zt           9 to 15 kohm          9.713 kohm       9.714 kohm       ff_low_cold, 300 uA     greatest 13.98 kohm (ss_high_hot)
bandwidth    at least 150 MHz      172.1 MHz        133.7 MHz        ss_low_hot, 300 uA      missed, on ``signoff/pending``
peaking      at most 1 dB          0.65 dB          1.47 dB          ff_low_hot, 50 uA       missed, on ``signoff/pending``
out_cm       -30 to 30 mV          2.9 mV           2.9 mV           sf_low_hot
in_cm        -30 to 30 mV          -11.8 mV         -11.8 mV         sf_low_cold, 300 uA     greatest 7.3 mV
cm_step      at most 20%           8.9%             13.1%            sf_high_cold
startup      -30 to 30 mV          -11.8 mV         -11.8 mV         sf_low_cold             greatest 3.1 mV
supply       at most 0.6 mA        0.391 mA         0.391 mA         sf_high_cold
headroom     at least 50 mV        106.1 mV         106.1 mV         ss_low_hot, M5f
offset       at least 0.95         1.00             1.00             every offset corner     sigma 5.6 to 7.4 mV (schematic), 4.6
                                                                                             to 5.8 mV (extracted)
thd          at most -40 dB        -61.0 dB         -59.5 dB         ff_low_hot
area         at most 6000 um2      not measured     5814.4 um2       bounding box
headroom_all at least 50 mV        67.2 mV          67.2 mV          sf_low_cold             stretch
zin          at most 1000 ohm      795 ohm          796 ohm          ss_low_hot              stretch
noise        at most 10 pA/rtHz    7.51 pA/rtHz     7.51 pA/rtHz     tt                      stretch
gain_sigma   at most 0.17%         0.164%           0.175%           ff_low_cold             stretch, missed after extraction at
                                                                                             one of five corners (0.157% to
                                                                                             0.175%), on ``signoff/pending`` as
                                                                                             ``iq_match:tia_share``
============ ===================== ================ ================ ======================= =====================================

The whole run took 178 s on 8 cores, the three faults 151 s of it and the spec rows 26 s, and 266 s (818 ngspice runs) in CI beside the other blocks' sign-offs (``doc/ci.rst``, section Run with the TIA laid out).

The hand sizing met bandwidth and peaking on a schematic that holds no drain areas, so it did not see the drain junctions of Mp (six 40 um drains a side), of the pair and of the loads (section Hand sizing, Poles and Cf). A larger Cf would bring the peak under 1 dB and cost about 10% more bandwidth, which is already short. Regaining the bandwidth needs more transconductance or less drain capacitance: more pair current raises the supply (0.39 mA of 0.6 mA) and the tail and load area, which the area row (5814 of 6000 um2) barely allows, and sharing drains between neighbouring fingers of the arrays halves the drain area. Both are left to the tool's sizing of the block, whose equations must then carry the drain capacitance.

Crossings
---------

The gain bench, the shortest, was run once outside CI on the extracted block at ss_low_cold, ff_low_hot and the passive crossings that the kit's resistors and capacitors ask, with corners of a copy of the configuration (``build/crossings/tia_crossings.toml``, written from ``signoff/tia.toml`` and the limits file with four corners added) and ``signoff sim ... gain --corner ...`` (2026-12-23). The crossings are ss transistors with resistors and capacitors low and ff transistors with them high, both at 1.62 V and both temperatures.

===================================== =============== ============= ============= ============ ============
Corner                                zt (kohm)       bandwidth     peaking (dB)  in_cm (mV)   supply (mA)
                                                      (MHz)
===================================== =============== ============= ============= ============ ============
ss_low_cold                           12.98 to 13.01  166.7         0.93          -10.7        0.383
ff_low_hot                            10.34 to 10.40  164.7         1.47          -3.9         0.367
ss, resistors and capacitors low,     9.61 to 9.63    208.3         1.60          -10.7        0.387
-40 C
ss, resistors and capacitors low,     10.22 to 10.28  164.9         1.56          -4.9         0.379
125 C
ff, resistors and capacitors high,    13.12 to 13.15  165.8         0.80          -9.6         0.371
-40 C
ff, resistors and capacitors high,    14.02 to 14.10  133.0         0.95          -3.9         0.363
125 C
===================================== =============== ============= ============= ============ ============

The transimpedance holds 9.61 to 14.10 kohm in the crossings, so the resistor's spread and the transistors' corners do not combine past the row. The crossings miss bandwidth (133.0 MHz with resistors high and hot) and peaking (1.60 dB with resistors low and cold) as the locked corners do; both stand with the bandwidth and peaking rows on ``signoff/pending``.

Into the fine VGA
-----------------

``doc/hand_sizing/tia_fine_vga.sp`` joins the fine VGA's committed netlist to the TIA's schematic, each on a supply of its own, with zero-volt sources between the fine VGA's outputs and the TIA's inputs, and runs settings 0 and 6 with the AC differential input current at 1 MHz. ``bohgainstepsizer op-points --block tia --deck doc/hand_sizing/tia_fine_vga.sp`` ran it at the seven corners of the hand sizing (2026-12-23), which hold tt and ss_low_cold.

================== ============ ================ ============ ============ ============ ==============
Corner             DC current   input common     fine VGA's   step through error of     transimpedance
                   setting 0, 6 mode less vicm   own 0 to 6   the TIA      the step     setting 0, 6
                   (uA)         setting 0, 6     step (dB)    (dB)         (dB)         (kohm)
                                (mV)
================== ============ ================ ============ ============ ============ ==============
tt, 27 C, 1.8      257.5, 67.2  -2.8, 0.1        11.668       11.656       -0.012       11.68, 11.69
tt, -40 C, 1.62    251.5, 65.6  -9.2, -5.7       11.683       11.667       -0.015       11.41, 11.43
ss, -40 C, 1.62    250.9, 65.4  -9.7, -6.0       11.687       11.671       -0.016       12.98, 13.01
tt, 125 C, 1.62    256.4, 67.2  -3.6, 0.3        11.607       11.573       -0.034       12.19, 12.23
ss, 125 C, 1.62    255.3, 66.9  -4.0, -0.1       11.603       11.569       -0.034       13.88, 13.94
ff, -40 C, 1.62    252.3, 65.9  -8.8, -5.3       11.672       11.658       -0.015       9.72, 9.74
ff, 125 C, 1.62    257.5, 67.5  -3.2, 0.8        11.608       11.575       -0.033       10.36, 10.39
================== ============ ================ ============ ============ ============ ==============

The fine VGA's own step is the ratio of its output currents into the TIA, and the step through the TIA that of the TIA's output voltages. The input common mode stays within 9.7 mV of ``vicm`` at both settings. The TIA's input impedance of 0.5 kohm to 0.8 kohm divides the fine VGA's output current against its output resistance, which differs between settings, so the whole 0-to-6 span through the TIA is 0.012 dB to 0.034 dB less than the fine VGA's own, about 0.006 dB a step against the step row's band of 0.3 dB. The TIA draws 0.88 mA from its supply at setting 0 and 0.51 mA at setting 6, the DC current that no block's supply row counts (the plan's section on the TIA).

A change of the fine VGA's code steps its DC output current at once. The input and output common modes then leave vicm and vocm until the second loop has taken up the new current, for microseconds, so the gain is changed between bursts.

Still to come
-------------

The tool's sizing of the block (its equations, study and checks), the resistor mismatch fit and its law-patch fault stand on ``signoff/pending`` under ``tia:*``, and the bandwidth and peaking rows and the block's share of the I/Q gain budget with their figures.
