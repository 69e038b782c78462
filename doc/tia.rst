TIA
===

The TIA is the output stage of the chain. It turns the fine VGA's differential output current into a differential voltage for the ADC, built as the reference baseband builds its TIA (the 60 GHz analog baseband document, section III.C and Fig. 6). An NMOS pair M1, M2 on an NMOS tail M5 drives PMOS current-source loads M3, M4, and a feedback resistor Rf with a capacitor Cf across it runs from each output back to the input of its own side. Two common-mode loops hold the DC levels. The first compares the output common mode with ``vocm`` and drives the controlled part of the tail. The second compares the input common mode with ``vicm`` and drives the gates of the PMOS sources Mp, which supply the DC current that the fine VGA's output mirror sinks (50 uA to 300 uA a side).

The block is described by ``designs/tia.toml``, rendered into ``netlist/tia.spice`` by ``make netlist BLOCK=tia``, and its drawn cells are written by ``make layout BLOCK=tia``. The design is the hand sizing below. The whole block is not laid out yet, and the tool does not size it yet; both stand on ``signoff/pending``.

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
``tia_sources``   Mp of each side, twelve 30/3 um ``pfet_01v8`` instances each     ``inp inn gp vdd``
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
                  two in parallel each), all ``res_high_po`` of 0.7/52.6 um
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
tt, 27 C, 1.8    12.61  3.44   351.6  57.9, 307.6  580    112    585    561     1.3, -1.6      0.380
tt, -40 C, 1.62  12.26  3.98   351.5  57.5, 307.2  638    97     445    418     -4.4, -7.7     0.379
tt, 125 C, 1.62  13.36  2.74   341.5  57.5, 307.1  508    124    356    344     1.9, -2.0      0.370
ss, -40 C, 1.62  13.88  3.99   356.6  56.6, 306.3  649    83     440    418     -4.8, -8.1     0.383
ss, 125 C, 1.62  15.13  2.75   346.6  56.5, 306.2  520    108    350    344     1.5, -2.4      0.374
ff, -40 C, 1.62  10.51  3.99   347.4  58.8, 308.5  627    110    450    418     -4.1, -7.3     0.376
ff, 125 C, 1.62  11.46  2.73   337.6  58.8, 308.3  496    140    362    344     2.4, -1.5      0.367
================ ====== ====== ====== ============ ====== ====== ====== ======= ============== ==========

Rf
  Two ``res_high_po`` segments of 2/37.6 um in series give 12.61 kohm at tt, 27 C, and 10.51 kohm (res low, -40 C) to 15.13 kohm (res high, 125 C) at the corners above, -17% and +20%, as the plan's spread. With the loop gain's loss of about 8%, the transimpedance lands at 9.7 kohm to 13.9 kohm against the row's 9 to 15 kohm. Each segment holds 75.2 um2, so its body mismatch is 2.06% um / sqrt(75.2 um2) = 0.24%, 0.17% for Rf of two segments and 0.12% for the differential transimpedance, which follows the mean of the two sides' Rf. The gain_sigma row, the block's share of 0.17%, gave 0.141% to 0.158% over 40 samples a corner in sign-off; the rest comes from the loop gain's spread.

Mp's current
  Mp carries the DC input current and the current that Rf passes from the input at ``vicm`` to the output at ``vocm``: (1.0 V - 0.9 V) / 12.61 kohm = 7.93 uA at tt, against 7.88 uA read (57.88 uA - 50 uA). Twelve 30/3 um instances a side keep 344 mV of margin at 125 C with 300 uA.

Loop gain and transimpedance
  One half at tt, 27 C, 1.8 V and 50 uA: the input node sees the input sense resistor Rs = 24.94 kohm to the virtual ground ``icm`` and Mp's output conductance (0.65 uS), so with Rf to a grounded output R_in' = 1 / (40.10 + 0.65 + 79.31 uS) = 8.33 kohm. The output node sees M1 (56.50 uS), M3 (5.79 uS), the output sense resistor and Rf, so R_out' = 1 / 181.70 uS = 5.50 kohm. The open-loop transimpedance is gm R_in' R_out' = 3.44 mS x 8.33 kohm x 5.50 kohm = 157.9 kohm, the loop gain T = 157.9 / 12.61 = 12.5, and the transimpedance Rf T / (1 + T) = 11.676 kohm. The gain bench gives 11.654 kohm (+0.19%); at 300 uA, with Mp's 3.60 uS, the hand figure is 11.654 kohm against 11.632 kohm. ``test_the_hand_transimpedance_lies_within_5_percent_of_the_gain_bench_at_tt`` solves the two node equations from the same operating points (11.656 kohm and 11.634 kohm) against a fresh run of the gain bench and fails beyond 5%, and ``test_the_hand_calculation_catches_a_factor_of_two`` holds that twice Rf moves it past 1.8 times. The sense resistors are twice Rf, so each divides T by about 1.5; sense resistors of 10 kohm, the reference's, would have cost T a factor of about 2.3.

