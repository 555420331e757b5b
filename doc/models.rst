..  -------------------------------------------------------------------------
..  doc/models.rst
..  Per-layer wire models and the set_layer_rc Tcl
..  -------------------------------------------------------------------------

=====================
ogwire layer models
=====================

ogwire fits one line-to-ground capacitance model per SG13G2 routing layer, Metal1 to TopMetal2, to its own field solver in the real stack, and writes it with the resistance of process specification section 2.13 as set_layer_rc Tcl for OpenROAD. Every figure below comes from the run of ``python -m ogwire fit --report runs/models.md`` at commit 61114416c313, on a clean clone held to 2 CPUs (``taskset -c 0,1``) with an empty solver cache, whose report is ``runs/models.md``, unless another run is named.

1. Design
=========

The model keeps the form of van der Meijs and Fokkema, equation (4) of Line-to-Ground Capacitance Calculation for VLSI: A Comparison (E. Barke), with four coefficients per layer.

    C = ε0 [a (w/h) + b + c (w/h)^0.25 + d (t/h)^0.5]

Here w is the effective width W + ΔW, t the line's thickness and h the height of its bottom over the stack's ground plane. The exponents are held at the paper's 0.25 and 0.5, so the least-squares problem is linear and its minimum unique. The coefficients absorb the layered dielectric, so they are not the paper's. lmfit minimises the relative error over the training set, starting from the plain linear solution. Every layer met the 5% bound with these four terms, so none carries a further term.

The model refuses a geometry outside its fitted range rather than extrapolate. The range is w from the layer's narrowest effective width (minimum drawn width plus the smallest ΔW of section 2.13) to 30 µm (SG13G2 Layout Rules, rule Slt.c), and t and h within ±25% of nominal. TopMetal1's minimum width is 1.64 µm from rule TM1.a.

2. Training and held-out sets
=============================

Each geometry is solved in the resolved stack of ``build/stack.json``, stretched to its own t and h. Dielectric interfaces below the line scale with h, those beside it scale with t, and those above it move with the line's top, so each dielectric keeps its place relative to the line. A training geometry is solved on mesh 1 alone, the middle of the solver's three meshes, and the fit takes that value. Every tenth training geometry of the draw, from the first, is also solved on meshes 0 to 2, which makes 7 per layer. The Richardson estimate of its mesh 1 value must stay within 0.3%, or the fit fails. Every held-out geometry is solved on three meshes, and the Richardson estimate of its finest value must stay within 0.3%. The sets are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Set
     - Seed
     - Geometries per layer
   * - training
     - 6101
     - 64, w log-uniform over the range, t and h uniform within the band. Draws 1, 11, 21 and so on to 61 are the three-mesh tenth.
   * - held-out
     - 6202
     - 32. At the narrowest w, at the widest w and at their geometric mean, nominal t and h and the four corners of the t and h band make 15. The other 17 take one w in each of 17 equal log-width intervals, with t and h uniform within the band.

Each layer draws from its own stream of the seed. The held-out set never enters the fit. scikit-learn's KFold gives an 8-fold cross-validation of the training set, reported beside the held-out error.

3. Resistance
=============

R per unit length is the target sheet resistance over W + ΔW at the target ΔW of section 2.13, scaled by TC1 from T0 to the chosen temperature.

    R(T) = RS (1 + TC1 (T - T0)) / (W + ΔW)

T0 is 300 K, and two places of the SG13G2 Process Specification give it. Section 1.2 says that electrical measurements for process control are typically performed at T0 = 27 °C (300 K) and that temperature coefficients are extracted for -40 °C < T < 125 °C. The sheet resistances of section 2.13 take their measurement condition from attachment A.i, which states no temperature, so they stand at section 1.2's 300 K. Attachment A.af of section 4, the measurement condition of every metal's TC1, measures R from -40 °C to 125 °C and gives R(T) = R(T0) [1 + TC1 (T - T0) + TC2 (T - T0)²] with T0 = 300 K. ogwire reads T0 from attachment A.af, the place that ties it to TC1. At 125 °C, 4 mm of minimum-width Metal2 is 2.570 kΩ (``test_resistance_by_hand``).

4. Written files
================

``ogwire fit`` writes ``build/models/layers.json``: coefficients at five significant digits, ranges, the resistance inputs, the training, cross-validation and held-out errors, and the source of every stack value used. The same file is committed as ``models/layers.json`` (renewed by ``make renew``), and signoff's ``rebuilt`` check holds the two equal. The committed list of layers to write, the write width of each and the Liberty whose units the Tcl takes are in ``models/layers.toml``.

