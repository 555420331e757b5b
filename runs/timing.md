# Timed sample nets

Made by `python -m ogwire time --report runs/timing.md` at commit 9ff1d19b52e7. Generated file; rerun the command to renew it.

## 1. Method

Each net's driver cell is driven by a linear ramp whose 20% to 80% time is a slew index of the corner's shipped Liberty, and drives the net's ladder into its receiver cell in ngspice. The ladder starts at 20 π sections and doubles until both edges' far-end delays move less than 0.2%. The path delay runs from input 50% to the receiver pin's 50%, and the net delay from the driver output's 50% to the receiver pin's 50%, by input edge. OpenSTA reads the corner's Liberty, the two-cell netlist and the net's SPEF of that corner, and times each path twice (sta/time_net.tcl), with its default delay calculator, dmp_ceff_elmore, which the flow uses, and with Arnoldi.

The wire-model figure compares the ngspice path with the model ladder against the same path with the solver's capacitance, over the greater of that delay and 40 ps. The lumped figure drives one capacitor equal to the net's total C plus the receiver's pin capacitance, in ngspice and in OpenSTA (sta/time_lumped.tcl), with no wire resistance. The path less cell figure takes OpenSTA's lumped cell error, by the same calculator, out of its path. The grid-point figure drives the same cell into each index load of its Liberty at the two slews, and sets the table's own entry beside ngspice.

Nets timed: metal2_2mm, metal2_4mm, topmetal2_1mm, topmetal2_5mm.

## 2. Worst figures

The worst of each ngspice figure at each corner, with the path that gave it, is listed below.

| Corner | Figure | Worst % | Path |
|---|---|---|---|
| typ | wire-model delay | -0.289 | metal2_4mm 0.0966 ns rise |
| typ | ladder change | +0.015 | metal2_4mm 0.0966 ns fall |
| slow | wire-model delay | -0.293 | metal2_4mm 0.0966 ns rise |
| slow | ladder change | +0.015 | metal2_4mm 0.0966 ns fall |
| fast | wire-model delay | -0.282 | metal2_4mm 0.0966 ns fall |
| fast | ladder change | +0.013 | metal2_4mm 0.0966 ns fall |

The worst of each OpenSTA figure at each corner is listed below, by each delay calculator side by side.

| Corner | Figure | default (dmp_ceff_elmore) worst % | default (dmp_ceff_elmore) path | Arnoldi worst % | Arnoldi path |
|---|---|---|---|---|---|
| typ | path error | +13.814 | topmetal2_1mm 0.0966 ns rise | +18.792 | metal2_2mm 0.0966 ns fall |
| typ | net arc error | -14.197 | metal2_2mm 0.0966 ns rise | +17.970 | metal2_2mm 0.3294 ns fall |
| typ | lumped cell | +13.645 | topmetal2_1mm 0.0966 ns rise | +13.645 | topmetal2_1mm 0.0966 ns rise |
| typ | path less cell | -4.977 | metal2_4mm 0.0966 ns rise | +9.898 | metal2_2mm 0.0966 ns fall |
| slow | path error | +14.131 | topmetal2_1mm 0.0966 ns rise | +15.319 | metal2_2mm 0.3294 ns fall |
| slow | net arc error | -12.963 | metal2_2mm 0.3294 ns rise | +15.073 | metal2_2mm 0.3294 ns fall |
| slow | lumped cell | +13.956 | topmetal2_1mm 0.0966 ns rise | +13.956 | topmetal2_1mm 0.0966 ns rise |
| slow | path less cell | -4.578 | metal2_4mm 0.0966 ns rise | +7.324 | metal2_2mm 0.3294 ns fall |
| fast | path error | +12.125 | topmetal2_1mm 0.0966 ns rise | +12.121 | topmetal2_1mm 0.0966 ns rise |
| fast | net arc error | -14.803 | metal2_2mm 0.0966 ns rise | +8.901 | metal2_2mm 0.0966 ns fall |
| fast | lumped cell | +11.948 | topmetal2_1mm 0.0966 ns rise | +11.948 | topmetal2_1mm 0.0966 ns rise |
| fast | path less cell | -5.210 | metal2_4mm 0.0966 ns rise | +4.971 | metal2_4mm 0.0966 ns fall |

## 3. Corner typ

