* ---------------------------------------------------------------------------
* decks/follower.spice
* Far-end delay of one net driven by the emitter follower
* ---------------------------------------------------------------------------
* Net $net at corner $corner, input slew $slew_ns ns, $sections sections
$models
$cells

$ladder

* Supply, rail and input, a ramp between the supply less the swing and the
* supply in slew/0.6, rising then falling
Vcc vcc 0 $vdd
Vee vee 0 $rail
Vin in  0 PWL(0 $low $rise_start $low $rise_end $high $fall_start $high $fall_end $low)

Xdriver near in vcc vee $driver$driver_parameters
Xwire   near far ladder_$net
* The input capacitance of a like stage at this corner
Cload   far 0 $load

.control
set num_threads=1
* Step is min(ramp, tau)/200 and each edge lasts ramp + 10 tau, where tau is
* the tail's slew time C swing/I plus the wire's R (C/2 + Cload)
tran $step $stop 0 $step

* Output levels of the operating point and at the close of each edge
meas tran out_low     find v(far) at=0
meas tran out_high    find v(far) at=$fall_start
meas tran out_low_end find v(far) at=$fall_close
let out_half = (out_low + out_high)/2

* Delays from input 50% to far end and to driver output 50%, by input edge
meas tran far_rise  trig v(in) val=$half td=$rise_start cross=1 targ v(far)  val=$$&out_half td=$rise_start cross=1
meas tran far_fall  trig v(in) val=$half td=$fall_start cross=1 targ v(far)  val=$$&out_half td=$fall_start cross=1
meas tran near_rise trig v(in) val=$half td=$rise_start cross=1 targ v(near) val=$$&out_half td=$rise_start cross=1
meas tran near_fall trig v(in) val=$half td=$fall_start cross=1 targ v(near) val=$$&out_half td=$fall_start cross=1

* Collector current and collector-emitter voltage at their peaks
let collector = -i(vcc)
let vce = v(vcc) - v(near)
meas tran ic_peak  max collector
meas tran vce_peak max vce

* Excursions past the settled level, at both ends of the wire
meas tran far_over   max v(far)  from=$rise_start to=$fall_start
meas tran far_under  min v(far)  from=$fall_start to=$fall_close
meas tran near_over  max v(near) from=$rise_start to=$fall_start
meas tran near_under min v(near) from=$fall_start to=$fall_close
.endc
.end
