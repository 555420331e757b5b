# ---------------------------------------------------------------------------
# sta/placement_estimate.tcl
# Placement estimate of a placed DEF under a layer RC file
# ---------------------------------------------------------------------------

# Same order as the flow's load_design: cells and design first, then the RC
read_lef     $::env(OGWIRE_LEF)
read_lef     $::env(OGWIRE_CELL_LEF)
read_liberty $::env(OGWIRE_LIBERTY)
read_def     $::env(OGWIRE_DEF)
source       $::env(OGWIRE_LAYER_RC)

# A propagated clock, so that the clock net is estimated with the clock RC
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]

estimate_parasitics -placement

# Wire capacitance in F of every net, then the position in DBU of each pin
set scene [sta::cmd_scene]
foreach net [get_nets *] {
    puts [format "net_wire %s %.9e" [get_full_name $net] [$net wire_capacitance $scene max]]
}
set block [ord::get_db_block]
foreach net [$block getNets] {
    foreach iterm [$net getITerms] {
        lassign [$iterm getAvgXY] found x y
        puts [format "pin %s %s/%s %d %d" [$net getName] [[$iterm getInst] getName] \
                  [[$iterm getMTerm] getName] $x $y]
    }
}
