# report_dcalc of each listed arc, and with ARWIRE_PATH the path from in to out for both edges at in.
# Inputs come from the environment: ARWIRE_LIBERTY, ARWIRE_NETLIST, ARWIRE_TOP, ARWIRE_SLEW (on every
# input, Liberty time unit), ARWIRE_LOAD (set_load on every output, Liberty capacitance unit), ARWIRE_ARCS
# (from pin and to pin, two words an arc) and optionally ARWIRE_PATH.

source [file join [file dirname [info script]] .. .. sta design.tcl]
arwire_read_design {ARWIRE_SLEW ARWIRE_LOAD ARWIRE_ARCS}
set_input_transition $env(ARWIRE_SLEW) [all_inputs]
set_load $env(ARWIRE_LOAD) [all_outputs]
report_units

foreach {from to} $env(ARWIRE_ARCS) {
    puts "dcalc $from $to"
    report_dcalc -from [get_pins $from] -to [get_pins $to] -digits 9
    puts "end dcalc $from $to"
}

if {[info exists env(ARWIRE_PATH)]} {
    foreach edge {rise fall} {
        puts "path $edge"
        report_checks -${edge}_from in -to out -unconstrained -format full -fields {slew input_pins} -digits 6
        puts "end path $edge"
    }
}
exit 0
