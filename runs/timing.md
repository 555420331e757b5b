# Timed sample nets

Made by `python -m ogwire time --report runs/timing.md` at commit 479042899f38. Generated file; rerun the command to renew it.

## 1. Method

Each net's driver cell is driven by a linear ramp whose 20% to 80% time is a slew index of the corner's shipped Liberty, and drives the net's ladder into its receiver cell in ngspice. The ladder starts at 20 π sections and doubles until both edges' far-end delays move less than 0.2%. The path delay runs from input 50% to the receiver pin's 50%, and the net delay from the driver output's 50% to the receiver pin's 50%. Each is listed by its edge at the driver output, which is the input's edge for a buffer and the other one for an inverter. OpenSTA reads the corner's Liberty, the two-cell netlist and the net's SPEF of that corner for that driver, and times each path twice (sta/time_net.tcl), with its default delay calculator, dmp_ceff_elmore, which the flow uses, and with Arnoldi.

The wire-model figure compares the ngspice path with the model ladder against the same path with the solver's capacitance, over the greater of that delay and 40 ps. The lumped figure drives one capacitor equal to the net's total C plus the receiver's pin capacitance, in ngspice and in OpenSTA (sta/time_lumped.tcl), with no wire resistance. The path less cell figure takes OpenSTA's lumped cell error, by the same calculator, out of its path. The grid-point figure drives the same cell into each index load of its Liberty at the two slews, and sets the table's own entry beside ngspice. A driver of our own also drives each model ladder with the kit's netlist of its Liberty cell in its place.

Beside each Arnoldi path stands the driver model that Arnoldi takes for the driver's Liberty arc, computed from the corner's tables at the path's slew and lumped load (ogwire/timing/arnoldi.py). The delay resistance rdelay is the slope of the delay table from half that load to the whole, and the slew resistance rslew is the slew table at the whole load over ln 4 times the load. Where rslew is below rdelay, Arnoldi drives the net through rslew and takes the whole load as Ceff with no iteration (branch fallback). Otherwise it drives through rdelay and iterates Ceff (branch ceff).

Nets timed with the CMOS drivers: metal1_2mm, metal2_2mm, metal2_4mm, metal3_2mm, metal4_2mm, metal5_2mm, topmetal1_2mm, topmetal2_1mm, topmetal2_5mm.

The emitter follower has no timing view. It is timed in ngspice alone, against the ladder built from the solver's capacitance and against a hand calculation, in its own section.

## 2. Driver sg13g2_buf_4

Driver sg13g2_buf_4 (pins A to X) drives metal1_2mm, metal2_2mm, metal2_4mm, metal3_2mm, metal4_2mm, metal5_2mm, topmetal1_2mm, topmetal2_1mm, topmetal2_5mm.

### 2.1 Worst figures

The worst of each ngspice figure at each corner, with the path that gave it, is listed below.

| Corner | Figure | Worst % | Path |
|---|---|---|---|
| typ | wire-model delay | -0.298 | metal5_2mm 0.0966 ns rise |
| typ | ladder change | +0.015 | metal2_4mm 0.0966 ns fall |
| slow | wire-model delay | -0.313 | metal5_2mm 0.0966 ns rise |
| slow | ladder change | +0.015 | metal2_4mm 0.0966 ns fall |
| fast | wire-model delay | -0.282 | metal2_4mm 0.0966 ns fall |
| fast | ladder change | +0.013 | metal2_4mm 0.0966 ns fall |

The worst of each OpenSTA figure at each corner is listed below, by each delay calculator side by side, with the ratio and branch of Arnoldi's driver model on the path that gave Arnoldi's worst. The lumped load carries no wire, so Arnoldi times it as a plain capacitor and takes no driver model there.

| Corner | Figure | default (dmp_ceff_elmore) worst % | default (dmp_ceff_elmore) path | Arnoldi worst % | Arnoldi path | Arnoldi rslew/rdelay | Arnoldi branch |
|---|---|---|---|---|---|---|---|
| typ | path error | +13.814 | topmetal2_1mm 0.0966 ns rise | +18.792 | metal2_2mm 0.0966 ns fall | 0.9998 | fallback |
| typ | net arc error | -14.254 | metal5_2mm 0.0966 ns rise | +20.042 | metal5_2mm 0.3294 ns fall | 0.9359 | fallback |
| typ | lumped cell | +13.645 | topmetal2_1mm 0.0966 ns rise | +13.645 | topmetal2_1mm 0.0966 ns rise | – | – |
| typ | path less cell | -4.977 | metal2_4mm 0.0966 ns rise | +9.898 | metal2_2mm 0.0966 ns fall | 0.9998 | fallback |
| slow | path error | +14.131 | topmetal2_1mm 0.0966 ns rise | +18.454 | metal5_2mm 0.0966 ns fall | 0.9658 | fallback |
| slow | net arc error | -13.629 | metal1_2mm 0.0966 ns rise | +16.691 | metal5_2mm 0.3294 ns fall | 0.9480 | fallback |
| slow | lumped cell | +13.956 | topmetal2_1mm 0.0966 ns rise | +13.956 | topmetal2_1mm 0.0966 ns rise | – | – |
| slow | path less cell | -4.578 | metal2_4mm 0.0966 ns rise | +9.148 | metal3_2mm 0.0966 ns fall | 0.9852 | fallback |
| fast | path error | +12.125 | topmetal2_1mm 0.0966 ns rise | +17.196 | metal3_2mm 0.0966 ns fall | 0.9981 | fallback |
| fast | net arc error | -14.803 | metal2_2mm 0.0966 ns rise | +21.995 | metal5_2mm 0.3294 ns fall | 0.9490 | fallback |
| fast | lumped cell | +11.948 | topmetal2_1mm 0.0966 ns rise | +11.948 | topmetal2_1mm 0.0966 ns rise | – | – |
| fast | path less cell | -5.210 | metal2_4mm 0.0966 ns rise | +8.961 | metal3_2mm 0.0966 ns fall | 0.9981 | fallback |

### 2.2 Worst by net

The worst of each net at each corner, over both slews and both edges, is listed below by each delay calculator, with the ratio and branch of Arnoldi's driver model on the path that gave Arnoldi's worst.

| Net | Layer | Corner | default path error % | Arnoldi path error % | Arnoldi path error rslew/rdelay | Arnoldi path error branch | default path less cell % | Arnoldi path less cell % | Arnoldi path less cell rslew/rdelay | Arnoldi path less cell branch | Wire model % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | Metal1 | typ | +4.53 | +11.06 | 1.0240 | ceff | -4.50 | +3.72 | 1.0240 | ceff | -0.215 |
| metal1_2mm | Metal1 | slow | +4.94 | +10.88 | 1.0190 | ceff | -3.72 | +3.59 | 1.0190 | ceff | -0.220 |
| metal1_2mm | Metal1 | fast | +2.74 | +9.42 | 1.0475 | ceff | -5.02 | +2.98 | 1.0475 | ceff | -0.206 |
| metal2_2mm | Metal2 | typ | +7.17 | +18.79 | 0.9998 | fallback | -2.66 | +9.90 | 0.9998 | fallback | -0.212 |
| metal2_2mm | Metal2 | slow | +7.80 | +15.32 | 0.9952 | fallback | -2.25 | +7.32 | 0.9952 | fallback | -0.221 |
| metal2_2mm | Metal2 | fast | +5.75 | +9.36 | 1.0194 | ceff | -2.97 | +1.46 | 1.0194 | ceff | -0.198 |
| metal2_4mm | Metal2 | typ | +3.30 | +11.23 | 1.0238 | ceff | -4.98 | +6.24 | 1.0238 | ceff | -0.289 |
| metal2_4mm | Metal2 | slow | +3.51 | +11.21 | 1.0141 | ceff | -4.58 | +6.34 | 1.0141 | ceff | -0.293 |
| metal2_4mm | Metal2 | fast | +1.73 | +9.46 | 1.0492 | ceff | -5.21 | +4.97 | 1.0492 | ceff | -0.282 |
| metal3_2mm | Metal3 | typ | +7.83 | +18.63 | 0.9813 | fallback | -2.59 | +9.31 | 0.9813 | fallback | -0.191 |
| metal3_2mm | Metal3 | slow | +8.69 | +18.39 | 0.9852 | fallback | -2.12 | +9.15 | 0.9852 | fallback | -0.200 |
| metal3_2mm | Metal3 | fast | +6.02 | +17.20 | 0.9981 | fallback | -3.15 | +8.96 | 0.9981 | fallback | -0.178 |
| metal4_2mm | Metal4 | typ | +8.12 | +18.52 | 0.9681 | fallback | -2.77 | +8.89 | 0.9681 | fallback | -0.274 |
| metal4_2mm | Metal4 | slow | +8.89 | +18.36 | 0.9744 | fallback | -2.35 | +8.76 | 0.9744 | fallback | -0.287 |
| metal4_2mm | Metal4 | fast | +6.19 | +17.05 | 0.9830 | fallback | -3.31 | +8.58 | 0.9830 | fallback | -0.254 |
| metal5_2mm | Metal5 | typ | +8.20 | +18.55 | 0.9576 | fallback | -3.01 | +8.71 | 0.9576 | fallback | -0.298 |
| metal5_2mm | Metal5 | slow | +8.99 | +18.45 | 0.9658 | fallback | -2.61 | +8.62 | 0.9658 | fallback | -0.313 |
| metal5_2mm | Metal5 | fast | +6.20 | +17.01 | 0.9711 | fallback | -3.51 | +8.39 | 0.9711 | fallback | -0.276 |
| topmetal1_2mm | TopMetal1 | typ | +11.08 | +11.00 | 1.0876 | ceff | +0.17 | +0.08 | 1.0876 | ceff | -0.019 |
| topmetal1_2mm | TopMetal1 | slow | +11.08 | +11.01 | 1.0771 | ceff | +0.15 | +0.07 | 1.0771 | ceff | -0.021 |
| topmetal1_2mm | TopMetal1 | fast | +10.14 | +10.06 | 1.0974 | ceff | +0.19 | +0.09 | 1.0974 | ceff | -0.017 |
| topmetal2_1mm | TopMetal2 | typ | +13.81 | +13.81 | 1.0110 | ceff | +0.16 | +0.16 | 1.0110 | ceff | +0.084 |
| topmetal2_1mm | TopMetal2 | slow | +14.13 | +14.12 | 1.0119 | ceff | +0.17 | +0.16 | 0.9479 | fallback | +0.092 |
| topmetal2_1mm | TopMetal2 | fast | +12.12 | +12.12 | 0.9971 | fallback | +0.19 | +0.18 | 0.9467 | fallback | +0.074 |
| topmetal2_5mm | TopMetal2 | typ | +6.06 | +5.97 | 1.0069 | ceff | +0.06 | -0.04 | 1.0069 | ceff | +0.161 |
| topmetal2_5mm | TopMetal2 | slow | +5.60 | +5.58 | 1.0566 | ceff | +0.05 | +0.16 | 0.9969 | fallback | +0.167 |
| topmetal2_5mm | TopMetal2 | fast | +6.08 | +6.03 | 1.0329 | ceff | +0.07 | +0.03 | 1.0853 | ceff | +0.153 |

### 2.3 Corner typ

The paths at the typ corner (mos_tt, 1.2 V, 25 °C) are listed below, OpenSTA's by the default calculator and by Arnoldi, with the ratio and branch of Arnoldi's driver model on each.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | default path (ps) | default path error % | default path less cell % | Arnoldi path (ps) | Arnoldi path error % | Arnoldi path less cell % | Arnoldi rslew/rdelay | Arnoldi branch | Wire model % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | 0.0966 | rise | 40 | 293.95 | 304.51 | +3.59 | -4.50 | 321.27 | +9.29 | +1.20 | 1.0888 | ceff | -0.215 |
| metal1_2mm | 0.0966 | fall | 40 | 259.74 | 271.50 | +4.53 | -2.81 | 288.46 | +11.06 | +3.72 | 1.0240 | ceff | -0.207 |
| metal1_2mm | 0.3294 | rise | 40 | 375.82 | 386.67 | +2.89 | -3.15 | 402.44 | +7.08 | +1.05 | 1.1138 | ceff | -0.168 |
| metal1_2mm | 0.3294 | fall | 40 | 327.31 | 338.90 | +3.54 | -2.32 | 355.52 | +8.62 | +2.76 | 1.0327 | ceff | -0.165 |
| metal2_2mm | 0.0966 | rise | 40 | 240.62 | 257.86 | +7.17 | -2.66 | 265.29 | +10.25 | +0.42 | 1.0689 | ceff | -0.212 |
| metal2_2mm | 0.0966 | fall | 40 | 211.47 | 225.52 | +6.65 | -2.25 | 251.21 | +18.79 | +9.90 | 0.9998 | fallback | -0.200 |
| metal2_2mm | 0.3294 | rise | 40 | 322.60 | 340.32 | +5.49 | -1.52 | 347.59 | +7.75 | +0.74 | 1.0777 | ceff | -0.158 |
| metal2_2mm | 0.3294 | fall | 40 | 279.15 | 294.15 | +5.38 | -1.42 | 318.03 | +13.93 | +7.13 | 0.9959 | fallback | -0.152 |
| metal2_4mm | 0.0966 | rise | 40 | 460.42 | 462.09 | +0.36 | -4.98 | 497.68 | +8.09 | +2.75 | 1.0850 | ceff | -0.289 |
| metal2_4mm | 0.0966 | fall | 40 | 404.77 | 418.12 | +3.30 | -1.70 | 450.24 | +11.23 | +6.24 | 1.0238 | ceff | -0.282 |
| metal2_4mm | 0.3294 | rise | 40 | 542.04 | 543.46 | +0.26 | -4.08 | 578.49 | +6.73 | +2.39 | 1.0948 | ceff | -0.245 |
| metal2_4mm | 0.3294 | fall | 40 | 472.18 | 485.34 | +2.79 | -1.50 | 517.98 | +9.70 | +5.42 | 1.0346 | ceff | -0.241 |
| metal3_2mm | 0.0966 | rise | 40 | 225.62 | 243.30 | +7.83 | -2.59 | 249.65 | +10.65 | +0.22 | 1.0524 | ceff | -0.191 |
| metal3_2mm | 0.0966 | fall | 40 | 199.04 | 212.51 | +6.77 | -2.56 | 236.12 | +18.63 | +9.31 | 0.9813 | fallback | -0.180 |
| metal3_2mm | 0.3294 | rise | 40 | 307.67 | 325.98 | +5.95 | -1.44 | 331.51 | +7.75 | +0.35 | 1.0458 | ceff | -0.139 |
| metal3_2mm | 0.3294 | fall | 40 | 266.68 | 280.39 | +5.14 | -1.88 | 302.92 | +13.59 | +6.57 | 0.9690 | fallback | -0.135 |
| metal4_2mm | 0.0966 | rise | 40 | 216.26 | 233.82 | +8.12 | -2.72 | 239.88 | +10.92 | +0.08 | 1.0404 | ceff | -0.274 |
| metal4_2mm | 0.0966 | fall | 40 | 191.27 | 204.38 | +6.86 | -2.77 | 226.69 | +18.52 | +8.89 | 0.9681 | fallback | -0.258 |
| metal4_2mm | 0.3294 | rise | 40 | 298.34 | 316.13 | +5.96 | -1.70 | 321.47 | +7.75 | +0.09 | 1.0235 | ceff | -0.198 |
| metal4_2mm | 0.3294 | fall | 40 | 258.88 | 271.99 | +5.06 | -2.11 | 293.48 | +13.37 | +6.19 | 0.9503 | fallback | -0.191 |
| metal5_2mm | 0.0966 | rise | 40 | 210.24 | 227.48 | +8.20 | -2.93 | 233.60 | +11.11 | -0.02 | 1.0309 | ceff | -0.298 |
| metal5_2mm | 0.0966 | fall | 40 | 186.34 | 199.06 | +6.83 | -3.01 | 220.90 | +18.55 | +8.71 | 0.9576 | fallback | -0.280 |
| metal5_2mm | 0.3294 | rise | 40 | 292.36 | 309.51 | +5.87 | -1.97 | 314.97 | +7.74 | -0.10 | 1.0062 | ceff | -0.213 |
| metal5_2mm | 0.3294 | fall | 40 | 253.92 | 266.44 | +4.93 | -2.36 | 287.68 | +13.29 | +6.01 | 0.9359 | fallback | -0.206 |
| topmetal1_2mm | 0.0966 | rise | 40 | 217.89 | 242.02 | +11.08 | +0.15 | 241.86 | +11.00 | +0.08 | 1.0876 | ceff | -0.019 |
| topmetal1_2mm | 0.0966 | fall | 40 | 188.53 | 207.88 | +10.27 | +0.17 | 207.63 | +10.13 | +0.03 | 1.0226 | ceff | -0.018 |
| topmetal1_2mm | 0.3294 | rise | 40 | 299.06 | 322.04 | +7.68 | +0.11 | 321.88 | +7.63 | +0.05 | 1.1119 | ceff | -0.014 |
| topmetal1_2mm | 0.3294 | fall | 40 | 255.25 | 274.72 | +7.63 | +0.12 | 274.52 | +7.55 | +0.04 | 1.0304 | ceff | -0.013 |
| topmetal2_1mm | 0.0966 | rise | 40 | 170.85 | 194.46 | +13.81 | +0.16 | 194.46 | +13.81 | +0.16 | 1.0110 | ceff | +0.084 |
| topmetal2_1mm | 0.0966 | fall | 40 | 150.76 | 169.18 | +12.22 | +0.16 | 169.18 | +12.22 | +0.16 | 0.9361 | fallback | +0.077 |
| topmetal2_1mm | 0.3294 | rise | 40 | 252.29 | 275.60 | +9.24 | +0.11 | 275.60 | +9.24 | +0.10 | 0.9713 | fallback | +0.056 |
| topmetal2_1mm | 0.3294 | fall | 40 | 217.30 | 235.92 | +8.57 | +0.11 | 235.92 | +8.57 | +0.11 | 0.9068 | fallback | +0.054 |
| topmetal2_5mm | 0.0966 | rise | 40 | 443.18 | 469.21 | +5.87 | +0.05 | 469.09 | +5.85 | +0.02 | 1.0716 | ceff | +0.161 |
| topmetal2_5mm | 0.0966 | fall | 40 | 367.94 | 390.25 | +6.06 | +0.06 | 389.90 | +5.97 | -0.04 | 1.0069 | ceff | +0.155 |
| topmetal2_5mm | 0.3294 | rise | 40 | 523.79 | 548.40 | +4.70 | +0.04 | 548.28 | +4.68 | +0.02 | 1.0760 | ceff | +0.136 |
| topmetal2_5mm | 0.3294 | fall | 40 | 434.26 | 456.65 | +5.15 | +0.05 | 456.34 | +5.08 | -0.02 | 1.0130 | ceff | +0.131 |

