# ---------------------------------------------------------------------------
# sta/arnoldi_debug.tcl
# One net's Arnoldi driver model from OpenSTA's debug print
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] read_net.tcl]
source [file join [file dirname [info script]] drive_input.tcl]

# Print precision
# The debug print gives each value in the command units at three digits
# unless told, too few to set a ratio near 1 against the tables.
foreach unit {capacitance resistance time} {
    sta::set_cmd_unit_digits $unit 9
}
puts "resistance_unit [sta::unit_scale_suffix resistance]"

# Debug print of every arc's drive
puts "section debug"
sta::set_debug arnoldi 1
sta::find_delays
sta::set_debug arnoldi 0
puts "section end"