The paths at the typ corner (mos_tt, 1.2 V, 25 °C) are listed below, OpenSTA's by the default calculator and by Arnoldi.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | default path (ps) | default path error % | default path less cell % | Arnoldi path (ps) | Arnoldi path error % | Arnoldi path less cell % | Wire model % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| metal2_2mm | 0.0966 | rise | 40 | 240.62 | 257.86 | +7.17 | -2.66 | 265.29 | +10.25 | +0.42 | -0.212 |
| metal2_2mm | 0.0966 | fall | 40 | 211.47 | 225.52 | +6.65 | -2.25 | 251.21 | +18.79 | +9.90 | -0.200 |
| metal2_2mm | 0.3294 | rise | 40 | 322.60 | 340.32 | +5.49 | -1.52 | 347.59 | +7.75 | +0.74 | -0.158 |
| metal2_2mm | 0.3294 | fall | 40 | 279.15 | 294.15 | +5.38 | -1.42 | 318.03 | +13.93 | +7.13 | -0.152 |
| metal2_4mm | 0.0966 | rise | 40 | 460.42 | 462.09 | +0.36 | -4.98 | 497.68 | +8.09 | +2.75 | -0.289 |
| metal2_4mm | 0.0966 | fall | 40 | 404.77 | 418.12 | +3.30 | -1.70 | 450.24 | +11.23 | +6.24 | -0.282 |
| metal2_4mm | 0.3294 | rise | 40 | 542.04 | 543.46 | +0.26 | -4.08 | 578.49 | +6.73 | +2.39 | -0.245 |
| metal2_4mm | 0.3294 | fall | 40 | 472.18 | 485.34 | +2.79 | -1.50 | 517.98 | +9.70 | +5.42 | -0.241 |
| topmetal2_1mm | 0.0966 | rise | 40 | 170.85 | 194.46 | +13.81 | +0.16 | 194.46 | +13.81 | +0.16 | +0.084 |
| topmetal2_1mm | 0.0966 | fall | 40 | 150.76 | 169.18 | +12.22 | +0.16 | 169.18 | +12.22 | +0.16 | +0.077 |
| topmetal2_1mm | 0.3294 | rise | 40 | 252.29 | 275.60 | +9.24 | +0.11 | 275.60 | +9.24 | +0.10 | +0.056 |
| topmetal2_1mm | 0.3294 | fall | 40 | 217.30 | 235.92 | +8.57 | +0.11 | 235.92 | +8.57 | +0.11 | +0.054 |
| topmetal2_5mm | 0.0966 | rise | 40 | 443.18 | 469.21 | +5.87 | +0.05 | 469.09 | +5.85 | +0.02 | +0.161 |
| topmetal2_5mm | 0.0966 | fall | 40 | 367.94 | 390.25 | +6.06 | +0.06 | 389.90 | +5.97 | -0.04 | +0.155 |
| topmetal2_5mm | 0.3294 | rise | 40 | 523.79 | 548.40 | +4.70 | +0.04 | 548.28 | +4.68 | +0.02 | +0.136 |
| topmetal2_5mm | 0.3294 | fall | 40 | 434.26 | 456.65 | +5.15 | +0.05 | 456.34 | +5.08 | -0.02 | +0.131 |

The net arcs and the lumped loads at the typ corner (mos_tt, 1.2 V, 25 °C) are listed below.