The net arcs and the lumped loads at the typ corner (mos_tt, 1.2 V, 25 °C) are listed below.

| Net | Slew (ns) | Edge | ngspice net (ps) | default net (ps) | default net error % | Arnoldi net (ps) | Arnoldi net error % | ngspice lumped (ps) | default lumped (ps) | default lumped error % | Arnoldi lumped (ps) | Arnoldi lumped error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | 0.0966 | rise | 144.12 | 124.49 | -13.62 | 147.46 | +2.32 | 217.91 | 241.72 | +10.92 | 241.72 | +10.92 |
| metal1_2mm | 0.0966 | fall | 132.41 | 122.96 | -7.14 | 144.72 | +9.30 | 188.46 | 207.51 | +10.11 | 207.51 | +10.11 |
| metal1_2mm | 0.3294 | rise | 141.27 | 122.96 | -12.96 | 142.44 | +0.83 | 299.04 | 321.71 | +7.58 | 321.71 | +7.58 |
| metal1_2mm | 0.3294 | fall | 129.55 | 121.07 | -6.55 | 140.93 | +8.79 | 255.14 | 274.31 | +7.51 | 274.31 | +7.51 |
| metal2_2mm | 0.0966 | rise | 75.72 | 64.97 | -14.20 | 80.31 | +6.07 | 203.15 | 226.81 | +11.64 | 226.81 | +11.64 |
| metal2_2mm | 0.0966 | fall | 72.67 | 65.18 | -10.30 | 83.63 | +15.08 | 176.67 | 195.48 | +10.65 | 195.48 | +10.65 |
| metal2_2mm | 0.3294 | rise | 74.69 | 64.32 | -13.89 | 77.97 | +4.39 | 284.39 | 307.01 | +7.95 | 307.01 | +7.95 |
| metal2_2mm | 0.3294 | fall | 70.93 | 64.29 | -9.37 | 83.68 | +17.97 | 243.31 | 262.28 | +7.80 | 262.28 | +7.80 |
| metal2_4mm | 0.0966 | rise | 289.96 | 254.83 | -12.11 | 302.93 | +4.47 | 303.11 | 327.70 | +8.11 | 327.70 | +8.11 |
| metal2_4mm | 0.0966 | fall | 264.68 | 250.30 | -5.43 | 292.81 | +10.63 | 256.37 | 276.59 | +7.89 | 276.59 | +7.89 |
| metal2_4mm | 0.3294 | rise | 287.28 | 253.08 | -11.91 | 297.06 | +3.40 | 383.88 | 407.39 | +6.12 | 407.39 | +6.12 |
| metal2_4mm | 0.3294 | fall | 261.52 | 248.43 | -5.00 | 287.45 | +9.92 | 322.94 | 343.17 | +6.26 | 343.17 | +6.26 |
| metal3_2mm | 0.0966 | rise | 67.40 | 57.83 | -14.20 | 71.74 | +6.45 | 192.04 | 215.56 | +12.25 | 215.56 | +12.25 |
| metal3_2mm | 0.0966 | fall | 64.59 | 57.83 | -10.46 | 74.74 | +15.71 | 167.78 | 186.34 | +11.06 | 186.34 | +11.06 |
| metal3_2mm | 0.3294 | rise | 66.31 | 57.33 | -13.55 | 70.41 | +6.18 | 273.34 | 296.09 | +8.32 | 296.09 | +8.32 |
| metal3_2mm | 0.3294 | fall | 62.90 | 57.02 | -9.35 | 74.77 | +18.86 | 234.40 | 253.12 | +7.99 | 253.12 | +7.99 |
| metal4_2mm | 0.0966 | rise | 62.20 | 53.38 | -14.18 | 66.40 | +6.75 | 185.10 | 208.54 | +12.67 | 208.54 | +12.67 |
| metal4_2mm | 0.0966 | fall | 59.56 | 53.28 | -10.55 | 69.11 | +16.02 | 162.22 | 180.64 | +11.35 | 180.64 | +11.35 |
| metal4_2mm | 0.3294 | rise | 61.08 | 53.01 | -13.23 | 65.53 | +7.28 | 266.43 | 289.28 | +8.57 | 289.28 | +8.57 |
| metal4_2mm | 0.3294 | fall | 57.92 | 52.55 | -9.27 | 69.13 | +19.34 | 228.83 | 247.41 | +8.12 | 247.41 | +8.12 |
| metal5_2mm | 0.0966 | rise | 59.79 | 51.27 | -14.25 | 63.92 | +6.91 | 180.11 | 203.51 | +12.99 | 203.51 | +12.99 |
| metal5_2mm | 0.0966 | fall | 57.13 | 51.10 | -10.55 | 66.57 | +16.52 | 158.22 | 176.55 | +11.58 | 176.55 | +11.58 |
| metal5_2mm | 0.3294 | rise | 58.58 | 50.95 | -13.03 | 63.28 | +8.02 | 261.47 | 284.39 | +8.76 | 284.39 | +8.76 |
| metal5_2mm | 0.3294 | fall | 55.48 | 50.41 | -9.14 | 66.60 | +20.04 | 224.81 | 243.31 | +8.23 | 243.31 | +8.23 |
| topmetal1_2mm | 0.0966 | rise | 1.97 | 1.97 | -0.02 | 1.98 | +0.01 | 217.04 | 240.83 | +10.96 | 240.83 | +10.96 |
| topmetal1_2mm | 0.0966 | fall | 1.97 | 1.97 | -0.01 | 1.98 | +0.03 | 187.76 | 206.80 | +10.14 | 206.80 | +10.14 |
| topmetal1_2mm | 0.3294 | rise | 1.97 | 1.97 | -0.02 | 1.98 | +0.01 | 298.17 | 320.83 | +7.60 | 320.83 | +7.60 |
| topmetal1_2mm | 0.3294 | fall | 1.97 | 1.97 | -0.01 | 1.98 | +0.03 | 254.43 | 273.60 | +7.53 | 273.60 | +7.53 |
| topmetal2_1mm | 0.0966 | rise | 0.06 | 0.06 | -0.00 | 0.00 | -0.14 | 170.96 | 194.29 | +13.64 | 194.29 | +13.64 |
| topmetal2_1mm | 0.0966 | fall | 0.06 | 0.06 | -0.00 | 0.00 | -0.14 | 150.88 | 169.06 | +12.05 | 169.06 | +12.05 |
| topmetal2_1mm | 0.3294 | rise | 0.06 | 0.06 | -0.00 | 0.00 | -0.14 | 252.39 | 275.44 | +9.13 | 275.44 | +9.13 |
| topmetal2_1mm | 0.3294 | fall | 0.06 | 0.06 | +0.00 | 0.00 | -0.14 | 217.43 | 235.81 | +8.45 | 235.81 | +8.45 |
| topmetal2_5mm | 0.0966 | rise | 1.38 | 1.38 | -0.01 | 1.38 | -0.00 | 442.58 | 468.38 | +5.83 | 468.38 | +5.83 |
| topmetal2_5mm | 0.0966 | fall | 1.38 | 1.38 | -0.01 | 1.38 | -0.00 | 367.44 | 389.54 | +6.01 | 389.54 | +6.01 |
| topmetal2_5mm | 0.3294 | rise | 1.38 | 1.38 | -0.01 | 1.38 | -0.00 | 523.19 | 547.57 | +4.66 | 547.57 | +4.66 |
| topmetal2_5mm | 0.3294 | fall | 1.38 | 1.38 | -0.01 | 1.38 | -0.00 | 433.75 | 455.91 | +5.11 | 455.91 | +5.11 |

### 2.4 Corner slow

The paths at the slow corner (mos_ss, 1.08 V, 125 °C) are listed below, OpenSTA's by the default calculator and by Arnoldi, with the ratio and branch of Arnoldi's driver model on each.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | default path (ps) | default path error % | default path less cell % | Arnoldi path (ps) | Arnoldi path error % | Arnoldi path less cell % | Arnoldi rslew/rdelay | Arnoldi branch | Wire model % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | 0.0966 | rise | 40 | 417.77 | 437.16 | +4.64 | -3.72 | 458.21 | +9.68 | +1.32 | 1.0780 | ceff | -0.220 |
| metal1_2mm | 0.0966 | fall | 40 | 371.77 | 389.20 | +4.69 | -2.60 | 412.20 | +10.88 | +3.59 | 1.0190 | ceff | -0.216 |
| metal1_2mm | 0.3294 | rise | 40 | 517.95 | 542.92 | +4.82 | -3.08 | 564.49 | +8.99 | +1.08 | 1.0804 | ceff | -0.178 |
| metal1_2mm | 0.3294 | fall | 40 | 461.05 | 483.85 | +4.94 | -1.99 | 506.00 | +9.75 | +2.82 | 1.0214 | ceff | -0.174 |
| metal2_2mm | 0.0966 | rise | 40 | 345.58 | 372.55 | +7.80 | -2.25 | 382.05 | +10.55 | +0.50 | 1.0613 | ceff | -0.221 |
| metal2_2mm | 0.0966 | fall | 40 | 306.64 | 327.67 | +6.86 | -1.89 | 337.48 | +10.06 | +1.31 | 1.0002 | ceff | -0.215 |
| metal2_2mm | 0.3294 | rise | 40 | 445.77 | 479.45 | +7.56 | -1.59 | 489.06 | +9.71 | +0.56 | 1.0548 | ceff | -0.171 |
| metal2_2mm | 0.3294 | fall | 40 | 395.93 | 422.25 | +6.65 | -1.35 | 456.58 | +15.32 | +7.32 | 0.9952 | fallback | -0.167 |
| metal2_4mm | 0.0966 | rise | 40 | 657.17 | 662.91 | +0.87 | -4.58 | 711.72 | +8.30 | +2.85 | 1.0718 | ceff | -0.293 |
| metal2_4mm | 0.0966 | fall | 40 | 583.64 | 601.67 | +3.09 | -1.78 | 649.07 | +11.21 | +6.34 | 1.0141 | ceff | -0.290 |
| metal2_4mm | 0.3294 | rise | 40 | 757.21 | 767.97 | +1.42 | -4.09 | 817.56 | +7.97 | +2.46 | 1.0748 | ceff | -0.254 |
| metal2_4mm | 0.3294 | fall | 40 | 672.75 | 696.36 | +3.51 | -1.44 | 743.49 | +10.51 | +5.56 | 1.0159 | ceff | -0.251 |
| metal3_2mm | 0.0966 | rise | 40 | 323.11 | 351.19 | +8.69 | -2.01 | 358.57 | +10.97 | +0.27 | 1.0473 | ceff | -0.200 |
| metal3_2mm | 0.0966 | fall | 40 | 287.20 | 307.66 | +7.12 | -2.12 | 340.02 | +18.39 | +9.15 | 0.9852 | fallback | -0.195 |
| metal3_2mm | 0.3294 | rise | 40 | 423.34 | 457.97 | +8.18 | -1.43 | 465.25 | +9.90 | +0.29 | 1.0335 | ceff | -0.153 |
| metal3_2mm | 0.3294 | fall | 40 | 376.53 | 401.91 | +6.74 | -1.59 | 433.44 | +15.12 | +6.79 | 0.9744 | fallback | -0.148 |
| metal4_2mm | 0.0966 | rise | 40 | 309.09 | 336.57 | +8.89 | -2.27 | 343.92 | +11.27 | +0.11 | 1.0371 | ceff | -0.287 |
| metal4_2mm | 0.0966 | fall | 40 | 275.06 | 294.98 | +7.24 | -2.35 | 325.55 | +18.36 | +8.76 | 0.9744 | fallback | -0.280 |
| metal4_2mm | 0.3294 | rise | 40 | 409.34 | 443.64 | +8.38 | -1.54 | 450.36 | +10.02 | +0.10 | 1.0183 | ceff | -0.217 |
| metal4_2mm | 0.3294 | fall | 40 | 364.41 | 389.04 | +6.76 | -1.80 | 418.98 | +14.98 | +6.42 | 0.9596 | fallback | -0.211 |
| metal5_2mm | 0.0966 | rise | 40 | 299.92 | 326.89 | +8.99 | -2.48 | 334.36 | +11.48 | +0.00 | 1.0290 | ceff | -0.313 |
| metal5_2mm | 0.0966 | fall | 40 | 267.18 | 286.50 | +7.23 | -2.61 | 316.48 | +18.45 | +8.62 | 0.9658 | fallback | -0.304 |
| metal5_2mm | 0.3294 | rise | 40 | 400.21 | 433.63 | +8.35 | -1.78 | 440.59 | +10.09 | -0.04 | 1.0064 | ceff | -0.234 |
| metal5_2mm | 0.3294 | fall | 40 | 356.54 | 380.39 | +6.69 | -2.03 | 409.92 | +14.97 | +6.26 | 0.9480 | fallback | -0.228 |
| topmetal1_2mm | 0.0966 | rise | 40 | 319.28 | 354.66 | +11.08 | +0.14 | 354.44 | +11.01 | +0.07 | 1.0771 | ceff | -0.021 |
| topmetal1_2mm | 0.0966 | fall | 40 | 280.57 | 308.08 | +9.80 | +0.15 | 307.67 | +9.66 | +0.01 | 1.0179 | ceff | -0.020 |
| topmetal1_2mm | 0.3294 | rise | 40 | 418.91 | 460.29 | +9.88 | +0.11 | 460.07 | +9.82 | +0.05 | 1.0789 | ceff | -0.016 |
| topmetal1_2mm | 0.3294 | fall | 40 | 369.14 | 401.49 | +8.76 | +0.11 | 401.12 | +8.66 | +0.01 | 1.0198 | ceff | -0.015 |
| topmetal2_1mm | 0.0966 | rise | 40 | 245.87 | 280.61 | +14.13 | +0.17 | 280.58 | +14.12 | +0.15 | 1.0119 | ceff | +0.092 |
| topmetal2_1mm | 0.0966 | fall | 40 | 217.92 | 244.39 | +12.15 | +0.16 | 244.39 | +12.15 | +0.16 | 0.9479 | fallback | +0.089 |
| topmetal2_1mm | 0.3294 | rise | 40 | 345.65 | 386.53 | +11.83 | +0.12 | 386.49 | +11.82 | +0.11 | 0.9817 | fallback | +0.065 |
| topmetal2_1mm | 0.3294 | fall | 40 | 306.60 | 337.84 | +10.19 | +0.11 | 337.83 | +10.19 | +0.11 | 0.9242 | fallback | +0.063 |
| topmetal2_5mm | 0.0966 | rise | 40 | 672.21 | 709.89 | +5.60 | +0.05 | 709.70 | +5.58 | +0.02 | 1.0566 | ceff | +0.167 |
| topmetal2_5mm | 0.0966 | fall | 40 | 580.54 | 611.23 | +5.29 | +0.05 | 611.88 | +5.40 | +0.16 | 0.9969 | fallback | +0.164 |
| topmetal2_5mm | 0.3294 | rise | 40 | 771.82 | 815.00 | +5.60 | +0.04 | 814.82 | +5.57 | +0.02 | 1.0593 | ceff | +0.145 |
| topmetal2_5mm | 0.3294 | fall | 40 | 668.99 | 704.64 | +5.33 | +0.05 | 705.25 | +5.42 | +0.14 | 0.9976 | fallback | +0.142 |

