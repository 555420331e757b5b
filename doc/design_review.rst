..  -------------------------------------------------------------------------
..  doc/design_review.rst
..  Design review findings and what covers them
..  -------------------------------------------------------------------------

=======================
ogwire design review
=======================

1. Findings
===========

Each finding below gives the case that fails, its severity, the fix or the reason for none, and the test, run or pending row that covers it. Severity is *high* where a wrong model would pass a gate, *medium* where a gate would fail or prove nothing in normal operation, and *low* otherwise. Where the part is not built yet, the pending row that stands for it is named, and the fix says what the design will do. A figure that no committed run has made yet is marked as an estimate from the exploratory runs of the design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A layer whose fit misses is left out of the written files, and a gate taken only over written layers then passes with one layer gone.
     - high
     - The held-out gate covers every layer on the committed list in ``models/layers.toml`` that the coefficient file models, whatever its error. ``layers_written`` must be 7, and each of the seven layers has its own coverage row ``written_LAYER``. The Tcl header names each layer left out and says that OpenROAD's estimator then holds zero R and C for it (R40).
     - rows ``heldout_worst_pct``, ``layers_written``, ``written_*``; ``test_model_file_with_a_layer_removed_fails_layers_written``, ``test_left_out_layer_is_named``
   * - R2
     - The planted faults "w and t exchanged" and "sidewall term dropped" slip through a fit that refits around them, or a SPEF check that evaluates the same patched function.
     - high
     - The formula value of van der Meijs and Fokkema at the advanced case is a gated row held to a hand value (the dropped term moves it by -22.6%). The held-out error is taken through the writers' own evaluation on the writers' own coefficient file, with no refit. The SPEF check holds the C that OpenSTA reads from each written file against the solver's own cross-section, not against the model. The exchange, run against that row, moves the TopMetal2 nets by -3.1% and leaves the worst net at 2.89%, inside 5%, so the held-out row stays its gate (``doc/spef.rst`` section 6).
     - row ``van_der_meijs_fokkema_advanced``, fault ``sidewall_dropped.patch``, ``test_sidewall_term_by_hand``; row ``heldout_worst_pct``, fault ``width_thickness_exchanged.patch``; row ``spef_c_worst_pct``, fault ``spef_units_ff_pf.patch``, ``test_units_fault_still_applies_and_reads_a_thousand_times_low``
   * - R3
     - The emitter follower as first drawn exceeds the minimum BVCEO and a single emitter's ICMAX, and cannot drive a CMOS receiver.
     - high
     - The collector sits on the corner's supply and the input is CML-like, 0.3 V below it, so the peak collector-emitter voltage is the low state's, 1.07 V to 1.19 V. Two emitters, the fewest that hold, keep the peak on the fastest edge at 2.47 mA to 2.77 mA each, where one emitter reads 4.14 mA to 4.98 mA. The tail returns to a rail of −1.2 V, and each ladder ends in a like stage's input capacitance. ICMAX and BVCEO are read from the process specification, section 3.1, and the rows' bounds are held to them (``doc/timing.rst`` section 10).
     - rows ``timed_follower_vce_peak_v``, ``timed_follower_ic_peak_per_emitter_ma``, ``timed_follower_ringing_pct``, ``timed_follower_hand_rise_pct``, ``timed_follower_hand_fall_pct``; ``test_limit_rows_are_the_device_limits``, ``test_device_limits_of_section_31``; ``runs/timing.md`` section 4.4
   * - R4
     - The ITF repeats the name ``oxTopMetal2``; a reader keyed on names keeps one record and moves TopMetal2's capacitance. The ITF and the process specification also disagree on the ground plane, on TILD1 and on the TopMetal2 cover.
     - high
     - The ITF is read by position and each record cited by index and name. The process specification wins where it gives a value, and each disagreement is solved both ways.
     - ``test_repeated_names_are_kept_by_position``, ``test_topmetal2_is_wrapped_by_both_oxide_records``, the stack plate rows, ``runs/stack.md`` (spread table)
   * - R5
     - Resistance from drawn width and at one temperature overstates the top metals' conductance, and TopMetal1's minimum width differs from the rule deck.
     - medium
     - R and C use W + ΔW from process specification section 2.13, and R follows TC1 from T0 to any temperature. Every metal's minimum width and spacing is read from the SG13G2 Layout Rules, so TopMetal1's is 1.64 µm (rule TM1.a), with the ITF's 1.5 µm kept beside it.
     - ``test_widths_from_the_layout_rules``, ``test_section_213_per_conductor``, ``test_topmetal1_from_rule_tm1a``, ``test_resistance_by_hand``, ``test_metal2_values_by_hand``
   * - R6
     - A net-arc gate of 5% or 2 ps fails in normal operation, because OpenSTA builds the driver waveform from a shipped Liberty that is slower than ngspice. The timed_buf bench measured the Liberty's sg13g2_buf_4 delay into a lumped load at up to 13.96% above ngspice, and the net arc at up to 21.99% above by Arnoldi and up to 14.80% below by the default calculator, with the 40 ps floor (``runs/timing.md``).
     - medium
     - The whole path is gated, the net arc and the lumped cell delay are recorded, and the wire-model row compares two ngspice ladders that differ only in C, at 5% or 2 ps. It read at most 0.29% over all nets, slews, edges and corners.
     - rows ``timed_buf_path_error_dmp_pct``, ``timed_buf_path_error_arnoldi_pct``, ``timed_buf_wire_model_pct``, ``timed_buf_net_arc_error_dmp_pct``, ``timed_buf_net_arc_error_arnoldi_pct``, ``timed_buf_lumped_error_dmp_pct``, ``timed_buf_lumped_error_arnoldi_pct``; ``test_path_delay_against_hand_calculation``
   * - R7
     - One set_layer_rc value per layer, written at minimum width, is 31% off in C for a 10 µm TopMetal2 line (``runs/models.md``, which measures the converse, +45.2% at minimum width from a value written at 10 µm).
     - medium
     - The write width is the technology LEF's routing WIDTH of each layer, the width that the router draws (R30), with an override per layer in ``models/layers.toml``. The Tcl header tabulates the single value's error at four widths.
     - ``test_header_table_by_hand``, ``test_header_c_columns_by_hand``, ``test_write_width_is_the_lef_width_unless_set``; ``runs/models.md`` section 2
   * - R8
     - The first budget undercounted solves, ngspice runs and signoff's re-runs, and sized the pool from the machine rather than the CPUs the process may use.
     - medium
     - A solver cache keyed by geometry, dielectric and solver source, a pool sized from ``os.sched_getaffinity``, and signoff's fault copies carrying ``build/``. Training geometries are solved on mesh 1 alone, and every tenth of them also on three meshes, whose Richardson estimate of the mesh 1 value must stay within 0.3% or the fit fails. Held-out geometries keep three meshes. The fit with its held-out set fell from 93.0 s to about 53 s on 2 CPUs (``doc/models.rst`` section 9). Study geometries still take three meshes, which the measured cost allows.
     - the CI time printed at the end of ``.ci/run``; ``test_pool_size_follows_the_affinity_mask``, ``test_pool_keeps_order_and_worker_folders``, ``test_training_set_on_one_mesh_with_a_tenth_on_three``, ``test_coarse_training_mesh_fails_the_fit``, ``test_check_meshes_just_past_the_limit``
   * - R9
     - ``report_layer_rc`` prints three significant digits, so a 0.1% readback fails on every run.
     - medium
     - Read back with ``est::layer_resistance`` and ``est::layer_capacitance`` at full precision.
     - row ``tcl_readback_max_pct``, ``test_openroad_reads_every_value_back``
   * - R10
     - Doubling one NMOS length in the inverter moves the delay towards the slower shipped Liberty, so no timing row sees it.
     - high
     - A gated row per output edge holds ``ogw_inv4`` against the kit's own sg13g2_inv_4 netlist in ngspice, same input, model ladder and corner, at 2%, and the fault is planted in the NMOS. Without the fault both rows read 0.000% at every corner, since the two netlists hold the same devices. With it, run once through ``ogwire time --driver ogw_inv4`` on a copy of the project at commit 4b5e50b with the patch applied, the fall row read 12.39% (typ), 16.82% (slow) and 11.57% (fast, where the own cell fell faster on the TopMetal2 1 mm net at the 0.3294 ns slew), and the rise row 1.37%, 1.38% and 3.40%. The default calculator's path row moved from 15.62%, 14.15% and 14.38% to 12.25%, 10.44% and 17.25%, all within its 20%, so the path row alone would not have caught it.
     - row ``timed_inv_kit_cell_fall_pct`` and the ``[[fault]]`` entry ``tests/faults/inv4_nmos_length_doubled.patch``; ``test_inverter_is_held_to_the_kit_cell_on_the_same_ladder``, ``test_kit_cell_figure_is_the_worst_of_each_edge_in_either_order``
   * - R11
     - With free exponents the fit is not unique, and with q = 1 the w and t exchange moves the 10 µm by 3 µm TopMetal2 net by only -3.6% (an estimate from exploratory runs of the design).
     - high
     - Exponents are held at 0.25 and 0.5, so the fit is linear and unique. Every layer met 5% with the four terms, so none has a further term. The exchange, planted in the model evaluation, moved the held-out worst error from 1.83% to 75.48% in the clean-clone run of ``.ci/run`` at commit 6ff6a5c and failed that row. The 30 µm TopMetal2 lines of the held-out draw fall by 20.4% at nominal t and h and by 15.1% to 27.4% at the band corners, not the plan's 29% (measured on the coefficients of commit eae49e0). On the SPEF row of the 10 µm by 3 µm TopMetal2 nets the exchange moves the model's C by -3.1%, where the solver's capacitance of the exchanged cross-section moves by -9.1% in a homogeneous dielectric. The row reads 2.89% with the exchange, inside its 5% bound, and does not catch it (``doc/spef.rst`` section 6).
     - ``test_least_squares_recovers_known_coefficients``, ``test_least_squares_weighs_relative_error``; fault ``width_thickness_exchanged.patch``
   * - R12
     - The held-out gate read the committed coefficients while the writers read fresh ones, so drift could reach the written files unseen.
     - high
     - The gate evaluates the very file that the writers read, ``build/models/layers.json``, and signoff's rebuilt check holds it equal to the committed ``models/layers.json``, whose coefficients have five significant digits.
     - ``[[rebuilt]]`` entry, row ``heldout_worst_pct``
   * - R13
     - A layer that misses is dropped from the written set, so a later change that makes more layers miss keeps the accuracy row green while OpenROAD falls back to LEF values for them.
     - high
     - A committed list of layers to write; the accuracy row covers every listed layer whatever its error, an empty list fails, and each layer has its own coverage row.
     - ``test_garbled_listing_fails``, ``test_selection_names_each_reason``, rows ``written_*``
   * - R14
     - One SPEF per net serves all corners while the ngspice ladder scales R by TC1, so OpenSTA times 4 mm of minimum-width Metal2 at its 25 °C value of 1.90 kΩ where ngspice uses 2.57 kΩ at 125 °C, both from T0 = 300 K (R26).
     - high
     - One SPEF per net and corner with R at that corner's temperature, the corner named in the file and checked by the reader. The 4 mm Metal2 net is 1900.66 Ω in the typ file, 2570.22 Ω in slow and 1465.44 Ω in fast (``runs/spef.md``). The timed_buf bench reads the matching file and refuses one of another corner.
     - rows ``spef_r_worst_pct``, ``timed_buf_path_error_dmp_pct``, ``timed_buf_path_error_arnoldi_pct``, ``test_spef_of_another_corner_fails``, ``test_slow_r_above_typical_and_fast_below``, ``test_spef_of_another_corner_is_refused``, ``test_metal2_4mm_resistance_by_hand``
   * - R15
     - The parallel-plate check as first written asks that C - eps w/h settle to a constant as w grows. Over an open ground plane it keeps growing as (2 eps / pi) ln(w/h); on the solver it rose 8.0% from w/h = 500 to 1000, as that term predicts, so the row would fail a correct solver.
     - medium
     - The row holds the fringe less (2 eps / pi) ln(w/h), which moved 0.19% over the same step.
     - row ``fringe_change_pct``, ``test_parallel_plate_limit``; figures in ``runs/method.md``
   * - R16
     - A plate value taken as the slope between two wide lines (50 and 100 gaps) keeps part of the same logarithmic fringe and reads Metal2 over Metal1 0.30% above the series-plate value.
     - low
     - Three widths (50, 100 and 200 gaps) fitted with an area, a constant and a logarithmic term, which reads 0.08% below it.
     - ``test_plate_metal2_over_metal1_by_hand`` (0.15%, which the two-width slope fails), ``test_area_term_ignores_offset_and_logarithm``; figures in ``runs/method.md``
   * - R17
     - The ITF puts 0.682 µm between Activ and Metal1 where section 2.16 gives TILD0 as 640 nm, a 6.6% disagreement beyond the three known cases.
     - low
     - Solved both ways as a fourth question; the specification reading wins by the readings rule and moves a minimum-width Metal1 line by +1.3%.
     - ``test_questions_found``, ``runs/stack.md``
   * - R18
     - A unit test's stub solver ignored w, so the ground-plane plate fit returned pure round-off; on a second host it was exactly 0, the spread table divided by zero and CI was red on a clean clone. The same suite asserted a solve time.
     - high
     - Stubs carry the width and mesh dependence that the code under test fits. A plate fit whose area term does not grow with w, or a spread measure that is not finite and positive, raises an error naming the question and the pair. No test asserts elapsed time.
     - ``test_width_independent_solver_fails``, ``test_garbled_plate_fails``, ``test_area_capacitance_growth_limit``, ``test_plate_bench_names_the_pair``, ``test_spread_sign_both_ways``
   * - R19
     - The pending guard kept an empty item (``ogwire:spec:``) as a literal, while signoff reads it as ``*``, so an accuracy row could stand open and the guard pass. Undecodable bytes ended in a traceback.
     - high
     - Keys are read by the grammar that ``signoff help`` gives for open items. An empty item is ``*``, an empty name or check is garbled, a variant of the configuration is covered, and a file that is not UTF-8 is a clear error.
     - ``test_accuracy_row_is_caught``, ``test_empty_item_row_fails_on_committed_limits``, ``test_empty_name_or_check_is_garbled``, ``test_undecodable_pending_file_fails``
   * - R20
     - The solver's convergence test passed NaN (``error > limit`` is false), and a solver that gave the same C on every mesh read as exact, so both Richardson rows passed.
     - high
     - ``solve`` refuses a C that is not finite and positive, ``richardson`` refuses values with no change between meshes and a non-finite extrapolation, and ``capacitance`` refuses an estimate that is not finite and positive.
     - ``test_solve_refuses_a_mesh_value_not_finite_and_above_zero``, ``test_richardson_refuses_identical_values``, ``test_richardson_no_change_limit``, ``test_constant_solve_is_refused``, ``test_solver_bench_fails_on_a_constant_solve``
   * - R21
     - The stack row ``thickness_difference_max_pct`` compared the resolved stack with section 2.16, which set it, so it read about 4e-14 whatever the code did.
     - medium
     - The row is removed. The stack's thicknesses and heights are held by tests to values summed from section 2.16 and section 1.1 as read from the document, and the whole stack file to a committed expected copy.
     - ``test_conductors_by_hand``, ``test_dielectric_tops_by_hand``, ``test_stack_file_as_expected``
   * - R22
     - The stack kept the ITF's 40 nm ILD0 nitride where section 1.1 gives 50 nm, and measured TILD0 from the top of Activ (0.398 µm) rather than of the field oxide (0.400 µm), so every metal sat 2 nm low.
     - low
     - Activ's top is level with the field oxide (section 1.1, Fig. 1.1.2 stacks ILD0 on it), so TILD0 runs from 0.400 µm. The nitride is 50 nm from section 1.1, solved both ways as the question ``ild0_nitride``, and section 1.1's oxide and nitride must add up to TILD0.
     - ``test_activ_and_ild0_from_section_11``, ``test_ild0_that_does_not_add_up_to_tild0_fails``, ``test_ild0_nitride_under_the_itf_reading``; ``runs/stack.md``
   * - R23
     - The edge trace of the formula study looks for a missed claim only at its 12 grid positions per edge, so a missed span narrower than one grid step (a factor of 1.47 in the free ratio on the longest edges) between two held positions goes unseen.
     - low
     - None. The claims table takes its worst over every point of the sample and grid, which the trace cannot hide, and the trace bisects every crossing it does see to 1%.
     - ``test_trace_bisects_each_crossing``; ``doc/study.rst`` section 4
   * - R24
     - The solver cache is keyed by the solver's source, not by the numpy and scipy versions, so a package release that moved a solver value would not solve again from a warm cache.
     - low
     - None in the key. CI starts from a clean clone with an empty cache, so every gate it runs reads fresh solves.
     - ``.ci/run`` on a clean clone; ``test_cache_key_covers_each_input``, ``test_cache_key_follows_solver_source``
   * - R25
     - The study's medians and shares within a claim are taken over the sample and the edge grid together, so they weigh the edges of the stated ranges more than their share of the space.
     - low
     - None. The weighting is stated in the study, and the worst error, which the claims are read against, gains from the grid.
     - ``doc/study.rst`` section 2
   * - R26
     - The plan took the section 2.13 sheet resistances at 25 °C. Section 1.2 puts the specification's electrical measurements at T0 = 300 K, and section 4, attachment A.af gives TC1 from the same T0, so 4 mm of minimum-width Metal2 is 1.90, 2.57 and 1.47 kΩ at 25, 125 and -40 °C, not the plan's 1.91, 2.58 and 1.48 kΩ.
     - low
     - T0 is read from attachment A.af into the stack and the coefficient file, and R follows TC1 from it.
     - ``test_temperature_reference_from_attachment_af``, ``test_specification_without_attachment_af_fails``, ``test_resistance_by_hand``
   * - R27
     - set_layer_rc carries R at the typical Liberty's 25 °C only, so OpenROAD timing the slow corner (125 °C) with ``layer_rc.tcl`` takes wire R 26% low.
     - medium
     - None here. Per-corner values belong to ``set_layer_rc -corner`` of phase 2. The Tcl header states its temperature.
     - pending ``unbuilt:phase2:corner_rc_pairs``; ``doc/models.rst`` section 10
   * - R28
     - The OpenRCX rule file does not say whether its fringe column is per edge or per line. The kit comparison reads it per edge, and read per line the OpenRCX column would halve. The tables Metal 2 OVER 0 to Metal 5 OVER 0 of ``IHP_rcx_patterns.rules`` also stop at 2.52 µm with the fringe still falling (Metal2 42.29 to 40.77 aF/µm and Metal5 39.45 to 37.19 aF/µm from 2.1 to 2.52 µm), so a neighbour still bears on their widest row, and their +12.3% to +32.6% set that row against the solver's isolated line.
     - low
     - None. The comparison is a finding that gates nothing, and both limits are stated beside it. The tables that level off support the per-edge reading. Metal 1 OVER 0 ends at 42.85 aF/µm at 1.8 and 2.16 µm, and Metal 6 OVER 0 (TopMetal1) at 41.27 aF/µm from 13.12 to 19.68 µm, both with zero coupling. Read per edge they lie within 2.9% and 0.2% of the solver.
     - ``doc/models.rst`` section 7, ``runs/models.md`` section 3
   * - R29
     - The layers bench draws the held-out set afresh from ``build/stack.json``, while the ranges come from the coefficient file. A stack that moved since the fit may give held-out geometries outside the committed ranges.
     - low
     - None needed. The model refuses such a geometry, so the bench fails rather than passing, and the rebuilt check shows the stale coefficient file.
     - ``test_just_past_each_end_is_refused``; ``[[rebuilt]]`` entry
   * - R30
     - Sourced in place of the flow platform's ``setRC.tcl`` on a routed design of 337 nets, the layer RC file left ``estimate_parasitics -placement`` with 0.0000 pF of wire capacitance and one warning (EST-0018), because it held no ``set_wire_rc``. It held no via resistance, so OpenROAD kept the LEF's, and it wrote the top metals at 10 µm where the router draws 1.64 µm and 2 µm, +68% and +44% in C.
     - high
     - The file holds ``set_wire_rc -signal`` and ``-clock`` over the routing layers of ``models/layers.toml`` (Metal2 to Metal5), ``set_layer_rc -via`` for Via1 to TopVia2 at the targets that the reader takes from process specification section 2.14, and each layer at the technology LEF's routing WIDTH. The readback covers vias and wire RC. The README names ``LAYER_PARASITICS_FILE`` and says that the flow's detailed-placement step sources the platform's ``setRC.tcl`` whatever that variable says.
     - ``test_placement_estimate_gives_every_net_wire_capacitance``, ``test_placement_estimate_by_hand``, ``test_placement_estimate_without_wire_rc_fails_the_check``, ``test_via_resistances_of_section_214``, ``test_via_lines_by_hand``, ``test_topmetal1_at_the_lef_width_by_hand``; row ``tcl_readback_max_pct``
   * - R31
     - Eight mutations of the held-out gate, fit, write and study code passed every test, among them the bench drawing the training set, the least error taken for the worst, one seed for both draws, the listing ignored, the header's C columns inverted and the cross-validation worst taken over the best fold.
     - high
     - The layers bench takes its solve as a parameter and is tested on a stub solver with known errors per layer, unequal and in both orders. Its geometries are held equal to the held-out draw, the two draws share no stream, a listing without a layer takes it out of the figure, and the header's C columns, the cross-validation worst and the study's solved count are held to hand values. Each mutation was planted on a copy and now fails at least one test.
     - ``tests/test_layers_bench.py``, ``test_held_out_draw_shares_no_stream_with_training``, ``test_cross_validation_takes_the_worst_fold``, ``test_header_c_columns_by_hand``, ``test_solved_count_follows_the_results``
   * - R32
     - The pending list's own miss procedure ended in SIGNOFF FAIL, because ``layers_written`` (7 to 7) fails when a layer is taken off the list and the procedure did not list it.
     - medium
     - The procedure in ``signoff/pending`` lists every row that the change fails, each with the measured held-out error. These are the layer's coverage row and ``layers_written``, and, since every written layer carries a sample net, the SPEF and timed coverage rows of each net on it and the two net counts. Run once on a copy at commit 18ecd3c with TopMetal1 taken off, the whole ``signoff run`` ended in SIGNOFF OPEN with those six rows open and no other row failing.
     - the procedure run on a copy of the tree
   * - R33
     - One last width interval from 2 µm to 30 µm puts a Metal2 line at 7.7 µm 17% off, so every Metal1 to Metal5 pattern would fail its held-out row.
     - high
     - The pattern tables will take 8 widths with steps of at most 2.5 times and interpolate linearly in w.
     - pending ``unbuilt:phase2:line_to_line_coupling``
   * - R34
     - The rcworst and rcbest corners put TopMetal2 at 4.40 µm (+47%) and need h +30% on the TopMetal1 to TopMetal2 plate, outside the model's ±25% band.
     - high
     - Each layer's band will be set from its own corner t and h with a 5% margin, at least ±25%, and a test will hold every corner inside the band before the fit.
     - pending ``unbuilt:phase2:corner_rc_pairs``
   * - R35
     - A corner that raises R narrows ΔW and thins the metal, so it lowers the coupling that makes up most of a minimum-pitch wire's C. A slow corner built as maximum R and C together would carry the least coupling.
     - high
     - Four corners, cworst, cbest, rcworst and rcbest, set per quantity, with a direction test for an isolated line and a minimum-pitch pattern.
     - pending ``unbuilt:phase2:corner_rc_pairs``
   * - R36
     - OpenRCX takes the lower table width with no interpolation, so a check at table widths alone never shows the step error, and a spacing grid that stops at 2.1 µm on Metal2 charges a neighbour at 5 µm 2.8 times its coupling.
     - medium
     - Table widths will be the widths drawn, the check DEF will hold wires just below each table width, at 30 µm and beyond the last distance, the step error will be a reported stretch row, and spacings will run to 100 times the minimum.
     - pending ``unbuilt:phase2:openrcx_rules``
   * - R37
     - ``set_layer_rc -corner slow`` stops with STA-0107 where no scene of that name exists, and ``-corner`` does not move the wire RC that the placement estimate reads.
     - medium
     - One complete drop-in file per corner, and one multi-corner file keyed by the flow's scene names with ``set_wire_rc -corner``.
     - pending ``unbuilt:phase2:corner_rc_pairs``
   * - R38
     - With the neighbour held by its own driver the victim's wire delay drops 37% against coupling counted as grounded, past the widest class bound, so a quiet-neighbour gate cannot hold.
     - medium
     - The gated case will hold the neighbour at AC ground. The driver-held and opposite-switching cases will be recorded.
     - pending ``unbuilt:phase2:line_to_line_coupling``
   * - R39
     - The pad routes are 0.4 pF to 1 pF, below the sg13g2_io Liberty's lowest load index, so OpenSTA would extrapolate every route, and the 4 mA cell's slow max_capacitance lies below its own index.
     - medium
     - A package load per cell will put the total inside the indexes at every corner, and the max_capacitance report will be recorded.
     - pending ``unbuilt:phase2:sg13g2_io_pad_drivers``
   * - R40
     - A layer left out of the layer RC file does not fall back to the technology LEF in OpenROAD's estimator, as the plan had it. ``est::layer_resistance`` and ``est::layer_capacitance`` read zero for it, and only the database keeps the LEF's values.
     - medium
     - None in the file, since all seven layers are written. The Tcl header and ``doc/models.rst`` section 4 say that a left-out layer reads zero in the estimator. The writer refuses a routing layer without a model, so set_wire_rc never averages a zero.
     - ``test_left_out_layer_reads_zero_in_openroad``, ``test_left_out_layer_is_named``, ``test_routing_layer_without_a_model_fails``
   * - R41
     - The band corners of t and h were held out only at the narrowest and the widest w. Inside the range the model read lower, TopMetal1 at w = 3.777 µm -1.65% against a held-out worst of 1.38%, TopMetal2 at w = 2.689 µm -1.94% against 1.91%.
     - low
     - The held-out set adds the four corners and nominal t and h at the geometric middle of the width range, 15 fixed points and 17 drawn in all. After the refit TopMetal1's worst is that middle corner. TopMetal2 at w = 2.689 µm still reads -1.86% against its held-out worst of 1.83%, a probe's find that no fixed point reaches, far inside the 5% bound.
     - ``test_held_out_holds_the_fixed_points_and_every_interval``, ``test_held_out_middle_width_by_hand``; row ``heldout_worst_pct``
   * - R42
     - ``PDK=nokit`` built the ihp-sg13g2 stack and exited 0, and outside make a stage stopped on an unset ``PDK_ROOT`` that the README gave a default.
     - medium
     - A kit other than ihp-sg13g2 in PDK is refused with its name at every stage that reads the kit. ``PDK_ROOT`` and ``FLOW_HOME`` default to the Makefile's ``/opt/pdk`` and ``/opt/orfs/flow``, and a missing file names its path and the variable to set.
     - ``test_other_kit_is_refused``, ``test_stack_command_refuses_another_kit_in_a_fresh_process``, ``test_pdk_root_default_is_the_makefiles``, ``test_flow_home_default_is_the_makefiles``, ``test_missing_kit_file_names_its_path_and_variable``
   * - R43
     - Bad input was taken: negated coefficients wrote a negative capacitance, ``reference_kelvin = 0``, a write width below the layer's minimum and an unknown table in ``models/layers.toml`` were accepted, ``--workers 0`` took every CPU where -1 was refused, a stack file without ``width_delta`` ended in a traceback, ``ogwire solve`` named lengths in metres, and under the C locale with Python's coercion off ``ogwire write`` refused to run.
     - low
     - A model C or resistance input that is not finite and positive is refused, as are a width below the minimum and an unknown key. A worker count below 1 is refused everywhere, and none given takes the CPUs the process may use. A missing stack key is named with its layer. ``ogwire solve`` speaks in µm. Every file is read and written as UTF-8.
     - ``test_negated_coefficients_are_refused``, ``test_reference_temperature_at_or_below_zero_kelvin_fails``, ``test_write_width_below_the_minimum_fails``, ``test_garbled_listing_fails``, ``test_fit_refuses_workers_below_one``, ``test_missing_stack_key_names_it_and_the_layer``, ``test_solve_command_refuses_a_bad_length_in_um``, ``test_write_reads_and_writes_utf8_under_the_c_locale``
   * - R44
     - The plan gives the 4 mm minimum-width Metal2 net as 1.91 kΩ at 25 °C, 2.58 kΩ at 125 °C and 1.48 kΩ at -40 °C. Those values fit a TC1 reference of 25 °C. With T0 = 300 K (R26) the net is 1.901, 2.570 and 1.465 kΩ, 0.4% to 1.0% lower.
     - low
     - None needed in the product, which takes T0 from attachment A.af. The datasheet gives the values measured.
     - ``test_metal2_4mm_resistance_by_hand``; ``runs/spef.md`` section 3
   * - R45
     - OpenSTA 3.1.0 has no Tcl command that returns a parasitic network's resistance, so a SPEF R unit error would pass a readback of C alone.
     - low
     - The readback takes R from OpenSTA's Elmore delay from driver to receiver, R (C/2 + Cpin) for a ladder of equal sections, and holds it within 0.1% to R computed afresh from the stack file's sheet resistance, TC1 and width delta at the corner's temperature (R52).
     - row ``spef_r_worst_pct``, ``test_elmore_resistance_with_the_greater_pin_capacitance_falling``, ``test_opensta_sees_the_slow_corner_resistance``
   * - R46
     - The section count is found at the typical corner and the faster slew only, and the same N serves the slow and fast files.
     - low
     - At typ every net's far-end delay moved at most 0.015% from 20 to 40 sections, far inside 0.2%. The timed_buf bench converges every net at every corner and both slews, and holds the last change to 0.2%. Every net reached 40 there too, with a change of at most 0.015% (``runs/timing.md``).
     - ``runs/spef.md`` section 2; row ``timed_buf_ladder_change_pct``
   * - R47
     - Paths through the shipped Liberty's sg13g2_buf_4 miss the 10% path bound in normal operation, by Arnoldi up to 18.79% at typ, 18.45% at slow and 17.20% at fast, and by the default calculator up to 13.81%, 14.13% and 12.13% (``runs/timing.md``).
     - medium
     - Each calculator's class takes the one wider bound of 20%. Its reason is measured in the same runs. The Liberty's cell delay into each net's lumped load reads up to 13.65%, 13.96% and 11.95% above ngspice, and at its own grid points 5.0% to 14.4% (``doc/timing.rst`` section 5). With that error taken out of OpenSTA's path every path is within 9.90%, 9.15% and 8.96% by Arnoldi and 4.98%, 4.58% and 5.21% by the default calculator, and that figure is a gate at 10% per calculator (R51).
     - rows ``timed_buf_path_error_dmp_pct``, ``timed_buf_path_error_arnoldi_pct``, ``timed_buf_path_less_cell_dmp_pct``, ``timed_buf_path_less_cell_arnoldi_pct``, ``timed_buf_lumped_error_dmp_pct``, ``timed_buf_index_error_pct``; ``test_errors_by_hand``
   * - R48
     - The TopMetal2 nets' net arcs are 0.06 ps and 1.4 ps, and OpenSTA reads the 1 mm one as 0.00 ps, so a relative net-arc error reads -100% and hides the Metal2 nets.
     - low
     - The net-arc error is taken over the greater of the ngspice delay and 40 ps, as the wire-model row is.
     - ``test_net_arc_of_a_short_net_is_taken_against_40_ps``
   * - R49
     - OpenSTA 3.1.0 has no command that reads back the delay calculator in use, so a timing script that lost ``set_delay_calculator`` would still pass.
     - low
     - OpenSTA still gives no way to read it. Each script sets the calculator it is given in one line, before any report, and prints it from the same variable, and the reader refuses a report of another calculator. Arnoldi's net arc on the 2 mm Metal2 net reads about a quarter above the default calculator's, which a test holds above 10%, so a script that set neither would fail it.
     - ``test_each_calculator_reaches_sta``, ``test_unusable_report_fails`` (``other_calculator``)
   * - R50
     - Nine changes to the timing and SPEF code passed every test and signoff. The solver ladder built with the model's capacitance left the wire-model gate at 0% at every corner. The others were the worst path error taken over the first net or slew only, the SPEF reader ignoring the scale of ``*C_UNIT`` and ``*R_UNIT``, SPEF R written at the reference temperature, the R half of the stale-SPEF guard comparing the file with itself, the lumped load without the receiver pin, the lumped run's warnings left uncounted, ``abs()`` dropped from the ladder convergence change and ``abs()`` dropped from the lumped worst figure.
     - high
     - A test per change, each with unequal values in both orders where it picks a worst, and stand-in runs for ngspice and OpenSTA whose delays follow the ladder's C, so that a figure is held to a hand value (9.0909% for a solver C one tenth above the model's). Each change was applied to a copy of the project with these tests in place, and each fails at least one of them. The SPEF R row now compares each file with R computed afresh (R52).
     - ``test_wire_model_figure_against_a_solver_c_one_tenth_above``, ``test_path_figure_takes_every_net_and_slew_of_the_corner``, ``test_path_figure_is_the_worst_of_every_net_and_slew``, ``test_unit_scales_other_than_one_against_hand``, ``test_r_error_of_a_file_at_the_reference_temperature_fails``, ``test_spef_with_one_total_off_the_ladder``, ``test_lumped_load_is_the_wire_and_the_receiver_pin``, ``test_lumped_deck_carries_the_receiver_pin``, ``test_warnings_of_both_opensta_runs_are_counted``, ``test_a_large_fall_doubles_again``, ``test_lumped_figure_is_the_greatest_magnitude_of_either_sign``
   * - R51
     - Paths were timed with Arnoldi only, while the flow times this kit's NLDM Liberty with OpenSTA's default calculator, ``dmp_ceff_elmore``. The worst typical path sat 1.2 points under its 20% class bound, and the bound's reason, the lumped cell error, was recorded and not gated.
     - high
     - Every path is timed by both calculators, each its own class with its own rows, and the datasheet and report set them side by side. The path error less the lumped cell error is an accuracy row at 10% per calculator, so a class bound stands only while its reason holds. That figure read at most 5.21% by the default calculator and 9.90% by Arnoldi (``runs/timing.md``). The shipped Liberty's delay is also measured at its own grid points, with no interpolation, at 5.0% to 14.4% above ngspice.
     - rows ``timed_buf_path_error_dmp_pct``, ``timed_buf_path_error_arnoldi_pct``, ``timed_buf_path_less_cell_dmp_pct``, ``timed_buf_path_less_cell_arnoldi_pct``, ``timed_buf_index_error_pct``; ``test_figures_take_the_worst_of_each``, ``test_figures_need_every_calculator``, ``test_each_path_is_timed_by_each_calculator``, ``test_each_calculator_reaches_sta``
   * - R52
     - The SPEF R row held each file's R to the ladder that wrote it, so a wrong temperature at every corner passed.
     - high
     - The outputs bench computes each file's R afresh, RS (1 + TC1 (T - T0)) L / (W + ΔW) from the stack file's target sheet resistance, TC1, its reference temperature and target width delta, apart from the model's resistance function, and fails when the stack lacks one of them. The same R bounds the sum of ``*RES`` that ogwire's own SPEF reader takes from each file.
     - rows ``spef_r_worst_pct`` and ``spef_r_reader_worst_pct``; ``test_wire_resistance_by_hand``, ``test_r_error_of_a_file_at_the_reference_temperature_fails``, ``test_garbled_stack_value_fails``, ``test_outputs_bench_without_a_stack_value_fails``, ``test_outputs_bench_holds_each_reader_apart``
   * - R53
     - ngspice stops with "Timestep too small" on sg13g2_IOPadOut16mA and 4mA at the typical corner, at the N clamp's gate diode, after the rising delay. The kit's antenna diode models carry a 700 ns transit time made for reverse bias, and ten option changes do not help.
     - medium
     - The pad decks will use a copy of the diode models with that transit time at 0, its effect on every delay measured where the unchanged models also finish, and every pad run will carry a bound on its work. If no change holds the delays within 0.5%, the pads stay open with that measured reason.
     - pending ``unbuilt:phase2:sg13g2_io_pad_drivers``
   * - R54
     - Doubling a pad route's C moves the 30 mA path by 1% to 5% and the 16 mA path by 2% to 9%, so a wire-model row of 5% or 2 ps on the whole path, and a 15% hand check, pass a factor of 2 in the route's C.
     - high
     - The wire-model row and the hand check will take the route's increment over the package load alone.
     - pending ``unbuilt:phase2:sg13g2_io_pad_drivers``
   * - R55
     - The pad routes are 0.2 pF to 0.9 pF, so the 4 mA totals break that cell's max_capacitance at the typical corner too, its slew passes default_max_transition, and the 30 mA cell at the slow corner sits within 1% of its limit. OpenSTA reports these only when asked.
     - medium
     - Package loads will come from the model's route C with a margin, and the expected violations, computed from the Liberty, will be held equal to ``report_check_types``.
     - pending ``unbuilt:phase2:sg13g2_io_pad_drivers``
   * - R56
     - The pattern budget assumed 0.16 s a pattern solve, six times cheaper than phase 1's single line. At phase 1's rate the 84 tables take about 64 core-minutes.
     - medium
     - Half-domain solves on the victim's mirror plane, held equal to the whole domain in a test, and the OVER 0 tables measure the rate before the other patterns are built.
     - pending ``unbuilt:phase2:line_to_line_coupling``, ``unbuilt:phase2:crossover_coupling``
   * - R59
     - A keyed corner file that puts two wire corners on one MOS scene loses one pair, because a second ``set_layer_rc -corner slow`` overwrites the first with no message.
     - high
     - One scene per timed pair: typ, slow_rcworst, slow_cworst, fast_rcbest and fast_cbest, with a load test after ``define_corners`` with those names.
     - pending ``unbuilt:phase2:corner_rc_pairs``
   * - R60
     - A corner thickness taken from the opposite sheet-resistance limit fails no planned row, since R comes from RS and W and the model and solver share the wrong stack.
     - high
     - A row will hold RS_corner × t_corner equal to RS_target × t_nominal within 0.1%, and the finite-element check will take a corner geometry typed into the test.
     - pending ``unbuilt:phase2:corner_rc_pairs``
   * - R61
     - A fitted width band that stops at 30 µm effective width refuses a 30 µm drawn TopMetal2 line at cworst (30.14 µm), so the corner Tcl header cannot be written.
     - medium
     - Each fit's band will run to the widest drawn width plus its stack's ΔW, with a held-out point there.
     - pending ``unbuilt:phase2:corner_rc_pairs``
   * - R62
     - One plate factor over the whole height under a layer pushes the other section 2.17 pairs past their bounds. TopMetal2 at cbest needs 1.30 on CATOPMET2, which puts CAMET1SUB at 27 aF/µm² against its minimum of 31.
     - high
     - Each corner will be a whole stack with every inter-level dielectric scaled by its own pair's factor, and the models fitted on each corner stack.
     - pending ``unbuilt:phase2:corner_rc_pairs``
   * - R63
     - cworst and rcbest carry the same R, and so do cbest and rcworst, where the first corner table called them low and lowest.
     - low
     - The corner table will say that R is equal within each metal extreme.
     - pending ``unbuilt:phase2:corner_rc_pairs``
   * - R64
     - Five of the seven layers written to ``layer_rc.tcl``, Metal1, Metal3, Metal4, Metal5 and TopMetal1, reached OpenROAD with no timed net, so an error in their models showed in no delay.
     - medium
     - Each carries a sample net 2 mm long at the technology LEF's routing ``WIDTH``, written as SPEF at every corner, held to the solver with the other nets and timed by both calculators at every corner. Their SPEF C read at most 0.594% under the solver (metal5_2mm) and their wire-model delay at most 0.313% (metal5_2mm, slow), in the runs of ``runs/spef.md`` and ``runs/timing.md``.
     - rows ``spef_nets_written``, ``spef_written_*``, ``timed_buf_nets``, ``timed_buf_*``; ``test_every_written_layer_has_a_net_at_its_routing_width``, ``test_layer_net_against_hand``
   * - R65
     - The timing datasheet counted 48 ngspice runs a corner, taking one run for each of the 16 grid points, where one run gives both edges of a slew and load pair.
     - low
     - The count now takes 8 grid-point runs a corner, and was checked against the run folders of the clean-clone run at commit 18ecd3c, 80 ngspice runs a corner with nine nets.
     - ``doc/timing.rst`` section 8
   * - R66
     - OpenSTA's Arnoldi puts the paths through the shipped Liberty's sg13g2_inv_4 up to 27.68% above ngspice (slow), and 21.09% above with the lumped cell error taken out, so that class misses even the wider bound of 20%.
     - medium
     - Arnoldi is left out of the ``timed_inv`` bench, which times with the flow's default calculator alone. Its coverage row ``timed_inv_paths_arnoldi`` fails at 0 paths and stands on ``signoff/pending`` with the measured error until the class passes. ``ogwire time`` still times both calculators for both drivers, so ``runs/timing.md`` keeps measuring it.
     - row ``timed_inv_paths_arnoldi``, pending ``ogwire:spec:timed_inv_paths_arnoldi``; ``test_one_calculator_leaves_the_other_out``, ``test_figures_count_the_paths_of_each_calculator``
   * - R67
     - SPEF ``*CONN`` and the two-cell netlist name the driver's output pin and cell, X of sg13g2_buf_4 against Y of sg13g2_inv_4, so one file per net cannot serve two drivers, and OpenSTA would leave the inverter's net unannotated.
     - medium
     - ``ogwire write`` writes each net once per driver, under ``build/spef/DRIVER/``, with the cell that OpenSTA times in ``*CONN`` and in the netlist. One section count serves every driver of a net, converged with its first driver. The readback takes every file of both drivers, each in its own run folder.
     - ``test_inverter_timed_as_its_liberty_cell``, ``test_each_driver_writes_to_its_own_folder``, ``test_errors_of_one_net_are_kept_apart_for_each_driver``, ``test_opensta_reads_each_sample_net_as_written``
   * - R68
     - ngspice gives each delay by input edge and OpenSTA by output edge. Pairing them by position, as the buffer allowed, sets an inverter's output fall beside its output rise.
     - high
     - Each timing takes its edge at the driver output, and the input edge comes from the timing_sense of the Liberty arc, so the inverter's output fall takes the input-rise runs. A stand-in run gives each edge and run its own delay, so that a swap changes every figure.
     - ``test_output_edges_follow_the_arc_sense``, ``test_inverter_timings_pair_ngspice_and_opensta_by_output_edge``
   * - R69
     - The hand calculation of the inverter, 0.69 Reff C with Reff = 0.75 vdd / Ion, catches a swapped edge on one edge only. The two on-currents differ by only 1.22 times, so the swapped output fall lands within 2% of the PMOS estimate while the swapped rise misses by 50%.
     - low
     - None beyond the test, which holds both right pairings within 30% and needs the swapped pairing to miss on at least one edge. Both right pairings read about 23% to 24% above the estimate.
     - ``test_delays_by_hand_from_the_on_currents``
   * - R70
     - A netlist of our own with VSS dropped from its ``.subckt`` line passed every input check and started 18 ngspice runs, which failed with "measurement near_rise failed". The deck maps ports by name, so the missing supply became a floating node inside the subcircuit.
     - medium
     - Every deck cell must have its input, its output, VDD and VSS, each once, and a cell of our own must have the ports of the kit's netlist of its Liberty cell in that order, so that it stands in for that cell unchanged. ``check_inputs`` also holds each cell's netlist pins to its Liberty cell's pins and both supplies. Each refusal names the file and the subcircuit line, before any run. ``decks/cells/ogw_inv4.spice`` now lists Y A VDD VSS, the order of the kit's sg13g2_inv_4.
     - ``test_unusable_ports_fail_before_any_run`` (VSS dropped, VDD dropped, a pin repeated, an extra pin, another order, each with a stand-in that counts ngspice calls), ``test_committed_ports_are_the_kit_cells_in_order``, ``test_port_check_names_what_differs``, ``test_netlist_without_a_pin_of_its_liberty_cell_fails_before_any_run``
   * - R71
     - Seven of 15 mutations of the inverter, calculator and input-check code passed the whole suite: OpenSTA messages counted over the default calculator's runs only, ``check_inputs`` without ``output_edges`` or without the kit cell's pins, repeated subcircuit pins accepted, the timed bench's grid points taken on the default driver and its kit cell left out of the devices, and the positive-unate levels of the on-current deck swapped.
     - high
     - A test for each. The on-current code served only a test and moved under ``tests/`` with its deck, and both unate senses are tested there. Each mutation was applied to a copy of the project and failed at least one of these tests.
     - ``test_messages_of_either_calculator_reach_the_figure``, ``test_driver_arc_of_no_single_sense_fails_before_any_run``, ``test_kit_cell_without_a_supply_fails_before_any_run``, ``test_garbled_netlist_is_refused``, ``test_bench_hands_each_driver_its_own_cells``, ``test_on_current_deck_of_the_buffer_takes_the_other_levels``
   * - R72
     - OpenSTA's Arnoldi takes a fallback driver model on every ogw_inv4 arc and drives the net through the table slew's resistance with Ceff equal to the total C, so its net arc reads long and that class misses even its wider bound.
     - medium
     - None for the class, whose row stays open. The project computes rdelay and rslew of every arc from the corner's Liberty tables as OpenSTA does (``ogwire/timing/arnoldi.py``), and ``runs/timing.md`` lists the ratio rslew/rdelay and the branch beside each Arnoldi path. At typ on the 2 mm Metal2 net all four ogw_inv4 arcs take the fallback, at ratios of 0.80 to 0.97. Over every net and corner 91 of the class's 108 arcs do, and every inverter path on Metal1 to Metal5 whose path less cell exceeds 3.46% is one of them. The buffer's falling arc on that net at 0.0966 ns reads 0.9998 at typ and 1.0002 at slow, which is why its path less cell reads 9.90% at typ and 1.31% at slow.
     - pending ``ogwire:spec:timed_inv_paths_arnoldi``; ``test_opensta_takes_our_branch_and_resistance`` (OpenSTA's own debug print at one point for each driver), ``tests/test_arnoldi.py``; ``doc/timing.rst`` section 5
   * - R73
     - The project's rows R53 to R58 reused numbers that the design review had given to the pad and pattern findings, which filed work cites.
     - low
     - The project's rows became R64 to R69, the design review's R53 to R56 and R59 to R63 stand under their own numbers, and a new row takes the next number above the highest in both tables.
     - this table
   * - R74
     - At slow, where ``hbt_wcs`` runs at 125 °C, every operating point of the follower starts with ngspice's note that the npn13G2's self-heating temperature limiter received NaN, and finishes by dynamic gmin stepping. A run that reached another operating point would move every delay of that corner.
     - low
     - None in the deck, since the operating point converges. Each run's low level is held to the like stage's within 1% of the swing, and the peak collector-emitter voltage to the supply less that level, so a run that came to rest elsewhere fails.
     - ``test_run_that_rests_away_from_the_like_stage_fails``, ``test_peak_collector_emitter_voltage_is_the_supply_over_the_low_output``
   * - R75
     - The rising hand calculation of the follower takes 1/gm at rest, at 1 mA, though the fastest edge draws up to 5.3 mA, and leaves out the emitter resistance, 14.3 Ω with two emitters. At typ the first makes the estimate long and the second short. With re added the estimate reads 18.78 ps against 13.58 ps in ngspice.
     - low
     - None. The estimate is the one that the specification names. ngspice lies within 10.2% of it at every corner, and the two edges differ by about four times at that point, so the 15% rows still fail on a swapped edge or a factor of 2.
     - rows ``timed_follower_hand_rise_pct``, ``timed_follower_hand_fall_pct``; ``doc/timing.rst`` section 10.5
