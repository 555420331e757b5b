..  -------------------------------------------------------------------------
..  doc/timing.rst
..  Timed sample nets: ngspice against OpenSTA
..  -------------------------------------------------------------------------

==========================
ogwire timed sample nets
==========================

ogwire ties each written sample net to a delay with three drivers, the kit's sg13g2_buf_4, ogw_inv4, an inverter of our own, and ogw_follower, an npn13G2 emitter follower of our own. The two CMOS drivers drive the net's RC ladder into an sg13g2_buf_1 in ngspice, and OpenSTA times the same net from the shipped Liberty and the SPEF that ``ogwire write`` left for that corner and driver, once with its default delay calculator and once with Arnoldi. The follower has no timing view, and section 10 sets it out on its own. Every figure below comes from the run of ``python -m ogwire time --report runs/timing.md`` at the commit that ``runs/timing.md`` names, unless another run is named. signoff's ``timed_buf`` and ``timed_inv`` benches gave the same worst figure for every row in the clean-clone ``.ci/run`` at commit 4b5e50b, and ``timed_follower`` in the one at commit 4790428.

1. Design
=========

The CMOS drivers are the ``[[driver]]`` tables of ``decks/nets.toml``, and each net lists the drivers that time it. The follower is described in ``decks/follower.toml``, which names its nets. The drivers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 20 20

   * - Driver
     - ngspice netlist
     - Timed by OpenSTA as
     - Pins
   * - sg13g2_buf_4
     - the kit's standard-cell netlist
     - sg13g2_buf_4
     - A to X
   * - ogw_inv4
     - ``decks/cells/ogw_inv4.spice``
     - sg13g2_inv_4
     - A to Y
   * - ogw_follower
     - ``decks/cells/ogw_follower.spice``
     - none (section 10)
     - IN to OUT

ogw_inv4 is one sg13_lv_pmos and one sg13_lv_nmos, the kit's PSP low-voltage devices, sized as the kit's sg13g2_inv_4 with w = 4.48 µm and 2.96 µm, l = 0.13 µm, four gate fingers each and that cell's drain and source areas and perimeters. It carries no multiplier. ``ogwire/timing/cells.py`` reads the netlist and refuses one with no NMOS or no PMOS, a device of another model or a device with ``m``. Its ports are Y A VDD VSS, those of the kit's sg13g2_inv_4 netlist in the same order, so that it stands in for that cell in any deck or netlist unchanged. Every deck connects a cell's input, output, VDD and VSS, so a cell with a port missing, repeated or extra, or a cell of our own whose ports differ from the kit cell's or lie in another order, is refused with its file and subcircuit line before any run. A supply left off the port list would otherwise float inside the subcircuit and fail only in the measurements, after every run. On each model ladder of the inverter's nets, the kit's own sg13g2_inv_4 netlist also drives the same ladder from the same input, so that the inverter is held to the cell whose Liberty times it.

The sample nets and corners are those of ``doc/spef.rst`` sections 1 and 2. Each net is timed with each driver at two input slews, 0.0966 ns and 0.3294 ns, the second and fourth entries of the driver's ``index_1`` in the corner's Liberty, and at both edges. The two Liberty cells share that index.

Four ngspice decks serve each net, driver, slew and corner, and each run has its own folder. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - Deck
   * - model ladder
     - ``decks/far_end.spice``, with the ladder of ``decks/ladder.spice`` built from the layer model, R at the corner's temperature and C nominal. The ladder starts at 20 π sections and doubles until both edges' far-end delays move less than 0.2%, so this takes two runs or more.
   * - solver ladder
     - the same deck at the section count reached, with C taken from the solver's capacitance of the net's cross-section on three meshes
   * - lumped load
     - ``decks/lumped.spice``, the driver alone into one capacitor equal to the net's total C plus the receiver's pin capacitance of the Liberty
   * - kit cell
     - for ogw_inv4 only, the model-ladder deck at the section count reached, with the kit's sg13g2_inv_4 netlist in the driver's place
   * - OpenSTA
     - ``sta/time_net.tcl`` on the two-cell netlist and the net's SPEF of the corner and driver, and ``sta/time_lumped.tcl`` on the driver alone with ``set_load`` of the lumped capacitor, each run twice, with the default delay calculator ``dmp_ceff_elmore`` and with ``arnoldi``

The flow times this kit's NLDM Liberty with OpenSTA's default calculator, which reduces the wire to a pi model and drives an effective capacitance with the table. Arnoldi reduces the same wire to a few poles. Each calculator is a class of paths of its own, and its rows are held apart. Each script prints the calculator it set, and the reader refuses a report of another one.

The input is a linear ramp whose 20% to 80% time is the slew, rising and then falling in one run. Delays are taken at 50% of the supply. ngspice gives them by input edge and OpenSTA by output edge, so each path is listed by its edge at the driver output and the receiver pin, and the input edge that gives it comes from the ``timing_sense`` of the Liberty arc. For sg13g2_buf_4 the two are the same edge, and for ogw_inv4 the output fall comes from the input rise. The path delay runs from the input to the receiver pin, the net delay from the driver output to the receiver pin, and the lumped delay from the input to the driver output. OpenSTA's path is the arrival at ``receiver/A`` of ``report_checks``, its net arc that row's delay, and its lumped delay the cell arc of the driver into the port load.

SPEF ``*CONN`` and the two-cell netlist name the driver's output pin and the cell that OpenSTA times, so ``ogwire write`` writes each net once per driver, as ``build/spef/DRIVER/NET_CORNER.spef`` and ``build/spef/DRIVER/NET.v``. The files of one net differ only in those lines. Their section count is the net's, converged with its first driver at the typical corner (``doc/spef.rst``).

The deck takes its device models and cells from one of two sources. Under signoff they are ``$SIGNOFF_HEADER`` (every corner library, the temperature and ``vdd``) and ``$SIGNOFF_NETLIST`` (the driver), with sg13g2_buf_1, and sg13g2_inv_4 for the kit-cell run, taken from the kit's standard-cell netlist. For ogw_inv4, signoff's cell netlist is a file that includes ``decks/cells/ogw_inv4.spice`` from the ``[[cell]]`` entry of ``signoff/ogwire.toml``, and the bench follows its ``.include`` lines to find the driver. ``ogwire time`` uses the corner's section of ``cornerMOSlv.lib``, the kit's standard-cell netlist and the netlist of a driver of our own. Both gave the same delays, within one part in a million, on the 4 mm Metal2 net at the slow corner (``test_signoff_devices_give_the_kit_delays``).

2. Operation
============