The net arcs and the lumped loads at the slow corner (mos_ss, 1.08 V, 125 °C) are listed below.

| Net | Slew (ns) | Edge | ngspice net (ps) | default net (ps) | default net error % | Arnoldi net (ps) | Arnoldi net error % | ngspice lumped (ps) | default lumped (ps) | default lumped error % | Arnoldi lumped (ps) | Arnoldi lumped error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | 0.0966 | rise | 194.65 | 168.12 | -13.63 | 203.26 | +4.42 | 319.50 | 354.42 | +10.93 | 354.42 | +10.93 |
| metal1_2mm | 0.0966 | fall | 183.21 | 168.46 | -8.05 | 203.18 | +10.90 | 280.72 | 307.82 | +9.65 | 307.82 | +9.65 |
| metal1_2mm | 0.3294 | rise | 193.46 | 167.35 | -13.50 | 199.33 | +3.04 | 419.09 | 460.03 | +9.77 | 460.03 | +9.77 |
| metal1_2mm | 0.3294 | fall | 180.63 | 166.86 | -7.63 | 198.66 | +9.98 | 369.25 | 401.20 | +8.65 | 401.20 | +8.65 |
| metal2_2mm | 0.0966 | rise | 101.22 | 88.16 | -12.90 | 108.93 | +7.62 | 296.39 | 331.14 | +11.73 | 331.14 | +11.73 |
| metal2_2mm | 0.0966 | fall | 98.76 | 88.61 | -10.28 | 110.78 | +12.17 | 261.05 | 287.87 | +10.27 | 287.87 | +10.27 |
| metal2_2mm | 0.3294 | rise | 101.00 | 87.91 | -12.96 | 108.28 | +7.21 | 396.02 | 436.81 | +10.30 | 436.81 | +10.30 |
| metal2_2mm | 0.3294 | fall | 97.76 | 88.01 | -9.97 | 112.50 | +15.07 | 349.62 | 381.27 | +9.05 | 381.27 | +9.05 |
| metal2_4mm | 0.0966 | rise | 396.95 | 348.27 | -12.26 | 421.33 | +6.14 | 452.90 | 488.74 | +7.91 | 488.74 | +7.91 |
| metal2_4mm | 0.0966 | fall | 369.46 | 347.51 | -5.94 | 415.12 | +12.36 | 394.17 | 422.58 | +7.21 | 422.58 | +7.21 |
| metal2_4mm | 0.3294 | rise | 395.98 | 347.88 | -12.15 | 417.66 | +5.48 | 552.46 | 594.21 | +7.56 | 594.21 | +7.56 |
| metal2_4mm | 0.3294 | fall | 367.34 | 346.09 | -5.79 | 411.38 | +11.99 | 482.62 | 515.94 | +6.90 | 515.94 | +6.90 |
| metal3_2mm | 0.0966 | rise | 90.14 | 78.55 | -12.85 | 97.18 | +7.81 | 278.99 | 313.57 | +12.39 | 313.57 | +12.39 |
| metal3_2mm | 0.0966 | fall | 87.86 | 78.70 | -10.43 | 100.47 | +14.35 | 246.24 | 272.78 | +10.78 | 272.78 | +10.78 |
| metal3_2mm | 0.3294 | rise | 89.87 | 78.35 | -12.81 | 96.69 | +7.59 | 378.65 | 419.32 | +10.74 | 419.32 | +10.74 |
| metal3_2mm | 0.3294 | fall | 86.75 | 78.13 | -9.94 | 100.37 | +15.70 | 334.83 | 366.19 | +9.37 | 366.19 | +9.37 |
| metal4_2mm | 0.0966 | rise | 83.22 | 72.56 | -12.81 | 89.85 | +7.97 | 268.12 | 302.61 | +12.86 | 302.61 | +12.86 |
| metal4_2mm | 0.0966 | fall | 81.06 | 72.55 | -10.50 | 92.84 | +14.53 | 236.98 | 263.36 | +11.13 | 263.36 | +11.13 |
| metal4_2mm | 0.3294 | rise | 82.91 | 72.42 | -12.65 | 89.45 | +7.88 | 367.81 | 408.42 | +11.04 | 408.42 | +11.04 |
| metal4_2mm | 0.3294 | fall | 79.90 | 72.02 | -9.85 | 92.74 | +16.08 | 325.60 | 356.79 | +9.58 | 356.79 | +9.58 |
| metal5_2mm | 0.0966 | rise | 80.04 | 69.71 | -12.91 | 86.52 | +8.09 | 260.32 | 294.74 | +13.22 | 294.74 | +13.22 |
| metal5_2mm | 0.0966 | fall | 77.85 | 69.63 | -10.56 | 89.48 | +14.94 | 230.32 | 256.61 | +11.41 | 256.61 | +11.41 |
| metal5_2mm | 0.3294 | rise | 79.67 | 69.59 | -12.65 | 86.14 | +8.12 | 360.03 | 400.59 | +11.26 | 400.59 | +11.26 |
| metal5_2mm | 0.3294 | fall | 76.59 | 69.11 | -9.77 | 89.38 | +16.69 | 318.96 | 350.04 | +9.74 | 350.04 | +9.74 |
| topmetal1_2mm | 0.0966 | rise | 2.70 | 2.70 | -0.01 | 2.71 | +0.03 | 318.12 | 353.04 | +10.98 | 353.04 | +10.98 |
| topmetal1_2mm | 0.0966 | fall | 2.70 | 2.69 | -0.01 | 2.71 | +0.03 | 279.55 | 306.64 | +9.69 | 306.64 | +9.69 |
| topmetal1_2mm | 0.3294 | rise | 2.70 | 2.70 | -0.01 | 2.71 | +0.03 | 417.72 | 458.65 | +9.80 | 458.65 | +9.80 |
| topmetal1_2mm | 0.3294 | fall | 2.70 | 2.69 | -0.01 | 2.71 | +0.03 | 368.08 | 400.02 | +8.68 | 400.02 | +8.68 |
| topmetal2_1mm | 0.0966 | rise | 0.08 | 0.08 | +0.00 | 0.00 | -0.20 | 246.01 | 280.34 | +13.96 | 280.34 | +13.96 |
| topmetal2_1mm | 0.0966 | fall | 0.08 | 0.08 | +0.00 | 0.00 | -0.20 | 218.11 | 244.24 | +11.98 | 244.24 | +11.98 |
| topmetal2_1mm | 0.3294 | rise | 0.08 | 0.08 | +0.00 | 0.00 | -0.20 | 345.78 | 386.27 | +11.71 | 386.27 | +11.71 |
| topmetal2_1mm | 0.3294 | fall | 0.08 | 0.08 | +0.00 | 0.00 | -0.20 | 306.79 | 337.68 | +10.07 | 337.68 | +10.07 |
| topmetal2_5mm | 0.0966 | rise | 1.90 | 1.90 | -0.01 | 1.90 | -0.00 | 671.39 | 708.75 | +5.56 | 708.75 | +5.56 |
| topmetal2_5mm | 0.0966 | fall | 1.90 | 1.90 | -0.01 | 1.90 | -0.00 | 579.87 | 610.27 | +5.24 | 610.27 | +5.24 |
| topmetal2_5mm | 0.3294 | rise | 1.91 | 1.90 | -0.01 | 1.90 | -0.01 | 770.99 | 813.86 | +5.56 | 813.86 | +5.56 |
| topmetal2_5mm | 0.3294 | fall | 1.90 | 1.90 | -0.01 | 1.90 | -0.00 | 668.30 | 703.64 | +5.29 | 703.64 | +5.29 |

### 2.5 Corner fast

The paths at the fast corner (mos_ff, 1.32 V, -40 °C) are listed below, OpenSTA's by the default calculator and by Arnoldi, with the ratio and branch of Arnoldi's driver model on each.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | default path (ps) | default path error % | default path less cell % | Arnoldi path (ps) | Arnoldi path error % | Arnoldi path less cell % | Arnoldi rslew/rdelay | Arnoldi branch | Wire model % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | 0.0966 | rise | 40 | 216.18 | 220.74 | +2.11 | -5.02 | 233.87 | +8.18 | +1.05 | 1.0990 | ceff | -0.206 |
| metal1_2mm | 0.0966 | fall | 40 | 192.98 | 198.26 | +2.74 | -3.70 | 211.16 | +9.42 | +2.98 | 1.0475 | ceff | -0.206 |
| metal1_2mm | 0.3294 | rise | 40 | 278.58 | 284.31 | +2.06 | -3.63 | 296.95 | +6.60 | +0.90 | 1.1176 | ceff | -0.159 |
| metal1_2mm | 0.3294 | fall | 40 | 236.91 | 242.66 | +2.43 | -3.28 | 255.74 | +7.95 | +2.24 | 1.0620 | ceff | -0.169 |
| metal2_2mm | 0.0966 | rise | 40 | 175.08 | 185.15 | +5.75 | -2.97 | 191.06 | +9.13 | +0.41 | 1.0716 | ceff | -0.198 |
| metal2_2mm | 0.0966 | fall | 40 | 154.35 | 162.10 | +5.02 | -2.88 | 168.80 | +9.36 | +1.46 | 1.0194 | ceff | -0.195 |
| metal2_2mm | 0.3294 | rise | 40 | 237.72 | 249.26 | +4.86 | -1.76 | 255.02 | +7.28 | +0.66 | 1.0725 | ceff | -0.145 |
| metal2_2mm | 0.3294 | fall | 40 | 198.56 | 208.03 | +4.77 | -1.92 | 214.29 | +7.92 | +1.23 | 1.0173 | ceff | -0.152 |
| metal2_4mm | 0.0966 | rise | 40 | 335.26 | 333.93 | -0.40 | -5.21 | 360.09 | +7.41 | +2.60 | 1.0994 | ceff | -0.281 |
| metal2_4mm | 0.0966 | fall | 40 | 301.40 | 305.98 | +1.52 | -2.97 | 329.91 | +9.46 | +4.97 | 1.0492 | ceff | -0.282 |
| metal2_4mm | 0.3294 | rise | 40 | 397.49 | 397.41 | -0.02 | -4.16 | 422.90 | +6.39 | +2.25 | 1.1158 | ceff | -0.237 |
| metal2_4mm | 0.3294 | fall | 40 | 345.30 | 351.28 | +1.73 | -2.45 | 375.20 | +8.66 | +4.48 | 1.0673 | ceff | -0.247 |
| metal3_2mm | 0.0966 | rise | 40 | 164.91 | 174.83 | +6.02 | -3.15 | 180.36 | +9.37 | +0.20 | 1.0499 | ceff | -0.178 |
| metal3_2mm | 0.0966 | fall | 40 | 145.50 | 152.93 | +5.10 | -3.13 | 170.52 | +17.20 | +8.96 | 0.9981 | fallback | -0.175 |
| metal3_2mm | 0.3294 | rise | 40 | 227.58 | 238.92 | +4.98 | -1.87 | 243.81 | +7.13 | +0.28 | 1.0389 | ceff | -0.128 |
| metal3_2mm | 0.3294 | fall | 40 | 189.66 | 198.40 | +4.61 | -2.26 | 214.91 | +13.31 | +6.44 | 0.9863 | fallback | -0.135 |
| metal4_2mm | 0.0966 | rise | 40 | 158.56 | 168.38 | +6.19 | -3.29 | 173.67 | +9.53 | +0.05 | 1.0345 | ceff | -0.254 |
| metal4_2mm | 0.0966 | fall | 40 | 139.97 | 147.19 | +5.16 | -3.31 | 163.83 | +17.05 | +8.58 | 0.9830 | fallback | -0.250 |
| metal4_2mm | 0.3294 | rise | 40 | 221.24 | 232.17 | +4.94 | -2.07 | 236.80 | +7.03 | +0.02 | 1.0159 | ceff | -0.181 |
| metal4_2mm | 0.3294 | fall | 40 | 184.10 | 192.38 | +4.50 | -2.49 | 208.19 | +13.09 | +6.09 | 0.9652 | fallback | -0.192 |
| metal5_2mm | 0.0966 | rise | 40 | 154.56 | 164.14 | +6.20 | -3.50 | 169.46 | +9.64 | -0.06 | 1.0223 | ceff | -0.276 |
| metal5_2mm | 0.0966 | fall | 40 | 136.53 | 143.51 | +5.11 | -3.51 | 159.75 | +17.01 | +8.39 | 0.9711 | fallback | -0.272 |
| metal5_2mm | 0.3294 | rise | 40 | 217.24 | 227.66 | +4.80 | -2.32 | 242.37 | +11.57 | +4.45 | 0.9982 | fallback | -0.197 |
| metal5_2mm | 0.3294 | fall | 40 | 180.62 | 188.42 | +4.32 | -2.76 | 204.09 | +12.99 | +5.91 | 0.9490 | fallback | -0.208 |
| topmetal1_2mm | 0.0966 | rise | 40 | 154.60 | 170.27 | +10.14 | +0.17 | 170.15 | +10.06 | +0.09 | 1.0974 | ceff | -0.017 |
| topmetal1_2mm | 0.0966 | fall | 40 | 133.99 | 146.65 | +9.45 | +0.19 | 146.52 | +9.35 | +0.09 | 1.0458 | ceff | -0.017 |
| topmetal1_2mm | 0.3294 | rise | 40 | 216.51 | 232.60 | +7.43 | +0.11 | 232.48 | +7.38 | +0.06 | 1.1148 | ceff | -0.012 |
| topmetal1_2mm | 0.3294 | fall | 40 | 177.36 | 191.12 | +7.76 | +0.14 | 191.02 | +7.70 | +0.08 | 1.0591 | ceff | -0.013 |
| topmetal2_1mm | 0.0966 | rise | 40 | 124.57 | 139.68 | +12.12 | +0.17 | 139.67 | +12.12 | +0.16 | 0.9971 | fallback | +0.074 |
| topmetal2_1mm | 0.0966 | fall | 40 | 108.68 | 120.52 | +10.89 | +0.19 | 120.51 | +10.89 | +0.18 | 0.9467 | fallback | +0.071 |
| topmetal2_1mm | 0.3294 | rise | 40 | 186.61 | 202.22 | +8.37 | +0.11 | 202.22 | +8.37 | +0.11 | 0.9630 | fallback | +0.049 |
| topmetal2_1mm | 0.3294 | fall | 40 | 151.92 | 164.78 | +8.46 | +0.13 | 164.78 | +8.46 | +0.13 | 0.9169 | fallback | +0.052 |
| topmetal2_5mm | 0.0966 | rise | 40 | 297.56 | 314.92 | +5.83 | +0.06 | 314.83 | +5.80 | +0.03 | 1.0853 | ceff | +0.153 |
| topmetal2_5mm | 0.0966 | fall | 40 | 253.65 | 269.07 | +6.08 | +0.07 | 268.94 | +6.03 | +0.02 | 1.0329 | ceff | +0.150 |
| topmetal2_5mm | 0.3294 | rise | 40 | 358.89 | 376.62 | +4.94 | +0.05 | 376.52 | +4.91 | +0.02 | 1.0913 | ceff | +0.126 |
| topmetal2_5mm | 0.3294 | fall | 40 | 296.91 | 313.07 | +5.44 | +0.06 | 312.95 | +5.40 | +0.02 | 1.0401 | ceff | +0.127 |

The net arcs and the lumped loads at the fast corner (mos_ff, 1.32 V, -40 °C) are listed below.

