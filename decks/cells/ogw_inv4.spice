* ---------------------------------------------------------------------------
* decks/cells/ogw_inv4.spice
* Inverter of the kit's PSP low-voltage devices
* ---------------------------------------------------------------------------
* Sized as the kit's sg13g2_inv_4: four gate fingers on each device, with
* that cell's drain and source areas and perimeters. The devices carry no m;
* a wider driver repeats the instance instead.
.subckt ogw_inv4 Y A VDD VSS
Xpull_up   Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-06    ps=8.84e-06
Xpull_down Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06
.ends ogw_inv4
