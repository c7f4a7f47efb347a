* arwire pin capacitance: {{cell}} pin {{related}}, side state {{state}}, corner {{corner}}
* The input rises and falls once; the charge the source delivers is taken from each edge until the output has settled.
.include "{{models}}"
.include "{{netlist}}"

vvdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} {{start}} {{rise_ramp}} {{fall_ramp}} {{width}} {{period}})
{{side}}
{{instance}}
{{load}}

.control
set num_threads=1
set wr_singlescale
tran {{step}} {{stop}} 0 {{maximum_step}}
wrdata pincap.txt {{vectors}}
quit
.endc
.end
