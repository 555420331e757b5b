# Timed sample nets

Made by `python -m ogwire time --report runs/timing.md` at commit 174087cab4aa. Generated file; rerun the command to renew it.

## 1. Method

Each net's driver cell is driven by a linear ramp whose 20% to 80% time is a slew index of the corner's shipped Liberty, and drives the net's ladder into its receiver cell in ngspice. The ladder starts at 20 π sections and doubles until both edges' far-end delays move less than 0.2%. The path delay runs from input 50% to the receiver pin's 50%, and the net delay from the driver output's 50% to the receiver pin's 50%, by input edge. OpenSTA reads the corner's Liberty, the two-cell netlist and the net's SPEF of that corner, and times the path with the Arnoldi delay calculator (sta/time_net.tcl).

The wire-model figure compares the ngspice path with the model ladder against the same path with the solver's capacitance, over the greater of that delay and 40 ps. The lumped figure drives one capacitor equal to the net's total C plus the receiver's pin capacitance, in ngspice and in OpenSTA (sta/time_lumped.tcl), with no wire resistance.

Nets timed: metal2_2mm, metal2_4mm, topmetal2_1mm, topmetal2_5mm.

## 2. Worst figures

The worst of each figure at each corner, with the path that gave it, is listed below.

| Corner | Figure | Worst % | Path |
|---|---|---|---|
| typ | path error | +18.792 | metal2_2mm 0.0966 ns fall |
| typ | wire-model delay | -0.289 | metal2_4mm 0.0966 ns rise |
| typ | ladder change | +0.015 | metal2_4mm 0.0966 ns fall |
| typ | net arc error | +17.970 | metal2_2mm 0.3294 ns fall |
| typ | lumped cell | +13.645 | topmetal2_1mm 0.0966 ns rise |
| typ | path less cell | +9.898 | metal2_2mm 0.0966 ns fall |
| slow | path error | +15.319 | metal2_2mm 0.3294 ns fall |
| slow | wire-model delay | -0.293 | metal2_4mm 0.0966 ns rise |
| slow | ladder change | +0.015 | metal2_4mm 0.0966 ns fall |
| slow | net arc error | +15.073 | metal2_2mm 0.3294 ns fall |
| slow | lumped cell | +13.956 | topmetal2_1mm 0.0966 ns rise |
| slow | path less cell | +7.324 | metal2_2mm 0.3294 ns fall |
| fast | path error | +12.121 | topmetal2_1mm 0.0966 ns rise |
| fast | wire-model delay | -0.282 | metal2_4mm 0.0966 ns fall |
| fast | ladder change | +0.013 | metal2_4mm 0.0966 ns fall |
| fast | net arc error | +8.901 | metal2_2mm 0.0966 ns fall |
| fast | lumped cell | +11.948 | topmetal2_1mm 0.0966 ns rise |
| fast | path less cell | +4.971 | metal2_4mm 0.0966 ns fall |

## 3. Corner typ

The paths at the typ corner (mos_tt, 1.2 V, 25 °C) are listed below.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | OpenSTA path (ps) | Path error % | ngspice net (ps) | OpenSTA net (ps) | Net error % | Wire model % | ngspice lumped (ps) | OpenSTA lumped (ps) | Lumped error % | Path less cell % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal2_2mm | 0.0966 | rise | 40 | 240.62 | 265.29 | +10.25 | 75.72 | 80.31 | +6.07 | -0.212 | 203.15 | 226.81 | +11.64 | +0.42 |
| metal2_2mm | 0.0966 | fall | 40 | 211.47 | 251.21 | +18.79 | 72.67 | 83.63 | +15.08 | -0.200 | 176.67 | 195.48 | +10.65 | +9.90 |
| metal2_2mm | 0.3294 | rise | 40 | 322.60 | 347.59 | +7.75 | 74.69 | 77.97 | +4.39 | -0.158 | 284.39 | 307.01 | +7.95 | +0.74 |
| metal2_2mm | 0.3294 | fall | 40 | 279.15 | 318.03 | +13.93 | 70.93 | 83.68 | +17.97 | -0.152 | 243.31 | 262.28 | +7.80 | +7.13 |
| metal2_4mm | 0.0966 | rise | 40 | 460.42 | 497.68 | +8.09 | 289.96 | 302.93 | +4.47 | -0.289 | 303.11 | 327.70 | +8.11 | +2.75 |
| metal2_4mm | 0.0966 | fall | 40 | 404.77 | 450.24 | +11.23 | 264.68 | 292.81 | +10.63 | -0.282 | 256.37 | 276.59 | +7.89 | +6.24 |
| metal2_4mm | 0.3294 | rise | 40 | 542.04 | 578.49 | +6.73 | 287.28 | 297.06 | +3.40 | -0.245 | 383.88 | 407.39 | +6.12 | +2.39 |
| metal2_4mm | 0.3294 | fall | 40 | 472.18 | 517.98 | +9.70 | 261.52 | 287.45 | +9.92 | -0.241 | 322.94 | 343.17 | +6.26 | +5.42 |
| topmetal2_1mm | 0.0966 | rise | 40 | 170.85 | 194.46 | +13.81 | 0.06 | 0.00 | -0.14 | +0.084 | 170.96 | 194.29 | +13.64 | +0.16 |
| topmetal2_1mm | 0.0966 | fall | 40 | 150.76 | 169.18 | +12.22 | 0.06 | 0.00 | -0.14 | +0.077 | 150.88 | 169.06 | +12.05 | +0.16 |
| topmetal2_1mm | 0.3294 | rise | 40 | 252.29 | 275.60 | +9.24 | 0.06 | 0.00 | -0.14 | +0.056 | 252.39 | 275.44 | +9.13 | +0.10 |
| topmetal2_1mm | 0.3294 | fall | 40 | 217.30 | 235.92 | +8.57 | 0.06 | 0.00 | -0.14 | +0.054 | 217.43 | 235.81 | +8.45 | +0.11 |
| topmetal2_5mm | 0.0966 | rise | 40 | 443.18 | 469.09 | +5.85 | 1.38 | 1.38 | -0.00 | +0.161 | 442.58 | 468.38 | +5.83 | +0.02 |
| topmetal2_5mm | 0.0966 | fall | 40 | 367.94 | 389.90 | +5.97 | 1.38 | 1.38 | -0.00 | +0.155 | 367.44 | 389.54 | +6.01 | -0.04 |
| topmetal2_5mm | 0.3294 | rise | 40 | 523.79 | 548.28 | +4.68 | 1.38 | 1.38 | -0.00 | +0.136 | 523.19 | 547.57 | +4.66 | +0.02 |
| topmetal2_5mm | 0.3294 | fall | 40 | 434.26 | 456.34 | +5.08 | 1.38 | 1.38 | -0.00 | +0.131 | 433.75 | 455.91 | +5.11 | -0.02 |