| Net | Slew (ns) | Edge | ngspice net (ps) | default net (ps) | default net error % | Arnoldi net (ps) | Arnoldi net error % | ngspice lumped (ps) | default lumped (ps) | default lumped error % | Arnoldi lumped (ps) | Arnoldi lumped error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | 0.0966 | rise | 108.90 | 95.08 | -12.70 | 110.51 | +1.48 | 154.49 | 169.92 | +9.98 | 169.92 | +9.98 |
| metal1_2mm | 0.0966 | fall | 101.77 | 94.00 | -7.64 | 109.06 | +7.16 | 133.84 | 146.26 | +9.28 | 146.26 | +9.28 |
| metal1_2mm | 0.3294 | rise | 105.57 | 93.46 | -11.47 | 107.21 | +1.55 | 216.36 | 232.21 | +7.33 | 232.21 | +7.33 |
| metal1_2mm | 0.3294 | fall | 99.10 | 92.30 | -6.87 | 106.20 | +7.17 | 177.17 | 190.69 | +7.63 | 190.69 | +7.63 |
| metal2_2mm | 0.0966 | rise | 58.41 | 49.76 | -14.80 | 60.55 | +3.67 | 145.13 | 160.39 | +10.52 | 160.39 | +10.52 |
| metal2_2mm | 0.0966 | fall | 55.96 | 49.87 | -10.89 | 60.95 | +8.90 | 125.98 | 138.17 | +9.68 | 138.17 | +9.68 |
| metal2_2mm | 0.3294 | rise | 56.56 | 49.13 | -13.14 | 58.28 | +3.05 | 207.04 | 222.76 | +7.59 | 222.76 | +7.59 |
| metal2_2mm | 0.3294 | fall | 53.99 | 48.98 | -9.30 | 58.67 | +8.66 | 169.31 | 182.60 | +7.85 | 182.60 | +7.85 |
| metal2_4mm | 0.0966 | rise | 217.06 | 192.43 | -11.35 | 223.65 | +3.04 | 208.59 | 224.72 | +7.73 | 224.72 | +7.73 |
| metal2_4mm | 0.0966 | fall | 202.59 | 189.16 | -6.63 | 218.54 | +7.87 | 179.15 | 192.68 | +7.55 | 192.68 | +7.55 |
| metal2_4mm | 0.3294 | rise | 213.56 | 190.53 | -10.78 | 218.63 | +2.37 | 270.23 | 286.68 | +6.09 | 286.68 | +6.09 |
| metal2_4mm | 0.3294 | fall | 199.43 | 187.39 | -6.04 | 213.93 | +7.27 | 222.43 | 236.87 | +6.49 | 236.87 | +6.49 |
| metal3_2mm | 0.0966 | rise | 51.89 | 44.23 | -14.77 | 54.35 | +4.74 | 138.06 | 153.18 | +10.95 | 153.18 | +10.95 |
| metal3_2mm | 0.0966 | fall | 49.68 | 44.25 | -10.93 | 57.52 | +15.77 | 120.05 | 132.03 | +9.98 | 132.03 | +9.98 |
| metal3_2mm | 0.3294 | rise | 50.06 | 43.75 | -12.60 | 52.67 | +5.20 | 200.03 | 215.61 | +7.79 | 215.61 | +7.79 |
| metal3_2mm | 0.3294 | fall | 47.85 | 43.49 | -9.12 | 57.71 | +20.59 | 163.37 | 176.40 | +7.97 | 176.40 | +7.97 |
| metal4_2mm | 0.0966 | rise | 47.83 | 40.80 | -14.70 | 50.49 | +5.57 | 133.65 | 148.69 | +11.25 | 148.69 | +11.25 |
| metal4_2mm | 0.0966 | fall | 45.77 | 40.77 | -10.94 | 53.30 | +16.45 | 116.34 | 128.20 | +10.19 | 128.20 | +10.19 |
| metal4_2mm | 0.3294 | rise | 46.03 | 40.45 | -12.12 | 49.18 | +6.83 | 195.65 | 211.16 | +7.93 | 211.16 | +7.93 |
| metal4_2mm | 0.3294 | fall | 44.05 | 40.11 | -8.95 | 53.48 | +21.39 | 159.65 | 172.53 | +8.07 | 172.53 | +8.07 |
| metal5_2mm | 0.0966 | rise | 45.89 | 39.17 | -14.64 | 48.66 | +6.05 | 130.48 | 145.46 | +11.48 | 145.46 | +11.48 |
| metal5_2mm | 0.0966 | fall | 43.84 | 39.09 | -10.83 | 51.25 | +16.90 | 113.67 | 125.44 | +10.36 | 125.44 | +10.36 |
| metal5_2mm | 0.3294 | rise | 44.06 | 38.88 | -11.76 | 51.47 | +16.82 | 192.49 | 207.96 | +8.04 | 207.96 | +8.04 |
| metal5_2mm | 0.3294 | fall | 42.18 | 38.51 | -8.69 | 51.45 | +21.99 | 156.97 | 169.75 | +8.15 | 169.75 | +8.15 |
| topmetal1_2mm | 0.0966 | rise | 1.50 | 1.49 | -0.02 | 1.51 | +0.01 | 153.94 | 169.35 | +10.01 | 169.35 | +10.01 |
| topmetal1_2mm | 0.0966 | fall | 1.50 | 1.49 | -0.01 | 1.51 | +0.02 | 133.38 | 145.79 | +9.31 | 145.79 | +9.31 |
| topmetal1_2mm | 0.3294 | rise | 1.50 | 1.49 | -0.02 | 1.51 | +0.01 | 215.80 | 231.65 | +7.34 | 231.65 | +7.34 |
| topmetal1_2mm | 0.3294 | fall | 1.50 | 1.49 | -0.01 | 1.51 | +0.02 | 176.70 | 190.21 | +7.65 | 190.21 | +7.65 |
| topmetal2_1mm | 0.0966 | rise | 0.04 | 0.04 | -0.00 | 0.00 | -0.11 | 124.66 | 139.56 | +11.95 | 139.56 | +11.95 |
| topmetal2_1mm | 0.0966 | fall | 0.04 | 0.04 | -0.00 | 0.00 | -0.11 | 108.78 | 120.41 | +10.70 | 120.41 | +10.70 |
| topmetal2_1mm | 0.3294 | rise | 0.04 | 0.04 | -0.00 | 0.00 | -0.11 | 186.69 | 202.10 | +8.26 | 202.10 | +8.26 |
| topmetal2_1mm | 0.3294 | fall | 0.04 | 0.04 | -0.00 | 0.00 | -0.11 | 152.02 | 164.68 | +8.33 | 164.68 | +8.33 |
| topmetal2_5mm | 0.0966 | rise | 1.04 | 1.03 | -0.01 | 1.04 | -0.01 | 297.12 | 314.30 | +5.78 | 314.30 | +5.78 |
| topmetal2_5mm | 0.0966 | fall | 1.04 | 1.03 | -0.01 | 1.04 | -0.00 | 253.26 | 268.50 | +6.02 | 268.50 | +6.02 |
| topmetal2_5mm | 0.3294 | rise | 1.04 | 1.03 | -0.01 | 1.04 | -0.00 | 358.43 | 375.98 | +4.90 | 375.98 | +4.90 |
| topmetal2_5mm | 0.3294 | fall | 1.04 | 1.03 | -0.01 | 1.04 | -0.00 | 296.50 | 312.49 | +5.39 | 312.49 | +5.39 |

### 2.6 Liberty at its grid points

The shipped Liberty's delay of the cell that times sg13g2_buf_4, at its own grid points with no interpolation, is listed below against ngspice on the driver's netlist, the driver alone into a capacitor equal to the index load.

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

## 3. Driver ogw_inv4

Driver ogw_inv4 (pins A to Y, timed by OpenSTA as sg13g2_inv_4) drives metal1_2mm, metal2_2mm, metal2_4mm, metal3_2mm, metal4_2mm, metal5_2mm, topmetal1_2mm, topmetal2_1mm, topmetal2_5mm.

### 3.1 Worst figures

The worst of each ngspice figure at each corner, with the path that gave it, is listed below.

| Corner | Figure | Worst % | Path |
|---|---|---|---|
| typ | wire-model delay | -0.400 | metal5_2mm 0.0966 ns rise |
| typ | ladder change | +0.018 | metal2_4mm 0.0966 ns fall |
| slow | wire-model delay | -0.433 | metal5_2mm 0.0966 ns rise |
| slow | ladder change | +0.018 | metal2_4mm 0.0966 ns fall |
| fast | wire-model delay | -0.369 | metal5_2mm 0.0966 ns rise |
| fast | ladder change | +0.017 | metal2_4mm 0.0966 ns fall |

The worst of each OpenSTA figure at each corner is listed below, by each delay calculator side by side, with the ratio and branch of Arnoldi's driver model on the path that gave Arnoldi's worst. The lumped load carries no wire, so Arnoldi times it as a plain capacitor and takes no driver model there.

| Corner | Figure | default (dmp_ceff_elmore) worst % | default (dmp_ceff_elmore) path | Arnoldi worst % | Arnoldi path | Arnoldi rslew/rdelay | Arnoldi branch |
|---|---|---|---|---|---|---|---|
| typ | path error | +15.622 | topmetal2_1mm 0.0966 ns fall | +27.277 | metal1_2mm 0.0966 ns fall | 0.9397 | fallback |
| typ | net arc error | -14.245 | metal3_2mm 0.0966 ns rise | +34.200 | metal1_2mm 0.3294 ns fall | 0.8651 | fallback |
| typ | lumped cell | +15.362 | topmetal2_1mm 0.0966 ns fall | +15.362 | topmetal2_1mm 0.0966 ns fall | – | – |
| typ | path less cell | -5.659 | metal5_2mm 0.0966 ns fall | +19.917 | metal2_4mm 0.0966 ns fall | 0.9889 | fallback |
| slow | path error | +14.152 | topmetal1_2mm 0.3294 ns fall | +27.680 | metal2_4mm 0.3294 ns fall | 0.9550 | fallback |
| slow | net arc error | -13.512 | metal1_2mm 0.0966 ns rise | +30.352 | metal1_2mm 0.3294 ns fall | 0.8806 | fallback |
| slow | lumped cell | +14.010 | metal1_2mm 0.3294 ns fall | +14.010 | metal1_2mm 0.3294 ns fall | – | – |
| slow | path less cell | -5.308 | metal2_4mm 0.0966 ns rise | +21.092 | metal2_4mm 0.0966 ns fall | 0.9888 | fallback |
| fast | path error | +14.380 | topmetal1_2mm 0.0966 ns fall | +25.878 | metal1_2mm 0.0966 ns fall | 0.9314 | fallback |
| fast | net arc error | -10.933 | metal2_4mm 0.0966 ns rise | +32.699 | metal1_2mm 0.3294 ns fall | 0.8905 | fallback |
| fast | lumped cell | +14.155 | topmetal1_2mm 0.0966 ns fall | +14.155 | topmetal1_2mm 0.0966 ns fall | – | – |
| fast | path less cell | -6.426 | metal1_2mm 0.0966 ns rise | +17.826 | metal2_4mm 0.3294 ns fall | 0.9336 | fallback |

### 3.2 Worst by net

The worst of each net at each corner, over both slews and both edges, is listed below by each delay calculator, with the ratio and branch of Arnoldi's driver model on the path that gave Arnoldi's worst.

| Net | Layer | Corner | default path error % | Arnoldi path error % | Arnoldi path error rslew/rdelay | Arnoldi path error branch | default path less cell % | Arnoldi path less cell % | Arnoldi path less cell rslew/rdelay | Arnoldi path less cell branch | Wire model % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | Metal1 | typ | +6.73 | +27.28 | 0.9397 | fallback | -5.57 | +18.01 | 0.9397 | fallback | -0.264 |
| metal1_2mm | Metal1 | slow | +9.74 | +25.79 | 0.8806 | fallback | -4.78 | +18.62 | 0.9651 | fallback | -0.276 |
| metal1_2mm | Metal1 | fast | +4.28 | +25.88 | 0.9314 | fallback | -6.43 | +16.59 | 0.9314 | fallback | -0.253 |
| metal2_2mm | Metal2 | typ | +9.18 | +25.45 | 0.8836 | fallback | -2.83 | +13.95 | 0.8836 | fallback | -0.273 |
| metal2_2mm | Metal2 | slow | +11.29 | +22.69 | 0.9241 | fallback | -2.95 | +13.72 | 0.9241 | fallback | -0.291 |
| metal2_2mm | Metal2 | fast | +8.74 | +24.32 | 0.8710 | fallback | -2.57 | +13.25 | 0.8710 | fallback | -0.253 |
| metal2_4mm | Metal2 | typ | +6.93 | +26.73 | 0.9331 | fallback | -5.44 | +19.92 | 0.9889 | fallback | -0.328 |
| metal2_4mm | Metal2 | slow | +7.44 | +27.68 | 0.9550 | fallback | -5.31 | +21.09 | 0.9888 | fallback | -0.336 |
| metal2_4mm | Metal2 | fast | +5.13 | +24.60 | 0.9993 | fallback | -5.90 | +17.83 | 0.9336 | fallback | -0.319 |
| metal3_2mm | Metal3 | typ | +8.13 | +25.35 | 0.8453 | fallback | -3.70 | +13.52 | 0.8453 | fallback | -0.251 |
| metal3_2mm | Metal3 | slow | +11.21 | +22.99 | 0.8921 | fallback | -3.09 | +13.35 | 0.8921 | fallback | -0.270 |
| metal3_2mm | Metal3 | fast | +6.98 | +23.59 | 0.8339 | fallback | -3.71 | +12.90 | 0.8339 | fallback | -0.232 |
| metal4_2mm | Metal4 | typ | +7.37 | +25.27 | 0.8196 | fallback | -4.70 | +13.20 | 0.8196 | fallback | -0.364 |
| metal4_2mm | Metal4 | slow | +10.52 | +23.20 | 0.8698 | fallback | -3.84 | +13.07 | 0.8698 | fallback | -0.393 |
| metal4_2mm | Metal4 | fast | +5.75 | +23.12 | 0.8092 | fallback | -4.68 | +12.69 | 0.8092 | fallback | -0.336 |
| metal5_2mm | Metal5 | typ | +6.55 | +25.34 | 0.8001 | fallback | -5.66 | +13.14 | 0.8001 | fallback | -0.400 |
| metal5_2mm | Metal5 | slow | +8.72 | +23.53 | 0.8525 | fallback | -4.58 | +13.06 | 0.8525 | fallback | -0.433 |
| metal5_2mm | Metal5 | fast | +4.56 | +22.87 | 0.7908 | fallback | -5.62 | +12.68 | 0.7908 | fallback | -0.369 |
| topmetal1_2mm | TopMetal1 | typ | +13.97 | +14.37 | 0.9361 | fallback | +0.25 | +0.65 | 0.9361 | fallback | -0.025 |
| topmetal1_2mm | TopMetal1 | slow | +14.15 | +14.38 | 0.8760 | fallback | +0.21 | +0.62 | 0.9626 | fallback | -0.028 |
| topmetal1_2mm | TopMetal1 | fast | +14.38 | +14.74 | 0.9273 | fallback | +0.30 | +0.66 | 0.9273 | fallback | -0.023 |
| topmetal2_1mm | TopMetal2 | typ | +15.62 | +15.62 | 0.7621 | fallback | +0.24 | +0.24 | 0.7621 | fallback | +0.121 |
| topmetal2_1mm | TopMetal2 | slow | +13.87 | +13.87 | 0.8176 | fallback | +0.25 | +0.24 | 0.8176 | fallback | +0.137 |
| topmetal2_1mm | TopMetal2 | fast | +12.19 | +12.19 | 0.7551 | fallback | +0.27 | +0.26 | 0.7551 | fallback | +0.108 |
| topmetal2_5mm | TopMetal2 | typ | +13.48 | +13.58 | 0.9550 | fallback | +0.07 | +0.21 | 0.9899 | fallback | +0.183 |
| topmetal2_5mm | TopMetal2 | slow | +10.74 | +10.84 | 0.9738 | fallback | +0.05 | +0.19 | 0.9815 | fallback | +0.190 |
| topmetal2_5mm | TopMetal2 | fast | +13.43 | +13.52 | 0.9557 | fallback | +0.08 | +0.16 | 0.9557 | fallback | +0.174 |

### 3.3 Against the kit cell

The driver of our own and the kit's netlist of the Liberty cell that times it drive the same ladder from the same input at each corner. The worst difference of the path delay over the nets and slews is listed below for each output edge, with the path that gave it. Where several paths give the same difference, the row names them all, and its delays are those of the first.

