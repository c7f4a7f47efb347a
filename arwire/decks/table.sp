* arwire delay and slew table: {{cell}}, {{related}} to {{output}}, side state {{state}}, corner {{corner}}
.include "{{models}}"
.include "{{netlist}}"

vvdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} {{start}} {{rise_ramp}} {{fall_ramp}} {{width}} {{period}})
{{side}}
{{instance}}
cload out 0 {{load}}

.control
set num_threads=1
set wr_singlescale
{{points}}
quit
.endc
.end
