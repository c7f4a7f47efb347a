# Read our Liberty, a netlist of our cells and a SPEF written by arwire, then report the annotation,
# each listed net, and the wire delay OpenSTA gives from the net's driver to each of its loads.
# Inputs come from the environment: ARWIRE_LIBERTY, ARWIRE_NETLIST, ARWIRE_TOP, ARWIRE_SPEF and
# ARWIRE_NETS (a list of net names).

source [file join [file dirname [info script]] design.tcl]
arwire_read_design {ARWIRE_SPEF ARWIRE_NETS}
read_spef $env(ARWIRE_SPEF)

report_parasitic_annotation -report_unannotated

foreach name $env(ARWIRE_NETS) {
    set net [get_nets $name]
    report_net -digits 4 $name

    # wire delays in the Liberty's time unit, rise then fall
    set pins [get_pins -of_objects $net]
    foreach driver $pins {
        if {[get_property $driver direction] != "output"} { continue }
        foreach load $pins {
            if {[get_property $load direction] != "input"} { continue }
            foreach edge [get_timing_edges -from $driver -to $load] {
                puts "wire $name [get_full_name $driver] [get_full_name $load]\
                      [get_property $edge delay_max_rise] [get_property $edge delay_max_fall]"
            }
        }
    }
}
exit 0
