* ---------------------------------------------------------------------------
* tests/cases/on_current.spice
* Driver cell on-currents with the output held at a rail
* ---------------------------------------------------------------------------
* Driver $driver at corner $corner, vdd $vdd V
$models
$cells

Vdd vdd 0 $vdd

* Pull-down on, output held at vdd
Vin_nmos  in_nmos  0 $nmos_input
Vout_nmos out_nmos 0 $vdd
Xnmos     $nmos_pins $driver

* Pull-up on, output held at 0
Vin_pmos  in_pmos  0 $pmos_input
Vout_pmos out_pmos 0 0
Xpmos     $pmos_pins $driver

.control
set num_threads=1
op

* A source's branch current runs from + to - through it, so the pull-down's
* current out of Vout_nmos reads negative
let on_nmos = -i(vout_nmos)
let on_pmos = i(vout_pmos)
print on_nmos
print on_pmos
.endc
.end