| Net | Slew (ns) | Edge | ngspice net (ps) | default net (ps) | default net error % | Arnoldi net (ps) | Arnoldi net error % | ngspice lumped (ps) | default lumped (ps) | default lumped error % | Arnoldi lumped (ps) | Arnoldi lumped error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal2_2mm | 0.0966 | rise | 75.72 | 64.97 | -14.20 | 80.31 | +6.07 | 203.15 | 226.81 | +11.64 | 226.81 | +11.64 |
| metal2_2mm | 0.0966 | fall | 72.67 | 65.18 | -10.30 | 83.63 | +15.08 | 176.67 | 195.48 | +10.65 | 195.48 | +10.65 |
| metal2_2mm | 0.3294 | rise | 74.69 | 64.32 | -13.89 | 77.97 | +4.39 | 284.39 | 307.01 | +7.95 | 307.01 | +7.95 |
| metal2_2mm | 0.3294 | fall | 70.93 | 64.29 | -9.37 | 83.68 | +17.97 | 243.31 | 262.28 | +7.80 | 262.28 | +7.80 |
| metal2_4mm | 0.0966 | rise | 289.96 | 254.83 | -12.11 | 302.93 | +4.47 | 303.11 | 327.70 | +8.11 | 327.70 | +8.11 |
| metal2_4mm | 0.0966 | fall | 264.68 | 250.30 | -5.43 | 292.81 | +10.63 | 256.37 | 276.59 | +7.89 | 276.59 | +7.89 |
| metal2_4mm | 0.3294 | rise | 287.28 | 253.08 | -11.91 | 297.06 | +3.40 | 383.88 | 407.39 | +6.12 | 407.39 | +6.12 |
| metal2_4mm | 0.3294 | fall | 261.52 | 248.43 | -5.00 | 287.45 | +9.92 | 322.94 | 343.17 | +6.26 | 343.17 | +6.26 |
| topmetal2_1mm | 0.0966 | rise | 0.06 | 0.06 | -0.00 | 0.00 | -0.14 | 170.96 | 194.29 | +13.64 | 194.29 | +13.64 |
| topmetal2_1mm | 0.0966 | fall | 0.06 | 0.06 | -0.00 | 0.00 | -0.14 | 150.88 | 169.06 | +12.05 | 169.06 | +12.05 |
| topmetal2_1mm | 0.3294 | rise | 0.06 | 0.06 | -0.00 | 0.00 | -0.14 | 252.39 | 275.44 | +9.13 | 275.44 | +9.13 |
| topmetal2_1mm | 0.3294 | fall | 0.06 | 0.06 | +0.00 | 0.00 | -0.14 | 217.43 | 235.81 | +8.45 | 235.81 | +8.45 |
| topmetal2_5mm | 0.0966 | rise | 1.38 | 1.38 | -0.01 | 1.38 | -0.00 | 442.58 | 468.38 | +5.83 | 468.38 | +5.83 |
| topmetal2_5mm | 0.0966 | fall | 1.38 | 1.38 | -0.01 | 1.38 | -0.00 | 367.44 | 389.54 | +6.01 | 389.54 | +6.01 |
| topmetal2_5mm | 0.3294 | rise | 1.38 | 1.38 | -0.01 | 1.38 | -0.00 | 523.19 | 547.57 | +4.66 | 547.57 | +4.66 |
| topmetal2_5mm | 0.3294 | fall | 1.38 | 1.38 | -0.01 | 1.38 | -0.00 | 433.75 | 455.91 | +5.11 | 455.91 | +5.11 |

## 4. Corner slow

The paths at the slow corner (mos_ss, 1.08 V, 125 °C) are listed below, OpenSTA's by the default calculator and by Arnoldi.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | default path (ps) | default path error % | default path less cell % | Arnoldi path (ps) | Arnoldi path error % | Arnoldi path less cell % | Wire model % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| metal2_2mm | 0.0966 | rise | 40 | 345.58 | 372.55 | +7.80 | -2.25 | 382.05 | +10.55 | +0.50 | -0.221 |
| metal2_2mm | 0.0966 | fall | 40 | 306.64 | 327.67 | +6.86 | -1.89 | 337.48 | +10.06 | +1.31 | -0.215 |
| metal2_2mm | 0.3294 | rise | 40 | 445.77 | 479.45 | +7.56 | -1.59 | 489.06 | +9.71 | +0.56 | -0.171 |
| metal2_2mm | 0.3294 | fall | 40 | 395.93 | 422.25 | +6.65 | -1.35 | 456.58 | +15.32 | +7.32 | -0.167 |
| metal2_4mm | 0.0966 | rise | 40 | 657.17 | 662.91 | +0.87 | -4.58 | 711.72 | +8.30 | +2.85 | -0.293 |
| metal2_4mm | 0.0966 | fall | 40 | 583.64 | 601.67 | +3.09 | -1.78 | 649.07 | +11.21 | +6.34 | -0.290 |
| metal2_4mm | 0.3294 | rise | 40 | 757.21 | 767.97 | +1.42 | -4.09 | 817.56 | +7.97 | +2.46 | -0.254 |
| metal2_4mm | 0.3294 | fall | 40 | 672.75 | 696.36 | +3.51 | -1.44 | 743.49 | +10.51 | +5.56 | -0.251 |
| topmetal2_1mm | 0.0966 | rise | 40 | 245.87 | 280.61 | +14.13 | +0.17 | 280.58 | +14.12 | +0.15 | +0.092 |
| topmetal2_1mm | 0.0966 | fall | 40 | 217.92 | 244.39 | +12.15 | +0.16 | 244.39 | +12.15 | +0.16 | +0.089 |
| topmetal2_1mm | 0.3294 | rise | 40 | 345.65 | 386.53 | +11.83 | +0.12 | 386.49 | +11.82 | +0.11 | +0.065 |
| topmetal2_1mm | 0.3294 | fall | 40 | 306.60 | 337.84 | +10.19 | +0.11 | 337.83 | +10.19 | +0.11 | +0.063 |
| topmetal2_5mm | 0.0966 | rise | 40 | 672.21 | 709.89 | +5.60 | +0.05 | 709.70 | +5.58 | +0.02 | +0.167 |
| topmetal2_5mm | 0.0966 | fall | 40 | 580.54 | 611.23 | +5.29 | +0.05 | 611.88 | +5.40 | +0.16 | +0.164 |
| topmetal2_5mm | 0.3294 | rise | 40 | 771.82 | 815.00 | +5.60 | +0.04 | 814.82 | +5.57 | +0.02 | +0.145 |
| topmetal2_5mm | 0.3294 | fall | 40 | 668.99 | 704.64 | +5.33 | +0.05 | 705.25 | +5.42 | +0.14 | +0.142 |