The ``timed_buf`` and ``timed_inv`` benches of ``signoff/ogwire.toml`` run at each ``[[corner]]``, each on the nets of its driver. ``timed_inv`` times with OpenSTA's default calculator alone (``--calculator dmp_ceff_elmore``), for the reason of section 3. Each bench holds signoff's corner name, process, supply and temperature to ``decks/corners.toml`` and fails on any difference. It reads the SPEF of each net at that corner from its driver's folder of ``build/spef`` and fails if the file names another corner or its totals differ from the layer model's by more than one part in a million. The runs go to ``$SIGNOFF_DIR``, one process per CPU that the bench may use. The ``timed_follower`` bench of the emitter follower is set out in section 10.2.

``ogwire time`` runs the same code at every corner and for every driver, or for those given with ``--corner`` and ``--driver``, into ``build/timing/`` and writes the report with ``--report``. It times every driver by both calculators. It needs the SPEF files of ``ogwire write``. It refuses a corner given twice.

Before the first ngspice run, the bench and the command read and check every input they will use, at every corner they will time. These are the corner's Liberty (its slew thresholds of 20% and 80% with no derating, its delay thresholds of 50%, the driver's slew index, arc sense, drive and the receiver's pin capacitance), the ports of the driver, the receiver and a driver's kit cell in their netlists, each held to its Liberty cell's pins and both supplies, each net's SPEF of that corner with its totals against the layer model, and each net's two-cell netlist. A bad input fails naming the net and corner, with no run started.

3. Rows
=======

The rows of sg13g2_buf_4 are in ``signoff/timing.limits.toml`` and each holds at every corner, over the nine nets, both slews and both edges. Rows named for a calculator hold its paths alone. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 46 10 10

   * - Row
     - Compared
     - Bound
     - Kind
   * - ``timed_buf_path_error_dmp_pct``, ``timed_buf_path_error_arnoldi_pct``
     - OpenSTA path against the ngspice path with the model ladder
     - 20%
     - accuracy gate
   * - ``timed_buf_path_less_cell_dmp_pct``, ``timed_buf_path_less_cell_arnoldi_pct``
     - path error with the lumped cell-delay error, by the same calculator, taken out of OpenSTA's path
     - 10%
     - accuracy gate
   * - ``timed_buf_wire_model_pct``
     - ngspice path with the model ladder against the same with the solver ladder, over the greater of the delay and 40 ps
     - 5%
     - accuracy gate
   * - ``timed_buf_ladder_change_pct``
     - change of the far-end delay at the last doubling of the sections
     - 0.2%
     - gate
   * - ``timed_buf_sta_messages``
     - warning and error lines of OpenSTA
     - 0
     - gate
   * - ``timed_buf_net_arc_error_dmp_pct``, ``timed_buf_net_arc_error_arnoldi_pct``
     - OpenSTA net arc against ngspice, over the greater of the delay and 40 ps
     - 10%
     - recorded
   * - ``timed_buf_lumped_error_dmp_pct``, ``timed_buf_lumped_error_arnoldi_pct``
     - shipped Liberty cell delay into the lumped load against ngspice
     - 10%
     - recorded
   * - ``timed_buf_index_error_pct``
     - shipped Liberty cell delay at its own grid points against ngspice (section 6)
     - 10%
     - recorded
   * - ``timed_buf_nets``, ``timed_buf_NET``, ``timed_buf_index_points``
     - nets timed and grid points simulated at the corner
     - 9, 1 each, 16
     - coverage

The rows of ogw_inv4 are in ``signoff/inverter.limits.toml``, named ``timed_inv_`` in place of ``timed_buf_``, with the default calculator's rows alone. Two rows are its own, and two count its paths. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 46 10 10

   * - Row
     - Compared
     - Bound
     - Kind
   * - ``timed_inv_kit_cell_rise_pct``, ``timed_inv_kit_cell_fall_pct``
     - ngspice path of ogw_inv4 against that of the kit's sg13g2_inv_4 netlist on the same model ladder, by output edge
     - 2%
     - accuracy gate
   * - ``timed_inv_paths_dmp``, ``timed_inv_paths_arnoldi``
     - paths timed by each calculator at the corner
     - 36, 36
     - coverage

The specification bounds the path error at 10%, and allows one wider bound of at most 20% for a class of paths that miss only because the shipped Liberty's cell delay differs from ngspice. The paths through sg13g2_buf_4 are such a class by either calculator. Into the net's own lumped load, the Liberty's delay reads up to 14.0% above ngspice, and at its own grid points up to 14.4% (section 6). Each calculator's class therefore takes 20%, and its reason is a gate of its own. With the lumped cell error taken out of OpenSTA's path, every path must stay within 10%, so the wider bound stands only while the Liberty's cell delay explains the miss. The wire-model row is the gate that ties the wire itself to a delay, since its two runs differ only in the wire's capacitance.

The paths through sg13g2_inv_4 by the default calculator are such a class too. Into the lumped load that Liberty reads up to 15.36% above ngspice on ogw_inv4, and at its own grid points up to 15.56%, and with that error taken out every path stays within 6.43%. By Arnoldi the same paths read up to 27.68% above ngspice, and 21.09% with the lumped error taken out, so that class misses even the wider bound and its miss is not the Liberty's alone. Arnoldi is therefore left out of ``timed_inv``, its coverage row ``timed_inv_paths_arnoldi`` fails at 0 and stands on ``signoff/pending`` with that error, and ``ogwire time`` goes on measuring it. The miss lies on the arcs where Arnoldi takes its fallback driver model, which sg13g2_inv_4's tables give on 91 of the class's 108 arcs (section 5).

The 40 ps floor makes the wire-model bound 5% or 2 ps, whichever is larger. The net arc takes the same floor, since the net arcs of the TopMetal1 and TopMetal2 nets are 0.04 ps to 2.7 ps and a relative error of them means nothing.

4. Results with sg13g2_buf_4
============================

The worst ngspice figures at each corner are listed below, in percent, with the path that gave each.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - typ
     - slow
     - fast
   * - wire-model delay
     - −0.298, metal5_2mm 0.0966 ns rise
     - −0.313, metal5_2mm 0.0966 ns rise
     - −0.282, metal2_4mm 0.0966 ns fall
   * - ladder change
     - 0.015, metal2_4mm 0.0966 ns fall
     - 0.015, metal2_4mm 0.0966 ns fall
     - 0.013, metal2_4mm 0.0966 ns fall

