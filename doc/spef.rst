..  -------------------------------------------------------------------------
..  doc/spef.rst
..  SPEF and ladder decks of the sample nets
..  -------------------------------------------------------------------------

=========================
ogwire sample-net SPEF
=========================

ogwire writes each sample net as IEEE 1481 SPEF at every timing corner, once for each of its drivers, built from the per-layer model, and the same net as a distributed RC ladder deck for ngspice. OpenSTA reads every file with no warning, and each net's total capacitance is held to the field solver. Every figure below comes from the run of ``python -m ogwire write --report runs/spef.md`` at the commit that ``runs/spef.md`` names, unless another run is named.

1. Design
=========

A net is one straight line of a written layer between the output pin of a driver cell and the input pin of a receiver cell. ``decks/nets.toml`` describes each net by its layer, drawn width, length, its driver cells and its receiver cell, and each driver by its pins, its netlist where it is a cell of our own and the shipped Liberty cell that times it, and ``decks/corners.toml`` gives each timing corner its device section, supply, temperature and shipped Liberty. The corners are those of the ``[[corner]]`` rows of ``signoff/ogwire.limits.toml``, which a test holds equal.

The wire is a ladder of N π sections, each a resistance R/N with C/(2N) to ground at either end. R is the sheet resistance at the corner's temperature over the effective width W + ΔW, times the length, as in ``doc/models.rst`` section 3. C is the layer model at W + ΔW and nominal t and h, times the length, and it is the same at every corner. C is that of an isolated line over the substrate, as for the layer RC Tcl, so a routed net with neighbours sees more.

``ogwire write`` writes the files below under ``build/spef/``, the SPEF and the netlist in a folder for each driver, ``sg13g2_buf_4/`` and ``ogw_inv4/``. A SPEF names the driver's output pin and cell, so the two files of one net differ only in the ``*CONN`` line of the driver.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - ``DRIVER/NET_CORNER.spef``
     - ``*C_UNIT 1 FF``, ``*R_UNIT 1 OHM`` and ``*T_UNIT 1 NS``, comment lines naming the corner, the wire temperature, the layer, width, length and N, and one ``*D_NET`` whose ``*CONN`` holds ``driver:X`` (sg13g2_buf_4) or ``driver:Y`` (sg13g2_inv_4, which times ogw_inv4) and ``receiver:A``, with N + 1 ``*CAP`` entries and N ``*RES`` entries
   * - ``DRIVER/NET.v``
     - the two-cell Verilog netlist, module NET with ports ``in`` and ``out``, an instance ``driver`` of the Liberty cell that times the driver, driving the wire NET into sg13g2_buf_1 instance ``receiver``
   * - ``sections.json``
     - each net's section count N and the far-end delays of every step that led to it

The ladder deck comes from the template ``decks/ladder.spice``. It holds the total R, the total C and N as parameters of a subcircuit ``ladder_NET`` with ports ``near`` and ``far``, and the section lines refer to those parameters. ``decks/far_end.spice`` places the ladder between the driver and the receiver cell of the kit's standard-cell netlist, with the corner's section of ``cornerMOSlv.lib``. Each ngspice run has its own folder with a copy of the kit's ``.spiceinit``, ``PDK=ihp-sg13g2`` and one thread.

2. Sample nets
==============

The nine sample nets are listed below, at least one on each written layer. The two Metal2 nets are long enough that the wire's own resistance shows in the delay, and the two TopMetal2 nets carry a few ohms and act as lumped loads. The Metal2 width is the layer's minimum (SG13G2 Layout Rules, section 5.17, rule Mn.a). Every other written layer carries one net 2 mm long at the technology LEF's routing ``WIDTH``, the width that the router draws, so that each layer model that OpenROAD reads is tied to a delay. On Metal1 and Metal3 to Metal5 that net is distributed, as on Metal2. The TopMetal1 net carries 23 Ω and acts as a lumped load.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 15 15

   * - Net
     - Layer
     - Drawn width (µm)
     - W + ΔW (µm)
     - Length (µm)
     - Wire behaviour
   * - metal1_2mm
     - Metal1
     - 0.16
     - 0.136
     - 2000
     - distributed
   * - metal2_2mm
     - Metal2
     - 0.2
     - 0.184
     - 2000
     - distributed
   * - metal2_4mm
     - Metal2
     - 0.2
     - 0.184
     - 4000
     - distributed
   * - metal3_2mm
     - Metal3
     - 0.2
     - 0.184
     - 2000
     - distributed
   * - metal4_2mm
     - Metal4
     - 0.2
     - 0.184
     - 2000
     - distributed
   * - metal5_2mm
     - Metal5
     - 0.2
     - 0.18
     - 2000
     - distributed
   * - topmetal1_2mm
     - TopMetal1
     - 1.64
     - 1.54
     - 2000
     - lumped
   * - topmetal2_1mm
     - TopMetal2
     - 10
     - 9.86
     - 1000
     - lumped
   * - topmetal2_5mm
     - TopMetal2
     - 10
     - 9.86
     - 5000
     - lumped

