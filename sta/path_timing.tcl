# A path from the port in to the port out with our reduced nets and SDF: the path for both edges at in,
# each stage's report_dcalc and the annotation of the wire arcs. Inputs come from the environment:
# ARWIRE_LIBERTY, ARWIRE_NETLIST, ARWIRE_TOP, ARWIRE_SPEF (read with -pin_cap_included), ARWIRE_SDF,
# ARWIRE_SLEW (at port in, Liberty time unit) and ARWIRE_STAGES (instance, input pin and output pin, three
# words a stage).

source [file join [file dirname [info script]] design.tcl]
arwire_read_design {ARWIRE_SPEF ARWIRE_SDF ARWIRE_SLEW ARWIRE_STAGES}
read_spef -pin_cap_included $env(ARWIRE_SPEF)
read_sdf $env(ARWIRE_SDF)
set_input_transition $env(ARWIRE_SLEW) [get_ports in]
report_units

puts "annotation"
report_annotated_delay -net -report_unannotated
puts "end annotation"

foreach edge {rise fall} {
    puts "path $edge"
    report_checks -${edge}_from in -to out -unconstrained -format full -fields {slew input_pins} -digits 6
    puts "end path $edge"
}

foreach {name from to} $env(ARWIRE_STAGES) {
    puts "dcalc $name $from $to"
    report_dcalc -from [get_pins $name/$from] -to [get_pins $name/$to] -digits 9
    puts "end dcalc $name"
}
exit 0
