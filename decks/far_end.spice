* ---------------------------------------------------------------------------
* decks/far_end.spice
* Far-end delay of one net between driver and receiver cells
* ---------------------------------------------------------------------------
* Net $net at corner $corner, input slew $slew_ns ns, $sections sections
$models
$cells

$ladder

* Supply and input, a ramp of 0% to 100% in slew/0.6, rising then falling
Vdd vdd 0 $vdd
Vin in  0 PWL(0 0 $rise_start 0 $rise_end $vdd $fall_start $vdd $fall_end 0)

Xdriver   $driver_pins $driver
Xwire     near far ladder_$net
* Receiver output left open, since its first stage alone loads pin $receiver_input
Xreceiver $receiver_pins $receiver

.control
set num_threads=1
* Step is min(ramp, tau)/200 and each edge lasts ramp + 10 tau, where tau is
* Rdrv (C + Cin) + Rw (C/2 + Cin) with Rdrv and Cin read from the corner's Liberty
tran $step $stop 0 $step

* Delays from input 50% to far end and to driver output, by input edge
meas tran far_rise  trig v(in) val=$half td=$rise_start cross=1 targ v(far)  val=$half td=$rise_start cross=1
meas tran far_fall  trig v(in) val=$half td=$fall_start cross=1 targ v(far)  val=$half td=$fall_start cross=1
meas tran near_rise trig v(in) val=$half td=$rise_start cross=1 targ v(near) val=$half td=$rise_start cross=1
meas tran near_fall trig v(in) val=$half td=$fall_start cross=1 targ v(near) val=$half td=$fall_start cross=1

* Far end at the close of each edge, which must have settled at a rail; the
* run goes on one ramp further so that the last one lies inside it
meas tran far_end_rise find v(far) at=$fall_start
meas tran far_end_fall find v(far) at=$fall_close
.endc
.end
