# ---------------------------------------------------------------------------
# sta/read_spef.tcl
# One net's SPEF as OpenSTA reads it, full precision
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] read_net.tcl]

# find_elmore reads the reduced parasitics, which only delay calculation
# makes; it gives zero before. The greater edge is the one whose load pin
# capacitance the total at max holds.
sta::find_delays
set scene  [sta::cmd_scene]
set elmore [expr {max([sta::find_elmore $drivers $loads rise max], [sta::find_elmore $drivers $loads fall max])}]

# The accessors give F and s, where report_net prints six digits. Print them
# in the user units, the first Liberty's, for the reader to check and convert.
puts "capacitance_unit [sta::unit_scale_suffix capacitance]"
puts "time_unit [sta::unit_scale_suffix time]"
puts [format "capacitance %s wire %.9e total %.9e" [get_full_name $net] \
          [sta::capacitance_sta_ui [$net wire_capacitance $scene max]] \
          [sta::capacitance_sta_ui [$net capacitance $scene max]]]
puts [format "elmore %s %.9e" [get_full_name $net] [sta::time_sta_ui $elmore]]
