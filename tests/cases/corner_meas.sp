* arwire stage figures by .meas: {{cell}} driving the full net {{net}} at rho {{rho}}, kappa {{kappa}}, corner {{corner}}
* A second measurement of one corner of the unseen-corner check, done by ngspice itself on a deck of its own.
.include "{{models}}"
.include "{{netlist}}"
.include "{{reference}}"
.param rho={{rho}} kappa={{kappa}}

vvdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} {{start}} {{ramp}} {{ramp}} {{width}} {{period}})
xdrv in 0 0 vdd vdd drv {{cell}}
xnet drv {{ports}} {{subckt}}
{{loads}}

.tran {{step}} {{stop}} 0 {{step}}

* the input rises first, so an inverter's output and the net fall first
.meas tran fall_driver_delay trig v(in) val={{half}} rise=1 targ v(drv) val={{half}} fall=1
.meas tran fall_driver_slew trig v(drv) val={{high}} fall=1 targ v(drv) val={{low}} fall=1
.meas tran fall_wire_delay trig v(drv) val={{half}} fall=1 targ v({{sink}}) val={{half}} fall=1
.meas tran fall_sink_slew trig v({{sink}}) val={{high}} fall=1 targ v({{sink}}) val={{low}} fall=1
.meas tran fall_stage_delay trig v(in) val={{half}} rise=1 targ v({{sink}}) val={{half}} fall=1
.meas tran rise_driver_delay trig v(in) val={{half}} fall=1 targ v(drv) val={{half}} rise=1
.meas tran rise_driver_slew trig v(drv) val={{low}} rise=1 targ v(drv) val={{high}} rise=1
.meas tran rise_wire_delay trig v(drv) val={{half}} rise=1 targ v({{sink}}) val={{half}} rise=1
.meas tran rise_sink_slew trig v({{sink}}) val={{low}} rise=1 targ v({{sink}}) val={{high}} rise=1
.meas tran rise_stage_delay trig v(in) val={{half}} fall=1 targ v({{sink}}) val={{half}} rise=1

.control
set num_threads=1
run
quit
.endc
.end