The net arcs and the lumped loads at the slow corner (mos_ss, 1.08 V, 125 °C) are listed below.

| Net | Slew (ns) | Edge | ngspice net (ps) | default net (ps) | default net error % | Arnoldi net (ps) | Arnoldi net error % | ngspice lumped (ps) | default lumped (ps) | default lumped error % | Arnoldi lumped (ps) | Arnoldi lumped error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal2_2mm | 0.0966 | rise | 101.22 | 88.16 | -12.90 | 108.93 | +7.62 | 296.39 | 331.14 | +11.73 | 331.14 | +11.73 |
| metal2_2mm | 0.0966 | fall | 98.76 | 88.61 | -10.28 | 110.78 | +12.17 | 261.05 | 287.87 | +10.27 | 287.87 | +10.27 |
| metal2_2mm | 0.3294 | rise | 101.00 | 87.91 | -12.96 | 108.28 | +7.21 | 396.02 | 436.81 | +10.30 | 436.81 | +10.30 |
| metal2_2mm | 0.3294 | fall | 97.76 | 88.01 | -9.97 | 112.50 | +15.07 | 349.62 | 381.27 | +9.05 | 381.27 | +9.05 |
| metal2_4mm | 0.0966 | rise | 396.95 | 348.27 | -12.26 | 421.33 | +6.14 | 452.90 | 488.74 | +7.91 | 488.74 | +7.91 |
| metal2_4mm | 0.0966 | fall | 369.46 | 347.51 | -5.94 | 415.12 | +12.36 | 394.17 | 422.58 | +7.21 | 422.58 | +7.21 |
| metal2_4mm | 0.3294 | rise | 395.98 | 347.88 | -12.15 | 417.66 | +5.48 | 552.46 | 594.21 | +7.56 | 594.21 | +7.56 |
| metal2_4mm | 0.3294 | fall | 367.34 | 346.09 | -5.79 | 411.38 | +11.99 | 482.62 | 515.94 | +6.90 | 515.94 | +6.90 |
| topmetal2_1mm | 0.0966 | rise | 0.08 | 0.08 | +0.00 | 0.00 | -0.20 | 246.01 | 280.34 | +13.96 | 280.34 | +13.96 |
| topmetal2_1mm | 0.0966 | fall | 0.08 | 0.08 | +0.00 | 0.00 | -0.20 | 218.11 | 244.24 | +11.98 | 244.24 | +11.98 |
| topmetal2_1mm | 0.3294 | rise | 0.08 | 0.08 | +0.00 | 0.00 | -0.20 | 345.78 | 386.27 | +11.71 | 386.27 | +11.71 |
| topmetal2_1mm | 0.3294 | fall | 0.08 | 0.08 | +0.00 | 0.00 | -0.20 | 306.79 | 337.68 | +10.07 | 337.68 | +10.07 |
| topmetal2_5mm | 0.0966 | rise | 1.90 | 1.90 | -0.01 | 1.90 | -0.00 | 671.39 | 708.75 | +5.56 | 708.75 | +5.56 |
| topmetal2_5mm | 0.0966 | fall | 1.90 | 1.90 | -0.01 | 1.90 | -0.00 | 579.87 | 610.27 | +5.24 | 610.27 | +5.24 |
| topmetal2_5mm | 0.3294 | rise | 1.91 | 1.90 | -0.01 | 1.90 | -0.01 | 770.99 | 813.86 | +5.56 | 813.86 | +5.56 |
| topmetal2_5mm | 0.3294 | fall | 1.90 | 1.90 | -0.01 | 1.90 | -0.00 | 668.30 | 703.64 | +5.29 | 703.64 | +5.29 |

