# Sample-net SPEF

Made by `python -m ogwire write --report runs/spef.md` at commit e72e557452c4. Generated file; rerun the command to renew it.

## 1. Nets

The sample nets are those of `decks/nets.toml`.

| Net | Layer | Drawn width (µm) | W + dW (µm) | Length (µm) | Driver | Receiver |
|---|---|---|---|---|---|---|
| metal1_2mm | Metal1 | 0.16 | 0.136 | 2000 | sg13g2_buf_4/X | sg13g2_buf_1/A |
| metal1_2mm | Metal1 | 0.16 | 0.136 | 2000 | ogw_inv4/Y (timed as sg13g2_inv_4) | sg13g2_buf_1/A |
| metal2_2mm | Metal2 | 0.2 | 0.184 | 2000 | sg13g2_buf_4/X | sg13g2_buf_1/A |
| metal2_2mm | Metal2 | 0.2 | 0.184 | 2000 | ogw_inv4/Y (timed as sg13g2_inv_4) | sg13g2_buf_1/A |
| metal2_4mm | Metal2 | 0.2 | 0.184 | 4000 | sg13g2_buf_4/X | sg13g2_buf_1/A |
| metal2_4mm | Metal2 | 0.2 | 0.184 | 4000 | ogw_inv4/Y (timed as sg13g2_inv_4) | sg13g2_buf_1/A |
| metal3_2mm | Metal3 | 0.2 | 0.184 | 2000 | sg13g2_buf_4/X | sg13g2_buf_1/A |
| metal3_2mm | Metal3 | 0.2 | 0.184 | 2000 | ogw_inv4/Y (timed as sg13g2_inv_4) | sg13g2_buf_1/A |
| metal4_2mm | Metal4 | 0.2 | 0.184 | 2000 | sg13g2_buf_4/X | sg13g2_buf_1/A |
| metal4_2mm | Metal4 | 0.2 | 0.184 | 2000 | ogw_inv4/Y (timed as sg13g2_inv_4) | sg13g2_buf_1/A |
| metal5_2mm | Metal5 | 0.2 | 0.18 | 2000 | sg13g2_buf_4/X | sg13g2_buf_1/A |
| metal5_2mm | Metal5 | 0.2 | 0.18 | 2000 | ogw_inv4/Y (timed as sg13g2_inv_4) | sg13g2_buf_1/A |
| topmetal1_2mm | TopMetal1 | 1.64 | 1.54 | 2000 | sg13g2_buf_4/X | sg13g2_buf_1/A |
| topmetal1_2mm | TopMetal1 | 1.64 | 1.54 | 2000 | ogw_inv4/Y (timed as sg13g2_inv_4) | sg13g2_buf_1/A |
| topmetal2_1mm | TopMetal2 | 10 | 9.86 | 1000 | sg13g2_buf_4/X | sg13g2_buf_1/A |
| topmetal2_1mm | TopMetal2 | 10 | 9.86 | 1000 | ogw_inv4/Y (timed as sg13g2_inv_4) | sg13g2_buf_1/A |
| topmetal2_5mm | TopMetal2 | 10 | 9.86 | 5000 | sg13g2_buf_4/X | sg13g2_buf_1/A |
| topmetal2_5mm | TopMetal2 | 10 | 9.86 | 5000 | ogw_inv4/Y (timed as sg13g2_inv_4) | sg13g2_buf_1/A |

## 2. Ladder sections

Each net's ladder was simulated in ngspice at the typ corner, driven by its driver cell from a ramp of 0.0966 ns (20% to 80%) into its receiver cell, first with 20 sections and then with twice as many until both edges' far-end delays moved less than 0.2%. The delay runs from input 50% to far end 50%, by input edge.