## 4. Corner slow

The paths at the slow corner (mos_ss, 1.08 V, 125 °C) are listed below.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | OpenSTA path (ps) | Path error % | ngspice net (ps) | OpenSTA net (ps) | Net error % | Wire model % | ngspice lumped (ps) | OpenSTA lumped (ps) | Lumped error % | Path less cell % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal2_2mm | 0.0966 | rise | 40 | 345.58 | 382.05 | +10.55 | 101.22 | 108.93 | +7.62 | -0.221 | 296.39 | 331.14 | +11.73 | +0.50 |
| metal2_2mm | 0.0966 | fall | 40 | 306.64 | 337.48 | +10.06 | 98.76 | 110.78 | +12.17 | -0.215 | 261.05 | 287.87 | +10.27 | +1.31 |
| metal2_2mm | 0.3294 | rise | 40 | 445.77 | 489.06 | +9.71 | 101.00 | 108.28 | +7.21 | -0.171 | 396.02 | 436.81 | +10.30 | +0.56 |
| metal2_2mm | 0.3294 | fall | 40 | 395.93 | 456.58 | +15.32 | 97.76 | 112.50 | +15.07 | -0.167 | 349.62 | 381.27 | +9.05 | +7.32 |
| metal2_4mm | 0.0966 | rise | 40 | 657.17 | 711.72 | +8.30 | 396.95 | 421.33 | +6.14 | -0.293 | 452.90 | 488.74 | +7.91 | +2.85 |
| metal2_4mm | 0.0966 | fall | 40 | 583.64 | 649.07 | +11.21 | 369.46 | 415.12 | +12.36 | -0.290 | 394.17 | 422.58 | +7.21 | +6.34 |
| metal2_4mm | 0.3294 | rise | 40 | 757.21 | 817.56 | +7.97 | 395.98 | 417.66 | +5.48 | -0.254 | 552.46 | 594.21 | +7.56 | +2.46 |
| metal2_4mm | 0.3294 | fall | 40 | 672.75 | 743.49 | +10.51 | 367.34 | 411.38 | +11.99 | -0.251 | 482.62 | 515.94 | +6.90 | +5.56 |
| topmetal2_1mm | 0.0966 | rise | 40 | 245.87 | 280.58 | +14.12 | 0.08 | 0.00 | -0.20 | +0.092 | 246.01 | 280.34 | +13.96 | +0.15 |
| topmetal2_1mm | 0.0966 | fall | 40 | 217.92 | 244.39 | +12.15 | 0.08 | 0.00 | -0.20 | +0.089 | 218.11 | 244.24 | +11.98 | +0.16 |
| topmetal2_1mm | 0.3294 | rise | 40 | 345.65 | 386.49 | +11.82 | 0.08 | 0.00 | -0.20 | +0.065 | 345.78 | 386.27 | +11.71 | +0.11 |
| topmetal2_1mm | 0.3294 | fall | 40 | 306.60 | 337.83 | +10.19 | 0.08 | 0.00 | -0.20 | +0.063 | 306.79 | 337.68 | +10.07 | +0.11 |
| topmetal2_5mm | 0.0966 | rise | 40 | 672.21 | 709.70 | +5.58 | 1.90 | 1.90 | -0.00 | +0.167 | 671.39 | 708.75 | +5.56 | +0.02 |
| topmetal2_5mm | 0.0966 | fall | 40 | 580.54 | 611.88 | +5.40 | 1.90 | 1.90 | -0.00 | +0.164 | 579.87 | 610.27 | +5.24 | +0.16 |
| topmetal2_5mm | 0.3294 | rise | 40 | 771.82 | 814.82 | +5.57 | 1.91 | 1.90 | -0.01 | +0.145 | 770.99 | 813.86 | +5.56 | +0.02 |
| topmetal2_5mm | 0.3294 | fall | 40 | 668.99 | 705.25 | +5.42 | 1.90 | 1.90 | -0.00 | +0.142 | 668.30 | 703.64 | +5.29 | +0.14 |

