* short_2: reference subcircuit of the full short net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef
* rho scales every resistor and kappa every capacitor to an aggressor; via 4.5 ohm; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge
* ports: drv (short_2_drv:Y), ld1 (short_2_ld1:A), agg1 (net short_2_agg1), agg2 (net short_2_agg2)
.param rho=1 kappa=1
.subckt short_2 drv ld1 agg1 agg2
R1 drv n1 {4.5*rho}
R2 n1 ld1 {15.2718609909*rho}
C1 n1 0 7.24742451679e-16
C2 ld1 0 7.24742451679e-16
.ends short_2
