* ---------------------------------------------------------------------------
* tests/cases/ogw_inv4_no_nmos.spice
* ogw_inv4 with its pull-down device removed
* ---------------------------------------------------------------------------
.subckt ogw_inv4 Y A VDD VSS
Xpull_up   Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-06    ps=8.84e-06
.ends ogw_inv4
