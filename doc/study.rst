..  -------------------------------------------------------------------------
..  doc/study.rst
..  Formula study: closed forms against the field solver
..  -------------------------------------------------------------------------

=====================
ogwire formula study
=====================

The study measures how far each formula of Line-to-Ground Capacitance Calculation for VLSI: A Comparison (E. Barke) lies from ogwire's field solver, inside and outside the range of validity that its authors state. Every figure below comes from the run of ``python -m ogwire study --report runs/study.md`` at commit cac8fea574c1, with an empty solver cache, whose report is ``runs/study.md``.

1. Method
=========

Each geometry is a line of width w and thickness t at height h over a ground plane, in one homogeneous dielectric of εr = 3.9 with h = 1 µm. Only w/h and t/h matter, since every formula and the solver scale with ε and with the size of the cross-section. The solver takes three meshes refined by 1.5 and gives C with its Richardson estimate. A geometry whose estimate exceeds 0.3% is refined once more and fails the study if it still does, so no geometry is dropped. The error of a formula is signed as formula less solver, over the solver.

Solver results are kept under ``build/cache/``, keyed by the geometry, the dielectric, the refinement limit and a hash of the solver's source, so a change to the solver solves every geometry again. A cache entry that cannot be read back fails the study. The solves run in a process pool of one worker per CPU that the process may use, each worker with its own folder under ``build/study/workers/``.

2. Sample
=========

The sample draws w/h log-uniformly from 0.05 to 100 and t/h from 0.05 to 30, 400 geometries with seed 1981. A grid along every edge of every stated range is added to it. Each edge holds 12 positions spaced evenly in the logarithm of its free ratio, clear of its corners, and each position is solved 1% inside and 1% outside the boundary. The edges are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Formula
     - Stated range
     - Edge
     - Swept
   * - Yuan and Trick (2)
     - w ≥ t/2, 0.5 ≤ t/h ≤ 2
     - w/h = t/(2h)
     - t/h 0.5 to 2
   * -
     -
     - t/h = 0.5
     - w/h 0.25 to 100
   * -
     -
     - t/h = 2
     - w/h 1 to 100
   * - Sakurai and Tamaru (3)
     - 0.3 < w/h < 30, 0.3 < t/h < 30
     - w/h = 0.3 and w/h = 30
     - t/h 0.3 to 30
   * -
     -
     - t/h = 0.3 and t/h = 30
     - w/h 0.3 to 30
   * - van der Meijs and Fokkema (4)
     - w/h ≥ 1, 0.1 ≤ t/h ≤ 4
     - w/h = 1
     - t/h 0.1 to 4
   * -
     -
     - t/h = 0.1 and t/h = 4
     - w/h 1 to 100
   * - van der Meijs and Fokkema (4)
     - w/h ≥ 0.3, t/h ≤ 10
     - w/h = 0.3
     - t/h 0.05 to 10
   * -
     -
     - t/h = 10
     - w/h 0.3 to 100

The twelve edges give 288 grid points, so the study solves 688 geometries. Yuan and Trick ask for t ≈ h, which the study takes as the band 0.5 ≤ t/h ≤ 2. The statistics are taken over all 688 points, so the grid weighs the edges more than their share of the space.

3. Claims
=========

The claims table sets each formula's error inside its stated range beside the accuracy that the paper claims. The median and the 95th percentile are of the error's magnitude, and the last column is the share of points inside the range whose error lies within the claim.

.. list-table::
   :header-rows: 1
   :widths: 22 26 7 8 9 9 9 10

   * - Formula
     - Stated range
     - Claim
     - Points
     - Worst
     - Median
     - 95th pct.
     - Within claim
   * - Yuan and Trick (2)
     - w ≥ t/2, t ≈ h (0.5 ≤ t/h ≤ 2)
     - 10%
     - 109
     - −7.86%
     - 3.96%
     - 7.11%
     - 100.0%
   * - Sakurai and Tamaru (3)
     - 0.3 < w/h < 30, 0.3 < t/h < 30
     - 6%
     - 333
     - +10.20%
     - 2.32%
     - 9.03%
     - 80.2%
   * - van der Meijs and Fokkema (4)
     - w/h ≥ 1, 0.1 ≤ t/h ≤ 4
     - 2%
     - 243
     - −2.53%
     - 0.48%
     - 1.49%
     - 97.1%
   * - van der Meijs and Fokkema (4)
     - w/h ≥ 0.3, t/h ≤ 10
     - 6%
     - 464
     - −6.70%
     - 0.71%
     - 4.04%
     - 98.7%

