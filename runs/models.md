# Layer models

Made by `python -m ogwire fit --report runs/models.md` at commit 61114416c313, training seed 6101, held-out seed 6202. Generated file; rerun the command to renew it.

## 1. Fit

Each layer was fitted to 64 training geometries solved in the stretched stack on mesh 1 alone. Every tenth of them, from the first of the draw (49 in all), was also solved on meshes 0 to 2, and the worst Richardson estimate of its mesh 1 value, 0.177%, is held within 0.3%. Each layer was evaluated on 32 held-out geometries on three meshes (224 solves, worst Richardson estimate 0.084%). Errors are the model, through the writers' evaluation with the five-digit coefficients, against the solver, on mesh 1 for the training set. The worst held-out error over all layers is 1.83%, against the bound of 5%.

| Layer | a | b | c | d | W + dW (µm) | Training worst % | Training rms % | 8-fold worst % | Mesh 1 estimate worst % | Held-out worst % |
|---|---|---|---|---|---|---|---|---|---|---|
| Metal1 | 4.1262 | 2.898 | 3.9102 | 5.6436 | 0.096 to 30 | 0.95 | 0.38 | 1.29 | 0.177 | 1.26 |
| Metal2 | 4.0951 | 2.7857 | 4.164 | 5.4869 | 0.144 to 30 | 0.87 | 0.38 | 1.04 | 0.174 | 1.40 |
| Metal3 | 4.0761 | 2.6942 | 4.2149 | 5.551 | 0.144 to 30 | 0.76 | 0.38 | 0.83 | 0.175 | 1.56 |
| Metal4 | 4.0093 | 2.4848 | 4.3479 | 5.8411 | 0.144 to 30 | 1.08 | 0.50 | 1.49 | 0.166 | 1.51 |
| Metal5 | 3.9714 | 2.4931 | 4.3668 | 5.7026 | 0.15 to 30 | 1.31 | 0.52 | 1.60 | 0.165 | 1.78 |
| TopMetal1 | 3.9153 | 2.8435 | 3.316 | 5.7429 | 1.34 to 30 | 1.36 | 0.52 | 1.45 | 0.152 | 1.58 |
| TopMetal2 | 3.9704 | 2.6463 | 1.8971 | 6.0781 | 1.66 to 30 | 1.15 | 0.51 | 1.18 | 0.153 | 1.83 |

## 2. Single value per layer

layer_rc.tcl holds one R and one C per layer, taken at the write width, with R at 25 °C. The table gives that single value's error against the model at 1, 3 and 10 times the minimum drawn width and at 30 µm, in percent. Left out: none.

| Layer | Write W (µm) | R 1x | R 3x | R 10x | R 30 µm | C 1x | C 3x | C 10x | C 30 µm |
|---|---|---|---|---|---|---|---|---|---|
| Metal1 | 0.16 | +0.0 | +235.3 | +1058.8 | +21941.2 | +0.0 | -18.3 | -45.1 | -93.0 |
| Metal2 | 0.2 | +0.0 | +217.4 | +978.3 | +16195.7 | +0.0 | -16.3 | -40.4 | -89.1 |
| Metal3 | 0.2 | +0.0 | +217.4 | +978.3 | +16195.7 | +0.0 | -14.6 | -36.2 | -86.2 |
| Metal4 | 0.2 | +0.0 | +217.4 | +978.3 | +16195.7 | +0.0 | -13.7 | -33.7 | -83.8 |
| Metal5 | 0.2 | +0.0 | +222.2 | +1000.0 | +16555.6 | +0.0 | -13.2 | -32.0 | -81.7 |
| TopMetal1 | 1.64 | +0.0 | +213.0 | +958.4 | +1841.6 | +0.0 | -22.9 | -53.8 | -68.1 |
| TopMetal2 | 2 | +0.0 | +215.1 | +967.7 | +1505.4 | +0.0 | -19.2 | -49.0 | -59.2 |

## 3. Kit tables against the solver

The kit's own line-to-ground tables are set beside the solver at the same drawn widths below, in aF/µm with each table's error against the solver. The solver takes W + dW at nominal thickness and height in the resolved stack, and the tables take the drawn width. The LEF gives CPERSQDIST W + 2 EDGECAPACITANCE, the Magic rules (nominal variant) area W + 2 perimeter to substrate, and the OpenRCX rules (Metal N OVER 0, widest spacing) twice the fringe column plus the coupling, at minimum width only. This is a finding, not a gate.