## 5. Corner fast

The paths at the fast corner (mos_ff, 1.32 V, -40 °C) are listed below, OpenSTA's by the default calculator and by Arnoldi.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | default path (ps) | default path error % | default path less cell % | Arnoldi path (ps) | Arnoldi path error % | Arnoldi path less cell % | Wire model % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| metal2_2mm | 0.0966 | rise | 40 | 175.08 | 185.15 | +5.75 | -2.97 | 191.06 | +9.13 | +0.41 | -0.198 |
| metal2_2mm | 0.0966 | fall | 40 | 154.35 | 162.10 | +5.02 | -2.88 | 168.80 | +9.36 | +1.46 | -0.195 |
| metal2_2mm | 0.3294 | rise | 40 | 237.72 | 249.26 | +4.86 | -1.76 | 255.02 | +7.28 | +0.66 | -0.145 |
| metal2_2mm | 0.3294 | fall | 40 | 198.56 | 208.03 | +4.77 | -1.92 | 214.29 | +7.92 | +1.23 | -0.152 |
| metal2_4mm | 0.0966 | rise | 40 | 335.26 | 333.93 | -0.40 | -5.21 | 360.09 | +7.41 | +2.60 | -0.281 |
| metal2_4mm | 0.0966 | fall | 40 | 301.40 | 305.98 | +1.52 | -2.97 | 329.91 | +9.46 | +4.97 | -0.282 |
| metal2_4mm | 0.3294 | rise | 40 | 397.49 | 397.41 | -0.02 | -4.16 | 422.90 | +6.39 | +2.25 | -0.237 |
| metal2_4mm | 0.3294 | fall | 40 | 345.30 | 351.28 | +1.73 | -2.45 | 375.20 | +8.66 | +4.48 | -0.247 |
| topmetal2_1mm | 0.0966 | rise | 40 | 124.57 | 139.68 | +12.12 | +0.17 | 139.67 | +12.12 | +0.16 | +0.074 |
| topmetal2_1mm | 0.0966 | fall | 40 | 108.68 | 120.52 | +10.89 | +0.19 | 120.51 | +10.89 | +0.18 | +0.071 |
| topmetal2_1mm | 0.3294 | rise | 40 | 186.61 | 202.22 | +8.37 | +0.11 | 202.22 | +8.37 | +0.11 | +0.049 |
| topmetal2_1mm | 0.3294 | fall | 40 | 151.92 | 164.78 | +8.46 | +0.13 | 164.78 | +8.46 | +0.13 | +0.052 |
| topmetal2_5mm | 0.0966 | rise | 40 | 297.56 | 314.92 | +5.83 | +0.06 | 314.83 | +5.80 | +0.03 | +0.153 |
| topmetal2_5mm | 0.0966 | fall | 40 | 253.65 | 269.07 | +6.08 | +0.07 | 268.94 | +6.03 | +0.02 | +0.150 |
| topmetal2_5mm | 0.3294 | rise | 40 | 358.89 | 376.62 | +4.94 | +0.05 | 376.52 | +4.91 | +0.02 | +0.126 |
| topmetal2_5mm | 0.3294 | fall | 40 | 296.91 | 313.07 | +5.44 | +0.06 | 312.95 | +5.40 | +0.02 | +0.127 |

The net arcs and the lumped loads at the fast corner (mos_ff, 1.32 V, -40 °C) are listed below.

