* ---------------------------------------------------------------------------
* decks/lumped.spice
* Driver cell delay into a lumped capacitor
* ---------------------------------------------------------------------------
* Driver $driver for $label at corner $corner, input slew $slew_ns ns, load $load_ff fF
$models
$cells

* Supply and input, a ramp of 0% to 100% in slew/0.6, rising then falling
Vdd vdd 0 $vdd
Vin in  0 PWL(0 0 $rise_start 0 $rise_end $vdd $fall_start $vdd $fall_end 0)

Xdriver $driver_pins $driver
Cload   near 0 $load

.control
set num_threads=1
* Step is min(ramp, tau)/200 and each edge lasts ramp + 10 tau, where tau is
* Rdrv C with Rdrv read from the corner's Liberty
tran $step $stop 0 $step

* Delays from input 50% to driver output 50%, by input edge
meas tran near_rise trig v(in) val=$half td=$rise_start cross=1 targ v(near) val=$half td=$rise_start cross=1
meas tran near_fall trig v(in) val=$half td=$fall_start cross=1 targ v(near) val=$half td=$fall_start cross=1

* Output at the close of each edge, which must have settled at a rail
meas tran near_end_rise find v(near) at=$fall_start
meas tran near_end_fall find v(near) at=$fall_close
.endc
.end
