# ---------------------------------------------------------------------------
# sta/time_net.tcl
# One net's cell arc, net arc and path by one delay calculator
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] read_net.tcl]

# Driver input pin
set inputs {}
foreach pin [get_pins -of_objects [get_cells driver]] {
    if {[get_property $pin direction] == "input"} {
        lappend inputs $pin
    }
}
if {[llength $inputs] != 1} {
    error "instance driver has [llength $inputs] input pins, not one"
}
set driver_input  [get_full_name [lindex $inputs 0]]
set driver_output [get_full_name [lindex $drivers 0]]
set receiver      [get_full_name [lindex $loads 0]]

source [file join [file dirname [info script]] drive_input.tcl]

# Reports
puts "pins $driver_input $driver_output $receiver"
puts "section dcalc"
report_dcalc -from $driver_input -to $driver_output -digits 6
puts "section rise"
report_checks -unconstrained -rise_through $receiver -digits 6 -fields {slew cap input_pins}
puts "section fall"
report_checks -unconstrained -fall_through $receiver -digits 6 -fields {slew cap input_pins}
puts "section end"
