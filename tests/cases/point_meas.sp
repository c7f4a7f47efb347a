* arwire single table point by .meas: {{cell}}, {{related}} to {{output}}, side state {{state}}, corner {{corner}}
* A second measurement of one point's delays and slews, done by ngspice itself, to compare with arwire's own crossings.
.include "{{models}}"
.include "{{netlist}}"

vvdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} {{start}} {{rise_ramp}} {{fall_ramp}} {{width}} {{period}})
{{side}}
{{instance}}
cload out 0 {{load}}

.tran {{step}} {{stop}} 0 {{maximum_step}}
.meas tran in_rise when v(in)={{in_rise}} rise=1
.meas tran out_first when v(out)={{out_first}} {{first_edge}}=1
.meas tran in_fall when v(in)={{in_fall}} fall=1
.meas tran out_second when v(out)={{out_second}} {{second_edge}}=1
.meas tran first_delay param='out_first-in_rise'
.meas tran second_delay param='out_second-in_fall'
.meas tran first_slew trig v(out) val={{first_from}} {{first_edge}}=1 targ v(out) val={{first_to}} {{first_edge}}=1
.meas tran second_slew trig v(out) val={{second_from}} {{second_edge}}=1 targ v(out) val={{second_to}} {{second_edge}}=1

.control
set num_threads=1
run
quit
.endc
.end
