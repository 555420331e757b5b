# Stack readings

Made by `python -m ogwire stack --report runs/stack.md` at commit 15585d224d31. Generated file; rerun the command to renew it.

Every question on which ihp-sg13g2 sg13g2_typ.itf and the SG13G2 Process Specification (Rev. 1.2) disagree by more than 2% is solved both ways, with the other questions at the specification's reading. The spread is the specification reading against the ITF reading; values are from the solver on three meshes.

| Question | ITF against the specification | Measure | ITF reading | Specification reading | Spread |
|---|---|---|---|---|---|
| ground_plane | ground plane under sg13g2_typ.itf record 23 Trench, against the silicon surface at its top (section 1.1) | Metal1 plate over substrate (CAMET1SUB) | 29.71 aF/µm² | 35.01 aF/µm² | +17.9% |
| tild1 | TILD1 (Metal1 to Metal2) 0.5 against 0.54 µm | Metal2 line, w = 0.2 µm (minimum width) | 73.69 aF/µm | 73.25 aF/µm | -0.6% |
| topmetal2_cover | TPASS1 (oxide over TopMetal2) 0 against 1.5 µm; TPASS2 (nitride over the TopMetal2 oxide) 0.4 against 0.4 µm | TopMetal2 line, w = 2 µm (minimum width) | 64.58 aF/µm | 68.35 aF/µm | +5.8% |
| ild0_nitride | ILD0 nitride (nitride under the Metal1 oxide) 0.04 against 0.05 µm | Metal1 line, w = 0.16 µm (minimum width) | 84.71 aF/µm | 84.83 aF/µm | +0.1% |
| tild0 | TILD0 (Activ to Metal1) 0.682 against 0.64 µm | Metal1 line, w = 0.16 µm (minimum width) | 83.76 aF/µm | 84.83 aF/µm | +1.3% |

Section 2.17 gives CAMET1SUB as 31 to 43 aF/µm²: the ITF reading (29.71) lies outside that band and the specification reading (35.01) inside.

The worst Richardson estimate is 0.079%, and the solves took 6.4 s.