``ogwire write`` writes ``build/models/layer_rc.tcl`` for OpenROAD in the units of the typical Liberty, kΩ/µm and pF/µm for wires and kΩ for vias. It takes the place of the flow platform's ``setRC.tcl`` and holds the lines below, in this order.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Line
     - Value
   * - ``set_layer_rc -layer NAME -resistance R -capacitance C``, one per written layer
     - R of section 3 at the Liberty's nom_temperature of 25 °C, and C of the model, both at W + ΔW of the write width
   * - ``set_layer_rc -via NAME -resistance R`` for Via1 to Via4, TopVia1 and TopVia2
     - the target of SG13G2 Process Specification, section 2.14, 9 Ω for Via1 to Via4, 2.2 Ω for TopVia1 and 1.1 Ω for TopVia2
   * - ``set_wire_rc -signal -layers {...}`` and ``set_wire_rc -clock -layers {...}``
     - over the routing layers of ``models/layers.toml``, Metal2 to Metal5 as in the flow platform

The write width of each layer is the technology LEF's routing WIDTH, the width that the router draws. That is 0.16 µm on Metal1, 0.2 µm on Metal2 to Metal5, 1.64 µm on TopMetal1 and 2 µm on TopMetal2, each the layer's minimum width. ``models/layers.toml`` may set another width in µm under ``write_width``. A width below the layer's minimum width, or a table or key the listing does not know, stops the writer with a message.

C is the capacitance of an isolated line over the substrate, with no neighbour beside it and no metal above or below. A routed wire has both, so its total capacitance is higher than the value in the file. The coupling tables of phase 2 are to give that total, and ``signoff/pending`` lists them as ``unbuilt:phase2:line_to_line_coupling`` and ``unbuilt:phase2:crossover_coupling``. The file's header says the same.

set_wire_rc gives OpenROAD's placement estimate one R and one C per direction, each the mean of the routing layers that run that way in the technology LEF (Metal3 and Metal5 horizontal, Metal2 and Metal4 vertical). Without these lines ``estimate_parasitics -placement`` takes zero wire capacitance and warns once (EST-0018). set_wire_rc stops unless a design is linked, so the file is sourced after the design is read, as the flow's load_design does. Section 2.14 gives no temperature coefficient for vias, so via R is the same at every temperature.

A test reads the small placed design ``tests/cases/placed_chain.def`` (seven sg13g2 cells, eight nets), sources the file and runs the placement estimate. Every net must carry wire capacitance and openroad must print no warning. The net n_across runs 102.299 µm horizontally and 0.300 µm vertically and carries 6162 aF, the hand value from the two directions' mean C of the committed layer models (``test_placement_estimate_by_hand``).

The header names each layer left out. For such a layer the file sets nothing, so OpenROAD's estimator holds zero R and C for it and its database keeps the technology LEF's values. The header also holds the table of section 6 and the source of each via value.

5. Fit results
==============

The errors are the model, evaluated through the writers' own function with the five-digit coefficients, against the solver. The training errors are taken against mesh 1 and the held-out errors against the finest mesh. The last column but one is the worst Richardson estimate of the mesh 1 value over the layer's three-mesh tenth.

.. list-table::
   :header-rows: 1
   :widths: 13 9 9 9 9 11 11 14 15

   * - Layer
     - a
     - b
     - c
     - d
     - Training worst
     - 8-fold worst
     - Mesh 1 estimate
     - Held-out worst
   * - Metal1
     - 4.1262
     - 2.898
     - 3.9102
     - 5.6436
     - 0.95%
     - 1.29%
     - 0.177%
     - 1.26%
   * - Metal2
     - 4.0951
     - 2.7857
     - 4.164
     - 5.4869
     - 0.87%
     - 1.04%
     - 0.174%
     - 1.40%
   * - Metal3
     - 4.0761
     - 2.6942
     - 4.2149
     - 5.551
     - 0.76%
     - 0.83%
     - 0.175%
     - 1.56%
   * - Metal4
     - 4.0093
     - 2.4848
     - 4.3479
     - 5.8411
     - 1.08%
     - 1.49%
     - 0.166%
     - 1.51%
   * - Metal5
     - 3.9714
     - 2.4931
     - 4.3668
     - 5.7026
     - 1.31%
     - 1.60%
     - 0.165%
     - 1.78%
   * - TopMetal1
     - 3.9153
     - 2.8435
     - 3.316
     - 5.7429
     - 1.36%
     - 1.45%
     - 0.152%
     - 1.58%
   * - TopMetal2
     - 3.9704
     - 2.6463
     - 1.8971
     - 6.0781
     - 1.15%
     - 1.18%
     - 0.153%
     - 1.83%

The worst held-out error over the seven layers is 1.83%, on TopMetal2 at the narrowest width with t and h at 0.75 of nominal, against the bound of 5%. TopMetal1's worst, 1.58%, lies at the middle width with t and h at 0.75 of nominal. The worst Richardson estimate of a mesh 1 training value is 0.177%, on Metal1, and that of a held-out solve is 0.084%.