| Net | Sections | Far rise (ps) | Far fall (ps) | Rise change % | Fall change % | Reached |
|---|---|---|---|---|---|---|
| metal1_2mm | 20 | 293.98 | 259.76 |  |  | no |
| metal1_2mm | 40 | 293.95 | 259.74 | 0.009 | 0.011 | yes |
| metal2_2mm | 20 | 240.63 | 211.48 |  |  | no |
| metal2_2mm | 40 | 240.62 | 211.47 | 0.006 | 0.007 | yes |
| metal2_4mm | 20 | 460.47 | 404.84 |  |  | no |
| metal2_4mm | 40 | 460.42 | 404.77 | 0.012 | 0.015 | yes |
| metal3_2mm | 20 | 225.63 | 199.05 |  |  | no |
| metal3_2mm | 40 | 225.62 | 199.04 | 0.006 | 0.007 | yes |
| metal4_2mm | 20 | 216.27 | 191.28 |  |  | no |
| metal4_2mm | 40 | 216.26 | 191.27 | 0.005 | 0.007 | yes |
| metal5_2mm | 20 | 210.25 | 186.35 |  |  | no |
| metal5_2mm | 40 | 210.24 | 186.34 | 0.005 | 0.006 | yes |
| topmetal1_2mm | 20 | 217.89 | 188.53 |  |  | no |
| topmetal1_2mm | 40 | 217.89 | 188.53 | 0.000 | 0.000 | yes |
| topmetal2_1mm | 20 | 170.85 | 150.76 |  |  | no |
| topmetal2_1mm | 40 | 170.85 | 150.76 | 0.000 | 0.000 | yes |
| topmetal2_5mm | 20 | 443.18 | 367.94 |  |  | no |
| topmetal2_5mm | 40 | 443.18 | 367.94 | 0.000 | 0.000 | yes |

## 3. Total R and C

Ladder R is the total R of the ladder that wrote the file, the layer model's sheet resistance at the corner's temperature over W + dW times the length. Each file was read back twice, by ogwire's own SPEF reader, whose R is the sum of the file's `*RES` entries, and by OpenSTA with the corner's Liberty and the two-cell netlist. OpenSTA's R is the one that its Elmore delay from driver to receiver implies, R (C/2 + Cpin), which holds for any number of equal sections. The solver's C is its capacitance per length for the net's cross-section, on three meshes, times the length. The error is OpenSTA's wire C against it.

