# ---------------------------------------------------------------------------
# sta/time_lumped.tcl
# One driver into a lumped load by one delay calculator
# ---------------------------------------------------------------------------

read_liberty $::env(OGWIRE_LIBERTY)
read_verilog $::env(OGWIRE_VERILOG)
link_design  $::env(OGWIRE_NET)

# Driver pins
set inputs  {}
set outputs {}
foreach pin [get_pins -of_objects [get_cells driver]] {
    if {[get_property $pin direction] == "input"} {
        lappend inputs $pin
    } else {
        lappend outputs $pin
    }
}
if {[llength $inputs] != 1 || [llength $outputs] != 1} {
    error "instance driver has [llength $inputs] input and [llength $outputs] output pins, not one of each"
}
set driver_input  [get_full_name [lindex $inputs 0]]
set driver_output [get_full_name [lindex $outputs 0]]

# Load, in F, set in the Liberty's capacitance unit
set_load [sta::capacitance_sta_ui $::env(OGWIRE_LOAD)] [get_ports out]

source [file join [file dirname [info script]] drive_input.tcl]

# Reports
puts "pins $driver_input $driver_output out"
puts "section dcalc"
report_dcalc -from $driver_input -to $driver_output -digits 6
puts "section rise"
report_checks -unconstrained -rise_to [get_ports out] -digits 6 -fields {slew cap input_pins}
puts "section fall"
report_checks -unconstrained -fall_to [get_ports out] -digits 6 -fields {slew cap input_pins}
puts "section end"