| Net | Slew (ns) | Edge | ngspice net (ps) | default net (ps) | default net error % | Arnoldi net (ps) | Arnoldi net error % | ngspice lumped (ps) | default lumped (ps) | default lumped error % | Arnoldi lumped (ps) | Arnoldi lumped error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal2_2mm | 0.0966 | rise | 58.41 | 49.76 | -14.80 | 60.55 | +3.67 | 145.13 | 160.39 | +10.52 | 160.39 | +10.52 |
| metal2_2mm | 0.0966 | fall | 55.96 | 49.87 | -10.89 | 60.95 | +8.90 | 125.98 | 138.17 | +9.68 | 138.17 | +9.68 |
| metal2_2mm | 0.3294 | rise | 56.56 | 49.13 | -13.14 | 58.28 | +3.05 | 207.04 | 222.76 | +7.59 | 222.76 | +7.59 |
| metal2_2mm | 0.3294 | fall | 53.99 | 48.98 | -9.30 | 58.67 | +8.66 | 169.31 | 182.60 | +7.85 | 182.60 | +7.85 |
| metal2_4mm | 0.0966 | rise | 217.06 | 192.43 | -11.35 | 223.65 | +3.04 | 208.59 | 224.72 | +7.73 | 224.72 | +7.73 |
| metal2_4mm | 0.0966 | fall | 202.59 | 189.16 | -6.63 | 218.54 | +7.87 | 179.15 | 192.68 | +7.55 | 192.68 | +7.55 |
| metal2_4mm | 0.3294 | rise | 213.56 | 190.53 | -10.78 | 218.63 | +2.37 | 270.23 | 286.68 | +6.09 | 286.68 | +6.09 |
| metal2_4mm | 0.3294 | fall | 199.43 | 187.39 | -6.04 | 213.93 | +7.27 | 222.43 | 236.87 | +6.49 | 236.87 | +6.49 |
| topmetal2_1mm | 0.0966 | rise | 0.04 | 0.04 | -0.00 | 0.00 | -0.11 | 124.66 | 139.56 | +11.95 | 139.56 | +11.95 |
| topmetal2_1mm | 0.0966 | fall | 0.04 | 0.04 | -0.00 | 0.00 | -0.11 | 108.78 | 120.41 | +10.70 | 120.41 | +10.70 |
| topmetal2_1mm | 0.3294 | rise | 0.04 | 0.04 | -0.00 | 0.00 | -0.11 | 186.69 | 202.10 | +8.26 | 202.10 | +8.26 |
| topmetal2_1mm | 0.3294 | fall | 0.04 | 0.04 | -0.00 | 0.00 | -0.11 | 152.02 | 164.68 | +8.33 | 164.68 | +8.33 |
| topmetal2_5mm | 0.0966 | rise | 1.04 | 1.03 | -0.01 | 1.04 | -0.01 | 297.12 | 314.30 | +5.78 | 314.30 | +5.78 |
| topmetal2_5mm | 0.0966 | fall | 1.04 | 1.03 | -0.01 | 1.04 | -0.00 | 253.26 | 268.50 | +6.02 | 268.50 | +6.02 |
| topmetal2_5mm | 0.3294 | rise | 1.04 | 1.03 | -0.01 | 1.04 | -0.00 | 358.43 | 375.98 | +4.90 | 375.98 | +4.90 |
| topmetal2_5mm | 0.3294 | fall | 1.04 | 1.03 | -0.01 | 1.04 | -0.00 | 296.50 | 312.49 | +5.39 | 312.49 | +5.39 |

## 6. Liberty at its grid points

The shipped Liberty's delay of sg13g2_buf_4 at its own grid points, with no interpolation, is listed below against ngspice on the kit's netlist, the driver alone into a capacitor equal to the index load.