The worst Richardson estimate over all 719 solves of the run (the 688 geometries, the crossing searches and the advanced case) is 0.0972%. Were a solver value off by that share, a formula error e taken against it would move by up to (1 + e) × 0.0972%, so the shift grows with the error. It is largest at the table's most positive figure, the +10.20% of Sakurai and Tamaru, where it is 1.102 × 0.0972% = 0.107 of a percentage point, and no figure of the worst, median and 95th percentile columns moves by more.

The share within the claim counts points, and it moves only by points that lie that close to their claim. A second run of ``python -m ogwire study --workers 1`` at commit 59a1f5f61c8d, on one core from an empty cache, gave every figure of the claims table again. Of its points inside a range, 12 lie within (1 + e) × 0.0972% of their claim, seven of Sakurai and Tamaru's 333, three of the 243 in the first van der Meijs and Fokkema range and two of the 464 in the second. Those shares could thus move by up to 2.1, 1.2 and 0.4 points, and that of Yuan and Trick not at all.

4. Where the claims break
=========================

Each edge of the Sakurai and Tamaru range and of both van der Meijs and Fokkema ranges is swept just inside the range. Where the error's magnitude passes the claim between two grid positions, the crossing is bisected with further solves to a bracket of 1%. The spans where the claim is missed are listed below, and an edge not listed holds its claim along its whole length.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - Formula and range
     - Claim
     - Edge
     - Worst on edge
     - Claim missed for
   * - Sakurai and Tamaru (3)
     - 6%
     - w/h = 30
     - +10.20%
     - the whole edge, t/h 0.3 to 30
   * -
     -
     - t/h = 0.3
     - +7.23%
     - w/h 19.2 to 30
   * -
     -
     - t/h = 30
     - +9.74%
     - w/h 9.63 to 30
   * - van der Meijs and Fokkema (4), w/h ≥ 1
     - 2%
     - w/h = 1
     - −2.53%
     - t/h 1.06 to 4
   * - van der Meijs and Fokkema (4), w/h ≥ 0.3
     - 6%
     - w/h = 0.3
     - −6.65%
     - t/h 1.4 to 4.04

The edges w/h = 0.3 of Sakurai and Tamaru, t/h = 0.1 and t/h = 4 of the first van der Meijs and Fokkema range and t/h = 10 of the second hold their claims, with worst errors of −4.06%, −1.26%, +1.56% and +5.22%.

5. Outside the stated ranges
============================

Outside its range each formula loses accuracy as below. The parallel plate and Elmasry state no range, so their rows hold every point. Yuan and Trick is not defined where w < t/2 (214 points), since its plate width w − t/2 turns negative.

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 12 12 12

   * - Formula
     - Set
     - Points
     - Worst
     - Median
     - 95th pct.
   * - parallel plate
     - all points
     - 688
     - −99.01%
     - 63.56%
     - 96.86%
   * - Elmasry (1)
     - all points
     - 688
     - −89.13%
     - 27.36%
     - 72.33%
   * - Yuan and Trick (2)
     - outside, where defined
     - 365
     - −21.30%
     - 4.39%
     - 17.22%
   * - Sakurai and Tamaru (3)
     - outside
     - 355
     - −14.42%
     - 6.17%
     - 12.17%
   * - van der Meijs and Fokkema (4)
     - outside w/h ≥ 1, 0.1 ≤ t/h ≤ 4
     - 445
     - +19.16%
     - 2.72%
     - 13.71%
   * - van der Meijs and Fokkema (4)
     - outside w/h ≥ 0.3, t/h ≤ 10
     - 224
     - +19.16%
     - 4.98%
     - 17.55%

6. Advanced-design-rule case
============================