| Corner | Output edge | Own cell path (ps) | Kit cell path (ps) | Worst % | Path |
|---|---|---|---|---|---|
| typ | rise | 239.60 | 239.60 | +0.000 | all 18 paths, first metal1_2mm 0.0966 ns rise |
| typ | fall | 211.82 | 211.82 | +0.000 | all 18 paths, first metal1_2mm 0.0966 ns fall |
| slow | rise | 333.41 | 333.41 | +0.000 | all 18 paths, first metal1_2mm 0.0966 ns rise |
| slow | fall | 298.23 | 298.23 | +0.000 | all 18 paths, first metal1_2mm 0.0966 ns fall |
| fast | rise | 176.94 | 176.94 | +0.000 | all 18 paths, first metal1_2mm 0.0966 ns rise |
| fast | fall | 163.99 | 163.99 | +0.000 | all 18 paths, first metal1_2mm 0.0966 ns fall |

### 3.4 Corner typ

The paths at the typ corner (mos_tt, 1.2 V, 25 °C) are listed below, OpenSTA's by the default calculator and by Arnoldi, with the ratio and branch of Arnoldi's driver model on each.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | default path (ps) | default path error % | default path less cell % | Arnoldi path (ps) | Arnoldi path error % | Arnoldi path less cell % | Arnoldi rslew/rdelay | Arnoldi branch | Wire model % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | 0.0966 | rise | 40 | 239.60 | 241.21 | +0.67 | -5.57 | 256.15 | +6.90 | +0.67 | 1.0219 | ceff | -0.264 |
| metal1_2mm | 0.0966 | fall | 40 | 211.82 | 221.44 | +4.54 | -4.73 | 269.59 | +27.28 | +18.01 | 0.9397 | fallback | -0.254 |
| metal1_2mm | 0.3294 | rise | 40 | 332.47 | 347.31 | +4.46 | -1.39 | 393.94 | +18.49 | +12.64 | 0.9190 | fallback | -0.197 |
| metal1_2mm | 0.3294 | fall | 40 | 308.43 | 329.21 | +6.73 | -0.28 | 376.82 | +22.17 | +15.16 | 0.8651 | fallback | -0.185 |
| metal2_2mm | 0.0966 | rise | 40 | 186.84 | 196.12 | +4.97 | -2.83 | 221.31 | +18.45 | +10.65 | 0.9682 | fallback | -0.273 |
| metal2_2mm | 0.0966 | fall | 40 | 164.07 | 179.14 | +9.18 | -2.31 | 205.83 | +25.45 | +13.95 | 0.8836 | fallback | -0.256 |
| metal2_2mm | 0.3294 | rise | 40 | 283.08 | 298.51 | +5.45 | -0.17 | 322.68 | +13.99 | +8.37 | 0.8499 | fallback | -0.193 |
| metal2_2mm | 0.3294 | fall | 40 | 263.83 | 281.96 | +6.87 | +0.04 | 307.69 | +16.62 | +9.79 | 0.8013 | fallback | -0.182 |
| metal2_4mm | 0.0966 | rise | 40 | 406.11 | 399.85 | -1.54 | -5.44 | 435.24 | +7.17 | +3.27 | 1.0648 | ceff | -0.328 |
| metal2_4mm | 0.0966 | fall | 40 | 356.84 | 371.90 | +4.22 | -1.93 | 449.85 | +26.06 | +19.92 | 0.9889 | fallback | -0.320 |
| metal2_4mm | 0.3294 | rise | 40 | 500.02 | 515.75 | +3.15 | -3.87 | 551.75 | +10.35 | +3.33 | 1.0066 | ceff | -0.269 |
| metal2_4mm | 0.3294 | fall | 40 | 455.10 | 486.63 | +6.93 | -2.25 | 576.76 | +26.73 | +17.55 | 0.9331 | fallback | -0.256 |
| metal3_2mm | 0.0966 | rise | 40 | 171.85 | 180.87 | +5.25 | -2.94 | 203.75 | +18.57 | +10.38 | 0.9289 | fallback | -0.251 |
| metal3_2mm | 0.0966 | fall | 40 | 151.70 | 164.03 | +8.13 | -3.70 | 190.15 | +25.35 | +13.52 | 0.8453 | fallback | -0.235 |
| metal3_2mm | 0.3294 | rise | 40 | 266.59 | 280.85 | +5.35 | +0.66 | 300.36 | +12.67 | +7.98 | 0.8117 | fallback | -0.182 |
| metal3_2mm | 0.3294 | fall | 40 | 249.33 | 265.78 | +6.60 | +0.76 | 286.93 | +15.08 | +9.24 | 0.7659 | fallback | -0.171 |
| metal4_2mm | 0.0966 | rise | 40 | 162.50 | 170.04 | +4.64 | -3.83 | 192.82 | +18.66 | +10.19 | 0.9019 | fallback | -0.364 |
| metal4_2mm | 0.0966 | fall | 40 | 143.97 | 154.58 | +7.37 | -4.70 | 180.35 | +25.27 | +13.20 | 0.8196 | fallback | -0.339 |
| metal4_2mm | 0.3294 | rise | 40 | 255.88 | 269.82 | +5.45 | +1.21 | 286.45 | +11.95 | +7.71 | 0.7870 | fallback | -0.269 |
| metal4_2mm | 0.3294 | fall | 40 | 239.90 | 254.99 | +6.29 | +0.96 | 273.96 | +14.20 | +8.86 | 0.7431 | fallback | -0.253 |
| metal5_2mm | 0.0966 | rise | 40 | 156.45 | 162.43 | +3.82 | -4.84 | 185.91 | +18.83 | +10.17 | 0.8813 | fallback | -0.400 |
| metal5_2mm | 0.0966 | fall | 40 | 139.05 | 148.16 | +6.55 | -5.66 | 174.29 | +25.34 | +13.14 | 0.8001 | fallback | -0.372 |
| metal5_2mm | 0.3294 | rise | 40 | 248.53 | 259.92 | +4.58 | +0.60 | 277.42 | +11.62 | +7.64 | 0.7689 | fallback | -0.300 |
| metal5_2mm | 0.3294 | fall | 40 | 233.44 | 243.93 | +4.49 | -0.55 | 265.63 | +13.79 | +8.75 | 0.7263 | fallback | -0.282 |
| topmetal1_2mm | 0.0966 | rise | 40 | 165.48 | 180.78 | +9.25 | +0.22 | 180.55 | +9.11 | +0.08 | 1.0186 | ceff | -0.025 |
| topmetal1_2mm | 0.0966 | fall | 40 | 142.96 | 162.92 | +13.97 | +0.25 | 163.50 | +14.37 | +0.65 | 0.9361 | fallback | -0.023 |
| topmetal1_2mm | 0.3294 | rise | 40 | 266.59 | 286.40 | +7.43 | +0.19 | 286.83 | +7.59 | +0.36 | 0.9140 | fallback | -0.017 |
| topmetal1_2mm | 0.3294 | fall | 40 | 247.60 | 269.58 | +8.88 | +0.20 | 270.07 | +9.08 | +0.40 | 0.8604 | fallback | -0.016 |
| topmetal2_1mm | 0.0966 | rise | 40 | 118.64 | 132.07 | +11.33 | +0.24 | 132.07 | +11.32 | +0.23 | 0.8403 | fallback | +0.121 |
| topmetal2_1mm | 0.0966 | fall | 40 | 105.58 | 122.07 | +15.62 | +0.24 | 122.07 | +15.62 | +0.24 | 0.7621 | fallback | +0.108 |
| topmetal2_1mm | 0.3294 | rise | 40 | 210.43 | 219.61 | +4.36 | +0.19 | 219.58 | +4.35 | +0.17 | 0.7347 | fallback | +0.096 |
| topmetal2_1mm | 0.3294 | fall | 40 | 198.34 | 209.15 | +5.45 | +0.19 | 209.12 | +5.44 | +0.18 | 0.6949 | fallback | +0.089 |
| topmetal2_5mm | 0.0966 | rise | 40 | 390.70 | 407.87 | +4.40 | +0.06 | 407.74 | +4.36 | +0.03 | 1.0598 | ceff | +0.183 |
| topmetal2_5mm | 0.0966 | fall | 40 | 322.15 | 346.25 | +7.48 | +0.07 | 346.72 | +7.63 | +0.21 | 0.9899 | fallback | +0.177 |
| topmetal2_5mm | 0.3294 | rise | 40 | 492.12 | 536.23 | +8.96 | +0.05 | 536.09 | +8.94 | +0.03 | 1.0382 | ceff | +0.145 |
| topmetal2_5mm | 0.3294 | fall | 40 | 428.53 | 486.30 | +13.48 | +0.06 | 486.72 | +13.58 | +0.16 | 0.9550 | fallback | +0.133 |

The net arcs and the lumped loads at the typ corner (mos_tt, 1.2 V, 25 °C) are listed below.

| Net | Slew (ns) | Edge | ngspice net (ps) | default net (ps) | default net error % | Arnoldi net (ps) | Arnoldi net error % | ngspice lumped (ps) | default lumped (ps) | default lumped error % | Arnoldi lumped (ps) | Arnoldi lumped error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | 0.0966 | rise | 143.14 | 123.90 | -13.44 | 150.88 | +5.41 | 165.54 | 180.49 | +9.03 | 180.49 | +9.03 |
| metal1_2mm | 0.0966 | fall | 129.73 | 122.42 | -5.64 | 151.45 | +16.74 | 142.95 | 162.58 | +13.73 | 162.58 | +13.73 |
| metal1_2mm | 0.3294 | rise | 125.75 | 121.20 | -3.62 | 161.65 | +28.55 | 266.74 | 286.19 | +7.29 | 286.19 | +7.29 |
| metal1_2mm | 0.3294 | fall | 118.97 | 120.53 | +1.31 | 159.66 | +34.20 | 247.72 | 269.36 | +8.73 | 269.36 | +8.73 |
| metal2_2mm | 0.0966 | rise | 75.96 | 65.15 | -14.23 | 83.20 | +9.54 | 150.81 | 165.39 | +9.66 | 165.39 | +9.66 |
| metal2_2mm | 0.0966 | fall | 72.35 | 65.41 | -9.60 | 83.65 | +15.62 | 131.23 | 150.08 | +14.37 | 150.08 | +14.37 |
| metal2_2mm | 0.3294 | rise | 67.16 | 66.07 | -1.62 | 81.11 | +20.77 | 250.70 | 266.60 | +6.34 | 266.60 | +6.34 |
| metal2_2mm | 0.3294 | fall | 64.78 | 65.69 | +1.41 | 82.26 | +26.99 | 233.71 | 251.74 | +7.71 | 251.74 | +7.71 |
| metal2_4mm | 0.0966 | rise | 289.51 | 254.33 | -12.15 | 301.64 | +4.19 | 250.66 | 266.51 | +6.32 | 266.51 | +6.32 |
| metal2_4mm | 0.0966 | fall | 263.68 | 248.71 | -5.68 | 294.49 | +11.68 | 210.68 | 232.62 | +10.41 | 232.62 | +10.41 |
| metal2_4mm | 0.3294 | rise | 263.64 | 245.62 | -6.83 | 290.17 | +10.07 | 352.10 | 387.20 | +9.97 | 387.20 | +9.97 |
| metal2_4mm | 0.3294 | fall | 242.00 | 243.35 | +0.56 | 307.43 | +27.04 | 317.18 | 358.96 | +13.17 | 358.96 | +13.17 |
| metal3_2mm | 0.0966 | rise | 67.57 | 57.94 | -14.24 | 74.21 | +9.84 | 139.73 | 153.80 | +10.07 | 153.80 | +10.07 |
| metal3_2mm | 0.0966 | fall | 63.97 | 58.04 | -9.28 | 74.76 | +16.86 | 122.41 | 140.35 | +14.66 | 140.35 | +14.66 |
| metal3_2mm | 0.3294 | rise | 59.98 | 59.22 | -1.26 | 72.09 | +20.20 | 237.75 | 250.26 | +5.26 | 250.26 | +5.26 |
| metal3_2mm | 0.3294 | fall | 58.03 | 58.55 | +0.90 | 73.13 | +26.02 | 222.38 | 236.93 | +6.55 | 236.93 | +6.55 |
| metal4_2mm | 0.0966 | rise | 62.31 | 53.49 | -14.16 | 68.63 | +10.15 | 132.81 | 146.58 | +10.37 | 146.58 | +10.37 |
| metal4_2mm | 0.0966 | fall | 58.68 | 53.47 | -8.88 | 69.13 | +17.80 | 116.90 | 134.28 | +14.87 | 134.28 | +14.87 |
| metal4_2mm | 0.3294 | rise | 55.50 | 55.04 | -0.84 | 66.48 | +19.79 | 229.22 | 240.07 | +4.73 | 240.07 | +4.73 |
| metal4_2mm | 0.3294 | fall | 53.81 | 54.26 | +0.84 | 67.41 | +25.28 | 214.90 | 227.70 | +5.96 | 227.70 | +5.96 |
| metal5_2mm | 0.0966 | rise | 59.79 | 51.38 | -14.07 | 66.14 | +10.62 | 127.84 | 141.39 | +10.60 | 141.39 | +10.60 |
| metal5_2mm | 0.0966 | fall | 55.87 | 51.29 | -8.19 | 66.60 | +19.21 | 112.95 | 129.92 | +15.03 | 129.92 | +15.03 |
| metal5_2mm | 0.3294 | rise | 53.39 | 53.04 | -0.67 | 63.99 | +19.84 | 222.85 | 232.75 | +4.44 | 232.75 | +4.44 |
| metal5_2mm | 0.3294 | fall | 51.82 | 52.21 | +0.76 | 64.88 | +25.21 | 209.31 | 221.08 | +5.62 | 221.08 | +5.62 |
| topmetal1_2mm | 0.0966 | rise | 1.97 | 1.97 | -0.02 | 1.98 | +0.01 | 164.67 | 179.60 | +9.07 | 179.60 | +9.07 |
| topmetal1_2mm | 0.0966 | fall | 1.97 | 1.97 | -0.01 | 1.98 | +0.03 | 142.25 | 161.86 | +13.78 | 161.86 | +13.78 |
| topmetal1_2mm | 0.3294 | rise | 1.97 | 1.97 | -0.00 | 1.98 | +0.02 | 265.82 | 285.12 | +7.26 | 285.12 | +7.26 |
| topmetal1_2mm | 0.3294 | fall | 1.96 | 1.97 | +0.01 | 1.98 | +0.04 | 246.92 | 268.40 | +8.70 | 268.40 | +8.70 |
| topmetal2_1mm | 0.0966 | rise | 0.06 | 0.06 | -0.00 | 0.00 | -0.14 | 118.75 | 131.91 | +11.08 | 131.91 | +11.08 |
| topmetal2_1mm | 0.0966 | fall | 0.06 | 0.06 | -0.00 | 0.00 | -0.14 | 105.71 | 121.95 | +15.36 | 121.95 | +15.36 |
| topmetal2_1mm | 0.3294 | rise | 0.06 | 0.06 | -0.00 | 0.00 | -0.14 | 210.57 | 219.37 | +4.18 | 219.37 | +4.18 |
| topmetal2_1mm | 0.3294 | fall | 0.06 | 0.06 | -0.00 | 0.00 | -0.14 | 198.52 | 208.95 | +5.25 | 208.95 | +5.25 |
| topmetal2_5mm | 0.0966 | rise | 1.38 | 1.38 | -0.01 | 1.38 | -0.00 | 390.11 | 407.05 | +4.34 | 407.05 | +4.34 |
| topmetal2_5mm | 0.0966 | fall | 1.38 | 1.38 | -0.01 | 1.38 | -0.00 | 321.67 | 345.55 | +7.42 | 345.55 | +7.42 |
| topmetal2_5mm | 0.3294 | rise | 1.38 | 1.38 | -0.01 | 1.38 | -0.01 | 491.54 | 535.38 | +8.92 | 535.38 | +8.92 |
| topmetal2_5mm | 0.3294 | fall | 1.38 | 1.38 | -0.01 | 1.38 | -0.00 | 428.05 | 485.55 | +13.43 | 485.55 | +13.43 |

### 3.5 Corner slow