The worst OpenSTA figures at each corner are listed below, in percent, by the default calculator and by Arnoldi side by side.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Figure
     - typ, default
     - typ, Arnoldi
     - slow, default
     - slow, Arnoldi
     - fast, default
     - fast, Arnoldi
   * - path error
     - +13.81
     - +18.79
     - +14.13
     - +18.45
     - +12.13
     - +17.20
   * - path less cell
     - −4.98
     - +9.90
     - −4.58
     - +9.15
     - −5.21
     - +8.96
   * - net arc error
     - −14.25
     - +20.04
     - −13.63
     - +16.69
     - −14.80
     - +21.99
   * - lumped cell delay
     - +13.65
     - +13.65
     - +13.96
     - +13.96
     - +11.95
     - +11.95

The default calculator's worst path at every corner is topmetal2_1mm at 0.0966 ns rising, where the net arc is 0.06 ps and the path is the cell arc into the net's load. On the nets of Metal1 to Metal5 its net arc reads below ngspice, by up to 14.80%, where Arnoldi's reads above, by up to 21.99%. The two calculators drive one capacitor through the same table, so their lumped figures agree. OpenSTA is slower than ngspice on every path at every corner by either calculator. Every net reached 40 sections at the first doubling. The wire-model difference is the model's capacitance error on each net's cross-section (``doc/spef.rst`` section 4) seen through the delay.

The worst figures of each net over the three corners, both slews and both edges are listed below, in percent. ``runs/timing.md`` section 2.2 gives them corner by corner, and sections 2.3 to 2.5 give every path.

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 16 18 16

   * - Net
     - Layer
     - Path error, default
     - Path error, Arnoldi
     - Path less cell, Arnoldi
     - Wire model
   * - metal1_2mm
     - Metal1
     - +4.94
     - +11.06
     - +3.72
     - −0.220
   * - metal2_2mm
     - Metal2
     - +7.80
     - +18.79
     - +9.90
     - −0.221
   * - metal2_4mm
     - Metal2
     - +3.51
     - +11.23
     - +6.34
     - −0.293
   * - metal3_2mm
     - Metal3
     - +8.69
     - +18.63
     - +9.31
     - −0.200
   * - metal4_2mm
     - Metal4
     - +8.89
     - +18.52
     - +8.89
     - −0.287
   * - metal5_2mm
     - Metal5
     - +8.99
     - +18.55
     - +8.71
     - −0.313
   * - topmetal1_2mm
     - TopMetal1
     - +11.08
     - +11.01
     - +0.09
     - −0.021
   * - topmetal2_1mm
     - TopMetal2
     - +14.13
     - +14.12
     - +0.18
     - +0.092
   * - topmetal2_5mm
     - TopMetal2
     - +6.08
     - +6.03
     - +0.16
     - +0.167

Every layer meets every gate at every corner by both calculators. The default calculator's path less cell lies between −5.21% and +0.19% on every net. Arnoldi's path less cell comes nearest to the 10% gate on the falling edge at 0.0966 ns. On the 2 mm nets of Metal3 to Metal5 it reads 8.39% to 9.31% there at every corner, where Arnoldi's net arc reads 14.4% to 16.9% above ngspice and the default calculator's 10.4% to 10.9% below. On the 2 mm Metal2 net it reads 9.90% at typ but 1.31% at slow and 1.46% at fast. That falling arc's ratio rslew/rdelay (section 5) is 0.9998 at typ, 1.0002 at slow and 1.0194 at fast, so it crosses 1 between typ and slow, and Arnoldi takes the fallback driver model at typ alone. The 1.6 µm wide TopMetal1 line carries 23 Ω at typ, and like the TopMetal2 nets its path is the cell arc into a lumped load.


5. Results with ogw_inv4
========================

The worst ngspice figures of ogw_inv4 at each corner are listed below, in percent, with the path that gave each.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - typ
     - slow
     - fast
   * - wire-model delay
     - −0.400, metal5_2mm 0.0966 ns rise
     - −0.433, metal5_2mm 0.0966 ns rise
     - −0.369, metal5_2mm 0.0966 ns rise
   * - ladder change
     - 0.018, metal2_4mm 0.0966 ns fall
     - 0.018, metal2_4mm 0.0966 ns fall
     - 0.017, metal2_4mm 0.0966 ns fall
   * - against the kit cell, rise
     - 0.000
     - 0.000
     - 0.000
   * - against the kit cell, fall
     - 0.000
     - 0.000
     - 0.000

ogw_inv4 and the kit's sg13g2_inv_4 netlist hold the same devices at the same sizes, so their paths agree to the last printed digit on every net, slew and edge. The row guards the netlist of our own against a change of its devices (ogwire design review, finding R10).

The worst OpenSTA figures at each corner are listed below, in percent, by the default calculator, which ``timed_inv`` gates, and by Arnoldi, which ``ogwire time`` records alone.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Figure
     - typ, default
     - typ, Arnoldi
     - slow, default
     - slow, Arnoldi
     - fast, default
     - fast, Arnoldi
   * - path error
     - +15.62
     - +27.28
     - +14.15
     - +27.68
     - +14.38
     - +25.88
   * - path less cell
     - −5.66
     - +19.92
     - −5.31
     - +21.09
     - −6.43
     - +17.83
   * - net arc error
     - −14.25
     - +34.20
     - −13.51
     - +30.35
     - −10.93
     - +32.70
   * - lumped cell delay
     - +15.36
     - +15.36
     - +14.01
     - +14.01
     - +14.16
     - +14.16

The default calculator's worst path is a TopMetal net at every corner, topmetal2_1mm at typ and topmetal1_2mm at slow and fast, where the path is the cell arc into the net's load and the lumped figure explains it to within 0.3%. Arnoldi's worst paths lie on the resistive nets of Metal1 and Metal2, on the output fall, where its net arc reads up to 34.20% above ngspice. On the same nets with sg13g2_buf_4 its net arc read up to 21.99% above (section 4). The gap follows the driver model that Arnoldi takes on each arc, set out at the end of this section.

The worst figures of each net over the three corners, both slews and both edges are listed below, in percent. ``runs/timing.md`` section 3.2 gives them corner by corner, and sections 3.4 to 3.6 give every path.

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 16 18 16

   * - Net
     - Layer
     - Path error, default
     - Path less cell, default
     - Path error, Arnoldi
     - Wire model
   * - metal1_2mm
     - Metal1
     - +9.74
     - −6.43
     - +27.28
     - −0.276
   * - metal2_2mm
     - Metal2
     - +11.29
     - −2.95
     - +25.45
     - −0.291
   * - metal2_4mm
     - Metal2
     - +7.44
     - −5.90
     - +27.68
     - −0.336
   * - metal3_2mm
     - Metal3
     - +11.21
     - −3.71
     - +25.35
     - −0.270
   * - metal4_2mm
     - Metal4
     - +10.52
     - −4.70
     - +25.27
     - −0.393
   * - metal5_2mm
     - Metal5
     - +8.72
     - −5.66
     - +25.34
     - −0.433
   * - topmetal1_2mm
     - TopMetal1
     - +14.38
     - +0.30
     - +14.74
     - −0.028
   * - topmetal2_1mm
     - TopMetal2
     - +15.62
     - +0.27
     - +15.62
     - +0.137
   * - topmetal2_5mm
     - TopMetal2
     - +13.48
     - +0.08
     - +13.58
     - +0.190

