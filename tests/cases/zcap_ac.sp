* arwire Z capacitance by AC: sky130_fd_sc_hd__ebufn_1 with TE_B high, A at {{a}} V, corner {{corner}}
* One low-frequency AC point at each DC bias of Z, which the disabled stage leaves to the source alone.
.include "{{models}}"
.include "{{netlist}}"

vvdd vdd 0 {{vdd}}
vte te_b 0 {{vdd}}
va a 0 {{a}}
vz z 0 dc 0 ac {{amplitude}}
xdut a te_b 0 0 vdd vdd z sky130_fd_sc_hd__ebufn_1

.control
set num_threads=1
set wr_singlescale
set appendwrite
{{points}}
quit
.endc
.end