The paths at the slow corner (mos_ss, 1.08 V, 125 °C) are listed below, OpenSTA's by the default calculator and by Arnoldi, with the ratio and branch of Arnoldi's driver model on each.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | default path (ps) | default path error % | default path less cell % | Arnoldi path (ps) | Arnoldi path error % | Arnoldi path less cell % | Arnoldi rslew/rdelay | Arnoldi branch | Wire model % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | 0.0966 | rise | 40 | 333.41 | 332.28 | -0.34 | -4.78 | 352.33 | +5.67 | +1.24 | 1.0376 | ceff | -0.276 |
| metal1_2mm | 0.0966 | fall | 40 | 298.23 | 309.31 | +3.71 | -3.41 | 375.00 | +25.74 | +18.62 | 0.9651 | fallback | -0.269 |
| metal1_2mm | 0.3294 | rise | 40 | 435.55 | 462.28 | +6.14 | -2.56 | 525.85 | +20.73 | +12.03 | 0.9393 | fallback | -0.213 |
| metal1_2mm | 0.3294 | fall | 40 | 403.91 | 443.27 | +9.74 | -1.34 | 508.09 | +25.79 | +14.71 | 0.8806 | fallback | -0.201 |
| metal2_2mm | 0.0966 | rise | 40 | 261.74 | 268.70 | +2.66 | -2.95 | 276.56 | +5.66 | +0.05 | 1.0041 | ceff | -0.291 |
| metal2_2mm | 0.0966 | fall | 40 | 233.78 | 250.66 | +7.22 | -1.75 | 286.82 | +22.69 | +13.72 | 0.9241 | fallback | -0.281 |
| metal2_2mm | 0.3294 | rise | 40 | 366.04 | 397.74 | +8.66 | -0.80 | 430.85 | +17.71 | +8.25 | 0.8651 | fallback | -0.210 |
| metal2_2mm | 0.3294 | fall | 40 | 341.56 | 380.12 | +11.29 | -0.45 | 415.40 | +21.62 | +9.88 | 0.8145 | fallback | -0.194 |
| metal2_4mm | 0.0966 | rise | 40 | 572.73 | 557.90 | -2.59 | -5.31 | 608.11 | +6.18 | +3.46 | 1.0522 | ceff | -0.336 |
| metal2_4mm | 0.0966 | fall | 40 | 509.93 | 524.03 | +2.77 | -1.61 | 639.79 | +25.47 | +21.09 | 0.9888 | fallback | -0.331 |
| metal2_4mm | 0.3294 | rise | 40 | 675.00 | 692.86 | +2.65 | -4.19 | 742.12 | +9.94 | +3.11 | 1.0268 | ceff | -0.286 |
| metal2_4mm | 0.3294 | fall | 40 | 615.65 | 661.48 | +7.44 | -2.16 | 786.07 | +27.68 | +18.08 | 0.9550 | fallback | -0.276 |
| metal3_2mm | 0.0966 | rise | 40 | 239.31 | 247.46 | +3.41 | -2.69 | 279.02 | +16.59 | +10.49 | 0.9760 | fallback | -0.270 |
| metal3_2mm | 0.0966 | fall | 40 | 214.42 | 228.48 | +6.56 | -3.09 | 263.72 | +22.99 | +13.35 | 0.8921 | fallback | -0.260 |
| metal3_2mm | 0.3294 | rise | 40 | 343.44 | 374.15 | +8.94 | +0.00 | 401.52 | +16.91 | +7.97 | 0.8199 | fallback | -0.190 |
| metal3_2mm | 0.3294 | fall | 40 | 322.04 | 358.15 | +11.21 | +0.36 | 387.52 | +20.33 | +9.48 | 0.7754 | fallback | -0.175 |
| metal4_2mm | 0.0966 | rise | 40 | 225.31 | 232.51 | +3.20 | -3.26 | 263.08 | +16.76 | +10.31 | 0.9560 | fallback | -0.393 |
| metal4_2mm | 0.0966 | fall | 40 | 202.35 | 215.07 | +6.29 | -3.84 | 249.29 | +23.20 | +13.07 | 0.8698 | fallback | -0.378 |
| metal4_2mm | 0.3294 | rise | 40 | 329.30 | 359.48 | +9.17 | +0.58 | 383.20 | +16.37 | +7.79 | 0.7906 | fallback | -0.272 |
| metal4_2mm | 0.3294 | fall | 40 | 309.80 | 342.39 | +10.52 | +0.27 | 370.11 | +19.47 | +9.22 | 0.7500 | fallback | -0.251 |
| metal5_2mm | 0.0966 | rise | 40 | 216.14 | 222.32 | +2.86 | -3.86 | 252.96 | +17.03 | +10.32 | 0.9403 | fallback | -0.433 |
| metal5_2mm | 0.0966 | fall | 40 | 194.48 | 205.95 | +5.90 | -4.58 | 240.24 | +23.53 | +13.06 | 0.8525 | fallback | -0.415 |
| metal5_2mm | 0.3294 | rise | 40 | 319.91 | 344.82 | +7.79 | -0.50 | 371.37 | +16.08 | +7.80 | 0.7690 | fallback | -0.297 |
| metal5_2mm | 0.3294 | fall | 40 | 301.67 | 327.96 | +8.72 | -1.09 | 358.93 | +18.98 | +9.17 | 0.7313 | fallback | -0.275 |
| topmetal1_2mm | 0.0966 | rise | 40 | 237.11 | 252.35 | +6.43 | +0.19 | 252.05 | +6.30 | +0.07 | 1.0357 | ceff | -0.028 |
| topmetal1_2mm | 0.0966 | fall | 40 | 209.94 | 231.62 | +10.32 | +0.21 | 232.47 | +10.73 | +0.62 | 0.9626 | fallback | -0.027 |
| topmetal1_2mm | 0.3294 | rise | 40 | 343.37 | 381.77 | +11.18 | +0.18 | 382.41 | +11.37 | +0.36 | 0.9341 | fallback | -0.019 |
| topmetal1_2mm | 0.3294 | fall | 40 | 319.18 | 364.35 | +14.15 | +0.19 | 365.07 | +14.38 | +0.41 | 0.8760 | fallback | -0.018 |
| topmetal2_1mm | 0.0966 | rise | 40 | 163.97 | 178.86 | +9.08 | +0.25 | 178.82 | +9.06 | +0.23 | 0.9080 | fallback | +0.137 |
| topmetal2_1mm | 0.0966 | fall | 40 | 147.71 | 168.21 | +13.87 | +0.24 | 168.21 | +13.87 | +0.24 | 0.8176 | fallback | +0.129 |
| topmetal2_1mm | 0.3294 | rise | 40 | 270.16 | 294.06 | +8.85 | +0.17 | 294.02 | +8.83 | +0.15 | 0.7282 | fallback | +0.087 |
| topmetal2_1mm | 0.3294 | fall | 40 | 256.13 | 282.91 | +10.45 | +0.17 | 282.87 | +10.44 | +0.15 | 0.6961 | fallback | +0.083 |
| topmetal2_5mm | 0.0966 | rise | 40 | 589.92 | 607.36 | +2.96 | +0.05 | 607.15 | +2.92 | +0.02 | 1.0439 | ceff | +0.190 |
| topmetal2_5mm | 0.0966 | fall | 40 | 509.66 | 534.35 | +4.84 | +0.05 | 535.02 | +4.98 | +0.19 | 0.9815 | fallback | +0.187 |
| topmetal2_5mm | 0.3294 | rise | 40 | 696.32 | 744.72 | +6.95 | +0.05 | 744.52 | +6.92 | +0.02 | 1.0464 | ceff | +0.161 |
| topmetal2_5mm | 0.3294 | fall | 40 | 618.81 | 685.27 | +10.74 | +0.05 | 685.91 | +10.84 | +0.15 | 0.9738 | fallback | +0.154 |

The net arcs and the lumped loads at the slow corner (mos_ss, 1.08 V, 125 °C) are listed below.

| Net | Slew (ns) | Edge | ngspice net (ps) | default net (ps) | default net error % | Arnoldi net (ps) | Arnoldi net error % | ngspice lumped (ps) | default lumped (ps) | default lumped error % | Arnoldi lumped (ps) | Arnoldi lumped error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | 0.0966 | rise | 196.31 | 169.78 | -13.51 | 209.03 | +6.48 | 237.38 | 252.17 | +6.23 | 252.17 | +6.23 |
| metal1_2mm | 0.0966 | fall | 184.48 | 169.64 | -8.04 | 208.51 | +13.03 | 210.16 | 231.41 | +10.11 | 231.41 | +10.11 |
| metal1_2mm | 0.3294 | rise | 177.71 | 163.72 | -7.87 | 216.37 | +21.76 | 343.66 | 381.55 | +11.03 | 381.55 | +11.03 |
| metal1_2mm | 0.3294 | fall | 164.34 | 163.09 | -0.76 | 214.22 | +30.35 | 319.41 | 364.16 | +14.01 | 364.16 | +14.01 |
| metal2_2mm | 0.0966 | rise | 101.93 | 88.67 | -13.01 | 110.72 | +8.62 | 214.32 | 229.00 | +6.85 | 229.00 | +6.85 |
| metal2_2mm | 0.0966 | fall | 99.78 | 89.38 | -10.42 | 112.75 | +13.01 | 190.57 | 211.55 | +11.01 | 211.55 | +11.01 |
| metal2_2mm | 0.3294 | rise | 95.40 | 88.91 | -6.80 | 109.71 | +15.00 | 320.60 | 355.21 | +10.80 | 355.21 | +10.80 |
| metal2_2mm | 0.3294 | fall | 89.14 | 88.67 | -0.53 | 110.98 | +24.50 | 299.87 | 339.96 | +13.37 | 339.96 | +13.37 |
| metal2_4mm | 0.0966 | rise | 398.63 | 352.52 | -11.57 | 426.98 | +7.11 | 370.68 | 386.24 | +4.20 | 386.24 | +4.20 |
| metal2_4mm | 0.0966 | fall | 370.99 | 349.93 | -5.68 | 413.57 | +11.48 | 323.41 | 345.71 | +6.90 | 345.71 | +6.90 |
| metal2_4mm | 0.3294 | rise | 384.24 | 339.21 | -11.72 | 403.13 | +4.92 | 476.98 | 523.12 | +9.67 | 523.12 | +9.67 |
| metal2_4mm | 0.3294 | fall | 349.90 | 336.18 | -3.92 | 420.57 | +20.20 | 432.55 | 491.66 | +13.67 | 491.66 | +13.67 |
| metal3_2mm | 0.0966 | rise | 90.88 | 78.90 | -13.19 | 99.42 | +9.39 | 196.97 | 211.56 | +7.41 | 211.56 | +7.41 |
| metal3_2mm | 0.0966 | fall | 88.88 | 79.36 | -10.72 | 100.65 | +13.24 | 175.83 | 196.50 | +11.76 | 196.50 | +11.76 |
| metal3_2mm | 0.3294 | rise | 83.10 | 79.50 | -4.33 | 97.59 | +17.44 | 303.25 | 333.95 | +10.12 | 333.95 | +10.12 |
| metal3_2mm | 0.3294 | fall | 78.55 | 78.92 | +0.47 | 98.70 | +25.65 | 285.18 | 320.14 | +12.26 | 320.14 | +12.26 |
| metal4_2mm | 0.0966 | rise | 83.99 | 72.83 | -13.29 | 91.90 | +9.42 | 186.14 | 200.69 | +7.82 | 200.69 | +7.82 |
| metal4_2mm | 0.0966 | fall | 82.08 | 73.11 | -10.92 | 93.02 | +13.33 | 166.62 | 187.12 | +12.30 | 187.12 | +12.30 |
| metal4_2mm | 0.3294 | rise | 75.88 | 73.76 | -2.80 | 90.03 | +18.64 | 292.43 | 320.69 | +9.66 | 320.69 | +9.66 |
| metal4_2mm | 0.3294 | fall | 72.32 | 73.01 | +0.95 | 91.02 | +25.86 | 276.03 | 307.78 | +11.50 | 307.78 | +11.50 |
| metal5_2mm | 0.0966 | rise | 80.87 | 69.96 | -13.50 | 88.63 | +9.59 | 178.36 | 192.88 | +8.14 | 192.88 | +8.14 |
| metal5_2mm | 0.0966 | fall | 78.88 | 70.15 | -11.06 | 89.63 | +13.64 | 160.02 | 180.38 | +12.73 | 180.38 | +12.73 |
| metal5_2mm | 0.3294 | rise | 72.42 | 71.02 | -1.94 | 86.68 | +19.69 | 284.66 | 311.17 | +9.31 | 311.17 | +9.31 |
| metal5_2mm | 0.3294 | fall | 69.42 | 70.21 | +1.14 | 87.62 | +26.22 | 269.32 | 298.91 | +10.99 | 298.91 | +10.99 |
| topmetal1_2mm | 0.0966 | rise | 2.70 | 2.70 | -0.01 | 2.71 | +0.03 | 236.01 | 250.80 | +6.26 | 250.80 | +6.26 |
| topmetal1_2mm | 0.0966 | fall | 2.70 | 2.69 | -0.01 | 2.71 | +0.04 | 209.00 | 230.23 | +10.16 | 230.23 | +10.16 |
| topmetal1_2mm | 0.3294 | rise | 2.70 | 2.70 | -0.01 | 2.71 | +0.02 | 342.29 | 380.07 | +11.04 | 380.07 | +11.04 |
| topmetal1_2mm | 0.3294 | fall | 2.70 | 2.69 | -0.01 | 2.71 | +0.03 | 318.25 | 362.81 | +14.00 | 362.81 | +14.00 |
| topmetal2_1mm | 0.0966 | rise | 0.08 | 0.08 | +0.00 | 0.00 | -0.20 | 164.12 | 178.59 | +8.82 | 178.59 | +8.82 |
| topmetal2_1mm | 0.0966 | fall | 0.08 | 0.08 | +0.00 | 0.00 | -0.20 | 147.92 | 168.06 | +13.62 | 168.06 | +13.62 |
| topmetal2_1mm | 0.3294 | rise | 0.08 | 0.08 | +0.00 | 0.00 | -0.20 | 270.30 | 293.75 | +8.67 | 293.75 | +8.67 |
| topmetal2_1mm | 0.3294 | fall | 0.08 | 0.08 | +0.00 | 0.00 | -0.20 | 256.35 | 282.68 | +10.27 | 282.68 | +10.27 |
| topmetal2_5mm | 0.0966 | rise | 1.90 | 1.90 | -0.01 | 1.90 | -0.00 | 589.12 | 606.24 | +2.91 | 606.24 | +2.91 |
| topmetal2_5mm | 0.0966 | fall | 1.90 | 1.90 | -0.01 | 1.90 | -0.00 | 509.00 | 533.41 | +4.80 | 533.41 | +4.80 |
| topmetal2_5mm | 0.3294 | rise | 1.90 | 1.90 | -0.01 | 1.90 | -0.00 | 695.52 | 743.59 | +6.91 | 743.59 | +6.91 |
| topmetal2_5mm | 0.3294 | fall | 1.90 | 1.90 | -0.01 | 1.90 | -0.00 | 618.15 | 684.30 | +10.70 | 684.30 | +10.70 |

### 3.6 Corner fast

