* ---------------------------------------------------------------------------
* tests/cases/follower_no_operating_point.spice
* ogw_follower whose tail no operating point carries
* ---------------------------------------------------------------------------
* The committed follower with a tail of 1 A. It reads as a follower, but
* ngspice finds no operating point at typ: the tail is far past what two
* emitters conduct, and 0.1 A fails in the same way while 30 mA converges.
.subckt ogw_follower OUT IN VCC VEE nx=2 tail=1
Xnpn  VCC IN OUT VEE npn13G2 Nx={nx}
Itail OUT VEE {tail}
.ends ogw_follower
