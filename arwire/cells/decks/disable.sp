* arwire three-state disable table: {{cell}}, {{related}} to {{output}}, side state {{state}}, corner {{corner}}
* The output is held at the other rail by vhold, as another driver on the bus would hold it, so the
* current through vhold is the output stage's own and no load capacitance takes part.
.include "{{models}}"
.include "{{netlist}}"

.options reltol=1e-4 trtol=0.3 chgtol=1e-20

vvdd vdd 0 {{vdd}}
vin in 0 pulse({{pulse}})
{{side}}
{{instance}}
vhold out 0 {{rail}}

.control
set num_threads=1
set filetype=binary
{{points}}
quit
.endc
.end
