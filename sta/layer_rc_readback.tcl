# ---------------------------------------------------------------------------
# sta/layer_rc_readback.tcl
# Layer, via and wire RC as OpenROAD holds them, full precision
# ---------------------------------------------------------------------------

read_lef     $::env(OGWIRE_LEF)
read_lef     $::env(OGWIRE_CELL_LEF)
read_liberty $::env(OGWIRE_LIBERTY)

# set_wire_rc stops without a linked design, so link an empty one
set netlist [open ogwire_readback.v w]
puts $netlist "module ogwire_readback ();\nendmodule"
close $netlist
read_verilog ogwire_readback.v
link_design  ogwire_readback

source $::env(OGWIRE_LAYER_RC)

# est:: gives ohm/m, F/m and ohm, where report_layer_rc prints three digits
set scene [sta::cmd_scene]
foreach layer [[ord::get_db_tech] getLayers] {
    if {[$layer getRoutingLevel] != 0} {
        puts [format "layer_rc %s %.9e %.9e" [$layer getName] \
                  [est::layer_resistance $layer $scene] [est::layer_capacitance $layer $scene]]
    } elseif {[$layer getType] == "CUT"} {
        puts [format "via_rc %s %.9e" [$layer getName] [est::layer_resistance $layer $scene]]
    }
}

# Each is the mean of the horizontal and the vertical value
puts [format "wire_rc signal %.9e %.9e" \
          [est::wire_signal_resistance $scene] [est::wire_signal_capacitance $scene]]
puts [format "wire_rc clock %.9e %.9e" \
          [est::wire_clk_resistance $scene] [est::wire_clk_capacitance $scene]]
