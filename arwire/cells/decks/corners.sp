* arwire check corners: {{cell}} {{related}} to {{output}}, side state {{state}}, into {{into}}, input slew {{slew}} ps, corner {{corner}}
.include "{{models}}"
.include "{{netlist}}"

vvdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} {{start}} {{rise_ramp}} {{fall_ramp}} {{width}} {{period}})
{{side}}

{{net}}

.control
set num_threads=1
set wr_singlescale
{{runs}}
quit
.endc
.end