6. Single value per layer
=========================

set_layer_rc carries one R and one C per layer, so a line of another width is off by the amount below, in percent of the model at that drawn width. The widths are 1, 3 and 10 times the minimum width and 30 µm. The table is section 2 of ``runs/models.md``, the same as the header of the file that ``ogwire write`` writes from the committed model file, with every layer at its LEF routing WIDTH.

.. list-table::
   :header-rows: 1
   :widths: 14 10 9 9 9 10 9 9 9 10

   * - Layer
     - Write W
     - R 1x
     - R 3x
     - R 10x
     - R 30 µm
     - C 1x
     - C 3x
     - C 10x
     - C 30 µm
   * - Metal1
     - 0.16 µm
     - 0
     - +235.3
     - +1058.8
     - +21941.2
     - 0
     - -18.3
     - -45.1
     - -93.0
   * - Metal2
     - 0.2 µm
     - 0
     - +217.4
     - +978.3
     - +16195.7
     - 0
     - -16.3
     - -40.4
     - -89.1
   * - Metal3
     - 0.2 µm
     - 0
     - +217.4
     - +978.3
     - +16195.7
     - 0
     - -14.6
     - -36.2
     - -86.2
   * - Metal4
     - 0.2 µm
     - 0
     - +217.4
     - +978.3
     - +16195.7
     - 0
     - -13.7
     - -33.7
     - -83.8
   * - Metal5
     - 0.2 µm
     - 0
     - +222.2
     - +1000.0
     - +16555.6
     - 0
     - -13.2
     - -32.0
     - -81.7
   * - TopMetal1
     - 1.64 µm
     - 0
     - +213.0
     - +958.4
     - +1841.6
     - 0
     - -22.9
     - -53.8
     - -68.1
   * - TopMetal2
     - 2 µm
     - 0
     - +215.1
     - +967.7
     - +1505.4
     - 0
     - -19.2
     - -49.0
     - -59.2

A route that mixes widths on one layer needs SPEF or per-net extraction, not this single value.

7. Kit tables against the solver
================================

The kit ships three further sets of line-to-ground capacitance, set below beside the solver at the minimum drawn width in aF/µm, with each table's error against the solver. The solver takes W + ΔW at nominal t and h. The technology LEF gives CPERSQDIST W + 2 EDGECAPACITANCE, the Magic extraction rules (nominal variant) area W + 2 perimeter to substrate, and the OpenRCX rules the widest-spacing row of Metal N OVER 0, Metal N being the N-th routing layer of the LEF, read as twice the fringe column plus the coupling, which is zero there. The OpenRCX file does not say whether its fringe is per edge or per line, and per edge is assumed. This is a finding, not a gate, and ``runs/models.md`` section 3 gives the LEF and Magic values at all four widths.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 20 20 20

   * - Layer
     - W
     - Solver
     - LEF
     - Magic
     - OpenRCX
   * - Metal1
     - 0.16 µm
     - 83.3
     - 68.8 (-17.4%)
     - 84.8 (+1.8%)
     - 85.7 (+2.9%)
   * - Metal2
     - 0.2 µm
     - 72.6
     - 93.0 (+28.1%)
     - 73.2 (+0.8%)
     - 81.5 (+12.3%)
   * - Metal3
     - 0.2 µm
     - 64.6
     - 92.0 (+42.5%)
     - 65.1 (+0.8%)
     - 78.1 (+20.9%)
   * - Metal4
     - 0.2 µm
     - 59.7
     - 91.8 (+53.9%)
     - 60.0 (+0.5%)
     - 75.5 (+26.5%)
   * - Metal5
     - 0.2 µm
     - 56.1
     - 88.8 (+58.4%)
     - 56.5 (+0.7%)
     - 74.4 (+32.6%)
   * - TopMetal1
     - 1.64 µm
     - 82.4
     - 110.8 (+34.5%)
     - 84.0 (+2.0%)
     - 82.5 (+0.2%)
   * - TopMetal2
     - 2 µm
     - 67.7
     - 90.1 (+33.0%)
     - 68.8 (+1.6%)
     - 61.5 (-9.2%)

The Magic rules lie within 2.0% of the solver at minimum width on every layer and drift to between -2.4% and -15.3% at the three wider widths. The LEF's values lie 17% low to 58% high at minimum width.

