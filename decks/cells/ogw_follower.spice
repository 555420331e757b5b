* ---------------------------------------------------------------------------
* decks/cells/ogw_follower.spice
* Emitter follower of the kit's npn13G2 and its tail
* ---------------------------------------------------------------------------
* The collector sits on the supply VCC. An ideal tail current returns the
* emitter to the negative rail VEE, which also takes the substrate terminal
* as the most negative node. nx is the emitter count of the kit's model, each
* emitter 0.07 x 0.9 um2, and tail is the tail current in A. Two emitters
* are the fewest that keep the peak collector current on the fastest edge
* within NPN13G2_ICMAX of 3.5 mA each (SG13G2 Process Specification, section
* 3.1). A stage of other size passes its own nx or tail on the instance line.
.subckt ogw_follower OUT IN VCC VEE nx=2 tail=1e-3
Xnpn  VCC IN OUT VEE npn13G2 Nx={nx}
Itail OUT VEE {tail}
.ends ogw_follower
