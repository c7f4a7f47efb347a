* short_1: reference subcircuit of the full short net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef
* rho scales every resistor and kappa every capacitor to an aggressor; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge
* ports: drv (short_1_drv:Y), ld1 (short_1_ld1:A), agg1 (net short_1_agg1), agg2 (net short_1_agg2)
.param rho=1 kappa=1
.subckt short_1 drv ld1 agg1 agg2
R1 drv ld1 {6.30153415208*rho}
C1 drv 0 2.99046024151e-16
C2 ld1 0 2.99046024151e-16
.ends short_1
