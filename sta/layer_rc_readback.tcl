# ---------------------------------------------------------------------------
# sta/layer_rc_readback.tcl
# Layer R and C as OpenROAD holds them, full precision
# ---------------------------------------------------------------------------

read_lef     $::env(OGWIRE_LEF)
read_liberty $::env(OGWIRE_LIBERTY)
source       $::env(OGWIRE_LAYER_RC)

# est:: gives ohm/m and F/m, where report_layer_rc prints three digits
set scene [sta::cmd_scene]
foreach layer [[ord::get_db_tech] getLayers] {
    if {[$layer getRoutingLevel] == 0} {
        continue
    }
    puts [format "layer_rc %s %.9e %.9e" [$layer getName] \
              [est::layer_resistance $layer $scene] [est::layer_capacitance $layer $scene]]
}
