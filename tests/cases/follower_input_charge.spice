* ---------------------------------------------------------------------------
* tests/cases/follower_input_charge.spice
* Like stage's input charge over one input step
* ---------------------------------------------------------------------------
* Stage $driver at corner $corner, its emitter on its tail alone, the input
* stepping from the supply less the swing to the supply
$models
$cells

Vcc vcc 0 $vdd
Vee vee 0 $rail
Vin in  0 PWL(0 $low $step_start $low $step_end $high)

Xstage out in vcc vee $driver

.control
set num_threads=1
tran $time_step $stop

* Current into the input from the step's start to the close, and at rest there
meas tran charge  integ i(vin) from=$step_start to=$stop
meas tran settled find  i(vin) at=$stop
.endc
.end
