# write_path_spice decks of a path from the port in to the port out, for both edges at in, and the slews
# OpenSTA gives on the path. Inputs come from the environment: ARWIRE_LIBERTY, ARWIRE_NETLIST, ARWIRE_TOP,
# ARWIRE_SPEF (read with -pin_cap_included), ARWIRE_SLEW (at port in, Liberty time unit), ARWIRE_CELLS (the
# wrapped cell netlists) and ARWIRE_VDD.

source [file join [file dirname [info script]] design.tcl]
arwire_read_design {ARWIRE_SPEF ARWIRE_SLEW ARWIRE_CELLS}
read_spef -pin_cap_included $env(ARWIRE_SPEF)
set_input_transition $env(ARWIRE_SLEW) [get_ports in]
report_units

# the deck's model file is replaced by the run copy, so an empty one stands in here
close [open models.sp w]
foreach edge {rise fall} {
    puts "path $edge"
    report_checks -${edge}_from in -to out -unconstrained -format full -fields {slew input_pins} -digits 6
    puts "end path $edge"
    write_path_spice -path_args [list -${edge}_from in -to out -unconstrained] -spice_file $edge.sp \
        -lib_subckt_file $env(ARWIRE_CELLS) -model_file models.sp -power VPWR -ground VGND -simulator ngspice
}
exit 0