3. Ladder sections
==================

N starts at 20 and doubles until the far-end delay of both edges moves less than 0.2%, and the finer ladder of the last pair is kept. The run is at the typical corner, with the net's first driver, sg13g2_buf_4, driven by a linear ramp whose 20% to 80% time is 0.0966 ns, the second slew index of the typical Liberty and the faster of the two that the timed benches take. The delay runs from input 50% to far end 50%. The files of ogw_inv4 take the same N, and the timed bench converges its own ladders with each driver (``doc/timing.rst``). The steps are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 13 16 16 16 17

   * - Net
     - Sections
     - Far rise (ps)
     - Far fall (ps)
     - Rise change %
     - Fall change %
   * - metal1_2mm
     - 20
     - 293.98
     - 259.76
     - 
     - 
   * - metal1_2mm
     - 40
     - 293.95
     - 259.74
     - 0.009
     - 0.011
   * - metal2_2mm
     - 20
     - 240.63
     - 211.48
     - 
     - 
   * - metal2_2mm
     - 40
     - 240.62
     - 211.47
     - 0.006
     - 0.007
   * - metal2_4mm
     - 20
     - 460.47
     - 404.84
     - 
     - 
   * - metal2_4mm
     - 40
     - 460.42
     - 404.77
     - 0.012
     - 0.015
   * - metal3_2mm
     - 20
     - 225.63
     - 199.05
     - 
     - 
   * - metal3_2mm
     - 40
     - 225.62
     - 199.04
     - 0.006
     - 0.007
   * - metal4_2mm
     - 20
     - 216.27
     - 191.28
     - 
     - 
   * - metal4_2mm
     - 40
     - 216.26
     - 191.27
     - 0.005
     - 0.007
   * - metal5_2mm
     - 20
     - 210.25
     - 186.35
     - 
     - 
   * - metal5_2mm
     - 40
     - 210.24
     - 186.34
     - 0.005
     - 0.006
   * - topmetal1_2mm
     - 20
     - 217.89
     - 188.53
     - 
     - 
   * - topmetal1_2mm
     - 40
     - 217.89
     - 188.53
     - 0.000
     - 0.000
   * - topmetal2_1mm
     - 20
     - 170.85
     - 150.76
     - 
     - 
   * - topmetal2_1mm
     - 40
     - 170.85
     - 150.76
     - 0.000
     - 0.000
   * - topmetal2_5mm
     - 20
     - 443.18
     - 367.94
     - 
     - 
   * - topmetal2_5mm
     - 40
     - 443.18
     - 367.94
     - 0.000
     - 0.000

Every net stops at N = 40, the first doubling, far inside the limit. A run that stops short of the limit after five doublings fails, naming the net and its last change.

4. Total R and C
================

The totals of each net at the typical corner are listed below. SPEF R and C are the sums of ``*RES`` and ``*CAP`` as ogwire's reader takes them, OpenSTA's C is the wire capacitance that it holds after reading the file, and the solver's C is its three-mesh value for the net's cross-section times the length. The hand R is RS (1 + TC1 (T - T0)) L / (W + ΔW) with T0 = 300 K and the RS and TC1 of the SG13G2 Process Specification, section 2.13, which are 110 mΩ/sq and 3400 ppm/K for Metal1, 88 mΩ/sq and 3500 ppm/K for Metal2 to Metal5, 18 mΩ/sq and 3700 ppm/K for TopMetal1, and 11 mΩ/sq and 3800 ppm/K for TopMetal2. The hand C is ε0 [a (w/h) + b + c (w/h)^0.25 + d (t/h)^0.5] L with the committed coefficients and each layer's nominal t and h. The hand values were worked out from these inputs apart from ogwire's code. ``test_metal2_2mm_typical_against_hand`` and ``test_metal2_4mm_resistance_by_hand`` hold the Metal2 ones, and ``test_layer_net_against_hand`` holds R at the typical and slow corners and C of each net on the other layers below TopMetal2.

.. list-table::
   :header-rows: 1
   :widths: 20 11 11 11 12 12 12 11

   * - Net
     - SPEF R (Ω)
     - Hand R (Ω)
     - SPEF C (fF)
     - OpenSTA C (fF)
     - Solver C (fF)
     - Hand C (fF)
     - C error %
   * - metal1_2mm
     - 1607.47
     - 1607.47
     - 166.023
     - 166.023
     - 166.584
     - 166.023
     - -0.337
   * - metal2_2mm
     - 950.33
     - 950.33
     - 144.706
     - 144.706
     - 145.252
     - 144.706
     - -0.376
   * - metal2_4mm
     - 1900.66
     - 1900.66
     - 289.412
     - 289.412
     - 290.505
     - 289.412
     - -0.376
   * - metal3_2mm
     - 950.33
     - 950.33
     - 128.675
     - 128.675
     - 129.137
     - 128.675
     - -0.358
   * - metal4_2mm
     - 950.33
     - 950.33
     - 118.678
     - 118.678
     - 119.313
     - 118.678
     - -0.532
   * - metal5_2mm
     - 971.45
     - 971.45
     - 111.502
     - 111.502
     - 112.168
     - 111.502
     - -0.594
   * - topmetal1_2mm
     - 23.217
     - 23.217
     - 164.756
     - 164.756
     - 164.817
     - 164.756
     - -0.037
   * - topmetal2_1mm
     - 1.1078
     - 1.1078
     - 98.372
     - 98.372
     - 98.165
     - 98.372
     - +0.211
   * - topmetal2_5mm
     - 5.5389
     - 5.5389
     - 491.860
     - 491.860
     - 490.825
     - 491.860
     - +0.211