| Net | Driver | Corner | Sections | Ladder R (Ω) | SPEF R (Ω) | OpenSTA R (Ω) | SPEF C (fF) | OpenSTA C (fF) | Solver C (fF) | C error % | OpenSTA messages |
|---|---|---|---|---|---|---|---|---|---|---|---|
| metal1_2mm | sg13g2_buf_4 | typ | 40 | 1607.4721 | 1607.4721 | 1607.4719 | 166.023 | 166.023 | 166.584 | -0.337 | 0 |
| metal1_2mm | sg13g2_buf_4 | slow | 40 | 2157.4721 | 2157.4721 | 2157.4721 | 166.023 | 166.023 | 166.584 | -0.337 | 0 |
| metal1_2mm | sg13g2_buf_4 | fast | 40 | 1249.9721 | 1249.9721 | 1249.9721 | 166.023 | 166.023 | 166.584 | -0.337 | 0 |
| metal1_2mm | ogw_inv4 | typ | 40 | 1607.4721 | 1607.4721 | 1607.4719 | 166.023 | 166.023 | 166.584 | -0.337 | 0 |
| metal1_2mm | ogw_inv4 | slow | 40 | 2157.4721 | 2157.4721 | 2157.4721 | 166.023 | 166.023 | 166.584 | -0.337 | 0 |
| metal1_2mm | ogw_inv4 | fast | 40 | 1249.9721 | 1249.9721 | 1249.9721 | 166.023 | 166.023 | 166.584 | -0.337 | 0 |
| metal2_2mm | sg13g2_buf_4 | typ | 40 | 950.3283 | 950.3283 | 950.3282 | 144.706 | 144.706 | 145.252 | -0.376 | 0 |
| metal2_2mm | sg13g2_buf_4 | slow | 40 | 1285.1109 | 1285.1109 | 1285.1109 | 144.706 | 144.706 | 145.252 | -0.376 | 0 |
| metal2_2mm | sg13g2_buf_4 | fast | 40 | 732.7196 | 732.7196 | 732.7196 | 144.706 | 144.706 | 145.252 | -0.376 | 0 |
| metal2_2mm | ogw_inv4 | typ | 40 | 950.3283 | 950.3283 | 950.3282 | 144.706 | 144.706 | 145.252 | -0.376 | 0 |
| metal2_2mm | ogw_inv4 | slow | 40 | 1285.1109 | 1285.1109 | 1285.1109 | 144.706 | 144.706 | 145.252 | -0.376 | 0 |
| metal2_2mm | ogw_inv4 | fast | 40 | 732.7196 | 732.7196 | 732.7196 | 144.706 | 144.706 | 145.252 | -0.376 | 0 |
| metal2_4mm | sg13g2_buf_4 | typ | 40 | 1900.6565 | 1900.6565 | 1900.6565 | 289.412 | 289.412 | 290.505 | -0.376 | 0 |
| metal2_4mm | sg13g2_buf_4 | slow | 40 | 2570.2217 | 2570.2217 | 2570.2219 | 289.412 | 289.412 | 290.505 | -0.376 | 0 |
| metal2_4mm | sg13g2_buf_4 | fast | 40 | 1465.4391 | 1465.4391 | 1465.4391 | 289.412 | 289.412 | 290.505 | -0.376 | 0 |
| metal2_4mm | ogw_inv4 | typ | 40 | 1900.6565 | 1900.6565 | 1900.6565 | 289.412 | 289.412 | 290.505 | -0.376 | 0 |
| metal2_4mm | ogw_inv4 | slow | 40 | 2570.2217 | 2570.2217 | 2570.2219 | 289.412 | 289.412 | 290.505 | -0.376 | 0 |
| metal2_4mm | ogw_inv4 | fast | 40 | 1465.4391 | 1465.4391 | 1465.4391 | 289.412 | 289.412 | 290.505 | -0.376 | 0 |
| metal3_2mm | sg13g2_buf_4 | typ | 40 | 950.3283 | 950.3283 | 950.3282 | 128.675 | 128.675 | 129.137 | -0.358 | 0 |
| metal3_2mm | sg13g2_buf_4 | slow | 40 | 1285.1109 | 1285.1109 | 1285.1110 | 128.675 | 128.675 | 129.137 | -0.358 | 0 |
| metal3_2mm | sg13g2_buf_4 | fast | 40 | 732.7196 | 732.7196 | 732.7196 | 128.675 | 128.675 | 129.137 | -0.358 | 0 |
| metal3_2mm | ogw_inv4 | typ | 40 | 950.3283 | 950.3283 | 950.3282 | 128.675 | 128.675 | 129.137 | -0.358 | 0 |
| metal3_2mm | ogw_inv4 | slow | 40 | 1285.1109 | 1285.1109 | 1285.1110 | 128.675 | 128.675 | 129.137 | -0.358 | 0 |
| metal3_2mm | ogw_inv4 | fast | 40 | 732.7196 | 732.7196 | 732.7196 | 128.675 | 128.675 | 129.137 | -0.358 | 0 |
| metal4_2mm | sg13g2_buf_4 | typ | 40 | 950.3283 | 950.3283 | 950.3283 | 118.678 | 118.678 | 119.313 | -0.532 | 0 |
| metal4_2mm | sg13g2_buf_4 | slow | 40 | 1285.1109 | 1285.1109 | 1285.1109 | 118.678 | 118.678 | 119.313 | -0.532 | 0 |
| metal4_2mm | sg13g2_buf_4 | fast | 40 | 732.7196 | 732.7196 | 732.7195 | 118.678 | 118.678 | 119.313 | -0.532 | 0 |
| metal4_2mm | ogw_inv4 | typ | 40 | 950.3283 | 950.3283 | 950.3283 | 118.678 | 118.678 | 119.313 | -0.532 | 0 |
| metal4_2mm | ogw_inv4 | slow | 40 | 1285.1109 | 1285.1109 | 1285.1109 | 118.678 | 118.678 | 119.313 | -0.532 | 0 |
| metal4_2mm | ogw_inv4 | fast | 40 | 732.7196 | 732.7196 | 732.7195 | 118.678 | 118.678 | 119.313 | -0.532 | 0 |
| metal5_2mm | sg13g2_buf_4 | typ | 40 | 971.4467 | 971.4467 | 971.4466 | 111.502 | 111.502 | 112.168 | -0.594 | 0 |
| metal5_2mm | sg13g2_buf_4 | slow | 40 | 1313.6689 | 1313.6689 | 1313.6689 | 111.502 | 111.502 | 112.168 | -0.594 | 0 |
| metal5_2mm | sg13g2_buf_4 | fast | 40 | 749.0022 | 749.0022 | 749.0023 | 111.502 | 111.502 | 112.168 | -0.594 | 0 |
| metal5_2mm | ogw_inv4 | typ | 40 | 971.4467 | 971.4467 | 971.4466 | 111.502 | 111.502 | 112.168 | -0.594 | 0 |
| metal5_2mm | ogw_inv4 | slow | 40 | 1313.6689 | 1313.6689 | 1313.6689 | 111.502 | 111.502 | 112.168 | -0.594 | 0 |
| metal5_2mm | ogw_inv4 | fast | 40 | 749.0022 | 749.0022 | 749.0023 | 111.502 | 111.502 | 112.168 | -0.594 | 0 |
| topmetal1_2mm | sg13g2_buf_4 | typ | 40 | 23.2166 | 23.2166 | 23.2166 | 164.756 | 164.756 | 164.817 | -0.037 | 0 |
| topmetal1_2mm | sg13g2_buf_4 | slow | 40 | 31.8660 | 31.8660 | 31.8660 | 164.756 | 164.756 | 164.817 | -0.037 | 0 |
| topmetal1_2mm | sg13g2_buf_4 | fast | 40 | 17.5945 | 17.5945 | 17.5945 | 164.756 | 164.756 | 164.817 | -0.037 | 0 |
| topmetal1_2mm | ogw_inv4 | typ | 40 | 23.2166 | 23.2166 | 23.2166 | 164.756 | 164.756 | 164.817 | -0.037 | 0 |
| topmetal1_2mm | ogw_inv4 | slow | 40 | 31.8660 | 31.8660 | 31.8660 | 164.756 | 164.756 | 164.817 | -0.037 | 0 |
| topmetal1_2mm | ogw_inv4 | fast | 40 | 17.5945 | 17.5945 | 17.5945 | 164.756 | 164.756 | 164.817 | -0.037 | 0 |
| topmetal2_1mm | sg13g2_buf_4 | typ | 40 | 1.1078 | 1.1078 | 1.1078 | 98.372 | 98.372 | 98.165 | +0.211 | 0 |
| topmetal2_1mm | sg13g2_buf_4 | slow | 40 | 1.5317 | 1.5317 | 1.5317 | 98.372 | 98.372 | 98.165 | +0.211 | 0 |
| topmetal2_1mm | sg13g2_buf_4 | fast | 40 | 0.8322 | 0.8322 | 0.8322 | 98.372 | 98.372 | 98.165 | +0.211 | 0 |
| topmetal2_1mm | ogw_inv4 | typ | 40 | 1.1078 | 1.1078 | 1.1078 | 98.372 | 98.372 | 98.165 | +0.211 | 0 |
| topmetal2_1mm | ogw_inv4 | slow | 40 | 1.5317 | 1.5317 | 1.5317 | 98.372 | 98.372 | 98.165 | +0.211 | 0 |
| topmetal2_1mm | ogw_inv4 | fast | 40 | 0.8322 | 0.8322 | 0.8322 | 98.372 | 98.372 | 98.165 | +0.211 | 0 |
| topmetal2_5mm | sg13g2_buf_4 | typ | 40 | 5.5389 | 5.5389 | 5.5389 | 491.860 | 491.860 | 490.825 | +0.211 | 0 |
| topmetal2_5mm | sg13g2_buf_4 | slow | 40 | 7.6586 | 7.6586 | 7.6586 | 491.860 | 491.860 | 490.825 | +0.211 | 0 |
| topmetal2_5mm | sg13g2_buf_4 | fast | 40 | 4.1611 | 4.1611 | 4.1611 | 491.860 | 491.860 | 490.825 | +0.211 | 0 |
| topmetal2_5mm | ogw_inv4 | typ | 40 | 5.5389 | 5.5389 | 5.5389 | 491.860 | 491.860 | 490.825 | +0.211 | 0 |
| topmetal2_5mm | ogw_inv4 | slow | 40 | 7.6586 | 7.6586 | 7.6586 | 491.860 | 491.860 | 490.825 | +0.211 | 0 |
| topmetal2_5mm | ogw_inv4 | fast | 40 | 4.1611 | 4.1611 | 4.1611 | 491.860 | 491.860 | 490.825 | +0.211 | 0 |

## 4. OpenSTA output

OpenSTA's output for metal1_2mm at the typ corner, as `sta/read_spef.tcl` prints it, is below.

```
capacitance_unit 1pF
time_unit 1ns
capacitance metal1_2mm wire 1.660234457e-01 total 1.684739323e-01
elmore metal1_2mm 1.373780989e-01
```

## 5. Run

The sample-net part of the run (section counts, SPEF files, readback and solves) took 10.4 s.