The paper's advanced-design-rule case (w = 2 µm, t = 1.3 µm, h = 0.75 µm) is solved with the paper's εr = 3.9 and with the stack's oxide, whose εr of 4.1 is that of the ITF's record 16 (ox1), the oxide under Metal2. Each value is set beside the paper's measured 0.2 pF/mm as a comparison only.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 18 20

   * - Source
     - εr = 3.9
     - εr = 4.1
     - Against solver
     - Against 0.2 pF/mm, εr = 3.9
   * - solver
     - 0.2145 pF/mm
     - 0.2255 pF/mm
     -
     - +7.3%
   * - parallel plate
     - 0.0921 pF/mm
     - 0.0968 pF/mm
     - −57.08%
     - −54.0%
   * - Elmasry (1)
     - 0.2091 pF/mm
     - 0.2198 pF/mm
     - −2.54%
     - +4.5%
   * - Yuan and Trick (2)
     - 0.2170 pF/mm
     - 0.2281 pF/mm
     - +1.13%
     - +8.5%
   * - Sakurai and Tamaru (3)
     - 0.2151 pF/mm
     - 0.2262 pF/mm
     - +0.28%
     - +7.6%
   * - van der Meijs and Fokkema (4)
     - 0.2136 pF/mm
     - 0.2246 pF/mm
     - −0.42%
     - +6.8%

7. Histograms
=============

The study writes one histogram per formula and stated range under ``build/study/``, with the points inside the range over those outside it and the claim marked on both sides of zero. The files are listed below. They are not committed, and the run named at the top of this document wrote the set that these figures describe.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - File
     - Shows
   * - ``parallel_plate.png``, ``elmasry.png``
     - every point, no stated range
   * - ``yuan_trick.png``
     - inside and outside w ≥ t/2 and 0.5 ≤ t/h ≤ 2
   * - ``sakurai_tamaru.png``
     - inside and outside 0.3 < w/h < 30 and 0.3 < t/h < 30
   * - ``van_der_meijs_fokkema_2pct.png``
     - inside and outside w/h ≥ 1 and 0.1 ≤ t/h ≤ 4
   * - ``van_der_meijs_fokkema_6pct.png``
     - inside and outside w/h ≥ 0.3 and t/h ≤ 10

The same folder holds ``points.csv``, every geometry with its solver value, estimate and each formula's error, and ``summary.json``.

8. Findings
===========

Three of the four claims are missed, each by a measurable margin that is far above the solver's own error. None of them gates a model, since the per-layer model is fitted to the solver in the real stack.

* Sakurai and Tamaru overestimate wide lines. Every one of the 66 points inside the range that misses 6% has w/h of 11.3 or more, and on the edge t/h = 30 the claim is missed from w/h = 9.63. No geometry of the study with w/h below 9.63 misses it. The formula's plate term 1.15 w/h grows faster than the solver's C, which goes as w/h plus a fringe that grows only with ln(w/h).
* van der Meijs and Fokkema underestimate narrow thick lines. In the first range all seven misses of 2% lie at w/h of 1.21 or less and t/h from 1.36 to 3.43, with a worst of −2.53%. In the second range all six misses of 6% lie at w/h of about 0.3 and t/h from 1.69 to 3.63, with a worst of −6.70%.
* Yuan and Trick hold their 10% claim in the band that stands for t ≈ h, with a worst of −7.86%. Outside the band they reach −21.30%.
* At the advanced case every formula but the parallel plate lies within 2.6% of the solver. The solver itself lies 7.3% above the measured 0.2 pF/mm with εr = 3.9 and 12.8% above it with the stack's oxide.

9. Sign-off rows
================

The study bench re-runs the study from the cache and prints the figures of the rows below. The claims are stretch rows, printed and gating nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - Bound
     - Kind
   * - worst Richardson estimate over every study solve
     - at most 0.3%
     - gate
   * - geometries solved
     - exactly 688
     - gate
   * - worst and median error inside each stated range
     - at most the claim
     - stretch

10. Run
=======

The run at the top of this document took 49.1 s with two workers held to two CPUs (``taskset -c 0,1``), for 719 solves, none of them read from the cache. The edge sweeps start from the errors already found at the grid's inside points and solve only the bisection points.