| Corner | Slew (ns) | Load (pF) | Output edge | Liberty (ps) | ngspice (ps) | Error % |
|---|---|---|---|---|---|---|
| typ | 0.0966 | 0.0936 | rise | 189.35 | 166.05 | +14.03 |
| typ | 0.0966 | 0.0936 | fall | 165.06 | 146.94 | +12.33 |
| typ | 0.0966 | 0.156 | rise | 233.15 | 209.41 | +11.34 |
| typ | 0.0966 | 0.156 | fall | 200.63 | 181.67 | +10.44 |
| typ | 0.0966 | 0.2592 | rise | 305.12 | 280.71 | +8.70 |
| typ | 0.0966 | 0.2592 | fall | 258.46 | 238.53 | +8.36 |
| typ | 0.0966 | 0.432 | rise | 425.22 | 399.80 | +6.36 |
| typ | 0.0966 | 0.432 | fall | 354.94 | 333.38 | +6.47 |
| typ | 0.3294 | 0.0936 | rise | 270.65 | 247.51 | +9.35 |
| typ | 0.3294 | 0.0936 | fall | 231.78 | 213.44 | +8.59 |
| typ | 0.3294 | 0.156 | rise | 313.17 | 290.60 | +7.76 |
| typ | 0.3294 | 0.156 | fall | 267.44 | 248.32 | +7.70 |
| typ | 0.3294 | 0.2592 | rise | 384.91 | 361.54 | +6.46 |
| typ | 0.3294 | 0.2592 | fall | 325.09 | 305.18 | +6.52 |
| typ | 0.3294 | 0.432 | rise | 504.52 | 480.43 | +5.01 |
| typ | 0.3294 | 0.432 | fall | 421.31 | 399.74 | +5.40 |
| slow | 0.0966 | 0.0936 | rise | 272.79 | 238.49 | +14.38 |
| slow | 0.0966 | 0.0936 | fall | 237.76 | 211.69 | +12.31 |
| slow | 0.0966 | 0.156 | rise | 341.21 | 306.34 | +11.38 |
| slow | 0.0966 | 0.156 | fall | 296.51 | 269.53 | +10.01 |
| slow | 0.0966 | 0.2592 | rise | 453.59 | 417.99 | +8.52 |
| slow | 0.0966 | 0.2592 | fall | 392.60 | 364.48 | +7.71 |
| slow | 0.0966 | 0.432 | rise | 641.49 | 604.53 | +6.11 |
| slow | 0.0966 | 0.432 | fall | 552.87 | 523.04 | +5.70 |
| slow | 0.3294 | 0.0936 | rise | 378.75 | 338.30 | +11.96 |
| slow | 0.3294 | 0.0936 | fall | 331.21 | 300.38 | +10.26 |
| slow | 0.3294 | 0.156 | rise | 446.82 | 405.95 | +10.07 |
| slow | 0.3294 | 0.156 | fall | 389.91 | 358.07 | +8.89 |
| slow | 0.3294 | 0.2592 | rise | 559.14 | 517.54 | +8.04 |
| slow | 0.3294 | 0.2592 | fall | 485.94 | 452.94 | +7.29 |
| slow | 0.3294 | 0.432 | rise | 746.62 | 704.11 | +6.04 |
| slow | 0.3294 | 0.432 | fall | 646.28 | 611.48 | +5.69 |
| fast | 0.0966 | 0.0936 | rise | 136.31 | 121.46 | +12.23 |
| fast | 0.0966 | 0.0936 | fall | 117.64 | 106.07 | +10.91 |
| fast | 0.0966 | 0.156 | rise | 164.37 | 149.02 | +10.30 |
| fast | 0.0966 | 0.156 | fall | 141.57 | 129.24 | +9.53 |
| fast | 0.0966 | 0.2592 | rise | 210.26 | 194.29 | +8.22 |
| fast | 0.0966 | 0.2592 | fall | 180.44 | 167.18 | +7.93 |
| fast | 0.0966 | 0.432 | rise | 286.75 | 269.88 | +6.25 |
| fast | 0.0966 | 0.432 | fall | 245.18 | 230.46 | +6.38 |
| fast | 0.3294 | 0.0936 | rise | 198.89 | 183.48 | +8.40 |
| fast | 0.3294 | 0.0936 | fall | 161.88 | 149.27 | +8.45 |
| fast | 0.3294 | 0.156 | rise | 226.71 | 210.91 | +7.49 |
| fast | 0.3294 | 0.156 | fall | 186.02 | 172.57 | +7.79 |
| fast | 0.3294 | 0.2592 | rise | 272.28 | 255.97 | +6.37 |
| fast | 0.3294 | 0.2592 | fall | 224.66 | 210.46 | +6.74 |
| fast | 0.3294 | 0.432 | rise | 348.51 | 331.27 | +5.20 |
| fast | 0.3294 | 0.432 | fall | 289.29 | 273.75 | +5.68 |

## 7. Run time

The whole command took 73.0 s. Each corner's runs took the time below.

| Corner | Seconds |
|---|---|
| typ | 25.2 |
| slow | 25.8 |
| fast | 20.8 |
