# Driver delays from report_dcalc for each listed driver, and with an SDF the wire delays it annotates.
# Inputs come from the environment: ARWIRE_LIBERTY, ARWIRE_NETLIST, ARWIRE_TOP, ARWIRE_SLEW (at port in,
# Liberty time unit), ARWIRE_DRIVERS (instance names) and, optionally, ARWIRE_SPEF (read with
# -pin_cap_included) and ARWIRE_SDF.

source [file join [file dirname [info script]] design.tcl]
arwire_read_design {ARWIRE_SLEW ARWIRE_DRIVERS}
if {[info exists env(ARWIRE_SPEF)]} {
    read_spef -pin_cap_included $env(ARWIRE_SPEF)
}
if {[info exists env(ARWIRE_SDF)]} {
    read_sdf $env(ARWIRE_SDF)
}
set_input_transition $env(ARWIRE_SLEW) [get_ports in]

# report_dcalc prints its table delays and pi models in the Liberty's units and its driver waveform slew in
# the command units, which report_units gives, so the command units are left at the Liberty's
report_units

foreach name $env(ARWIRE_DRIVERS) {
    set instance [get_cells $name]
    set from {}
    set to {}
    foreach pin [get_pins -of_objects $instance] {
        set direction [get_property $pin direction]
        if {$direction == "input" && [get_full_name [get_nets -of_objects $pin]] == "in"} {
            lappend from $pin
        } elseif {$direction == "output" || $direction == "tristate"} {
            lappend to $pin
        }
    }
    if {[llength $from] != 1 || [llength $to] != 1} {
        puts "Error: driver $name needs one input on port in and one output"
        exit 1
    }

    puts "dcalc $name [get_full_name $from] [get_full_name $to]"
    report_dcalc -from $from -to $to -digits 9
    puts "end dcalc $name"

    # annotated wire delays to every load, rise then fall, taken from the arcs because get_property
    # prints only six decimals
    if {[info exists env(ARWIRE_SDF)]} {
        set net [get_full_name [get_nets -of_objects $to]]
        foreach edge [get_timing_edges -from $to] {
            set delays {}
            foreach arc [$edge timing_arcs] {
                dict set delays [$arc to_edge_name] [sta::time_sta_ui [$edge arc_delay $arc [sta::cmd_scene] max]]
            }
            puts "wire $net [get_full_name $to] [get_full_name [$edge to_pin]]\
                  [dict get $delays rise] [dict get $delays fall]"
        }
    }
}
exit 0