The paths at the fast corner (mos_ff, 1.32 V, -40 °C) are listed below, OpenSTA's by the default calculator and by Arnoldi, with the ratio and branch of Arnoldi's driver model on each.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | default path (ps) | default path error % | default path less cell % | Arnoldi path (ps) | Arnoldi path error % | Arnoldi path less cell % | Arnoldi rslew/rdelay | Arnoldi branch | Wire model % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | 0.0966 | rise | 40 | 176.94 | 178.58 | +0.92 | -6.43 | 214.56 | +21.26 | +13.91 | 0.9927 | fallback | -0.253 |
| metal1_2mm | 0.0966 | fall | 40 | 163.99 | 169.27 | +3.22 | -6.07 | 206.43 | +25.88 | +16.59 | 0.9314 | fallback | -0.245 |
| metal1_2mm | 0.3294 | rise | 40 | 253.18 | 259.43 | +2.47 | -0.78 | 294.76 | +16.42 | +13.18 | 0.9291 | fallback | -0.203 |
| metal1_2mm | 0.3294 | fall | 40 | 243.06 | 253.46 | +4.28 | -0.16 | 289.57 | +19.14 | +14.69 | 0.8905 | fallback | -0.193 |
| metal2_2mm | 0.0966 | rise | 40 | 136.82 | 145.41 | +6.28 | -2.57 | 163.92 | +19.81 | +10.96 | 0.9307 | fallback | -0.253 |
| metal2_2mm | 0.0966 | fall | 40 | 126.34 | 137.38 | +8.74 | -2.33 | 157.06 | +24.32 | +13.25 | 0.8710 | fallback | -0.239 |
| metal2_2mm | 0.3294 | rise | 40 | 214.37 | 220.91 | +3.05 | -0.05 | 239.03 | +11.50 | +8.40 | 0.8723 | fallback | -0.209 |
| metal2_2mm | 0.3294 | fall | 40 | 206.89 | 216.00 | +4.40 | +0.05 | 235.09 | +13.63 | +9.28 | 0.8356 | fallback | -0.196 |
| metal2_4mm | 0.0966 | rise | 40 | 296.23 | 294.05 | -0.74 | -5.90 | 320.51 | +8.20 | +3.03 | 1.0630 | ceff | -0.319 |
| metal2_4mm | 0.0966 | fall | 40 | 272.65 | 281.09 | +3.09 | -3.93 | 339.73 | +24.60 | +17.58 | 0.9993 | fallback | -0.313 |
| metal2_4mm | 0.3294 | rise | 40 | 377.13 | 387.94 | +2.87 | -2.52 | 455.93 | +20.89 | +15.51 | 0.9812 | fallback | -0.259 |
| metal2_4mm | 0.3294 | fall | 40 | 357.12 | 375.43 | +5.13 | -1.44 | 444.23 | +24.39 | +17.83 | 0.9336 | fallback | -0.249 |
| metal3_2mm | 0.0966 | rise | 40 | 126.61 | 133.81 | +5.68 | -3.00 | 151.19 | +19.41 | +10.73 | 0.8919 | fallback | -0.232 |
| metal3_2mm | 0.0966 | fall | 40 | 117.45 | 125.64 | +6.98 | -3.71 | 145.16 | +23.59 | +12.90 | 0.8339 | fallback | -0.218 |
| metal3_2mm | 0.3294 | rise | 40 | 200.85 | 207.23 | +3.18 | +0.78 | 221.67 | +10.37 | +7.97 | 0.8421 | fallback | -0.198 |
| metal3_2mm | 0.3294 | fall | 40 | 194.65 | 203.28 | +4.43 | +0.83 | 218.72 | +12.36 | +8.76 | 0.8059 | fallback | -0.185 |
| metal4_2mm | 0.0966 | rise | 40 | 120.23 | 125.60 | +4.46 | -4.11 | 143.25 | +19.15 | +10.57 | 0.8659 | fallback | -0.336 |
| metal4_2mm | 0.0966 | fall | 40 | 111.88 | 118.31 | +5.75 | -4.68 | 137.75 | +23.12 | +12.69 | 0.8092 | fallback | -0.315 |
| metal4_2mm | 0.3294 | rise | 40 | 192.07 | 198.63 | +3.42 | +1.32 | 210.86 | +9.79 | +7.69 | 0.8224 | fallback | -0.294 |
| metal4_2mm | 0.3294 | fall | 40 | 186.70 | 195.36 | +4.64 | +1.36 | 208.52 | +11.69 | +8.41 | 0.7866 | fallback | -0.274 |
| metal5_2mm | 0.0966 | rise | 40 | 116.16 | 120.07 | +3.36 | -5.08 | 138.29 | +19.05 | +10.60 | 0.8463 | fallback | -0.369 |
| metal5_2mm | 0.0966 | fall | 40 | 108.37 | 113.32 | +4.56 | -5.62 | 133.15 | +22.87 | +12.68 | 0.7908 | fallback | -0.345 |
| metal5_2mm | 0.3294 | rise | 40 | 186.02 | 191.72 | +3.06 | +1.09 | 203.84 | +9.58 | +7.61 | 0.8077 | fallback | -0.328 |
| metal5_2mm | 0.3294 | fall | 40 | 181.23 | 187.47 | +3.44 | +0.32 | 201.93 | +11.42 | +8.30 | 0.7724 | fallback | -0.306 |
| topmetal1_2mm | 0.0966 | rise | 40 | 118.00 | 131.29 | +11.26 | +0.26 | 131.64 | +11.55 | +0.56 | 0.9885 | fallback | -0.023 |
| topmetal1_2mm | 0.0966 | fall | 40 | 107.85 | 123.36 | +14.38 | +0.30 | 123.75 | +14.74 | +0.66 | 0.9273 | fallback | -0.021 |
| topmetal1_2mm | 0.3294 | rise | 40 | 202.34 | 210.95 | +4.25 | +0.21 | 211.26 | +4.40 | +0.36 | 0.9249 | fallback | -0.019 |
| topmetal1_2mm | 0.3294 | fall | 40 | 194.71 | 205.89 | +5.74 | +0.22 | 206.23 | +5.92 | +0.40 | 0.8865 | fallback | -0.017 |
| topmetal2_1mm | 0.0966 | rise | 40 | 88.19 | 97.33 | +10.36 | +0.26 | 97.32 | +10.35 | +0.25 | 0.8083 | fallback | +0.103 |
| topmetal2_1mm | 0.0966 | fall | 40 | 82.82 | 92.92 | +12.19 | +0.27 | 92.92 | +12.19 | +0.26 | 0.7551 | fallback | +0.092 |
| topmetal2_1mm | 0.3294 | rise | 40 | 155.21 | 159.03 | +2.46 | +0.22 | 159.00 | +2.44 | +0.21 | 0.7799 | fallback | +0.108 |
| topmetal2_1mm | 0.3294 | fall | 40 | 152.34 | 157.94 | +3.68 | +0.24 | 157.92 | +3.67 | +0.23 | 0.7454 | fallback | +0.099 |
| topmetal2_5mm | 0.0966 | rise | 40 | 260.84 | 277.55 | +6.41 | +0.07 | 277.46 | +6.37 | +0.03 | 1.0706 | ceff | +0.174 |
| topmetal2_5mm | 0.0966 | fall | 40 | 227.39 | 249.11 | +9.55 | +0.08 | 248.92 | +9.47 | +0.00 | 1.0157 | ceff | +0.167 |
| topmetal2_5mm | 0.3294 | rise | 40 | 356.08 | 393.75 | +10.58 | +0.06 | 393.61 | +10.54 | +0.03 | 1.0109 | ceff | +0.127 |
| topmetal2_5mm | 0.3294 | fall | 40 | 327.92 | 371.97 | +13.43 | +0.07 | 372.25 | +13.52 | +0.16 | 0.9557 | fallback | +0.116 |

The net arcs and the lumped loads at the fast corner (mos_ff, 1.32 V, -40 °C) are listed below.

| Net | Slew (ns) | Edge | ngspice net (ps) | default net (ps) | default net error % | Arnoldi net (ps) | Arnoldi net error % | ngspice lumped (ps) | default lumped (ps) | default lumped error % | Arnoldi lumped (ps) | Arnoldi lumped error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | 0.0966 | rise | 103.21 | 93.91 | -9.01 | 120.85 | +17.10 | 117.94 | 130.94 | +11.03 | 130.94 | +11.03 |
| metal1_2mm | 0.0966 | fall | 96.37 | 93.34 | -3.14 | 117.19 | +21.60 | 107.76 | 122.99 | +14.14 | 122.99 | +14.14 |
| metal1_2mm | 0.3294 | rise | 97.56 | 94.23 | -3.41 | 126.01 | +29.17 | 202.54 | 210.76 | +4.06 | 210.76 | +4.06 |
| metal1_2mm | 0.3294 | fall | 94.26 | 93.80 | -0.49 | 125.09 | +32.70 | 194.88 | 205.68 | +5.54 | 205.68 | +5.54 |
| metal2_2mm | 0.0966 | rise | 55.95 | 49.96 | -10.72 | 64.69 | +15.62 | 108.60 | 120.71 | +11.15 | 120.71 | +11.15 |
| metal2_2mm | 0.0966 | fall | 52.14 | 50.13 | -3.86 | 64.71 | +24.10 | 99.94 | 113.92 | +13.98 | 113.92 | +13.98 |
| metal2_2mm | 0.3294 | rise | 51.93 | 51.17 | -1.46 | 62.60 | +20.55 | 188.99 | 195.64 | +3.52 | 195.64 | +3.52 |
| metal2_2mm | 0.3294 | fall | 50.80 | 50.83 | +0.07 | 63.32 | +24.66 | 182.74 | 191.74 | +4.92 | 191.74 | +4.92 |
| metal2_4mm | 0.0966 | rise | 213.13 | 189.83 | -10.93 | 220.32 | +3.37 | 171.92 | 187.23 | +8.90 | 187.23 | +8.90 |
| metal2_4mm | 0.0966 | fall | 197.19 | 186.66 | -5.34 | 223.88 | +13.53 | 152.95 | 172.10 | +12.52 | 172.10 | +12.52 |
| metal2_4mm | 0.3294 | rise | 194.60 | 187.10 | -3.86 | 244.28 | +25.53 | 267.04 | 287.34 | +7.60 | 287.34 | +7.60 |
| metal2_4mm | 0.3294 | fall | 185.96 | 186.24 | +0.15 | 238.52 | +28.27 | 252.47 | 275.93 | +9.29 | 275.93 | +9.29 |
| metal3_2mm | 0.0966 | rise | 48.83 | 44.42 | -9.04 | 57.72 | +18.19 | 101.58 | 112.57 | +10.82 | 112.57 | +10.82 |
| metal3_2mm | 0.0966 | fall | 45.87 | 44.51 | -2.96 | 57.80 | +26.00 | 94.06 | 106.61 | +13.35 | 106.61 | +13.35 |
| metal3_2mm | 0.3294 | rise | 46.44 | 45.95 | -1.05 | 55.63 | +19.79 | 178.09 | 182.90 | +2.70 | 182.90 | +2.70 |
| metal3_2mm | 0.3294 | fall | 45.50 | 45.48 | -0.07 | 56.27 | +23.66 | 172.96 | 179.98 | +4.06 | 179.98 | +4.06 |
| metal4_2mm | 0.0966 | rise | 44.58 | 41.03 | -7.98 | 53.37 | +19.71 | 97.19 | 107.50 | +10.60 | 107.50 | +10.60 |
| metal4_2mm | 0.0966 | fall | 42.07 | 41.04 | -2.46 | 53.54 | +27.26 | 90.39 | 102.06 | +12.91 | 102.06 | +12.91 |
| metal4_2mm | 0.3294 | rise | 43.02 | 42.72 | -0.70 | 51.30 | +19.25 | 170.93 | 174.96 | +2.36 | 174.96 | +2.36 |
| metal4_2mm | 0.3294 | fall | 42.20 | 42.25 | +0.13 | 51.89 | +22.96 | 166.53 | 172.65 | +3.67 | 172.65 | +3.67 |
| metal5_2mm | 0.0966 | rise | 42.45 | 39.41 | -7.17 | 51.41 | +21.10 | 94.05 | 103.86 | +10.43 | 103.86 | +10.43 |
| metal5_2mm | 0.0966 | fall | 40.20 | 39.38 | -2.05 | 51.53 | +28.17 | 87.75 | 98.79 | +12.58 | 98.79 | +12.58 |
| metal5_2mm | 0.3294 | rise | 41.42 | 41.20 | -0.54 | 49.38 | +19.22 | 165.59 | 169.25 | +2.21 | 169.25 | +2.21 |
| metal5_2mm | 0.3294 | fall | 40.64 | 40.72 | +0.19 | 49.93 | +22.85 | 161.73 | 167.38 | +3.49 | 167.38 | +3.49 |
| topmetal1_2mm | 0.0966 | rise | 1.50 | 1.49 | -0.02 | 1.51 | +0.01 | 117.38 | 130.36 | +11.05 | 130.36 | +11.05 |
| topmetal1_2mm | 0.0966 | fall | 1.50 | 1.49 | -0.01 | 1.51 | +0.02 | 107.29 | 122.48 | +14.16 | 122.48 | +14.16 |
| topmetal1_2mm | 0.3294 | rise | 1.50 | 1.50 | -0.01 | 1.50 | +0.01 | 201.76 | 209.94 | +4.05 | 209.94 | +4.05 |
| topmetal1_2mm | 0.3294 | fall | 1.50 | 1.50 | -0.00 | 1.50 | +0.02 | 194.18 | 204.92 | +5.53 | 204.92 | +5.53 |
| topmetal2_1mm | 0.0966 | rise | 0.04 | 0.04 | -0.00 | 0.00 | -0.11 | 88.29 | 97.20 | +10.09 | 97.20 | +10.09 |
| topmetal2_1mm | 0.0966 | fall | 0.04 | 0.04 | -0.00 | 0.00 | -0.11 | 82.93 | 92.80 | +11.91 | 92.80 | +11.91 |
| topmetal2_1mm | 0.3294 | rise | 0.04 | 0.04 | -0.00 | 0.00 | -0.11 | 155.35 | 158.82 | +2.23 | 158.82 | +2.23 |
| topmetal2_1mm | 0.3294 | fall | 0.04 | 0.04 | -0.00 | 0.00 | -0.11 | 152.51 | 157.75 | +3.44 | 157.75 | +3.44 |
| topmetal2_5mm | 0.0966 | rise | 1.04 | 1.03 | -0.01 | 1.04 | -0.01 | 260.40 | 276.93 | +6.35 | 276.93 | +6.35 |
| topmetal2_5mm | 0.0966 | fall | 1.04 | 1.03 | -0.01 | 1.04 | -0.00 | 227.00 | 248.54 | +9.49 | 248.54 | +9.49 |
| topmetal2_5mm | 0.3294 | rise | 1.04 | 1.03 | -0.01 | 1.04 | -0.00 | 355.65 | 393.08 | +10.53 | 393.08 | +10.53 |
| topmetal2_5mm | 0.3294 | fall | 1.04 | 1.03 | -0.01 | 1.04 | -0.00 | 327.55 | 371.35 | +13.37 | 371.35 | +13.37 |

### 3.7 Liberty at its grid points

The shipped Liberty's delay of the cell that times ogw_inv4, at its own grid points with no interpolation, is listed below against ngspice on the driver's netlist, the driver alone into a capacitor equal to the index load.

| Corner | Slew (ns) | Load (pF) | Output edge | Liberty (ps) | ngspice (ps) | Error % |
|---|---|---|---|---|---|---|
| typ | 0.0966 | 0.0936 | rise | 126.82 | 113.88 | +11.37 |
| typ | 0.0966 | 0.0936 | fall | 117.68 | 101.83 | +15.56 |
| typ | 0.0966 | 0.156 | rise | 171.91 | 157.05 | +9.46 |
| typ | 0.0966 | 0.156 | fall | 155.57 | 136.19 | +14.22 |
| typ | 0.0966 | 0.2592 | rise | 243.97 | 228.28 | +6.87 |
| typ | 0.0966 | 0.2592 | fall | 214.49 | 192.87 | +11.21 |
| typ | 0.0966 | 0.432 | rise | 363.92 | 347.34 | +4.78 |
| typ | 0.0966 | 0.432 | fall | 310.95 | 287.62 | +8.11 |
| typ | 0.3294 | 0.0936 | rise | 212.19 | 203.62 | +4.21 |
| typ | 0.3294 | 0.0936 | fall | 202.46 | 192.41 | +5.22 |
| typ | 0.3294 | 0.156 | rise | 275.81 | 257.65 | +7.05 |
| typ | 0.3294 | 0.156 | fall | 260.08 | 239.78 | +8.46 |
| typ | 0.3294 | 0.2592 | rise | 363.02 | 329.72 | +10.10 |
| typ | 0.3294 | 0.2592 | fall | 338.03 | 299.41 | +12.90 |
| typ | 0.3294 | 0.432 | rise | 491.68 | 448.76 | +9.56 |
| typ | 0.3294 | 0.432 | fall | 449.40 | 394.02 | +14.05 |
| slow | 0.0966 | 0.0936 | rise | 171.10 | 156.64 | +9.23 |
| slow | 0.0966 | 0.0936 | fall | 161.59 | 141.56 | +14.15 |
| slow | 0.0966 | 0.156 | rise | 238.99 | 224.25 | +6.57 |
| slow | 0.0966 | 0.156 | fall | 220.16 | 199.01 | +10.63 |
| slow | 0.0966 | 0.2592 | rise | 351.07 | 335.77 | +4.56 |
| slow | 0.0966 | 0.2592 | fall | 315.76 | 293.75 | +7.49 |
| slow | 0.0966 | 0.432 | rise | 539.06 | 522.26 | +3.22 |
| slow | 0.0966 | 0.432 | fall | 475.87 | 452.20 | +5.24 |
| slow | 0.3294 | 0.0936 | rise | 284.61 | 262.38 | +8.47 |
| slow | 0.3294 | 0.0936 | fall | 274.17 | 249.14 | +10.05 |
| slow | 0.3294 | 0.156 | rise | 367.39 | 330.53 | +11.15 |
| slow | 0.3294 | 0.156 | fall | 351.30 | 308.28 | +13.96 |
| slow | 0.3294 | 0.2592 | rise | 487.81 | 442.07 | +10.35 |
| slow | 0.3294 | 0.2592 | fall | 460.58 | 402.91 | +14.31 |
| slow | 0.3294 | 0.432 | rise | 676.57 | 628.63 | +7.63 |
| slow | 0.3294 | 0.432 | fall | 626.75 | 561.34 | +11.65 |
| fast | 0.0966 | 0.0936 | rise | 93.53 | 85.12 | +9.89 |
| fast | 0.0966 | 0.0936 | fall | 89.51 | 80.26 | +11.53 |
| fast | 0.0966 | 0.156 | rise | 125.20 | 112.48 | +11.31 |
| fast | 0.0966 | 0.156 | fall | 117.95 | 103.19 | +14.31 |
| fast | 0.0966 | 0.2592 | rise | 172.74 | 157.64 | +9.58 |
| fast | 0.0966 | 0.2592 | fall | 159.71 | 141.00 | +13.27 |
| fast | 0.0966 | 0.432 | rise | 249.38 | 233.18 | +6.95 |
| fast | 0.0966 | 0.432 | fall | 225.24 | 204.22 | +10.29 |
| fast | 0.3294 | 0.0936 | rise | 153.08 | 149.43 | +2.45 |
| fast | 0.3294 | 0.0936 | fall | 152.45 | 147.16 | +3.59 |
| fast | 0.3294 | 0.156 | rise | 202.67 | 194.74 | +4.07 |
| fast | 0.3294 | 0.156 | fall | 198.23 | 187.89 | +5.50 |
| fast | 0.3294 | 0.2592 | rise | 269.62 | 251.71 | +7.11 |
| fast | 0.3294 | 0.2592 | fall | 259.87 | 238.81 | +8.82 |
| fast | 0.3294 | 0.432 | rise | 363.38 | 328.46 | +10.63 |
| fast | 0.3294 | 0.432 | fall | 344.84 | 304.80 | +13.13 |

