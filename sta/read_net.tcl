# ---------------------------------------------------------------------------
# sta/read_net.tcl
# One net's design and SPEF, its driver and load pins
# ---------------------------------------------------------------------------

read_liberty $::env(OGWIRE_LIBERTY)
read_verilog $::env(OGWIRE_VERILOG)
link_design  $::env(OGWIRE_NET)
read_spef    $::env(OGWIRE_SPEF)

set net [get_nets $::env(OGWIRE_NET)]
if {$net == ""} {
    error "net $::env(OGWIRE_NET) is not in the linked design"
}

# Driver and load pins
set drivers {}
set loads   {}
foreach pin [get_pins -of_objects $net] {
    if {[get_property $pin direction] == "output"} {
        lappend drivers $pin
    } else {
        lappend loads $pin
    }
}
if {[llength $drivers] != 1 || [llength $loads] != 1} {
    error "net $::env(OGWIRE_NET) has [llength $drivers] drivers and [llength $loads] loads, not one of each"
}