| Layer | Width | W (µm) | Solver | LEF | Magic | OpenRCX |
|---|---|---|---|---|---|---|
| Metal1 | 1x | 0.16 | 83.3 | 68.8 (-17.4%) | 84.8 (+1.8%) | 85.7 (+2.9%) |
| Metal1 | 3x | 0.48 | 101.1 | 80.0 (-20.9%) | 96.0 (-5.1%) |  |
| Metal1 | 10x | 1.6 | 151.0 | 119.0 (-21.2%) | 135.2 (-10.5%) |  |
| Metal1 | 30 µm | 30 | 1183.8 | 1110.2 (-6.2%) | 1129.6 (-4.6%) |  |
| Metal2 | 1x | 0.2 | 72.6 | 93.0 (+28.1%) | 73.2 (+0.8%) | 81.5 (+12.3%) |
| Metal2 | 3x | 0.6 | 86.0 | 100.3 (+16.6%) | 80.5 (-6.3%) |  |
| Metal2 | 10x | 2 | 121.3 | 125.6 (+3.6%) | 106.0 (-12.6%) |  |
| Metal2 | 30 µm | 30 | 660.6 | 632.4 (-4.3%) | 615.0 (-6.9%) |  |
| Metal3 | 1x | 0.2 | 64.6 | 92.0 (+42.5%) | 65.1 (+0.8%) | 78.1 (+20.9%) |
| Metal3 | 3x | 0.6 | 74.9 | 96.8 (+29.2%) | 69.9 (-6.7%) |  |
| Metal3 | 10x | 2 | 100.8 | 113.6 (+12.7%) | 86.7 (-14.0%) |  |
| Metal3 | 30 µm | 30 | 463.2 | 449.6 (-2.9%) | 422.5 (-8.8%) |  |
| Metal4 | 1x | 0.2 | 59.7 | 91.8 (+53.9%) | 60.0 (+0.5%) | 75.5 (+26.5%) |
| Metal4 | 3x | 0.6 | 68.4 | 95.4 (+39.5%) | 63.5 (-7.1%) |  |
| Metal4 | 10x | 2 | 89.5 | 107.9 (+20.6%) | 76.1 (-15.0%) |  |
| Metal4 | 30 µm | 30 | 363.7 | 358.2 (-1.5%) | 326.6 (-10.2%) |  |
| Metal5 | 1x | 0.2 | 56.1 | 88.8 (+58.4%) | 56.5 (+0.7%) | 74.4 (+32.6%) |
| Metal5 | 3x | 0.6 | 63.8 | 91.7 (+43.7%) | 59.3 (-7.0%) |  |
| Metal5 | 10x | 2 | 81.9 | 101.7 (+24.1%) | 69.3 (-15.3%) |  |
| Metal5 | 30 µm | 30 | 303.0 | 301.3 (-0.6%) | 269.1 (-11.2%) |  |
| TopMetal1 | 1x | 1.64 | 82.4 | 110.8 (+34.5%) | 84.0 (+2.0%) | 82.5 (+0.2%) |
| TopMetal1 | 3x | 4.92 | 106.9 | 129.3 (+21.0%) | 102.6 (-4.1%) |  |
| TopMetal1 | 10x | 16.4 | 178.1 | 194.1 (+9.0%) | 167.4 (-6.0%) |  |
| TopMetal1 | 30 µm | 30 | 257.5 | 270.8 (+5.1%) | 244.2 (-5.2%) |  |
| TopMetal2 | 1x | 2 | 67.7 | 90.1 (+33.0%) | 68.8 (+1.6%) | 61.5 (-9.2%) |
| TopMetal2 | 3x | 6 | 83.8 | 103.0 (+22.9%) | 81.7 (-2.4%) |  |
| TopMetal2 | 10x | 20 | 132.5 | 148.2 (+11.8%) | 127.0 (-4.2%) |  |
| TopMetal2 | 30 µm | 30 | 166.2 | 180.5 (+8.6%) | 159.3 (-4.1%) |  |

## 4. Speed

The run's own timings on this machine are these.

| Item | Time or rate | Conditions |
|---|---|---|
| fit and held-out, all layers | 49.7 s | 2 workers, 672 solved and 0 from the cache, 399 of them on mesh 1 alone |
| the same at commit b6091dc | 93.0 s | 2 workers, 672 solved on three meshes and 0 from the cache |
| model evaluation | 577,089 per second | Metal2 at 1 µm, one thread, 20000 calls |
| one solver solve | 0.321 s | Metal2 at 1 µm, three meshes, no cache |
| one mesh 1 solve | 0.081 s | Metal2 at 1 µm, no cache |
| model against solver | 185,182 times faster | three meshes |
