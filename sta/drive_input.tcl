# ---------------------------------------------------------------------------
# sta/drive_input.tcl
# Input ramp, delay calculator and report units
# ---------------------------------------------------------------------------

# Input ramp and arrival
# The slew comes in s and is set in the Liberty's time unit. Without an
# arrival at the input port report_checks finds no path.
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports in]
set_input_transition [sta::time_sta_ui $::env(OGWIRE_SLEW)] [get_ports in]

# Delay calculator
set_delay_calculator $::env(OGWIRE_CALCULATOR)

# Report header
puts "capacitance_unit [sta::unit_scale_suffix capacitance]"
puts "time_unit [sta::unit_scale_suffix time]"
puts "delay_calculator $::env(OGWIRE_CALCULATOR)"