## 4. Driver ogw_follower

Driver ogw_follower drives metal2_2mm, metal2_4mm, topmetal2_1mm, topmetal2_5mm at 0.0186 ns and 0.0966 ns. It has no timing view, so ngspice alone times it, and the wire-model figure ties each wire to a delay.

### 4.1 Operating point

ogw_follower is the kit's npn13G2 with its collector on the supply and an ideal tail current to a rail of -1.2 V, which also takes the substrate terminal. Its input swings from the supply down by 0.3 V. Each ladder ends in a capacitor equal to the input of a like stage, taken from its admittance at mid swing at 1 GHz with its emitter on its tail alone. The operating point of a like stage with its input low is listed below at each corner. The output resistance is 1/gm plus the base resistance rb = rbx + rbi of the corner's model card over β + 1. The limits of the SG13G2 Process Specification, section 3.1, for an emitter of 0.07 × 0.9 µm² are NPN13G2_BVCEO of at least 1.4 V and NPN13G2_ICMAX of 3.5 mA.

| Corner | HBT section | Supply (V) | Rail (V) | Emitters | Tail (mA) | Output low (V) | VCE at rest (V) | gm (mS) | β | rb (Ω) | Output resistance (Ω) | Like-stage input (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | hbt_typ | 1.2 | -1.2 | 2 | 1 | 0.0555 | 1.1445 | 32.01 | 731 | 55.89 | 31.32 | 3.672 |
| slow | hbt_wcs | 1.08 | -1.2 | 2 | 1 | 0.0085 | 1.0715 | 23.64 | 237 | 62.60 | 42.56 | 4.138 |
| fast | hbt_bcs | 1.32 | -1.2 | 2 | 1 | 0.1325 | 1.1875 | 41.14 | 2549 | 49.18 | 24.33 | 3.298 |

### 4.2 Worst figures

The worst of each figure at each corner is listed below with the path that gave it. A peak or a ringing belongs to a run of both edges.

| Corner | Figure | Worst | Path |
|---|---|---|---|
| typ | wire-model delay | -0.367% | metal2_4mm 0.0186 ns fall |
| typ | ladder change | 0.009% | metal2_2mm 0.0966 ns rise |
| typ | peak collector current | 5.297 mA, 2.648 mA per emitter (at most 3.5) | topmetal2_5mm 0.0186 ns |
| typ | peak collector-emitter voltage | 1.1451 V (at most 1.4) | metal2_4mm 0.0966 ns |
| typ | ringing | 0.111% of the swing | metal2_4mm 0.0966 ns |
| slow | wire-model delay | -0.365% | metal2_4mm 0.0186 ns fall |
| slow | ladder change | 0.011% | metal2_2mm 0.0966 ns rise |
| slow | peak collector current | 4.938 mA, 2.469 mA per emitter (at most 3.5) | topmetal2_5mm 0.0186 ns |
| slow | peak collector-emitter voltage | 1.0722 V (at most 1.4) | metal2_4mm 0.0966 ns |
| slow | ringing | 0.123% of the swing | metal2_4mm 0.0966 ns |
| fast | wire-model delay | -0.368% | metal2_4mm 0.0186 ns fall |
| fast | ladder change | 0.006% | metal2_2mm 0.0966 ns rise |
| fast | peak collector current | 5.547 mA, 2.774 mA per emitter (at most 3.5) | topmetal2_5mm 0.0186 ns |
| fast | peak collector-emitter voltage | 1.1881 V (at most 1.4) | metal2_4mm 0.0966 ns |
| fast | ringing | 0.105% of the swing | topmetal2_5mm 0.0966 ns |

### 4.3 Hand calculation

Both edges of topmetal2_5mm at 0.0186 ns were calculated by hand (ogwire/timing/follower.py, hand). The rising edge is one pole, the output resistance times the total C, driven by the input ramp of 31.0 ps from 0% to 100%. The falling edge is the tail current discharging the total C by half the swing from the ramp's start, less half the ramp. The wire's Elmore delay R (C/2 + Cload) adds to each. They are listed below against the ngspice path with the model ladder.

| Corner | Output resistance (Ω) | Total C (fF) | Wire Elmore (ps) | Rise by hand (ps) | Rise ngspice (ps) | Rise difference % | Fall by hand (ps) | Fall ngspice (ps) | Fall difference % |
|---|---|---|---|---|---|---|---|---|---|
| typ | 31.32 | 495.53 | 1.383 | 14.44 | 13.58 | -5.91 | 60.21 | 63.12 | +4.83 |
| slow | 42.56 | 496.00 | 1.915 | 18.41 | 16.55 | -10.14 | 60.81 | 65.13 | +7.10 |
| fast | 24.33 | 495.16 | 1.037 | 11.71 | 11.03 | -5.78 | 59.81 | 61.95 | +3.58 |

### 4.4 Emitter count

The emitter count was chosen on the fastest edge, topmetal2_5mm at 0.0186 ns, where the load takes the most current. Each count below drives a like stage of its own size, at the section count of that path.

| Corner | Emitters | Peak IC (mA) | Per emitter (mA) | Within 3.5 mA |
|---|---|---|---|---|
| typ | 1 | 4.566 | 4.566 | no |
| typ | 2 | 5.297 | 2.648 | yes |
| slow | 1 | 4.135 | 4.135 | no |
| slow | 2 | 4.938 | 2.469 | yes |
| fast | 1 | 4.984 | 4.984 | no |
| fast | 2 | 5.547 | 2.774 | yes |

### 4.5 Corner typ

The paths at the typ corner (hbt_typ, 1.2 V, 25 °C) are listed below. The follower does not invert, so each edge is the input's and the output's.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | Driver output (ps) | Solver path (ps) | Wire model % | Peak IC (mA) | Peak VCE (V) | Ringing % |
|---|---|---|---|---|---|---|---|---|---|---|
| metal2_2mm | 0.0186 | rise | 40 | 59.87 | 2.18 | 60.08 | -0.350 | 1.678 | 1.1448 | 0.043 |
| metal2_2mm | 0.0186 | fall | 40 | 61.44 | 2.92 | 61.66 | -0.354 | 1.678 | 1.1448 | 0.043 |
| metal2_2mm | 0.0966 | rise | 40 | 71.03 | 4.94 | 71.24 | -0.303 | 1.253 | 1.1448 | 0.046 |
| metal2_2mm | 0.0966 | fall | 40 | 71.70 | 5.60 | 71.92 | -0.305 | 1.253 | 1.1448 | 0.046 |
| metal2_4mm | 0.0186 | rise | 40 | 222.59 | 2.16 | 223.41 | -0.366 | 1.679 | 1.1451 | 0.107 |
| metal2_4mm | 0.0186 | fall | 40 | 224.65 | 2.90 | 225.47 | -0.367 | 1.679 | 1.1451 | 0.107 |
| metal2_4mm | 0.0966 | rise | 40 | 227.03 | 5.12 | 227.83 | -0.352 | 1.311 | 1.1451 | 0.111 |
| metal2_4mm | 0.0966 | fall | 40 | 228.33 | 5.85 | 229.14 | -0.353 | 1.311 | 1.1451 | 0.111 |
| topmetal2_1mm | 0.0186 | rise | 40 | 3.87 | 3.81 | 3.86 | +0.016 | 1.967 | 1.1446 | 0.021 |
| topmetal2_1mm | 0.0186 | fall | 40 | 7.29 | 7.23 | 7.27 | +0.052 | 1.967 | 1.1446 | 0.021 |
| topmetal2_1mm | 0.0966 | rise | 40 | 4.49 | 4.43 | 4.48 | +0.021 | 1.185 | 1.1447 | 0.021 |
| topmetal2_1mm | 0.0966 | fall | 40 | 5.02 | 4.97 | 5.01 | +0.027 | 1.185 | 1.1447 | 0.021 |
| topmetal2_5mm | 0.0186 | rise | 40 | 13.58 | 12.21 | 13.57 | +0.048 | 5.297 | 1.1449 | 0.099 |
| topmetal2_5mm | 0.0186 | fall | 40 | 63.12 | 61.74 | 62.96 | +0.247 | 5.297 | 1.1449 | 0.099 |
| topmetal2_5mm | 0.0966 | rise | 40 | 19.76 | 18.38 | 19.73 | +0.088 | 1.917 | 1.1449 | 0.100 |
| topmetal2_5mm | 0.0966 | fall | 40 | 35.29 | 33.91 | 35.19 | +0.258 | 1.917 | 1.1449 | 0.100 |

### 4.6 Corner slow

The paths at the slow corner (hbt_wcs, 1.08 V, 125 °C) are listed below. The follower does not invert, so each edge is the input's and the output's.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | Driver output (ps) | Solver path (ps) | Wire model % | Peak IC (mA) | Peak VCE (V) | Ringing % |
|---|---|---|---|---|---|---|---|---|---|---|
| metal2_2mm | 0.0186 | rise | 40 | 80.82 | 2.44 | 81.11 | -0.351 | 1.569 | 1.0718 | 0.047 |
| metal2_2mm | 0.0186 | fall | 40 | 82.44 | 3.14 | 82.74 | -0.354 | 1.569 | 1.0718 | 0.047 |
| metal2_2mm | 0.0966 | rise | 40 | 91.44 | 5.67 | 91.70 | -0.290 | 1.233 | 1.0719 | 0.051 |
| metal2_2mm | 0.0966 | fall | 40 | 92.20 | 6.36 | 92.47 | -0.293 | 1.233 | 1.0719 | 0.051 |
| metal2_4mm | 0.0186 | rise | 40 | 301.23 | 2.42 | 302.33 | -0.365 | 1.568 | 1.0722 | 0.120 |
| metal2_4mm | 0.0186 | fall | 40 | 303.29 | 3.11 | 304.40 | -0.365 | 1.568 | 1.0722 | 0.120 |
| metal2_4mm | 0.0966 | rise | 40 | 304.57 | 5.68 | 305.67 | -0.357 | 1.263 | 1.0722 | 0.123 |
| metal2_4mm | 0.0966 | fall | 40 | 305.95 | 6.39 | 307.05 | -0.358 | 1.263 | 1.0722 | 0.123 |
| topmetal2_1mm | 0.0186 | rise | 40 | 4.94 | 4.86 | 4.93 | +0.020 | 1.961 | 1.0716 | 0.020 |
| topmetal2_1mm | 0.0186 | fall | 40 | 8.82 | 8.73 | 8.79 | +0.056 | 1.961 | 1.0716 | 0.020 |
| topmetal2_1mm | 0.0966 | rise | 40 | 5.80 | 5.72 | 5.79 | +0.027 | 1.182 | 1.0717 | 0.021 |
| topmetal2_1mm | 0.0966 | fall | 40 | 6.53 | 6.45 | 6.52 | +0.035 | 1.182 | 1.0717 | 0.021 |
| topmetal2_5mm | 0.0186 | rise | 40 | 16.55 | 14.64 | 16.52 | +0.057 | 4.938 | 1.0719 | 0.095 |
| topmetal2_5mm | 0.0186 | fall | 40 | 65.13 | 63.22 | 64.98 | +0.240 | 4.938 | 1.0719 | 0.095 |
| topmetal2_5mm | 0.0966 | rise | 40 | 25.19 | 23.27 | 25.14 | +0.110 | 1.910 | 1.0719 | 0.096 |
| topmetal2_5mm | 0.0966 | fall | 40 | 43.08 | 41.16 | 42.96 | +0.263 | 1.910 | 1.0719 | 0.096 |

### 4.7 Corner fast

The paths at the fast corner (hbt_bcs, 1.32 V, -40 °C) are listed below. The follower does not invert, so each edge is the input's and the output's.

| Net | Slew (ns) | Edge | Sections | ngspice path (ps) | Driver output (ps) | Solver path (ps) | Wire model % | Peak IC (mA) | Peak VCE (V) | Ringing % |
|---|---|---|---|---|---|---|---|---|---|---|
| metal2_2mm | 0.0186 | rise | 40 | 46.28 | 1.92 | 46.44 | -0.346 | 1.784 | 1.1878 | 0.041 |
| metal2_2mm | 0.0186 | fall | 40 | 47.85 | 2.72 | 48.02 | -0.354 | 1.784 | 1.1878 | 0.041 |
| metal2_2mm | 0.0966 | rise | 40 | 56.56 | 4.20 | 56.74 | -0.316 | 1.264 | 1.1878 | 0.044 |
| metal2_2mm | 0.0966 | fall | 40 | 57.17 | 4.81 | 57.35 | -0.318 | 1.264 | 1.1878 | 0.044 |
| metal2_4mm | 0.0186 | rise | 40 | 171.37 | 1.90 | 172.00 | -0.366 | 1.787 | 1.1881 | 0.100 |
| metal2_4mm | 0.0186 | fall | 40 | 173.46 | 2.70 | 174.10 | -0.368 | 1.787 | 1.1881 | 0.100 |
| metal2_4mm | 0.0966 | rise | 40 | 177.04 | 4.55 | 177.65 | -0.344 | 1.355 | 1.1881 | 0.103 |
| metal2_4mm | 0.0966 | fall | 40 | 178.25 | 5.30 | 178.87 | -0.345 | 1.355 | 1.1881 | 0.103 |
| topmetal2_1mm | 0.0186 | rise | 40 | 3.04 | 2.99 | 3.03 | +0.013 | 1.969 | 1.1876 | 0.022 |
| topmetal2_1mm | 0.0186 | fall | 40 | 6.10 | 6.05 | 6.08 | +0.049 | 1.969 | 1.1876 | 0.022 |
| topmetal2_1mm | 0.0966 | rise | 40 | 3.51 | 3.46 | 3.50 | +0.017 | 1.186 | 1.1877 | 0.022 |
| topmetal2_1mm | 0.0966 | fall | 40 | 3.92 | 3.87 | 3.91 | +0.021 | 1.186 | 1.1877 | 0.022 |
| topmetal2_5mm | 0.0186 | rise | 40 | 11.03 | 10.00 | 11.02 | +0.041 | 5.547 | 1.1879 | 0.104 |
| topmetal2_5mm | 0.0186 | fall | 40 | 61.95 | 60.92 | 61.80 | +0.251 | 5.547 | 1.1879 | 0.104 |
| topmetal2_5mm | 0.0966 | rise | 40 | 15.52 | 14.49 | 15.50 | +0.070 | 1.919 | 1.1879 | 0.105 |
| topmetal2_5mm | 0.0966 | fall | 40 | 29.24 | 28.20 | 29.15 | +0.239 | 1.919 | 1.1879 | 0.105 |

## 5. Run time

The whole command took 229.9 s. Each driver's runs at each corner took the time below.

| Corner | Driver | Seconds |
|---|---|---|
| typ | sg13g2_buf_4 | 34.8 |
| typ | ogw_inv4 | 33.8 |
| typ | ogw_follower | 4.7 |
| slow | sg13g2_buf_4 | 37.9 |
| slow | ogw_inv4 | 37.7 |
| slow | ogw_follower | 5.1 |
| fast | sg13g2_buf_4 | 34.0 |
| fast | ogw_inv4 | 34.2 |
| fast | ogw_follower | 4.6 |
