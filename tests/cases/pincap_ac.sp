* arwire pin capacitance by AC: {{cell}} pin {{related}}, side state {{state}}, corner {{corner}}
* One low-frequency AC point at each DC bias of the input; the output is loaded and follows the bias.
.include "{{models}}"
.include "{{netlist}}"

vvdd vdd 0 {{vdd}}
vin in 0 dc 0 ac {{amplitude}}
{{side}}
{{instance}}
cload out 0 {{load}}

.control
set num_threads=1
set wr_singlescale
set appendwrite
{{points}}
quit
.endc
.end
