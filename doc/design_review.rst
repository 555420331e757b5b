..  -------------------------------------------------------------------------
..  doc/design_review.rst
..  Design review findings and what covers them
..  -------------------------------------------------------------------------

=======================
ogwire design review
=======================

1. Findings
===========

Each finding below gives the case that fails, its severity, the fix or the reason for none, and the test, run or pending row that covers it. Severity is *high* where a wrong model would pass a gate, *medium* where a gate would fail or prove nothing in normal operation, and *low* otherwise. Where the part is not built yet, the pending row that stands for it is named.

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
     - The held-out gate covers a committed list of layers whatever their error, and each of the seven layers has its own coverage row.
     - pending ``unbuilt:layer:*``
   * - R2
     - The planted faults "w and t exchanged" and "sidewall term dropped" slip through a fit that refits around them, or a SPEF check that evaluates the same patched function.
     - high
     - The formula value of van der Meijs and Fokkema at the advanced case is a gated row held to a hand value (the dropped term moves it by -22.6%). The held-out error reads the writers' own coefficient file.
     - row ``van_der_meijs_fokkema_advanced``, fault ``sidewall_dropped.patch``, ``test_sidewall_term_carries_a_fifth_of_the_advanced_case``; pending ``unbuilt:fault:width_thickness_exchanged``
   * - R3
     - The emitter follower as first drawn exceeds the minimum BVCEO and a single emitter's ICMAX, and cannot drive a CMOS receiver.
     - high
     - Emitter count from the peak current, rows on peak VCE, peak IC and ringing, CML-like input and a like-stage load.
     - pending ``unbuilt:driver:npn13g2_follower:*``
   * - R4
     - The ITF repeats the name ``oxTopMetal2``; a reader keyed on names keeps one record and moves TopMetal2's capacitance. The ITF and the process specification also disagree on the ground plane, on TILD1 and on the TopMetal2 cover.
     - high
     - The ITF is read by position and each record cited by index and name. The process specification wins where it gives a value, and each disagreement is solved both ways.
     - ``test_repeated_names_are_kept_by_position``, ``test_topmetal2_is_wrapped_by_both_oxide_records``, the stack plate rows, ``runs/stack.md`` (spread table)
   * - R5
     - Resistance from drawn width and at one temperature overstates the top metals' conductance, and TopMetal1's minimum width differs from the rule deck.
     - medium
     - R and C use W + ΔW from process specification section 2.13, R follows TC1 to each corner's temperature, and TopMetal1's minimum width is 1.64 µm.
     - pending ``unbuilt:writer:layer_rc_tcl``
   * - R6
     - A net-arc gate of 5% or 2 ps fails in normal operation, because OpenSTA builds the driver waveform from a shipped Liberty that is 10% to 19% slower than ngspice.
     - medium
     - The whole path is gated at 10%, the net arc and lumped cell delay are recorded, and a wire-model delay row compares two ngspice ladders that differ only in C.
     - pending ``unbuilt:driver:*``
   * - R7
     - One set_layer_rc value per layer, written at minimum width, is 32% off in C for a 10 µm TopMetal2 line.
     - medium
     - The write width is a setting per layer, and the Tcl header tabulates the single value's error at four widths.
     - pending ``unbuilt:writer:layer_rc_tcl``
   * - R8
     - The first budget undercounted solves, ngspice runs and signoff's re-runs, and sized the pool from the machine rather than the CPUs the process may use.
     - medium
     - Three meshes only where a gate reads the value, a solver cache keyed by geometry, dielectric and solver source, and a pool sized from ``os.sched_getaffinity``.
     - the CI time printed at the end of ``.ci/run``; pending ``unbuilt:study`` for the cache and pool
   * - R9
     - ``report_layer_rc`` prints three significant digits, so a 0.1% readback fails on every run.
     - medium
     - Read back with ``est::layer_resistance`` and ``est::layer_capacitance`` at full precision.
     - pending ``unbuilt:writer:layer_rc_tcl``
   * - R10
     - Doubling one NMOS length in the inverter moves the delay towards the slower shipped Liberty, so no timing row sees it.
     - high
     - A gated row holds ``ogw_inv4`` against the kit's sg13g2_inv_4 netlist in ngspice at 2% per edge, and the fault is planted in the NMOS.
     - pending ``unbuilt:fault:inv4_nmos_length_doubled``
   * - R11
     - With free exponents the fit is not unique, and with q = 1 the w and t exchange moves the 10 µm by 3 µm TopMetal2 net by only -3.6%.
     - high
     - Exponents held at 0.25 and 0.5, a further linear term where a layer misses, and the exchange fault fails the held-out worst error.
     - pending ``unbuilt:fault:width_thickness_exchanged``
   * - R12
     - The held-out gate read the committed coefficients while the writers read fresh ones, so drift could reach the written files unseen.
     - high
     - The gate evaluates the very file that the writers read, and signoff's rebuilt check holds it equal to the committed copy.
     - pending ``unbuilt:layer:*``
   * - R13
     - A layer that misses is dropped from the written set, so a later change that makes more layers miss keeps the accuracy row green while OpenROAD falls back to LEF values for them.
     - high
     - A committed list of layers to write; the accuracy row covers every listed layer whatever its error, an empty list fails, and each layer has its own coverage row.
     - pending ``unbuilt:layer:*``
   * - R14
     - One SPEF per net serves all corners while the ngspice ladder scales R by TC1, so OpenSTA times 4 mm of minimum-width Metal2 at 1.91 kΩ where ngspice uses 2.58 kΩ at 125 °C.
     - high
     - One SPEF per net and corner with R at that corner's temperature, read by the matching timing run.
     - pending ``unbuilt:writer:spef``
   * - R15
     - The parallel-plate check as first written asks that C - eps w/h settle to a constant as w grows. Over an open ground plane it keeps growing as (2 eps / pi) ln(w/h); on the solver it rose 8.0% from w/h = 500 to 1000, as that term predicts, so the row would fail a correct solver.
     - medium
     - The row holds the fringe less (2 eps / pi) ln(w/h), which moved 0.19% over the same step.
     - row ``fringe_change_pct``, ``test_parallel_plate_limit``; figures in ``runs/method.md``
   * - R16
     - A plate value taken as the slope between two wide lines (50 and 100 gaps) keeps part of the same logarithmic fringe and reads Metal2 over Metal1 0.30% above the series-plate value.
     - low
     - Three widths (50, 100 and 200 gaps) fitted with an area, a constant and a logarithmic term, which reads 0.08% below it.
     - ``test_plate_metal2_over_metal1_by_hand``, ``test_area_term_ignores_offset_and_logarithm``; figures in ``runs/method.md``
   * - R17
     - The ITF puts 0.682 µm between Activ and Metal1 where section 2.16 gives TILD0 as 640 nm, a 6.6% disagreement beyond the three known cases.
     - low
     - Solved both ways as a fourth question; the specification reading wins by the readings rule and moves a minimum-width Metal1 line by +1.3%.
     - ``test_questions_found``, ``runs/stack.md``