## 5. Corner fast

The paths at the fast corner (mos_ff, 1.32 V, -40 °C) are listed below.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | OpenSTA path (ps) | Path error % | ngspice net (ps) | OpenSTA net (ps) | Net error % | Wire model % | ngspice lumped (ps) | OpenSTA lumped (ps) | Lumped error % | Path less cell % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal2_2mm | 0.0966 | rise | 40 | 175.08 | 191.06 | +9.13 | 58.41 | 60.55 | +3.67 | -0.198 | 145.13 | 160.39 | +10.52 | +0.41 |
| metal2_2mm | 0.0966 | fall | 40 | 154.35 | 168.80 | +9.36 | 55.96 | 60.95 | +8.90 | -0.195 | 125.98 | 138.17 | +9.68 | +1.46 |
| metal2_2mm | 0.3294 | rise | 40 | 237.72 | 255.02 | +7.28 | 56.56 | 58.28 | +3.05 | -0.145 | 207.04 | 222.76 | +7.59 | +0.66 |
| metal2_2mm | 0.3294 | fall | 40 | 198.56 | 214.29 | +7.92 | 53.99 | 58.67 | +8.66 | -0.152 | 169.31 | 182.60 | +7.85 | +1.23 |
| metal2_4mm | 0.0966 | rise | 40 | 335.26 | 360.09 | +7.41 | 217.06 | 223.65 | +3.04 | -0.281 | 208.59 | 224.72 | +7.73 | +2.60 |
| metal2_4mm | 0.0966 | fall | 40 | 301.40 | 329.91 | +9.46 | 202.59 | 218.54 | +7.87 | -0.282 | 179.15 | 192.68 | +7.55 | +4.97 |
| metal2_4mm | 0.3294 | rise | 40 | 397.49 | 422.90 | +6.39 | 213.56 | 218.63 | +2.37 | -0.237 | 270.23 | 286.68 | +6.09 | +2.25 |
| metal2_4mm | 0.3294 | fall | 40 | 345.30 | 375.20 | +8.66 | 199.43 | 213.93 | +7.27 | -0.247 | 222.43 | 236.87 | +6.49 | +4.48 |
| topmetal2_1mm | 0.0966 | rise | 40 | 124.57 | 139.67 | +12.12 | 0.04 | 0.00 | -0.11 | +0.074 | 124.66 | 139.56 | +11.95 | +0.16 |
| topmetal2_1mm | 0.0966 | fall | 40 | 108.68 | 120.51 | +10.89 | 0.04 | 0.00 | -0.11 | +0.071 | 108.78 | 120.41 | +10.70 | +0.18 |
| topmetal2_1mm | 0.3294 | rise | 40 | 186.61 | 202.22 | +8.37 | 0.04 | 0.00 | -0.11 | +0.049 | 186.69 | 202.10 | +8.26 | +0.11 |
| topmetal2_1mm | 0.3294 | fall | 40 | 151.92 | 164.78 | +8.46 | 0.04 | 0.00 | -0.11 | +0.052 | 152.02 | 164.68 | +8.33 | +0.13 |
| topmetal2_5mm | 0.0966 | rise | 40 | 297.56 | 314.83 | +5.80 | 1.04 | 1.04 | -0.01 | +0.153 | 297.12 | 314.30 | +5.78 | +0.03 |
| topmetal2_5mm | 0.0966 | fall | 40 | 253.65 | 268.94 | +6.03 | 1.04 | 1.04 | -0.00 | +0.150 | 253.26 | 268.50 | +6.02 | +0.02 |
| topmetal2_5mm | 0.3294 | rise | 40 | 358.89 | 376.52 | +4.91 | 1.04 | 1.04 | -0.00 | +0.126 | 358.43 | 375.98 | +4.90 | +0.02 |
| topmetal2_5mm | 0.3294 | fall | 40 | 296.91 | 312.95 | +5.40 | 1.04 | 1.04 | -0.00 | +0.127 | 296.50 | 312.49 | +5.39 | +0.02 |

## 6. Run time

The whole command took 47.7 s. Each corner's runs took the time below.

| Corner | Seconds |
|---|---|
| typ | 14.5 |
| slow | 17.6 |
| fast | 15.2 |
