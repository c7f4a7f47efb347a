* arwire three-state disable by meas: sky130_fd_sc_hd__ebufn_1, A at {{a}} V, Z held at {{rail}} V, corner {{corner}}
* TE_B rises once while vhold keeps Z at the rail the stage is not driving, and ngspice measures the
* stage's current through vhold as it turns off.
.include "{{models}}"
.include "{{netlist}}"

vvdd vdd 0 {{vdd}}
vte te_b 0 pwl(0 0 {{start}} 0 {{end}} {{vdd}})
va a 0 {{a}}
xdut a te_b 0 0 vdd vdd z sky130_fd_sc_hd__ebufn_1
vhold z 0 {{rail}}

.tran {{step}} {{stop}} 0 {{step}}

.control
set num_threads=1
run

* The current's thresholds are shares of its value before the edge, and a .meas line cannot take
* an earlier result as its level, so the measurements are made here on the current over that value.
meas tran on find i(vhold) at={{start}}
let share = i(vhold) / on
meas tran te_b_half when v(te_b)={{in_rise}} rise=1
meas tran off when share={{off}} fall=1
meas tran upper when share={{upper}} fall=1
meas tran lower when share={{lower}} fall=1

* delay and slew
let delay = off - te_b_half
let slew = lower - upper
print delay slew
quit
.endc
.end