Poles and Cf
  Each half has two nodes, the input (csrc, M1's gate and Mp's drain) and the output (cload and the drains), joined by Rf and a feedback capacitance, so the transimpedance is a second-order low pass with f0 = sqrt(D0 / D2) / 2 pi and Q = sqrt(D0 D2) / D1, where D0 = G_i G_o + (G_i + G_o + gm) G_f, D1 = G_i C_o + C_i G_o + (G_i + G_o + gm) C_F + (C_i + C_o) G_f and D2 = C_i C_o + (C_i + C_o) C_F. ``doc/hand_sizing/tia_poles.sp`` reads C_i, C_o and the feedback capacitance C_F from the block's node admittances at 100 MHz and the conductances from its operating point (``bohgainstepsizer op-points --block tia --deck doc/hand_sizing/tia_poles.sp``, 2026-12-23). At tt, 27 C, 1.8 V and 50 uA, C_i = 312 fF, C_o = 535 fF and C_F = 47.0 fF, of which Cf is 30.0 fF (the kit's model of the 3.72 x 3.72 um MiM capacitor). Then f0 = 188 MHz, Q = 0.84, the -3 dB point 217.8 MHz and the peak 0.40 dB, against 219.1 MHz and 0.42 dB from the gain bench. At ss, 125 C the model gives 167.3 MHz at 300 uA (bench 168.3 MHz), and at ff, 125 C a Q of 0.895, a peak of 0.66 dB (bench 0.69 dB). Without Cf the same deck gives Q = 1.18 to 1.30, 2.3 dB to 3.0 dB of peaking against the row's 1 dB. The pair is short (L = 0.25 um), because a 0.5 um pair's larger gate puts C_i up and no Cf then meets both rows (the plan's budget).

Offset
  The offset is set by Mp's current mismatch times the transimpedance. Each of Mp's 24 instances has a threshold sigma of 5.856 mV um / sqrt(90 um2) = 0.617 mV (the kit's coefficient), so each side of twelve spreads by 0.178 mV and the difference by 0.252 mV. At ss, -40 C, 1.62 V and 300 uA, gm/ID of Mp is 2.464 mS / 306.3 uA = 8.04 /V, so the current differs by 0.203%, 0.62 uA, and the output by 0.62 uA x 12.95 kohm = 8.0 mV. The pair adds its 1.31 mV input offset (four 20/0.25 um instances a side) times 1 + Rf / R_in of about 1.6, 2.1 mV, and the loads about 0.4 mV, so the hand sigma is 8.3 mV. The 40 samples of the offset row at ss_low_cold spread by 7.3 mV (population sigma, 19.3 mV the largest), and 5.6 mV to 6.5 mV at the other four corners; all 200 held within 20 mV.

Tail, loads and bias
  MR (2/1 um) takes the 10 uA reference and the loads mirror it twenty times, 168 uA a side at tt, below the ratio's 200 uA because the loads' Vds (0.90 V) is less than MR's (1.35 V). MB (2/1 um) feeds MN (4/1 um) with 10 uA, and M5f, thirty times MN, carries the fixed 300 uA of the tail. The first loop trims the rest through M5c, so the tail (351.6 uA at tt) carries both loads and the current through the two Rf. The tail node lies 0.19 V to 0.31 V above ``vss``, and M5f keeps 83 mV at ss, -40 C, the least margin of the table.

Loops and compensation
  Each loop's amplifier is a symmetric OTA biased from ``nb``: 0.625 uA in the first loop's tail (0.5/2 um) and 2.5 uA in the second's (1/1 um). The first loop's dominant pole is the 1.0 pF capacitor on ``g5``; the second's is Mp's gate, 24 instances of 30/3 um. ``doc/hand_sizing/tia_loops.sp`` breaks each loop at its amplifier's output and measures its gain by double injection, voltage and current, on a copy of the block's instances (``test_the_loop_deck_holds_the_blocks_instances_with_the_loops_broken`` holds the copy to the netlist). Run by ``bohgainstepsizer op-points --block tia --deck doc/hand_sizing/tia_loops.sp`` (2026-12-23) at the seven corners above and both currents, the first loop has 41 dB to 48 dB of DC gain, its unity gain at 1.0 MHz to 3.9 MHz and 63.4 degrees of phase margin at least (ff, -40 C, 50 uA); the second loop has 50 dB to 61 dB, 1.3 MHz to 3.9 MHz and 73.3 degrees at least (ss, -40 C, 300 uA). The reference resistors from ``ocm`` to ``vocm`` and from ``icm`` to ``vicm`` hold each sense point near its reference, which damps both loops; in exploration runs on earlier sizings without them (not committed) the loops rang. The cm_step row, overshoot for a 50 mV step of each reference, reads 7.8% at most in sign-off (sf_high_cold).

Start-up
  In exploration runs of the startup bench without a start-up circuit (earlier sizings, not committed), the block stayed away from its operating point at some corners, with Mp off and the input nodes low. ``tia_startup`` watches Mp through a 5/1 um replica on ``gp`` against a 0.5/2 um sink from ``nb``. While the replica carries less than the sink (Mp off) or the input common mode lies low, a weak 0.5/2 um pull-up on ``iref``'s gate holds node ``su`` high, which pulls ``gp`` low through a 4/0.5 um switch and ties ``g5`` to ``nb`` so the tail conducts. Once Mp conducts and the input common mode has risen, ``su`` falls and the devices turn off. The startup row reads -8.4 mV to +4.9 mV 2 us after the ramp at every corner.

Supply
  The loads (336 uA), the current through both Rf (15.8 uA), MR and MB (20 uA), the two amplifiers and the start-up devices give 0.367 mA to 0.383 mA less the two DC input currents, against 0.6 mA.

Headroom
  The least margin of a signal device at ss_low_hot is M5f's, 108 mV at 300 uA (the row holds 50 mV). Over all corners the least is the second amplifier's input pair, 67.9 mV at sf_low_cold (the stretch row headroom_all).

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

Drawn cells
-----------

The resistor rows and MiM capacitors are drawn by the shared generators ``bohgainstepsizer/layout/resistor.py`` and ``bohgainstepsizer/layout/capacitor.py``, and the loop amplifiers by ``bohgainstepsizer/blocks/tia/layout/amplifier.py``, with the kit's layers and no kit cell. Each is DRC, LVS and extraction clean as a cell of its own in the sign-off run below, and ``make check-extracted BLOCK=tia`` finds each resistor and capacitor extracted as the kit's device with the schematic's W and L within 1%. ``make check-layout BLOCK=tia`` finds every ring closed and every resistor row ending in a shorted dummy at each end. Sizes are those of ``bohgainstepsizer layout designs/tia.toml --bbox``.

================ =================== =========== ==========================================================
Cell             Size (um)           Area (um2)  Arrangement
================ =================== =========== ==========================================================
``tia_feedback`` 16.430 x 43.790     719.5       one row of four segments (p, n, n, p) with a dummy at each
                                                 end, in a P+ ring
``tia_sense``    13.350 x 58.790     784.8       one row of the eight sense and reference resistors with a
                                                 dummy at each end, in a P+ ring
``tia_cf``       13.960 x 4.780      66.7        the two Cf side by side
``tia_cc``       24.460 x 23.260     568.9       one MiM capacitor
``tia_amp_out``  11.695 x 16.155     188.9       the NMOS row in a P+ ring under the PMOS row in an N-well
                                                 ring, each PMOS over the NMOS that shares its drain
``tia_amp_in``   10.695 x 16.155     172.8       the same
================ =================== =========== ==========================================================

The amplifiers' input pairs stand between the mirror fingers without dummies of their own.

Results
-------

The block was run with ``signoff run signoff/tia.toml`` (2026-12-23, signoff 1.6c), whose last line is SIGNOFF OPEN: the drawn cells passed DRC, LVS and extraction, the netlist was rebuilt equal, and each row of the limits file was measured on the schematic at its corners, since no extracted netlist of the whole block exists. Every row is met on the schematic, and each gating row stands on ``signoff/pending`` until the block is laid out.

============ ===================== ================ ======================= =====================================
Row          Limit                 Schematic        Worst corner            Notes
============ ===================== ================ ======================= =====================================
zt           9 to 15 kohm          9.674 kohm       ff_low_cold, 300 uA     greatest 13.941 kohm (ss_low_hot)
bandwidth    at least 150 MHz      168.3 MHz        ss_low_hot, 300 uA      greatest 271.3 MHz
peaking      at most 1 dB          0.689 dB         ff_low_hot, 50 uA
out_cm       -30 to 30 mV          2.9 mV           sf_low_hot              least 2.0 mV
in_cm        -30 to 30 mV          -8.4 mV          sf_low_cold, 300 uA     greatest 8.2 mV
cm_step      at most 20%           7.8%             sf_high_cold
startup      -30 to 30 mV          -8.4 mV          sf_low_cold             greatest 4.9 mV
supply       at most 0.6 mA        0.391 mA         sf_high_cold
headroom     at least 50 mV        108.0 mV         ss_low_hot, M5f
offset       at least 0.95         1.00             every offset corner     40 samples each
thd          at most -40 dB        -60.3 dB         ff_low_hot              -69.5 dB at tt
area         at most 6000 um2      not measured                             the block is not laid out
headroom_all at least 50 mV        67.9 mV          sf_low_cold             stretch
zin          at most 1000 ohm      804 ohm          ss_low_hot              stretch
noise        at most 10 pA/rtHz    8.58 pA/rtHz     tt                      stretch
gain_sigma   at most 0.17%         0.158%           ff_low_cold             stretch, 0.141% to 0.158%
============ ===================== ================ ======================= =====================================

The whole run took 37 s on six cores alone, and 69 s (288 ngspice runs) in CI beside the other blocks' sign-offs (``doc/ci.rst``, section Run with the TIA).

Into the fine VGA
-----------------

``doc/hand_sizing/tia_fine_vga.sp`` joins the fine VGA's committed netlist to the TIA's schematic, each on a supply of its own, with zero-volt sources between the fine VGA's outputs and the TIA's inputs, and runs settings 0 and 6 with the AC differential input current at 1 MHz. ``bohgainstepsizer op-points --block tia --deck doc/hand_sizing/tia_fine_vga.sp`` ran it at the seven corners of the hand sizing (2026-12-23), which hold tt and ss_low_cold.

================== ============ ================ ============ ============ ============ ==============
Corner             DC current   input common     fine VGA's   step through error of     transimpedance
                   setting 0, 6 mode less vicm   own 0 to 6   the TIA      the step     setting 0, 6
                   (uA)         setting 0, 6     step (dB)    (dB)         (dB)         (kohm)
                                (mV)
================== ============ ================ ============ ============ ============ ==============
tt, 27 C, 1.8      257.5, 67.2  -1.3, 1.0        11.667       11.655       -0.012       11.64, 11.65
tt, -40 C, 1.62    251.6, 65.6  -7.2, -4.8       11.682       11.668       -0.015       11.38, 11.40
ss, -40 C, 1.62    250.9, 65.4  -7.6, -5.1       11.687       11.672       -0.015       12.95, 12.98
tt, 125 C, 1.62    256.4, 67.2  -1.5, 1.5        11.606       11.579       -0.027       12.15, 12.18
ss, 125 C, 1.62    255.3, 66.9  -1.9, 1.1        11.603       11.575       -0.028       13.85, 13.90
ff, -40 C, 1.62    252.3, 65.9  -6.8, -4.4       11.672       11.658       -0.014       9.68, 9.69
ff, 125 C, 1.62    257.5, 67.5  -1.0, 1.9        11.607       11.581       -0.027       10.31, 10.34
================== ============ ================ ============ ============ ============ ==============

The fine VGA's own step is the ratio of its output currents into the TIA, and the step through the TIA that of the TIA's output voltages. The input common mode stays within 7.6 mV of ``vicm`` at both settings. The TIA's input impedance of 0.5 kohm to 0.8 kohm divides the fine VGA's output current against its output resistance, which differs between settings, so the whole 0-to-6 span through the TIA is 0.012 dB to 0.028 dB less than the fine VGA's own, about 0.005 dB a step against the step row's band of 0.3 dB. The TIA draws 0.88 mA from its supply at setting 0 and 0.51 mA at setting 6, the DC current that no block's supply row counts (the plan's section on the TIA).

Still to come
-------------

The rows below stand on ``signoff/pending``: the whole block's layout, and with it each gating row after extraction and the area row; the faults of the plan (Rf open on one side, Mp of one side at half width, the first loop opened, and the L-for-sqrt(WL) patch of the resistor law); the tool's sizing of the block; and the resistor mismatch fit.
