Design review
=============

Each finding below was raised against the plan of a block or the tool, or found while building it: rows 1 to 16 against the fine-gain VGA and its sizer, the later rows against the coarse Gm stage, the CI time and the TIA. The table gives the failing case, its severity, the fix in the design and the test or run that covers it. A cover that belongs to a part not built yet is named as such, and that part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 28 24 18

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Monte Carlo with many block copies in one deck can't run
     - serious
     - Every kit device instance builds its model bins again, so twenty block copies in one deck took 5.2 GB and 200 would not fit in memory.
     - Every Monte Carlo sample is one ngspice run of one block with its own fixed seed. The prediction samples are a committed record tied to the design.
     - ``bohgainstepsizer/montecarlo.py`` runs one block per ngspice run; ``test_a_generated_deck_holds_one_block`` and ``test_a_deck_with_two_blocks_fails``. The record's design hash is checked by ``make check-prediction`` in CI and by ``test_a_stale_missing_or_garbled_record_fails``.
   * - 2
     - The W-for-sqrt(WL) law passes the prediction check
     - serious
     - With free short- and narrow-channel corrections the wrong law reproduces the grid within 10%, and it equals the right one for square units.
     - The kit's geometry factor of ``nfet_01v8`` is fixed and only A_VT and A_beta are fitted. The prediction check holds the whole device grid to 1.5.
     - ``test_the_width_law_is_told_apart`` (the width law misses the grid by 4.5 times for ``nfet_01v8`` and 3.9 times for ``pfet_01v8``). The ``law_patch`` fault makes ``make check-prediction`` print ``prediction check failed``, with 14 of the 24 grid points outside 1.5 (0.58 to 4.2 times).
   * - 3
     - A 10% grid tolerance fails a correct fit on most seeds
     - serious
     - 200 samples give a 5% standard error, so a 10% band is two standard errors, and a correct fit missed a grid point on 62% of synthetic seeds.
     - The tolerance is four standard errors (20% at 200 samples), and A_VT is held within 10% of the kit's coefficient.
     - ``test_the_kits_law_passes_at_20_seeds``, ``test_a_point_raised_half_again_fails`` and ``test_a_point_just_past_four_standard_errors_fails``; ``make pelgrom`` in CI gives A_VT 3.348 mV um for ``nfet_01v8`` (-0.2%) and 5.534 mV um for ``pfet_01v8`` (-5.5%).
   * - 4
     - Mc2 at half width crashes ngspice rather than failing the step row
     - serious
     - A half-width unit falls under the 0.42 um of the smallest ``nfet_01v8`` bin and ngspice stops with no valid model name.
     - The fault gives Mc2 half its unit count in the schematic and the layout. The design file refuses any device under 0.42 um.
     - The ``mc2_half_width`` fault, caught by ``spec:step`` at 0.852 dB. ``test_no_patched_netlist_holds_a_narrow_nfet`` and the design loader test ``test_values_just_past_each_limit_fail``.
   * - 5
     - The worst-step check can't see a factor of 2 or a flipped sign
     - serious
     - A tool reporting half the 0.062 dB rounding error, or no Vds effect at all, stays inside a 0.05 dB band, and magnitudes hide a sign.
     - All 105 signed deviations are compared with a direct sweep within 0.01 dB or 25%, and the worst must fall on the same corner and step.
     - ``make check-worst-step`` in CI (largest disagreement 0.0028 dB at ss_low_hot step 0, worst at ff_low_cold step 0 in both), ``test_each_deliberate_bug_fails_the_check`` with the three patches in ``tests/faults/``, and ``test_equal_worsts_go_to_the_first_corner_of_the_limits_file`` in both orders.
   * - 6
     - The headroom bench misreads devices with source and drain swapped
     - serious
     - Magic orders source and drain by geometry, so a swapped device reports a margin of -1093 mV and a swapped MB loses its match.
     - Devices are matched by type, gate net and one diffusion on the expected net, in either order, and the margin is abs(vds) - vdsat.
     - ``test_swapped_source_and_drain_give_the_same_margins``, ``test_a_deleted_device_fails`` and ``test_a_cut_drain_strap_reports_a_low_margin`` on the netlists in ``tests/cases``.
   * - 7
     - Off branch units are counted by the bench but not by the tool
     - serious
     - An off unit's source floats to 0.66 V at ss, 125 C, leaving a 119 mV margin that a smaller switch pushes below 50 mV.
     - The signal devices of a setting are MR, MB, M1, M2 and the asserted branch units, defined once for the tool and the bench.
     - The definition is ``bohgainstepsizer/blocks/fine_vga/signals.py``, tested by ``test_signal_devices_are_defined_once``. ``test_headroom_against_the_headroom_bench`` holds all 522 margins within 10 mV at ss_low_hot, at the hand sizing (1.95 mV apart at most) and with a 0.14 um unit switch (2.52 mV).
   * - 8
     - The device tables stop above every switch's operating point
     - serious
     - The switches run at 2 to 6 mV, and a line through the two lowest table points gives a drop of -39 to -45 mV.
     - The VDS axis holds 0, 2, 5, 10, 20 and 50 mV, and a query outside the grid raises.
     - ``test_the_switch_drop_matches_a_direct_operating_point`` (5.600 mV from the tables against 5.597 mV direct) and ``test_a_query_off_the_grid_raises``. The hand sizing's operating points give the same 5.60 mV (``make op-points``).
   * - 9
     - The yield margin is smaller than the error the prediction check accepts
     - serious
     - A tool 1.5 times optimistic on sigma gives a real yield of 0.87 while it predicts 0.99.
     - The yield constraint uses 1.5 times the predicted sigma at each mismatch corner, against a budget of 0.06 dB on the worst step.
     - ``test_the_written_optimum_keeps_its_yield`` in ``tests/test_size.py``; the ``mc`` bench on the optimum with the kit's mismatch factor at 1.5 held 40 of 40 at ss_low_cold and at tt_low_hot (``doc/size.rst``); ``make mc500 CORNER=ff_low_cold`` held 500 of 500 on the extracted netlist.
   * - 10
     - The CI time counts too few runs, each too short
     - serious
     - About 560 runs of 15.3 s gave 67 minutes on 2 cores.
     - Switches are grouped so the block stays under 180 devices, and CI prints its ngspice run count and wall time. See finding 12 for the 2-core budget.
     - ``.ci/run`` prints both: 737 runs and 285 s on 2 cores for the sized design, compared with the budget in ``doc/ci.rst``.
   * - 11
     - ``n1`` names two different counts
     - serious
     - Read as one variable, the mirror count of 12 and the branch count of 4 give steps of 1.94, 5.11, 1.48, 1.49 and 1.66 dB.
     - The mirror count is ``nm`` and the branch counts are ``n0`` to ``n5``.
     - ``test_units_follow_the_design_file``, ``test_mirror_count_is_nm_not_n1``, ``test_ideal_gains`` and ``test_gains_from_the_rendered_netlist``.
   * - 12
     - The planned CI takes 65 minutes on 2 cores and asks for 4 cores
     - serious
     - The plan budgets 560 runs of 12 to 15 s, 56 to 70 minutes on 2 cores, and answers by asking for 4 cores, which the requirement does not allow.
     - On this machine one gain run of the whole schematic block takes 0.8 s and one mismatch sample 1.0 s, of which loading the models takes 0.2 s, so 560 runs need about 10 core-minutes and loading only the two FET models would save little. CI is budgeted for 2 cores, with no 4-core condition, in ``doc/ci.rst``.
     - ``.ci/run`` pinned to 2 cores with every row, fault and check of the fine VGA: 285 s (``doc/ci.rst``).
   * - 13
     - The shorted-controls fault can't reach its row
     - moderate
     - With ``c4`` and ``c5`` joined in the layout, sign-off stops every run of the faulty copy with "the ports c4 and c5 are shorted", so ``spec:step`` gets no value and the fault counts as not caught.
     - None in the design, because the fault is a true short of two ports and sign-off's extraction is not the project's to change. The item stays open as ``fine_vga:faults:controls_shorted`` with a reason that starts with 'tool:'.
     - ``test_shorted_controls_fail_the_step_row_on_the_schematic`` stands in, with the gain bench on the schematic.
   * - 14
     - The kit draws no current-factor mismatch, so the current-factor law can't meet the grid rule
     - moderate
     - The kit's ``deltox`` and ``mulu0`` mismatch lines are commented out. The current spread at a fixed VGS follows each instance's threshold draw, and what a straight line leaves over is the curvature of the threshold's own effect, 0.0004% to 0.18%, which misses an A_beta/sqrt(WL) law by up to 19 standard errors.
     - The current factor is the remainder about a line through each instance's own threshold shift. A_beta is fitted and reported (0.0013 and 0.0050 % um), the four-standard-error rule is applied to sigma(VT), and a check holds every current-factor term under 5% of the threshold's share of the current spread, so the step sigma can follow from the threshold shifts alone.
     - ``test_a_current_factor_just_past_its_share_fails``; ``make pelgrom`` in CI (largest share 3.65%, nfet 0.5/0.15 um).
   * - 15
     - The step sigma carried through the DC current ratio is about twice the Monte Carlo spread
     - serious
     - With the threshold shifts carried into I(M2)/I(MB), the predicted step sigmas were 1.6 to 2.5 times those of 60 ngspice samples at tt, 1.62 V and 27 C, so the prediction check failed at 11 of 15 steps. The steps are small-signal gains, and in moderate inversion a threshold shift moves a unit's gm by dgm/dVGS, about half of what it moves the current.
     - The shifts are carried into each unit's gm through dgm/dVGS from the tables, with the DC point of g moving as before.
     - ``make check-prediction``; the linearisation of gm was made whole by finding 19, whose tests cover it since.
   * - 16
     - The mirror's unit finger could not carry three straps at short gate lengths
     - serious
     - The sizer's first optimum had units of 1/0.5 um. The mirror cell, whose units take a source, a gate and a drain strap side by side, then broke met1 spacing 1128 times in Magic and shorted ``gp`` to ``outp`` in LVS, while the generator still reported the area that the study minimised.
     - The mirror's finger lengthens its source and drain regions when the three straps would come closer than 0.14 um, and the output jumpers over the end dummies keep a strap and a space apart. The study was run again on the mended generator.
     - The sign-off run of the sized design (DRC and LVS clean on all four cells).
   * - 17
     - The study could leave the reference pin no room for its source
     - moderate
     - Without a limit on it, a run of the study chose MR and MB units of 0.5/0.5 um, which leave the ``iref`` pin 54.5 mV above ``vss`` at sf_low_cold. The bench's ideal source still forces 10 uA there, so every row passed, but no real source would.
     - The study holds vdd - VSG(MR) at or above 200 mV at every corner, as much as the hand sizing leaves (240.3 mV).
     - ``test_a_case_just_past_each_limit_fails_and_just_inside_passes[iref-...]`` in ``tests/test_size.py``.
   * - 18
     - The study did not find the least area of its own space
     - serious
     - The study predicted its candidates with a switch look-up scaled from one width, so 114 smaller candidates that looked feasible failed with their own tables, and a design outside its draws (``tests/cases/outside_the_draws.toml``) met every constraint of that run at less area. With the study's own look-up, the earlier optimum (``tests/cases/earlier_optimum.toml``, 1436.4 um2) has a neighbour with 2/0.5 um bias units at 1350.6 um2 that meets every constraint.
     - The design tables hold every switch width (417) and bias geometry (12) of the search space, built once by ``make design-tables``, and every candidate is predicted with the look-ups of its own geometries; the scaled look-up is gone. The count set is searched as nm and five offsets, the device limit is 400 in the study and in ``make check-extracted``, and after the study the sizer moves to the smallest feasible neighbour until none is left. ``make check-optimum`` predicts every neighbour (one or two variables one grid step away) and fails where a smaller one meets every constraint.
     - ``make check-optimum`` in CI; ``test_the_earlier_optimum_fails_the_neighbour_check``, ``test_the_optimum_is_no_larger_than_a_design_that_meets_every_constraint``, ``test_design_tables_without_the_search_space_fail``, ``test_the_descent_stops_at_the_smallest_feasible_neighbour`` and ``test_neighbours_are_one_or_two_grid_steps_away`` in ``tests/test_size.py``.
   * - 19
     - The predicted step sigma ran about 1.2 times the Monte Carlo sigma
     - serious
     - Every ratio of the prediction check lay above 1 (1.045 to 1.446). A regression of 300 ngspice samples of the earlier optimum at tt, 1.62 V and 27 C on each group's summed threshold draw gave the step sensitivities to branch k's units as 0.78 to 0.88 times the predicted ones, while the draws' spreads agreed with the Pelgrom law within 6%. The linearisation held each group's source node fixed: a threshold shift moves the node that the group's switch holds, which takes back part of every unit's VGS and moves D.
     - The gains are linearised about each setting's DC point with g and every group's source node free: each unit's gm, gds and gmbs follow their VGS, VDS and VSB by the tables' slopes, and each group's D follows its units and its switch. The sensitivities then lie within 7% of the regression, and the prediction gives the sigma of the gain of every setting beside the steps.
     - ``test_gain_sensitivities_against_a_solved_shift`` (the model solved again with one group shifted), ``test_step_sensitivity_against_an_ngspice_gate_offset`` (two gain runs of the schematic), and ``make check-prediction`` in CI on 200 samples a sizing with seeds of each sizing's own (ratios 0.83 to 1.14 with a mean of 0.98 on the sized block of seven settings, ``doc/predict.rst``).
   * - 20
     - Missing tools skipped the tests instead of failing them
     - serious
     - Seven test files carried a skip when ngspice was not on PATH, so ``make test`` on a machine without it passed most of its cases unrun.
     - The skips are gone. The tests check once, before any case runs, for ngspice, ``signoff``, Magic and netgen on PATH, the KLayout module and the sky130A kit, and stop with one message naming every missing one.
     - ``tests/test_tools.py``: pytest run in a subprocess with ngspice stripped from PATH, and with ``PDK_ROOT`` on an empty folder, each of which must fail and name what is missing.
   * - 21
     - The figures could not be read
     - moderate
     - The gain figure was hand-written SVG whose axis read -12, -9, -6, -4, -1 and 2, and the figures did not show the step deviations against the band.
     - ``bohgainstepsizer plots`` draws the gain, the step deviations with the band and the bandwidth with matplotlib from a sign-off run's ``values.csv``, and ``mc500`` draws its histograms with the band's edges. Each figure names the run that made it, and the same input gives the same file.
     - ``tests/test_plots.py`` (seven settings, a short or garbled run, deviations with the corners in either order, identical files) and the histogram case in ``tests/test_montecarlo.py``.
   * - 22
     - Sign-off can't extract a layout whose control ports are shorted
     - serious
     - The ``controls_shorted`` fault joined the ports ``c4`` and ``c5``, and sign-off stopped every run of the faulty copy with "fine_vga can't be extracted: the ports c4 and c5 are shorted", so ``spec:step`` got no value and the fault was not caught (finding 13).
     - The block takes a 3-bit binary code on ``g0`` to ``g2`` and decodes it inside with the tool's own CMOS gates. ``c0`` to ``c5`` are inner nets with met1 labels in the top cell, and the fault is a met2 bar joining ``c4`` and ``c5`` between the decoder and the branch switches, where the two decoder outputs fight at setting 5. No bench probes ``c4`` or ``c5``, because only one of the two labels survives the fault's extraction.
     - The ``controls_shorted`` fault in sign-off (``doc/fine_vga.rst``, Faults); ``tests/test_decoder.py`` (each code 0 to 7 gives its lines at DC, code 7 the gain of code 6) and ``test_shorted_controls_fail_the_step_row_on_the_schematic``.
   * - 23
     - Branch 5 had no setting
     - moderate
     - No setting from 0 to 5 asserted ``c5``, so branch 5's units (11, then 7, in the optima of the earlier studies) cost area and off capacitance on g for nothing, and the study kept it as a free variable.
     - Setting 6 switches branch 5 on as well and gives -12 dB, so the block's range overlaps one coarse 6 dB step. Branch 5 joins the count sets as an offset from its base count, and every step between adjacent settings is held to the step row.
     - The step row's six values at 21 corners in sign-off, ``make check-worst-step`` over 126 signed deviations, and ``test_gains_from_the_rendered_netlist``.
   * - 24
     - The committed counts do not hold setting 6
     - serious
     - With 38 units at setting 5 and 49 at setting 6 the ideal step 5 is 2.208 dB, above the 2.2 dB limit, and the schematic gave 2.191 dB at fs_low_cold (the design review of the gain-code decoder, the I/Q budget and the coarse Gm plan, finding 13).
     - The block is sized again with branch 5 in the count sets: the screen holds the six ideal steps within 0.25 dB of 2 dB and the study holds every predicted step within 0.15 dB at the 21 corners.
     - The step row in sign-off and ``make check-worst-step`` (``doc/predict.rst``).
   * - 25
     - The fine VGA alone used up the I/Q gain budget
     - serious
     - Setting 0's gain is M2 over M1, about 3.2 times as sensitive as step 0: 120 samples of the extracted block at ff_low_cold gave 0.107 dB, and the sized block of 1/0.5 um units 0.136 dB over 40 samples, against a share of 0.05 dB (the design review of the gain-code decoder, the I/Q budget and the coarse Gm plan, finding 15). The gain sigma also grows with the setting, because M2 carries a quarter of MB's current at setting 6.
     - The prediction gives the sigma of the gain of every setting, checked against the Monte Carlo record, and the study holds it at 0.05 dB at every setting and mismatch corner. It falls with the units' L and M2's current, so the block was sized with units of 2/1 um and more bias current, and the study's supply constraint moved from 0.5 mA to 0.59 mA against the specification's 0.6 mA.
     - The ``gain_sigma`` stretch row in sign-off, ``make check-prediction`` (the setting-0 gain sigma of three sizings), ``test_gain_sigma_grows_with_the_units_that_set_it`` and ``test_a_case_just_past_each_limit_fails_and_just_inside_passes[gain_sigma-...]``.
   * - 26
     - The device tables could not look up the coarse Gm's input pair
     - serious
     - The tables' VSB axis held 0 and 0.2 V and the look-up raises outside it, while the input pair's source is the tail node, from 0.223 V at ss_low_cold to 0.313 V at ff_high_hot in the hand sizing's operating points (``doc/coarse_gm.rst``). A clamp at 0.2 V would lose the body effect that the headroom row judges (the design review of the gain-code decoder, the I/Q budget and the coarse Gm plan, finding 12).
     - The VSB axis runs from 0 to 0.8 V in 0.1 V steps in the tables and the design tables.
     - ``test_the_table_matches_a_direct_operating_point[nfet_body]`` (VSB = 0.4 V) and the axis check in ``test_a_table_holds_the_axes_and_every_quantity``.
   * - 27
     - A 50 ohm bench would hide the coarse Gm's output conductance
     - serious
     - Every unit that is on loads each output with its input device's and its load's output conductance, so the current into the filter's common-gate input of about 1 kohm is divided by 1 + G_out R, which grows 1, 2, 4 and 8 times with the setting. At about 6 uS a unit side step 2 would fall to about 5.72 dB against 5.82 dB, while a 50 ohm load shows 0.010 dB of it (finding 14 of the same review).
     - Every coarse Gm bench loads each output with ``rload`` = 1 kohm to ``vocm``. The hand sizing takes L = 1 um inputs and L = 2 um loads, 2.5 uS a unit side at tt, so step 2 loses 0.086 dB by hand and 0.086 dB in the gain bench at tt. The sizer's output conductance term belongs to the next sizing issue.
     - The step row at 1 kohm in ``signoff run signoff/coarse_gm.toml`` after extraction, and the hand calculation in ``doc/coarse_gm.rst``. The output conductance term of the worst-step check comes with the block's equations, not built yet (``coarse_gm:*`` on ``signoff/pending``).
   * - 28
     - The coarse Gm had no pin for the filter's common-mode loop
     - serious
     - The load gates were to be set inside by a PMOS diode, and the port table had no pin for them, so a replica error would reach the filter as DC and a pin added later would change the signed-off block (finding 16 of the same review).
     - The load gates are pin ``vbp``. The benches feed it from ``coarse_gm_bias``, a cell of real devices with its own 10 uA reference, a PMOS diode of the load's geometry carrying half a tail's current.
     - The bias cell's DRC and LVS as a cell in ``signoff run signoff/coarse_gm.toml``, and every coarse Gm bench, which instantiates it.
   * - 29
     - Lesser points on the coarse Gm plan
     - minor
     - A worst-step floor of 0.01 dB can pass a model of ideal steps. The tail carries no signal under balanced drive. The budget named two unit currents. THD at 50 mV from a weak-inversion pair is about -27 dB. One label survives the shorted-lines fault. A group of one device can't share a centroid.
     - The unit current is one 50 uA tail throughout, and the unit's differential transconductance is one input device's at half of it. The hand sizing keeps the input pair at a gm/ID of 13 to 18 and holds the THD row at -40 dB. Each unit's tail and input device is two instances.
     - The planted ideal-step patch of the worst-step check comes with the block's equations (``coarse_gm:*`` on ``signoff/pending``). The THD stretch row in sign-off. ``designs/coarse_gm.toml`` refused with one tail instance in ``tests/test_coarse_gm.py``.
   * - 30
     - The prediction found the block's devices by parsing its own rendered netlist
     - moderate
     - ``predict`` rendered the netlist and parsed it back to find the devices of the design that it was predicting, six calls up and down in one walk, so a second block would have needed a parser of its own template.
     - Each block's module lists its devices once (``devices(design)``), and both its template and its equations read that list. The shared steps know no block and reach one through ``blocks.get`` or ``blocks.of``.
     - ``tests/test_blocks.py`` (the template writes exactly the listed devices in order, the shared steps import no block by name, every block offers the shared interface) and the fine VGA's netlist, GDS and sign-off table unchanged by the split.
   * - 31
     - The shared steps took every step as a setting's gain less the next one's
     - serious
     - The coarse Gm's transconductance rises with the setting, so the prediction and the worst-step sweep would have read its steps as -6.02 dB, against a gain bench that prints +6.02 dB, and every step row and deviation would have had the wrong sense.
     - Each block states ``RISING``. A block whose gain rises takes each step as the higher setting's gain less the lower's, in the prediction and in the worst-step sweep alike.
     - ``test_rising_steps_from_the_sweep_output`` and ``test_the_recorded_sweep_agrees_with_the_prediction`` in ``tests/test_coarse_gm_predict.py``, and the interface check in ``tests/test_blocks.py``.
   * - 32
     - The coarse Gm's tail sits where the main tables are coarse
     - moderate
     - The tail runs 0.1 V to 0.15 V above its knee, where the main tables' drain points lie 0.2 V apart, and the fine VGA's switch tables take the same file names with other axes, so the coarse Gm's geometries could neither be looked up finely nor share the design tables' folder.
     - ``make design-tables BLOCK=coarse_gm`` writes the coarse Gm's own geometries with 10 mV gate and 50 mV drain points to a folder of the block's own.
     - ``test_the_design_tables_go_to_the_block_folder_on_its_axes`` and the margins of M5, M1 and M3 against an operating point within 10 mV in ``test_unit_against_an_operating_point``.
   * - 33
     - The prediction check took every level's spread as a plain sigma
     - serious
     - The coarse Gm's gain_sigma row takes sigma over mean of gm0 in mS, while the check compared the predicted relative sigma with the samples' sigma in mS, so every setting-0 ratio came out the reciprocal of the mean gm0 in mS, near 2.7 at the prediction corner, whatever the model.
     - The check reads the level's statistic from the block's gain_sigma row and divides the samples' sigma by their mean where the row says sigma/mean.
     - ``test_the_level_is_taken_as_its_row_takes_it`` and ``test_the_level_taken_as_a_sigma_would_fail`` in ``tests/test_coarse_gm_prediction.py``, and ``make check-prediction BLOCK=coarse_gm`` in CI.
   * - 34
     - The coarse Gm's share of the I/Q gain budget can't be met within the area row
     - moderate
     - Studies holding the relative sigma of the transconductance at 0.46%, 0.60% and 0.65% met no trial; the least sigma of a trial that met every other constraint, the 6000 um2 area row among them, was 0.632%. The mirrors' spread falls with their L and current, and every tail and MD instance that buys it lengthens the row that sets the block's width.
     - The study holds the area row as a constraint and the share at 0.70%, the least that it met. The sized block gives 0.43% to 0.62% over 40 samples a mismatch corner, against 0.98% to 1.38% for the hand sizing, and ``iq_match:coarse_gm_share`` stays on ``signoff/pending`` with its figure.
     - ``make size BLOCK=coarse_gm`` (its report names the binding constraints), ``make check-optimum BLOCK=coarse_gm`` in CI, the gain_sigma stretch row in sign-off, and ``tests/test_coarse_gm_space.py``.
   * - 35
     - The schematic's setting-0 bandwidth lies past the gain bench's sweep
     - moderate
     - With 4/0.5 um input devices the sized block's schematic keeps its -3 dB point above 10 GHz at setting 0, so the gain bench's measure found no crossing and every gain run of the schematic failed, the sensitivity tests among them. Sign-off, on the extracted block, still found one.
     - The gain bench sweeps to 100 GHz.
     - ``test_gain_sensitivity_to_the_bias_against_ngspice`` and ``test_step_sensitivity_against_an_ngspice_gate_offset``, which run the schematic's gain bench.
   * - 36
     - ``make mc500 BLOCK=coarse_gm`` ran without the benches' bias cell
     - serious
     - The runner included only the block's extracted top cell, but the coarse Gm's benches place ``coarse_gm_bias`` beside it, whose netlist sign-off extracts apart, so every sample failed on an unknown subcircuit.
     - A block names the cells that its benches place beside it (``BENCH_CELLS``), and the runner includes their extracted netlists after the block's.
     - ``test_the_extracted_netlists_hold_the_cells_beside_the_block`` and ``test_a_missing_cell_beside_the_block_fails_naming_it`` in ``tests/test_montecarlo.py``, and the 500-sample run in ``doc/coarse_gm.rst``.
   * - 37
     - CI built each block's design tables up to three times
     - minor
     - ``check-worst-step`` and ``check-optimum`` depended on the ``design-tables`` target, which runs every time, so CI rebuilt the tables that it had just built.
     - The checks depend on a file that ``make design-tables`` leaves for the block, which is rebuilt only when the block's design file changes. ``make size`` still rebuilds them, because its space may have changed.
     - The CI run counts and wall time in ``doc/ci.rst``.
   * - 38
     - The bandwidth's wiring allowance was set on the hand sizing
     - minor
     - The sized coarse Gm's bandwidth is predicted at 441.5 MHz and signed off at 582.1 MHz. The allowance stands for the hand sizing's 1.13 pF of wiring. The sized block's wiring was not measured, and its shorter input and load arrays are the likely reason that it costs less.
     - None: the prediction errs low, and the bandwidth constraint lies far from binding.
     - The bandwidth row in sign-off; the predicted and signed-off figures in ``doc/coarse_gm.rst``.
   * - 39
     - The project's own decks loaded the kit through ``.lib``
     - serious
     - ngspice reads ``.lib .../sky130.lib.spice tt`` about twenty times slower than the same section's files included one by one: an operating point of one ``nfet_01v8`` took 4.28 s against 0.23 s, and a mismatch sample of the fine VGA's schematic 4.6 s against 0.85 s. With the TIA's decks to come, the loading alone would use most of CI's hour.
     - Every deck of the project's own steps (tables, mismatch fit, tests, worst-step sweep, Monte Carlo runner, operating points) takes ``spice.models``, which reads the process's section from the kit's library and writes its ``.param`` lines and its includes out in full, with a corner's resistor and capacitor files where its limits file names them, as sign-off's decks do.
     - ``tests/test_spice.py`` (the section in its own order, the passive corners, a missing kit, section or file, and the same drain current through ``.lib`` and through the includes), and the figures before and after in ``doc/ci.rst``.
   * - 40
     - The THD benches read the fundamental into the harmonics at the ends of their integrals
     - serious
     - Each harmonic was integrated over whole periods that start and end between time points, and the error at the ends stood at about -100 dB of the fundamental. Only a 0.02 ns step over five periods (a transient of 69 s on the fine VGA's schematic, over 80 s extracted) read the fine VGA's -111.7 dB; a 0.1 ns step over two periods read -98.8 dB.
     - A Hann window over the two analysed periods takes each integrand to zero at both ends and scales every harmonic alike. A 0.1 ns step over 300 ns reads -111.69 dB on the schematic in 4.4 s, and the coarse Gm's bench -41.568 dB against -41.569 dB.
     - ``test_thd_bench_against_a_cubic`` for both blocks' benches on their stand-ins, and the THD row's figures before and after in ``doc/ci.rst``.
   * - 41
     - ``make signoff`` did not build the design tables that the law-patch fault reads
     - minor
     - The ``signoff`` rule named the design tables through a variable defined further down the Makefile, and make expands a rule's prerequisites when it reads the rule, so the list was empty. CI built the tables before sign-off and hid it.
     - The variable is defined before the first rule that names it.
     - ``test_signoff_builds_the_design_tables_of_the_committed_design_first`` in ``tests/test_make.py``.
   * - 42
     - CI's run count missed one block's worst-step sweep
     - minor
     - Both blocks' sweeps ran in ``build/worst_step/CORNER``, so the second block's runs rewrote the first block's folders and CI, which counts the command files that runs leave, counted 21 of the 42 runs.
     - Each block sweeps in ``build/worst_step/NAME/``, and ``.ci/run`` counts each part's runs by the command files that the part wrote or rewrote.
     - ``test_each_block_sweeps_in_a_folder_of_its_own``, and the counts in ``doc/ci.rst``.
   * - 43
     - A test held the coarse Gm's whole design tables
     - minor
     - The neighbour check's test of the coarse Gm read the design tables of the block's whole search space, 3.8 GB, and the fine VGA's study tests those of its 461 geometries. Tests run side by side would multiply that memory.
     - The tests of the study and the optimum check run on small search spaces around the designs that they check and build those tables once a run (five geometries for the coarse Gm); CI builds the tables of the committed designs, their prediction copies and their neighbours only, and ``make design-tables`` still builds the whole space for ``make size``.
     - ``test_the_design_tables_of_the_whole_space_are_missing_from_the_committed_designs`` and ``test_the_checks_take_the_neighbour_tables_and_the_study_the_whole_space``.
   * - 44
     - The Monte Carlo runner and the worst-step sweep dropped a corner's resistor and capacitor corners
     - minor
     - Both loaded the process's section alone, so a corner of the limits file with ``res = "high"`` ran its resistors at their typical values, where sign-off runs them high. The coarse Gm holds no kit resistor, so no figure moved; the TIA's transimpedance follows its resistors.
     - A limits file's corner carries its ``res`` and ``cap``, and the runner and the sweep load the section with those files.
     - ``test_the_corner_of_a_limits_file_carries_its_passive_corner`` and ``test_the_extracted_netlists_hold_the_cells_beside_the_block``.
   * - 45
     - The TIA's transimpedance is Rf, not twice Rf (TIA plan, finding 17)
     - serious
     - With half the differential current into each input, each output moves by Rf times that half, so the differential transimpedance is Rf T/(1+T). Rf = 6 kohm gave 5.50 kohm at tt against the row's 9 to 15 kohm.
     - Rf of two ``res_high_po`` segments of 2/37.6 um, 12.61 kohm at tt, centred on the row over the resistor's -17% to +20%. The schematic gives 9.674 kohm to 13.941 kohm over the 21 corners and both DC currents.
     - The ``zt`` row in ``signoff run signoff/tia.toml`` (on the schematic until the block is laid out), and ``test_the_hand_transimpedance_lies_within_5_percent_of_the_gain_bench_at_tt`` with ``test_the_hand_calculation_catches_a_factor_of_two`` in ``tests/test_tia.py``.
   * - 46
     - The TIA's offset budget missed the row (TIA plan, finding 18)
     - serious
     - Mp pairs of 150/2 um gave an offset sigma of 10.3 to 11.4 mV at 300 uA, so 38 of 40 samples held within 20 mV with a chance of 0.47 to 0.73.
     - Mp of twelve 30/3 um instances a side (1080 um2). The hand sigma at ss_low_cold is 8.3 mV; the 40 samples of each offset corner spread by 5.6 mV to 7.3 mV and all 200 held within 20 mV.
     - The ``offset`` row at its five corners in sign-off. The prediction check of the offset sigma comes with the TIA's sizer, which is not built yet (``tia:*`` on ``signoff/pending``).
   * - 47
     - The fine VGA's DC output current is counted by no block's supply row (TIA plan, finding 19)
     - minor
     - The TIA's supply row subtracts the DC current that it sources into its inputs, and the fine VGA's row feeds its outputs from ``vocm``, so about 0.53 mA a chain stands in neither row.
     - None in the blocks: the chain's supply row counts it. ``doc/tia.rst`` gives the TIA's whole supply current with the fine VGA attached, 0.88 mA at setting 0 and 0.51 mA at setting 6.
     - The chain's supply row, which is not built yet (``iq_match:*`` on ``signoff/pending``), and the run of ``doc/hand_sizing/tia_fine_vga.sp`` in ``doc/tia.rst``.
   * - 48
     - The TIA's share of CI time was not shown to hold (TIA plan, finding 20)
     - minor
     - Loading the kit through ``.lib`` took several seconds a deck, and the TIA needs tens of decks a corner.
     - The project's decks load the section's files directly (row 39), and each TIA bench prints both DC currents and both loops of a corner in one run.
     - The TIA's sign-off time and run count in ``doc/ci.rst``.
   * - 49
     - The resistor mismatch figure was the kit's earlier one (TIA plan, finding 21)
     - minor
     - The combined models give ``res_high_po`` a body mismatch of 2.06% um / sqrt(WL), not 3.5%.
     - The hand sizing uses 2.06%: 0.12% for the transimpedance from Rf's 75.2 um2 segments, against 0.141% to 0.158% sampled in sign-off.
     - The ``gain_sigma`` stretch row in sign-off. The resistor mismatch fit against the kit's coefficient comes with the TIA's sizer, which is not built yet (``tia:*`` on ``signoff/pending``).
   * - 50
     - ``res_xhigh_po`` drove the TIA's operating point astray in Monte Carlo
     - serious
     - With the sense resistors of ``res_xhigh_po``, whose model carries a voltage coefficient, some mismatch samples' DC operating points converged to points with the input nodes near a rail, and the offset row read them as failures.
     - Every resistor is ``res_high_po``. The benches also sink the DC input current through a soft sink that carries nothing below ground and set each port's starting point with ``.nodeset``.
     - The ``offset`` row at five corners in sign-off, 200 of 200 samples held.
   * - 51
     - A common-mode loop that does not follow its reference read as 0% overshoot
     - serious
     - The cmstep bench measured the overshoot as the peak over the settled step; a loop that ignores its reference settles where it stood and reads no overshoot.
     - The bench fails its run when a loop settles more than 10 mV away from its 50 mV step.
     - ``test_cmstep_bench_of_loops_that_ignore_their_references_fails`` and ``test_cmstep_bench_of_a_loop_that_settles_away_from_its_step_fails`` in ``tests/test_tia_benches.py``.
   * - 52
     - The TIA could stay away from its operating point after the supply ramp
     - serious
     - In exploration runs of the startup bench on earlier sizings without a start-up circuit (not committed), the block stayed with Mp off and the input nodes low at some corners.
     - ``tia_startup`` pulls ``gp`` low and ties ``g5`` to ``nb`` until a replica of Mp conducts and the input common mode has risen; it carries no signal and is left out of the headroom bench.
     - The ``startup`` row at 21 corners in sign-off (-8.4 mV to +4.9 mV), and ``test_startup_bench`` on a stand-in that stays at a rail.
   * - 53
     - The common-mode loops rang without reference resistors
     - minor
     - With the sense points ``ocm`` and ``icm`` loaded only by the sense pairs, exploration runs on earlier sizings (not committed) rang in the cmstep bench.
     - Two resistors of the sense row's size in parallel join each sense point to its reference. With them, double injection gives at least 63.4 degrees of phase margin for the first loop and 73.3 degrees for the second at the seven corners of the hand sizing.
     - The ``cm_step`` row at 21 corners in sign-off (7.8% at most), and the loop-gain deck ``doc/hand_sizing/tia_loops.sp``, whose copy of the block's instances ``test_the_loop_deck_holds_the_blocks_instances_with_the_loops_broken`` holds to the netlist.
   * - 54
     - The TIA's schematic carried no drain areas
     - serious
     - The hand sizing met bandwidth (172.1 MHz at ss_low_hot) and peaking (0.65 dB) on a netlist without drain areas, which holds no drain junction capacitance. After extraction the input node holds about 0.49 pF against 0.28 pF and the output 0.68 pF against 0.53 pF at tt, and the rows read 133.7 MHz and 1.47 dB.
     - None in this hand sizing: more pair current or less drain area is left to the tool's sizing of the block, whose equations must carry the drain capacitance. Both rows stand on ``signoff/pending`` with their figures.
     - The bandwidth and peaking rows of ``signoff run signoff/tia.toml`` after extraction, and the poles deck on the schematic and on the extracted netlist in ``doc/tia.rst``.
   * - 55
     - The TIA's first hand sizing left no room for the area row
     - serious
     - Twelve Mp instances of 30/3 um a side drew an array of about 3600 um2, so the cells alone came near the 6000 um2 row before any wiring.
     - Mp of six 40/3.5 um instances a side keeps the offset sigma (its current mismatch follows 1/L) and the headroom of ``gp`` (W/L = 68.6), and the sense resistors of 0.35/26.3 um keep their value in a quarter of the area. Nine other variants were run on the schematic between the two.
     - The area row after extraction (5814.4 um2), and the table of variants in ``doc/tia.rst``.
   * - 56
     - The headroom command refused an extracted netlist with a fixed-width resistor
     - minor
     - Magic names a ``res_high_po`` of one of the kit's fixed widths after that width (``sky130_fd_pr__res_high_po_0p35``), and the netlist flattening of the headroom command refused it, so no headroom row of the TIA got a value after extraction.
     - The flattening takes the kit's fixed-width names of its resistors as the resistors they are.
     - ``test_flattening_passes_a_fixed_width_resistor_and_refuses_an_unknown_part`` in ``tests/test_tia.py``, and the headroom rows of the TIA after extraction.
   * - 57
     - A via2 can't land on the arrays' buses at a met2 space apart
     - minor
     - A via2 needs 40 nm of met2 on each side, so a landing on a 0.26 um bus widens it, and the coarse Gm's buses stand 0.40 um apart, leaving a 0.13 um space.
     - The TIA's arrays set their buses 0.42 um apart, and a landing widens a bus on one side only, toward the bus with room, so the block can be wired over them.
     - DRC of the block in the sign-off run, and ``tests/test_tia_arrays.py``.
   * - 58
     - A vdd sheet over Mp's drain strips loaded each TIA input
     - minor
     - The shared array generator laid the rail's met2 plate over the whole row, which in the input sources' array put 48 fF to 74 fF of each input node's wiring on vdd (extracted).
     - The generator takes a band height for the plate, and the input sources' plate is a 3 um band at the bottom of the row. The extracted input node fell from 158 fF to 130 fF of wiring.
     - The extracted netlists of the sign-off runs of 2026-12-23, recorded in ``doc/tia.rst``.
   * - 59
     - Metal3 beside a MiM capacitor must keep 1.34 um from the capm, even on the plate's own net
     - minor
     - A met3 jog from the bottom plate's pin ran 0.33 um from the capm, which Magic's capm.11 rule flags, and a drop straight up from the pin kept its met4 only 0.36 um from the top plate, under the wide-metal space of 0.4 um.
     - Capacitors that stand over other cells take their pins on met3 with nothing under them, the bottom plate's pin a pad further out, and the wiring takes every capacitor pin straight up on met4.
     - DRC of the block in the sign-off run, and ``test_raised_mim_pins_stand_on_met3_with_nothing_below`` in ``tests/test_passives.py``.
   * - 60
     - One fixed order of the TIA's nets could not wire them all
     - minor
     - Each net takes a trunk across the block, so the nets wired first could close every height that a later net needs, and some orders of the fifteen nets left one unwired.
     - A net with no height is wired in two parts, its upper taps dropping onto its lower trunk, and if a net still finds none the nets are wired again with it first, once for each net at most. The committed design is wired in the first order, one of its nets in two parts.
     - ``test_two_nets_with_pins_side_by_side_are_wired_apart``, ``test_a_net_with_no_room_finds_no_trunk`` and the block's build in ``tests/test_tia_block.py``.
   * - 61
     - Gain changes settle for microseconds, undocumented
     - minor
     - A fine VGA code change moves the TIA's common modes until its second loop responds, and a cold slow-NMOS coarse Gm group enables slowly.
     - Documented. The circuits stay.
     - ``doc/tia.rst`` and ``doc/coarse_gm.rst``.