At 125 °C the 4 mm Metal2 net is 2570.2 Ω and at -40 °C 1465.4 Ω, each in its own corner's file.

5. Checks
=========

The outputs bench of signoff writes every file of both drivers afresh at the section counts of ``sections.json`` and reads it back. Its rows, in ``signoff/spef.limits.toml``, are listed below with the figures of the clean-clone run of ``.ci/run`` at commit 4b5e50b, which ended in SIGNOFF OPEN with every row of this bench met and only the pending row of section 3 of ``doc/timing.rst`` open.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 44

   * - Row
     - Bound
     - Figure
     - What it holds
   * - ``spef_c_worst_pct``
     - 5%
     - 0.594%
     - worst C that OpenSTA reads from a file against the solver, over nets and corners (an accuracy gate)
   * - ``spef_richardson_max_pct``
     - 0.3%
     - 0.081%
     - worst Richardson estimate of the nets' cross-section solves
   * - ``spef_r_worst_pct``
     - 0.1%
     - 1.3e-5%
     - worst R that OpenSTA's Elmore delay implies against R computed afresh from the stack file's sheet resistance, TC1 and width delta at the file's corner temperature
   * - ``spef_r_reader_worst_pct``
     - 0.1%
     - 2.8e-10%
     - the same for the sum of ``*RES`` that ogwire's own reader takes from each file, in the clean-clone run at commit bffb483
   * - ``spef_sta_messages``
     - 0
     - 0
     - warning and error lines of OpenSTA over all 54 reads, nine nets by two drivers by three corners
   * - ``spef_nets_written``
     - 9
     - 9
     - nets written, each also with a coverage row ``spef_written_NET`` that holds the files of both its drivers

Tests hold the rest, each named here once.

* ``test_metal2_4mm_resistance_by_hand``, ``test_metal2_2mm_typical_against_hand`` and ``test_layer_net_against_hand`` hold total R and C to hand values, and ``test_c_error_by_hand`` the capacitance error.
* ``test_deck_totals_equal_the_spef_totals`` holds the deck's total R and C to the SPEF's within 0.1%, on every net.
* ``test_opensta_reads_each_sample_net_as_written`` reads every net's SPEF of each driver with the typical Liberty and the netlist and fails on any warning or error line, and ``test_inverter_timed_as_its_liberty_cell`` holds the inverter's ``*CONN`` and netlist to sg13g2_inv_4 and pin Y.
* A SPEF with its ``*C_UNIT`` line missing fails naming the file and line (``test_missing_c_unit_case_fails_naming_file_and_line``), a net description with a non-numeric length fails naming the file, net and key (``test_non_numeric_length_fails``), and an ngspice log with no measurement fails naming the deck and the log line (``test_bad_log_fails_with_deck_and_line``).
* ``test_worst_takes_the_greatest_magnitude_in_either_order`` gives the worst net's error unequal values in both orders.

6. Planted faults
=================

The fault ``tests/faults/spef_units_ff_pf.patch`` writes each capacitance in pF under ``*C_UNIT 1 FF``. OpenSTA then holds every net's C a thousand times low, and in the same clean-clone run the row ``spef_c_worst_pct`` read 99.90% and failed, as signoff's fault check requires.

The exchange of w and t in the model evaluation, the fault of ``tests/faults/width_thickness_exchanged.patch``, was also run against this row, by the outputs bench's SPEF part on a patched copy at commit 080dcc5. The exchange changes the solver's capacitance of the 10 µm by 3 µm TopMetal2 cross-section by -9.1% in a homogeneous dielectric, but in the model it only swaps the arguments of the width and thickness terms, and it moves the TopMetal2 nets' model C by -3.1%, from +0.21% to -2.89% against the solver. The Metal2 nets move from -0.38% to +2.20%. The worst net then reads 2.89%, inside the 5% bound, so this row does not catch the exchange. Its gate is the held-out worst error, where the exchange reads 75.48% (``doc/models.rst``).

7. Limits
=========

The section count is found at the typical corner and the faster slew alone, and the same N serves the slow and fast files. The ``timed_buf`` bench converges each net again at every corner and both slews (``doc/timing.rst`` section 1). The wire R follows TC1 only, with no TC2 term. C is nominal at every corner, since the corner RC pairs of phase 2 are not built. OpenSTA has no Tcl command that gives a parasitic network's resistance, so its R above is the one its Elmore delay implies.