The OpenRCX column is read from the flow platform's rule file ``IHP_rcx_patterns.rules`` (``rcx_patterns.rules`` links to it), and its rows are not alike on every layer. On three layers the fringe column levels off before the table ends, with zero coupling, so the widest row is an isolated line. Their last values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 30 32

   * - Layer
     - Table
     - Spacings of the level rows
     - Fringe
   * - Metal1
     - Metal 1 OVER 0
     - 1.8 and 2.16 µm
     - 42.85 aF/µm
   * - TopMetal1
     - Metal 6 OVER 0
     - 13.12, 16.4 and 19.68 µm
     - 41.27 aF/µm
   * - TopMetal2
     - Metal 7 OVER 0
     - 12, 16, 20 and 24 µm
     - 30.75 aF/µm

Read per edge, the Metal1 and TopMetal1 rows lie within 2.9% and 0.2% of the solver, where a per-line reading would put them near half of it, and this supports the per-edge reading. TopMetal2 lies 9.2% low read per edge and 55% low read per line.

The tables Metal 2 OVER 0 to Metal 5 OVER 0 stop at 2.52 µm, and their fringe column is still falling over the last step, as listed below. A neighbour at 2.52 µm thus still bears on the line, and the +12.3% to +32.6% of these four layers set a row with a neighbour against the solver's isolated line. They are not the error of an isolated-line value, which the file does not give.

.. list-table::
   :header-rows: 1
   :widths: 16 22 20 20 22

   * - Layer
     - Table
     - Fringe at 2.1 µm
     - Fringe at 2.52 µm
     - Change
   * - Metal2
     - Metal 2 OVER 0
     - 42.29 aF/µm
     - 40.77 aF/µm
     - -3.6%
   * - Metal3
     - Metal 3 OVER 0
     - 41.13 aF/µm
     - 39.03 aF/µm
     - -5.1%
   * - Metal4
     - Metal 4 OVER 0
     - 39.74 aF/µm
     - 37.74 aF/µm
     - -5.0%
   * - Metal5
     - Metal 5 OVER 0
     - 39.45 aF/µm
     - 37.19 aF/µm
     - -5.7%

8. Checks
=========

signoff holds the model with the rows below. The held-out row is an accuracy gate and never stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Row
     - Bound
     - Figure
   * - ``heldout_worst_pct``
     - at most 5%
     - worst held-out error over the written layers, through the writers' evaluation on ``build/models/layers.json``, no refit
   * - ``layers_written``
     - exactly 7
     - layers on the list that the coefficient file models
   * - ``written_metal1`` to ``written_topmetal2``
     - 1
     - one coverage row per conductor
   * - ``layers_richardson_max_pct``
     - at most 0.3%
     - worst Richardson estimate of the held-out solves
   * - ``tcl_readback_max_pct``
     - at most 0.1%
     - the Tcl written afresh and loaded in openroad after the technology LEF, the typical Liberty and an empty linked design, which set_wire_rc needs. Each layer's R and C and each via's R are read back with ``est::layer_resistance`` and ``est::layer_capacitance``, and the signal and clock wire RC as the mean that OpenROAD holds over the two directions

The planted fault ``width_thickness_exchanged.patch`` swaps w/h and t/h in the model evaluation. In the clean-clone run of ``.ci/run`` at commit 6ff6a5c on 2 CPUs it moved ``heldout_worst_pct`` from 1.83% to 75.48% and failed the row. The readback in that run was within 4.6e-6 %.

9. Speed
========

The run named at the top measured the times below on 2 CPUs. The row for commit b6091dc is the fit as it was before the training set moved to mesh 1, run from an empty cache with ``ogwire fit --workers 2`` under ``taskset -c 4,5`` while other work shared the machine's other cores.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Item
     - Time or rate
     - Conditions
   * - fit and held-out, seven layers
     - 49.7 s
     - 672 solves, 399 of them on mesh 1 alone, none from the cache
   * - the same at commit b6091dc
     - 93.0 s
     - 672 solves, all on three meshes, none from the cache
   * - model evaluation
     - 577,089 per second
     - one thread
   * - one solver solve
     - 0.321 s
     - Metal2 at 1 µm, three meshes
   * - one mesh 1 solve
     - 0.081 s
     - Metal2 at 1 µm

The model is about 185,000 times faster than a three-mesh solve. The fit's time moves between runs with the load on the machine. Three runs of the new fit beside other work took 48.6 s to 53.5 s, and a second run at commit b6091dc took 103.8 s.

10. Not covered
===============

The Tcl carries R at 25 °C only, so OpenROAD reading it at the slow corner (125 °C) takes wire R 26% low. Per-corner values are ``set_layer_rc -corner`` of phase 2, pending as ``unbuilt:phase2:corner_rc_pairs``. The model is nominal in C; its ±25% band in t and h is there for the corner pairs of phase 2, which are not built. The file sets no resistance for Cont, because section 2.14 gives one value per contact type and none per layer, so OpenROAD's estimator holds zero for it as it does under the platform's ``setRC.tcl``.
