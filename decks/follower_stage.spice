* ---------------------------------------------------------------------------
* decks/follower_stage.spice
* Like stage of the emitter follower: bias and input capacitance
* ---------------------------------------------------------------------------
* Stage $driver at corner $corner, its emitter on its tail alone
$models
$cells

Vcc vcc 0 $vdd
Vee vee 0 $rail
Vin in  0 DC $low AC 1

Xstage out in vcc vee $driver$driver_parameters

.control
set num_threads=1

* Operating point with the input low, where the rising edge starts
op
let gm        = $device[gm]
let beta      = $device[beta]
let collector = $device[ic]
let base_resistance = $model[rbx] + $model[rbi]
let out_low   = v(out)
print gm beta collector base_resistance out_low

* Input capacitance at mid swing, from the admittance at one frequency
alter vin dc = $half
ac lin 1 $frequency $frequency
let input_capacitance = imag(-i(vin))/(2*pi*$frequency)
print input_capacitance
.endc
.end
