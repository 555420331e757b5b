# Method report

Made by `python -m ogwire.reports.method runs/method.md` at commit 9ff1d19b52e7. Generated file; rerun the command to renew it.

## 1. Advanced-design-rule case

The paper's advanced-design-rule case (w = 2 µm, t = 1.3 µm, h = 0.75 µm) in a homogeneous dielectric of er = 3.9 gives the values below. The solver's Richardson estimate is 0.058%. The measured value is the paper's 0.2 pF/mm, a comparison only.

| Source | C (aF/µm) | against solver | against 0.2 pF/mm |
|---|---|---|---|
| solver (three meshes) | 214.54 |  | +7.3% |
| parallel plate | 92.08 | -57.08% | -54.0% |
| Elmasry (1) | 209.09 | -2.54% | +4.5% |
| Yuan and Trick (2) | 216.96 | +1.13% | +8.5% |
| Sakurai and Tamaru (3) | 215.14 | +0.28% | +7.6% |
| van der Meijs and Fokkema (4) | 213.64 | -0.42% | +6.8% |

## 2. Solver accuracy

The solver bench gives the accuracy figures below, each held by a signoff row.

| Figure | Value |
|---|---|
| plate_ratio_w1000 | 1.006 |
| fringe_change_pct | 0.1864 |
| richardson_max_pct | 0.1009 |
| box_change_max_pct | 0.0323 |
| fem_difference_max_pct | 0.06654 |
| thin_strip_difference_pct | 0.1628 |

## 3. Plate check

The solver's wide-line area capacitance of each pair of SG13G2 Process Specification section 2.17 lies against that table's minimum and maximum as below (aF/µm²). Each value is the area term of a fit over three line widths. The worst Richardson estimate of that area term is 0.00026%, and the worst over the line solves it is fitted to is 0.0078%.

| Parameter | Pair | Solver | Min | Target | Max |
|---|---|---|---|---|---|
| CAMET1ACT | Metal1 over Activ | 58.37 | 49 | 59 | 69 |
| CAMET1SUB | Metal1 over substrate | 35.01 | 31 | 37 | 43 |
| CAMET1/2 | Metal2 over Metal1 | 67.17 | 54 | 68 | 82 |
| CAMET2/3 | Metal3 over Metal2 | 67.18 | 54 | 68 | 82 |
| CAMET3/4 | Metal4 over Metal3 | 67.19 | 54 | 68 | 82 |
| CAMET4/5 | Metal5 over Metal4 | 67.20 | 54 | 68 | 82 |
| CATOPMET1 | TopMetal1 over Metal5 | 42.71 | 36 | 42.5 | 49 |
| CATOPMET2 | TopMetal2 over TopMetal1 | 12.97 | 10 | 13 | 16 |

## 4. Fringe growth

The fringe of a line over an open ground plane keeps growing as (2 eps / pi) ln(w/h), so C - eps w/h does not settle as w grows, and a plate value taken as the slope between two wide lines keeps part of it. The figures below, from this run, show the size of that term.

| Figure | Value | Note |
|---|---|---|
| C - eps w/h, w/h = 500 to 1000 (t = 0.1 h) | +8.03% | rise 0.438 eps against (2/pi) ln 2 = 0.441 eps |
| Metal2 over Metal1, slope of 50 and 100 gaps | +0.30% | against the series plate 67.23 aF/µm² |
| Metal2 over Metal1, three-width fit | -0.08% | the method the plate rows use |

## 5. Solve times

Solve times on this machine, one thread, in the same run, are below (seconds).

| Geometry | Middle mesh | Three meshes |
|---|---|---|
| advanced case, er 3.9 | 0.013 | 0.053 |
| Metal1 minimum width, SG13G2 stack | 0.063 | 0.293 |
