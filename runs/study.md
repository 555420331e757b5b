# Formula study

Made by `python -m ogwire study --report runs/study.md` at commit cac8fea574c1, seed 1981, 400 sample geometries. Generated file; rerun the command to renew it.

## 1. Run

| Item | Value |
|---|---|
| seed | 1981 |
| sample geometries, log-uniform | 400 |
| edge grid geometries | 288 |
| geometries solved | 688 |
| further solves (crossings, advanced case) | 31 |
| dielectric | homogeneous, er = 3.9 |
| worst Richardson estimate | 0.0972% |
| solves taken from the cache | 0 of 719 |
| workers | 2 |
| time | 49.1 s |

## 2. Claims

Each stated range's points give the error statistics below, signed as formula less solver.

| Formula | Stated range | Claim | Points inside | Worst % | Median |e| % | 95th pct |e| % | Within claim | Claim |
|---|---|---|---|---|---|---|---|---|
| Yuan and Trick (2) | w >= t/2, 0.5 <= t/h <= 2 (t ≈ h taken as 0.5 <= t/h <= 2) | 10% | 109 | -7.86 | 3.96 | 7.11 | 100.0% | holds |
| Sakurai and Tamaru (3) | 0.3 < w/h < 30, 0.3 < t/h < 30 | 6% | 333 | +10.20 | 2.32 | 9.03 | 80.2% | missed |
| van der Meijs and Fokkema (4) | w/h >= 1, 0.1 <= t/h <= 4 | 2% | 243 | -2.53 | 0.48 | 1.49 | 97.1% | missed |
| van der Meijs and Fokkema (4) | w/h >= 0.3, t/h <= 10 | 6% | 464 | -6.70 | 0.71 | 4.04 | 98.7% | missed |

## 3. Findings

- Sakurai and Tamaru (3) misses its 6% claim inside 0.3 < w/h < 30, 0.3 < t/h < 30: worst +10.20%, 80.2% of 333 points within the claim.
- van der Meijs and Fokkema (4) misses its 2% claim inside w/h >= 1, 0.1 <= t/h <= 4: worst -2.53%, 97.1% of 243 points within the claim.
- van der Meijs and Fokkema (4) misses its 6% claim inside w/h >= 0.3, t/h <= 10: worst -6.70%, 98.7% of 464 points within the claim.

## 4. Outside the stated ranges

| Formula | Stated range | Set | Points | Worst % | Median |e| % | 95th pct |e| % | Within claim | Not defined |
|---|---|---|---|---|---|---|---|---|
| parallel plate | no stated range | all defined points | 688 | -99.01 | 63.56 | 96.86 |  | 0 |
| Elmasry (1) | no stated range | all defined points | 688 | -89.13 | 27.36 | 72.33 |  | 0 |
| Yuan and Trick (2) | w >= t/2, 0.5 <= t/h <= 2 (t ≈ h taken as 0.5 <= t/h <= 2) | outside | 365 | -21.30 | 4.39 | 17.22 | 77.8% | 214 |
| Sakurai and Tamaru (3) | 0.3 < w/h < 30, 0.3 < t/h < 30 | outside | 355 | -14.42 | 6.17 | 12.17 | 49.3% | 0 |
| van der Meijs and Fokkema (4) | w/h >= 1, 0.1 <= t/h <= 4 | outside | 445 | +19.16 | 2.72 | 13.71 | 40.9% | 0 |
| van der Meijs and Fokkema (4) | w/h >= 0.3, t/h <= 10 | outside | 224 | +19.16 | 4.98 | 17.55 | 57.6% | 0 |

## 5. Along the range edges

Each edge is swept just inside its range, and the ends of every missed span are bisected to a bracket of 1%. An end at the sweep's limit stands for the edge's end.

| Formula | Stated range | Claim | Edge | Swept | Worst % | Claim missed for |
|---|---|---|---|---|---|---|
| Sakurai and Tamaru (3) | 0.3 < w/h < 30, 0.3 < t/h < 30 | 6% | w/h = 0.3 | t/h 0.3 to 30 | -4.06 | none |
| Sakurai and Tamaru (3) | 0.3 < w/h < 30, 0.3 < t/h < 30 | 6% | w/h = 30 | t/h 0.3 to 30 | +10.20 | t/h 0.3 to 30 |
| Sakurai and Tamaru (3) | 0.3 < w/h < 30, 0.3 < t/h < 30 | 6% | t/h = 0.3 | w/h 0.3 to 30 | +7.23 | w/h 19.2 to 30 |
| Sakurai and Tamaru (3) | 0.3 < w/h < 30, 0.3 < t/h < 30 | 6% | t/h = 30 | w/h 0.3 to 30 | +9.74 | w/h 9.63 to 30 |
| van der Meijs and Fokkema (4) | w/h >= 1, 0.1 <= t/h <= 4 | 2% | w/h = 1 | t/h 0.1 to 4 | -2.53 | t/h 1.06 to 4 |
| van der Meijs and Fokkema (4) | w/h >= 1, 0.1 <= t/h <= 4 | 2% | t/h = 0.1 | w/h 1 to 100 | -1.26 | none |
| van der Meijs and Fokkema (4) | w/h >= 1, 0.1 <= t/h <= 4 | 2% | t/h = 4 | w/h 1 to 100 | +1.56 | none |
| van der Meijs and Fokkema (4) | w/h >= 0.3, t/h <= 10 | 6% | w/h = 0.3 | t/h 0.05 to 10 | -6.65 | t/h 1.4 to 4.04 |
| van der Meijs and Fokkema (4) | w/h >= 0.3, t/h <= 10 | 6% | t/h = 10 | w/h 0.3 to 100 | +5.22 | none |

## 6. Advanced-design-rule case

The advanced case (w = 2 µm, t = 1.3 µm, h = 0.75 µm) is solved for each dielectric below. The stack's oxide is taken from sg13g2_typ.itf record 16 ox1. The measured 0.2 pF/mm is a comparison only.

| Source | Dielectric | C (pF/mm) | Against solver | Against 0.2 pF/mm |
|---|---|---|---|---|
| solver | er = 3.9 | 0.2145 |  | +7.3% |
| parallel plate | er = 3.9 | 0.0921 | -57.08% | -54.0% |
| Elmasry (1) | er = 3.9 | 0.2091 | -2.54% | +4.5% |
| Yuan and Trick (2) | er = 3.9 | 0.2170 | +1.13% | +8.5% |
| Sakurai and Tamaru (3) | er = 3.9 | 0.2151 | +0.28% | +7.6% |
| van der Meijs and Fokkema (4) | er = 3.9 | 0.2136 | -0.42% | +6.8% |
| solver | er = 4.1 | 0.2255 |  | +12.8% |
| parallel plate | er = 4.1 | 0.0968 | -57.08% | -51.6% |
| Elmasry (1) | er = 4.1 | 0.2198 | -2.54% | +9.9% |
| Yuan and Trick (2) | er = 4.1 | 0.2281 | +1.13% | +14.0% |
| Sakurai and Tamaru (3) | er = 4.1 | 0.2262 | +0.28% | +13.1% |
| van der Meijs and Fokkema (4) | er = 4.1 | 0.2246 | -0.42% | +12.3% |
