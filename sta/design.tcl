# Sourced by the other scripts: refuse a run without each ARWIRE_ variable it needs, then read our
# Liberty and the netlist and link the top.

proc arwire_read_design {names} {
    global env
    foreach name [concat {ARWIRE_LIBERTY ARWIRE_NETLIST ARWIRE_TOP} $names] {
        if {![info exists env($name)]} {
            puts "Error: $name is not set"
            exit 1
        }
    }
    read_liberty $env(ARWIRE_LIBERTY)
    read_verilog $env(ARWIRE_NETLIST)
    link_design $env(ARWIRE_TOP)
}
