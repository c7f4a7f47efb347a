* arwire delay and slew table: {{cell}}, {{related}} to {{output}}, side state {{state}}, corner {{corner}}
.include "{{models}}"
.include "{{netlist}}"

* Truncation-error control picks the steps. The default chgtol (1e-14 C) is more than the charge of a
* 0.5 fF load at full swing, so it would never look at the output node; it is set far below that.
.options reltol=1e-4 trtol=0.3 chgtol=1e-20

vvdd vdd 0 {{vdd}}
vin in 0 pulse({{pulse}})
{{side}}
{{instance}}
cload out 0 {{load}}
{{hold}}

.control
set num_threads=1
set filetype=binary
{{points}}
quit
.endc
.end
