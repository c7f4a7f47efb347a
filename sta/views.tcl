# Read one net's views into a design: our Liberty, the design's netlist, a SPEF written by arwire views
# (read with -pin_cap_included) and optionally its SDF, then print the wire delay of each listed arc.
# Inputs come from the environment: ARWIRE_LIBERTY, ARWIRE_NETLIST, ARWIRE_TOP, ARWIRE_SPEF, ARWIRE_WIRES
# (net, driver and load, three words an arc, in OpenSTA's names) and optionally ARWIRE_SDF.

source [file join [file dirname [info script]] design.tcl]
arwire_read_design {ARWIRE_SPEF ARWIRE_WIRES}
read_spef -pin_cap_included $env(ARWIRE_SPEF)
if {[info exists env(ARWIRE_SDF)]} {
    read_sdf $env(ARWIRE_SDF)
}
report_units

# a port is a pin of the top instance
proc find_pin {name} {
    set pins [get_pins -quiet $name]
    if {[llength $pins] == 1} {
        return $pins
    }
    set ports [get_ports -quiet $name]
    if {[llength $ports] == 1} {
        return [sta::get_port_pin $ports]
    }
    puts "Error: no pin or port $name"
    exit 1
}

# arc delays, because get_property prints only six decimals
foreach {net from to} $env(ARWIRE_WIRES) {
    set edges [get_timing_edges -from [find_pin $from] -to [find_pin $to]]
    if {[llength $edges] != 1} {
        puts "Error: [llength $edges] wire arcs from $from to $to"
        exit 1
    }
    set delays {}
    foreach arc [[lindex $edges 0] timing_arcs] {
        dict set delays [$arc to_edge_name] [sta::time_sta_ui [[lindex $edges 0] arc_delay $arc [sta::cmd_scene] max]]
    }
    puts "wire $net $from $to [dict get $delays rise] [dict get $delays fall]"
}
exit 0