Every layer meets every gate of ``timed_inv`` at every corner. The wire-model figures are a little larger than the buffer's, up to −0.433% against −0.313%, on the same model capacitance error.

Arnoldi drives the reduced net from a driver model that it takes from the driver's Liberty arc at the input slew and the net's total load Ctot, the wire's C and the receiver's pin (``ar1_ceff_delay`` in OpenSTA's ``dcalc/ArnoldiDelayCalc.cc``, read for this and not copied). The delay resistance rdelay is the growth of the delay table from Ctot/2 to Ctot over Ctot/2. The slew resistance rslew is the table's slew at Ctot over ln(0.8/0.2) Ctot, the Liberty's 20% and 80% thresholds with no derating, so that one pole of rslew and Ctot gives the table's slew. Where rslew is below rdelay, OpenSTA drives the net through rslew from an input ramp about 0.46 rslew Ctot long, the longest whose output still gives the table's slew, and takes Ctot itself as Ceff with no iteration. This is the fallback branch. Otherwise it drives through rdelay and iterates Ceff three times, the ceff branch. OpenSTA looks both tables up bilinearly in slew and load, extending the end interval outside the index, which no arc of the sample nets reaches. ``ogwire/timing/arnoldi.py`` computes the two resistances the same way, and ``ogwire time`` lists the ratio rslew/rdelay and the branch beside each Arnoldi path.

``test_opensta_takes_our_branch_and_resistance`` holds the computation against OpenSTA 3.1.0's debug print on the 2 mm Metal2 net at typ and 0.0966 ns, with each driver. OpenSTA's Ctot is the SPEF's wire C and the receiver's rise or fall capacitance range of the edge, and it prints one drive per edge at the range's minimum and one at its maximum. At OpenSTA's own Ctot, our r matched the printed r within one part in ten million on all eight drives, against the one part in a million that the test holds, and the branch agreed on each. The drives at the maximum, which the path takes, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 16 14 12 14

   * - Driver
     - Edge
     - OpenSTA Ctot (fF)
     - OpenSTA r (Ω)
     - Our rslew/rdelay
     - Branch
     - OpenSTA Ceff (fF)
   * - ogw_inv4
     - rise
     - 147.156
     - 781.97
     - 0.9686
     - fallback
     - 147.156
   * - ogw_inv4
     - fall
     - 147.118
     - 613.36
     - 0.8839
     - fallback
     - 147.118
   * - sg13g2_buf_4
     - rise
     - 147.156
     - 736.50
     - 1.0691
     - ceff
     - 82.741
   * - sg13g2_buf_4
     - fall
     - 147.118
     - 606.57
     - 0.99996
     - fallback
     - 147.118

On the fallback OpenSTA printed no iteration and Ceff equal to Ctot, and on the ceff arc it printed three iterations with r equal to rdelay. Our own Ctot takes the pin's ``capacitance`` attribute and lies 0.15 fF to 0.19 fF below OpenSTA's maximum. Over the 216 arcs below, that moves the ratio by at most 0.0007 and changes no branch.

The ratio over the nine nets, both slews and both edges, computed at each path's lumped load from the committed models, is listed below with the number of the 36 arcs that take the fallback.

.. list-table::
   :header-rows: 1
   :widths: 24 16 30 30

   * - Driver
     - Corner
     - rslew/rdelay
     - Fallback arcs
   * - sg13g2_buf_4
     - typ
     - 0.9068 to 1.1138
     - 11
   * - sg13g2_buf_4
     - slow
     - 0.9242 to 1.0804
     - 12
   * - sg13g2_buf_4
     - fast
     - 0.9169 to 1.1176
     - 11
   * - ogw_inv4
     - typ
     - 0.6949 to 1.0648
     - 30
   * - ogw_inv4
     - slow
     - 0.6961 to 1.0522
     - 29
   * - ogw_inv4
     - fast
     - 0.7454 to 1.0706
     - 32

The inverter's falls take the fallback on 53 of 54 arcs and its rises on 38 of 54, the buffer's falls on 29 of 54 and its rises on 5 of 54. Set beside the paths of ``runs/timing.md``, made at commit bffb483, Arnoldi's figures on the nets of Metal1 to Metal5 split by branch as listed below, in percent, over the three corners.

.. list-table::
   :header-rows: 1
   :widths: 22 16 12 25 25

   * - Driver
     - Branch
     - Paths
     - Path error
     - Path less cell
   * - sg13g2_buf_4
     - fallback
     - 22
     - +11.57 to +18.79
     - +4.45 to +9.90
   * - sg13g2_buf_4
     - ceff
     - 50
     - +6.39 to +11.48
     - −0.10 to +6.34
   * - ogw_inv4
     - fallback
     - 64
     - +9.58 to +27.68
     - +7.61 to +21.09
   * - ogw_inv4
     - ceff
     - 8
     - +5.66 to +10.35
     - +0.05 to +3.46

Every inverter path on the nets of Metal1 to Metal5 whose path less cell exceeds 3.46% takes the fallback, and so do both of the class's worst paths, metal2_4mm at slow falling at 0.3294 ns (27.68%, ratio 0.955) and at 0.0966 ns (21.09% less cell, ratio 0.989). The class's miss therefore lies on that branch, and the row stays open. On the TopMetal nets the wire carries a few ohms and no path less cell exceeds 0.66% in either branch. The ratios and branches come from the Liberty tables and one OpenSTA debug run per driver, and the path figures from the runs of that report. No further ngspice run was made for them, and no OpenSTA run with the fallback set aside was made, so the share of the miss that the ceff branch would remove on these arcs is not measured.

6. Shipped Liberty at its own points
====================================

The class bound rests on the shipped Liberty's cell delay, so that error is also measured with no interpolation and no wire, for each driver against the Liberty cell that times it. The same ngspice deck drives sg13g2_buf_4 alone into a capacitor equal to each of four entries of the delay table's own load index, 0.0936, 0.156, 0.2592 and 0.432 pF, the entries nearest the sample nets' lumped loads of 0.10 to 0.49 pF, at the timed nets' two slews. Each point's delay is set beside the table's own entry. The kit's standard-cell netlist of sg13g2_buf_4 holds four transistors and no resistor or capacitor, so it carries no layout parasitics. The worst and least errors of sg13g2_buf_4 at each corner are listed below, in percent, from the run of ``runs/timing.md`` section 2.6, which lists every point.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - typ
     - slow
     - fast
   * - worst, 0.0966 ns into 0.0936 pF, rising
     - +14.03
     - +14.38
     - +12.23
   * - least
     - +5.01, 0.3294 ns into 0.432 pF, rising
     - +5.69, 0.3294 ns into 0.432 pF, falling
     - +5.20, 0.3294 ns into 0.432 pF, rising
   * - Liberty less ngspice, ps
     - 18.1 to 25.4
     - 26.1 to 42.5
     - 11.6 to 17.2

The Liberty is slower at all 48 points. The error falls as load and slew grow, since the excess in picoseconds grows far less than the delay. The ``timed_buf`` bench measures the same points under signoff, with signoff's corner header and cell netlist, as the recorded row ``timed_buf_index_error_pct``.

The same points of sg13g2_inv_4, simulated on ogw_inv4, are listed below in the same way from ``runs/timing.md`` section 3.7.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - typ
     - slow
     - fast
   * - worst
     - +15.56, 0.0966 ns into 0.0936 pF, falling
     - +14.31, 0.3294 ns into 0.2592 pF, falling
     - +14.31, 0.0966 ns into 0.156 pF, falling
   * - least
     - +4.21, 0.3294 ns into 0.0936 pF, rising
     - +3.22, 0.0966 ns into 0.432 pF, rising
     - +2.45, 0.3294 ns into 0.0936 pF, rising
   * - Liberty less ngspice, ps
     - 8.6 to 55.4
     - 14.5 to 65.4
     - 3.7 to 40.0

This Liberty too is slower at all 48 points, most on the output fall at every corner. The ``timed_inv`` bench records the same points as ``timed_inv_index_error_pct``. No extracted netlist of sg13g2_inv_4 was run.

Extraction does not explain the excess either. signoff hands the bench the cell's layout extracted when ``signoff/ogwire.toml`` gains a ``[[cell]]`` entry for sg13g2_buf_4 with ``parasitics = "c"`` or ``"rc"``. That was run once on a scratch copy of the project whose benches were those of commit e6f2555, with ``signoff run signoff/ogwire.toml --only spec``, and is not part of CI. The extracted netlists are Magic's, with 11 single-finger devices, 10 capacitors (C) or 40 resistors and 28 capacitors (RC), and ``pre_layout=0`` on every device, so that the device models add no gate-fringe or overlap estimate of their own (``cfrw`` and ``lov`` in the kit's model parameter files) on top of the extracted values. The worst lumped errors of that run are listed below, in percent.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell netlist
     - typ
     - slow
     - fast
   * - kit netlist, no parasitics (``runs/timing.md``)
     - +13.65
     - +13.96
     - +11.95
   * - layout extracted, C
     - +13.73
     - +13.11
     - +13.01
   * - layout extracted, RC
     - +12.96
     - +12.55
     - +12.02

7. Hand calculations
====================

For sg13g2_buf_4, one point is held to a hand calculation, the 2 mm Metal2 net at the typical corner and the 0.3294 ns slew, each edge on its own. The intrinsic delay t0 and the drive resistance Rdrv come from two lumped runs at the wire's C and twice it, and the path delay is t0 + 0.69 Rdrv (Cw + Cin) + 0.38 Rw Cw + 0.69 Rw Cin. The test holds it within 15% of the ngspice path on each edge, and holds the hand rise-less-fall difference to between half and twice the simulated one, so that a swapped edge fails (``test_path_delay_against_hand_calculation``). The same calculation, run on that clean clone at commit 174087c, read +4.82% rising and +6.41% falling. Rdrv came to 996 Ω rising and 798 Ω falling, and the rising edge was the slower by 41.1 ps in the hand values and 43.4 ps in ngspice.

For ogw_inv4, one point is held to the first-order delay 0.69 Reff C, with Reff = 0.75 vdd / Ion, each edge on its own. One DC run of ``tests/cases/on_current.spice`` at the typical corner holds the output at vdd with the input at vdd, which gives the NMOS on-current, and at 0 with the input at 0, which gives the PMOS's (``tests/drive.py``, which serves this test alone). For a positive-unate driver the same deck takes the other input levels, which ``test_on_current_deck_of_the_buffer_takes_the_other_levels`` holds. One lumped run drives 0.432 pF, an index load of sg13g2_inv_4, from the 0.0966 ns ramp. The test holds the output fall within 30% of the NMOS estimate and the output rise within 30% of the PMOS estimate, and needs the swapped pairing to miss 30% on at least one edge (``test_delays_by_hand_from_the_on_currents``). The values of that calculation, run again by hand at commit 4b5e50b, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Output edge
     - Ion (mA)
     - 0.69 Reff C (ps)
     - ngspice (ps)
   * - fall, NMOS
     - 1.160
     - 231.3
     - 287.6
   * - rise, PMOS
     - 0.947
     - 283.3
     - 347.3

ngspice reads 24.4% above the estimate on the fall and 22.6% on the rise. Swapped, the fall reads 1.5% above the PMOS estimate and the rise 50.2% above the NMOS one, so only the rise catches a swap, since the two on-currents differ by only 1.22 times.

8. Refused input
================

Each input below fails the bench or the command with a message that names it.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Input
     - Test
   * - an ngspice log with a failed or a missing measurement
     - ``test_lumped_run_with_a_failed_measurement_fails``, ``test_lumped_run_without_a_measurement_fails``
   * - an empty OpenSTA report, or one with a section, a row or an edge mark missing or changed
     - ``tests/test_time_net.py``
   * - a missing Liberty, or the Liberty of another corner
     - ``tests/test_time_net.py``
   * - a SPEF of another corner, or one whose totals differ from the model
     - ``test_spef_of_another_corner_fails``, ``test_stale_spef_fails``
   * - a signoff corner that differs from ``decks/corners.toml``, or a signoff variable unset
     - ``test_bench_corner_that_differs_fails``
   * - a signoff cell netlist without the driver
     - ``test_signoff_netlist_without_the_driver_fails``
   * - a report of another delay calculator than the one asked, or none, and an unknown calculator
     - ``test_unusable_report_fails`` (``no_calculator``, ``other_calculator``), ``test_unknown_calculator_fails_before_sta``
   * - a Liberty with other slew or delay thresholds
     - ``test_garbled_liberty_fails``, ``test_liberty_with_other_delay_thresholds_fails_before_any_run``
   * - a missing SPEF, a netlist of another net or a cell missing from the kit netlist at any corner, before any run
     - ``test_missing_spef_of_the_last_corner_fails_before_any_run``, ``test_netlist_of_another_net_fails_before_any_run``, ``test_driver_missing_from_the_kit_netlist_fails_before_any_run``, ``test_time_checks_every_corner_before_the_first_run``
   * - a corner or a driver given twice, or a driver that ``decks/nets.toml`` lacks, to ``ogwire time``
     - ``test_time_refuses_a_repeated_corner``, ``test_repeated_or_no_corner_is_refused``, ``test_time_refuses_a_repeated_driver``, ``test_time_refuses_a_driver_that_nets_toml_lacks``
   * - a grid position off the Liberty's index, or a failed grid-point run
     - ``tests/test_index_points.py``
   * - a driver netlist of our own with no NMOS, before any run
     - ``test_netlist_with_no_nmos_is_refused``, ``test_lumped_run_with_no_nmos_fails_before_ngspice``, ``test_on_current_run_with_no_nmos_fails_before_ngspice``
   * - a driver whose output cannot fall, so that its measurement fails
     - ``test_output_that_cannot_fall_fails_its_measurement``
   * - a netlist of our own with ``m`` on a device, a device of another model, or no PMOS
     - ``tests/test_cells.py``
   * - for Arnoldi's driver model, a missing Liberty, cell or arc, a garbled table, a load index that does not rise, a delay that does not grow with load, scaled tables or other slew thresholds, or a debug print with a line missing or out of place
     - ``tests/test_arnoldi.py``
   * - a cell netlist with VSS or VDD dropped, a pin repeated, a pin extra or the ports in another order than the kit cell's, before any run
     - ``test_unusable_ports_fail_before_any_run``, ``test_kit_cell_without_a_supply_fails_before_any_run``, ``test_netlist_without_a_pin_of_its_liberty_cell_fails_before_any_run``
   * - a driver arc that is neither positive nor negative unate, before any run
     - ``test_driver_arc_of_no_single_sense_fails_before_any_run``
   * - an on-current log with a value missing, garbled or not above zero
     - ``test_bad_on_current_log_fails``
   * - a signoff cell netlist that includes a missing file, includes itself, or includes no driver
     - ``test_signoff_netlist_including_a_missing_file_fails``, ``test_signoff_netlist_including_itself_fails``, ``test_signoff_netlist_whose_include_lacks_the_driver_fails``
   * - a driver that ``decks/nets.toml`` does not define, or an unknown or repeated delay calculator for the bench
     - ``test_bench_for_a_cell_that_is_no_driver_fails``, ``test_unusable_calculators_fail``
   * - follower settings that are not TOML or lack a key, a rail at or above 0, a slew or net given twice, a hand point off the nets or slews
     - ``test_garbled_settings_fail``, ``test_a_name_or_a_list_out_of_place_is_refused``
   * - a follower cell with other ports, nx outside 1 to 10, a tail that is not a positive plain number, ``m`` on the npn13G2, a second npn13G2 or no tail
     - ``test_garbled_cell_is_refused``
   * - an HBT section that the kit's ``cornerHBT.lib`` lacks, before any run, or a missing ``cornerHBT.lib``
     - ``test_corner_of_a_section_not_in_the_kit_fails``, ``test_time_checks_the_follower_at_every_corner_before_the_first_run``, ``test_missing_hbt_library_fails``
   * - a signoff header that loads no HBT section or another one, ``SIGNOFF_HBT`` unset or of another corner, a cell netlist without the follower
     - ``test_signoff_header_without_the_hbt_library_fails``, ``test_signoff_header_of_another_section_fails``, ``test_bench_of_another_hbt_corner_fails_before_any_run``, ``test_bench_of_a_header_with_no_kit_section_fails_before_any_run``, ``test_signoff_netlist_without_the_follower_fails``
   * - a follower whose operating point does not converge (``tests/cases/follower_no_operating_point.spice``, a tail of 1 A), where ngspice prints "Transient op failed, timestep too small"
     - ``test_bias_without_an_operating_point_fails``, ``test_far_end_without_an_operating_point_fails``
   * - a follower run whose output has not settled, or that rests away from the like stage
     - ``test_output_swing_short_of_the_input_swing_by_1_percent_fails``, ``test_low_at_the_close_1_percent_of_the_swing_off_fails``, ``test_run_that_rests_away_from_the_like_stage_fails``
   * - a process specification without section 3.1
     - ``test_specification_without_section_31_fails``
   * - for ``ogwire time``, the hand calculation's net on a layer that is not written, before any run
     - ``test_time_without_the_hand_calculations_net_fails_before_the_first_run``

9. Run time
===========

With sg13g2_buf_4 a corner takes 80 ngspice runs and 72 OpenSTA runs. The ngspice runs are, for each of the 18 net and slew pairs, two ladder runs, one solver-ladder run and one lumped run, and then one run at each of the 8 slew and load pairs of section 6, which gives both edges. The OpenSTA runs are the net and the lumped load of each pair by each of the two calculators. With ogw_inv4 a corner takes 98 ngspice runs, the same with one kit-cell run for each pair, and the ``timed_inv`` bench 36 OpenSTA runs, by the default calculator alone, where ``ogwire time`` makes 72. These counts were read from the run folders of the clean-clone run below. ``ogwire time`` took 223.7 s for both drivers at the three corners on 2 CPUs, 34.5 s to 41.3 s for each driver and corner, in the run of ``runs/timing.md`` at commit bffb483. ``ogwire write`` adds 18 ngspice runs, two per net, for the section counts, and the test suite 25, counted by a wrapper around ngspice on one run of it at commit 4b5e50b. signoff's fault run of ``inv4_nmos_length_doubled`` runs the ``timed_inv`` bench again at the three corners, so that CI makes 871 ngspice runs. The clean-clone ``.ci/run`` at commit 4b5e50b took 618 s on 2 CPUs, against 482 s at commit 18ecd3c with one driver. Its spec check took 247 s against 181 s, and its fault check 139 s, of which 114 s went to the spec check of the inverter's fault. At commit bffb483, with the port checks and the Arnoldi drive, it took 610 s on 2 CPUs, with 1419 tests, a spec check of 237 s and a fault check of 138 s. The Arnoldi drive adds no ngspice run, and its test two OpenSTA runs.

The emitter follower adds 25 ngspice runs per corner and no OpenSTA run, one like-stage run and, for each of its 8 net and slew pairs, two ladder runs and one solver-ladder run. ``ogwire time`` adds 4 more per corner for the emitter count, a like stage and a run at each of one and two emitters. These counts were read from the run folders of the clean-clone ``.ci/run`` at commit 4790428 and of the run of ``runs/timing.md``. In that report ``ogwire time`` took 229.9 s for the three drivers at the three corners on 2 CPUs, with the follower 4.6 s to 5.1 s per corner, while the CI run used the other two CPUs (``runs/timing.md`` section 5). ``tests/test_follower.py`` makes 7 ngspice runs, counted from its fixtures and tests. That CI run took 641 s on 2 CPUs, with 1525 tests, a spec check of 255 s and a fault check of 135 s.

10. Emitter follower
====================

10.1 Design
-----------

ogw_follower is a bipolar front-end stage. It is one npn13G2 of the kit's model, with its collector on the corner's supply, its base on the input and its emitter on the output. An ideal tail current of 1 mA returns the emitter to a rail of −1.2 V, which also takes the substrate terminal as the most negative node. The input is CML-like, a linear ramp between the supply and 0.3 V below it, so the output swings by about 0.3 V one base-emitter voltage below the input. A full-swing CMOS receiver cannot be driven from these levels, so each ladder ends in a capacitor equal to the input of a like stage. ``decks/follower.toml`` holds the swing, the rail, the slews, the nets and the hand calculation's point, and the cell's ``.subckt`` line holds the emitter count ``nx`` and the tail current.

The emitter count follows from the device's current limit. The SG13G2 Process Specification, section 3.1, gives a maximum collector current NPN13G2_ICMAX of 3.5 mA and a minimum breakdown voltage NPN13G2_BVCEO of 1.4 V for an emitter of 0.07 × 0.9 µm², and ``ogwire/kit/process_spec.py`` reads both values and the emitter area from the document. The load draws the most current on the fastest edge, the 5 mm TopMetal2 net at 0.0186 ns rising. There one emitter reads 4.14 mA to 4.98 mA over the corners, above ICMAX, and two emitters read 2.47 mA to 2.77 mA each (``runs/timing.md`` section 4.4). The stage has two emitters, the fewest that hold, since each further emitter adds input capacitance and no needed drive.

The follower drives four of the sample nets, metal2_2mm, metal2_4mm, topmetal2_1mm and topmetal2_5mm, at two input slews, 0.0186 ns and 0.0966 ns, the first two entries of the standard-cell Liberty's ``index_1``, since a CML edge is faster than a CMOS driver's. Each is timed at both edges at the three corners, with the HBT section of ``cornerHBT.lib`` that signoff's ``[[corner]]`` pairs with each MOS corner, ``hbt_typ`` at typ, ``hbt_wcs`` at slow and ``hbt_bcs`` at fast. ``decks/corners.toml`` names the pairs.

Three decks serve each corner, and each run has its own folder. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - Deck
   * - like stage
     - ``decks/follower_stage.spice``, the stage alone with its emitter on its tail, once per corner. An operating point with the input low gives gm, β and the collector current of the npn13G2, the base resistance rbx + rbi of the corner's model card and the output's low level. The input admittance at mid swing and 1 GHz then gives the like stage's input capacitance, from its imaginary part.
   * - model ladder
     - ``decks/follower.spice`` with the ladder built from the layer model and ending in that capacitor. The ladder starts at 20 π sections and doubles until both edges' far-end delays move less than 0.2%.
   * - solver ladder
     - the same deck at the section count reached, with C taken from the solver's capacitance of the net's cross-section

Delays run from the input's 50%, the supply less half the swing, to the 50% of the output's own swing at the driver output and at the far end. The output's levels are the far end's at the operating point and at the close of the rising edge. The same run gives the peak collector current, drawn from the supply, which feeds the collector alone, the peak collector-emitter voltage, the supply less the driver output, and the ringing, the greatest excursion of the driver output or the far end past its settled level after either edge, over the output swing. A run fails if its output swing differs from the input's by more than 1%, if the far end at the close of the falling edge lies more than 1% of the swing from its level at the start, or if its low level differs from the like stage's by more than that.

10.2 Operation
--------------

The ``timed_follower`` bench runs at each ``[[corner]]``. It holds signoff's corner name, process, supply and temperature to ``decks/corners.toml`` as the other benches do, and also ``SIGNOFF_HBT`` to the corner's HBT section, and it needs signoff's corner header to load that section of ``cornerHBT.lib`` and no other. It reads the follower from signoff's cell netlist, which includes ``decks/cells/ogw_follower.spice`` from the ``[[cell]]`` entry of ``signoff/ogwire.toml``. ``ogwire time`` times the follower after the CMOS drivers, with the corner's section of the kit's ``cornerHBT.lib`` and the cell's netlist, and runs the emitter count of section 10.1 on the fastest edge, unless ``--driver`` leaves the follower out.

The cell reader refuses a stage whose ports are not OUT IN VCC VEE in that order, whose ``nx`` lies outside the model's valid range of 1 to 10 or whose tail is not a positive plain number. Its body must be one npn13G2 with ``Nx={nx}`` on VCC, IN, OUT and VEE and one tail source from OUT to VEE. The npn13G2 carries no ``m``, so the count that the current row divides by is the device's own. Before the first run the bench and the command also refuse a corner whose HBT section the kit's ``cornerHBT.lib`` lacks.

10.3 Rows
---------

The rows are in ``signoff/follower.limits.toml`` and each holds at every corner, over the four nets, both slews and both edges. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 46 10 10

   * - Row
     - Compared
     - Bound
     - Kind
   * - ``timed_follower_wire_model_pct``
     - ngspice path with the model ladder against the same with the solver ladder, over the greater of the delay and 40 ps
     - 5%
     - accuracy gate
   * - ``timed_follower_ladder_change_pct``
     - change of the far-end delay at the last doubling of the sections
     - 0.2%
     - gate
   * - ``timed_follower_vce_peak_v``
     - greatest collector-emitter voltage, against the minimum NPN13G2_BVCEO
     - 1.4 V
     - gate
   * - ``timed_follower_ic_peak_per_emitter_ma``
     - greatest collector current over the emitter count, against NPN13G2_ICMAX
     - 3.5 mA
     - gate
   * - ``timed_follower_ringing_pct``
     - greatest excursion past a settled level, over the output swing
     - 10%
     - gate
   * - ``timed_follower_hand_rise_pct``, ``timed_follower_hand_fall_pct``
     - ngspice path against the hand calculation of section 10.5, at one point
     - 15%
     - gate
   * - ``timed_follower_paths``, ``timed_follower_nets``, ``timed_follower_NET``
     - paths and nets timed at the corner
     - 16, 4, 1 each
     - coverage

The follower has no timing view, so no row compares it with OpenSTA. The wire-model row is the gate that ties its wires to a delay.

10.4 Results
------------

The operating point of the like stage at each corner is listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Output low (V)
     - gm (mS)
     - β
     - rbx + rbi (Ω)
     - Output resistance (Ω)
     - Like-stage input (fF)
   * - typ
     - 0.0555
     - 32.01
     - 731
     - 55.89
     - 31.32
     - 3.672
   * - slow
     - 0.0085
     - 23.64
     - 237
     - 62.60
     - 42.56
     - 4.138
   * - fast
     - 0.1325
     - 41.14
     - 2549
     - 49.18
     - 24.33
     - 3.298

The worst figures at each corner are listed below, with the path that gave each.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - typ
     - slow
     - fast
   * - wire-model delay
     - −0.367%, metal2_4mm 0.0186 ns fall
     - −0.365%, metal2_4mm 0.0186 ns fall
     - −0.368%, metal2_4mm 0.0186 ns fall
   * - ladder change
     - 0.009%
     - 0.011%
     - 0.006%
   * - peak collector current
     - 5.297 mA, 2.648 mA per emitter, topmetal2_5mm 0.0186 ns
     - 4.938 mA, 2.469 mA per emitter, topmetal2_5mm 0.0186 ns
     - 5.547 mA, 2.774 mA per emitter, topmetal2_5mm 0.0186 ns
   * - peak collector-emitter voltage
     - 1.1451 V
     - 1.0722 V
     - 1.1881 V
   * - ringing
     - 0.111%
     - 0.123%
     - 0.105%

Every row holds at every corner. The peak collector-emitter voltage is the low state's at rest, the supply less the output's low level, within 0.001 V, since the output falls no further than that level on any edge. It lies 0.21 V to 0.33 V below the minimum BVCEO. The wire-model difference is the model's capacitance error on the Metal2 cross-section seen through the delay, as with the CMOS drivers. On the Metal2 nets the follower's output resistance of 24 Ω to 43 Ω is small beside the wire's, so the path is nearly the wire's own distributed delay, 46 ps to 92 ps on the 2 mm net and 171 ps to 306 ps on the 4 mm net. On the 5 mm TopMetal2 net the falling edge is slew-limited by the tail and takes 62 ps to 65 ps at 0.0186 ns, against 11 ps to 17 ps rising. ``runs/timing.md`` section 4 lists every path.

The like stage's input capacitance is taken with its emitter on its tail alone, where the emitter follows the base and bootstraps the base-emitter capacitance. A like stage that drives a wire of its own shows more. The whole capacitor is 3.4% to 4.2% of the lightest net's 98 fF and under 1% of the 5 mm TopMetal2 net's 492 fF.

10.5 Hand calculation
---------------------

Both edges of topmetal2_5mm at 0.0186 ns are calculated by hand at every corner (``hand`` in ``ogwire/timing/follower.py``) and gated by the rows of section 10.3. The rising edge is one pole, the output resistance at the operating point times the total C, wire and like stage, driven by the input ramp of 31.0 ps from 0% to 100%. The output resistance is 1/gm plus the base resistance over β + 1, with gm, β and rbx + rbi of section 10.4. The falling edge is slew-limited, the tail current discharging the total C by half the swing from the start of the ramp, less half the ramp. The wire's Elmore delay R (C/2 + Cload), 1.0 ps to 1.9 ps, adds to each. The values are listed below, the difference being ngspice's over the hand value.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Rise by hand (ps)
     - Rise ngspice (ps)
     - Rise difference
     - Fall by hand (ps)
     - Fall ngspice (ps)
     - Fall difference
   * - typ
     - 14.44
     - 13.58
     - −5.91%
     - 60.21
     - 63.12
     - +4.83%
   * - slow
     - 18.41
     - 16.55
     - −10.14%
     - 60.81
     - 65.13
     - +7.10%
   * - fast
     - 11.71
     - 11.03
     - −5.78%
     - 59.81
     - 61.95
     - +3.58%

The falling edge is about four times the rising one at this point, so a swapped edge misses the 15% bound by far, as does a factor of 2. The rising estimate leaves out the emitter resistance re, 14.3 Ω with two emitters at typ, and takes gm at rest, at 1 mA, where the edge draws up to 5.3 mA and so runs at a lower 1/gm. With re added the estimate at typ reads 18.78 ps, and ngspice 27.7% below it, so the two simplifications cancel in part (ogwire design review, finding R75).

10.6 Further checks
-------------------

Each kind of figure of the follower is compared once with a hand calculation or a second simulation in the tests, at typ. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Figure
     - Compared with
     - Test
   * - peak collector current
     - the tail current plus the total C times the swing over the ramp, within 15%
     - ``test_peak_collector_current_by_hand``
   * - peak collector-emitter voltage
     - the supply less the like stage's output low, within 1%
     - ``test_peak_collector_emitter_voltage_is_the_supply_over_the_low_output``
   * - like-stage input capacitance
     - a transient run of the same stage, charge over swing with the base's bias current taken out, within 10%
     - ``test_input_capacitance_against_the_input_charge``
   * - ringing and the emitter's voltage
     - the excursion and the lowest emitter voltage computed from the run's written waveform, on a ladder replaced by a series inductor of 2 nH that rings past 10%, within 1% of the swing and 1 mV
     - ``test_ringing_is_the_greatest_excursion_of_the_waveform``
   * - base resistance
     - rbx + rbi of the kit's model card, 6.93 Ω and 22 Ω at four emitters scaled by (4/Nx)^0.95, within 1%
     - ``test_base_resistance_is_the_model_cards_at_two_emitters``
   * - path on a long line
     - metal2_4mm at 0.0186 ns rising, 0.38 Rw Cw plus Rw Cload plus 0.69 times the output resistance and the total C, within 15%
     - ``test_long_line_rise_by_hand``

At slow, where ``hbt_wcs`` runs at 125 °C, every operating point of the follower starts with ngspice's note that the self-heating temperature limiter received NaN and finishes by dynamic gmin stepping (ogwire design review, finding R74). The run's low level is held to the like stage's, and the two agree.

11. Limits
==========

OpenSTA 3.1.0 offers no command that reads back the delay calculator in use. Each script prints the calculator from the same variable that sets it, and ``test_each_calculator_reaches_sta`` holds Arnoldi's net arc on the 2 mm Metal2 net more than 10% above the default calculator's, so a script that set neither would fail that test. The receiver's pin capacitance of the lumped load is the Liberty's ``capacitance`` attribute, 2.26 fF at typ, where OpenSTA's path loads the net with the upper ends of the pin's rise and fall capacitance ranges, 2.45 fF and 2.41 fF, as its Arnoldi debug print shows (section 5). That is 0.1% of the 2 mm net's load.

The kit-cell rows compare two netlists that hold the same devices, so they measure no model error. They hold the netlist of our own to the cell whose Liberty times it, and they are the rows that a change of its devices moves. Arnoldi's class of paths through sg13g2_inv_4 is not signed off (section 3).
