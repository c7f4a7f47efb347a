* short_5: reference subcircuit of the full short net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef; path path_overload
* rho scales every resistor and kappa every capacitor to an aggressor; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; via 4.5 ohm; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge
* ports: drv (u2:Y), ld1 (u3:A), agg1 (net short_5_agg1), agg2 (net short_5_agg2)
.param rho=1 kappa=1
.subckt short_5 drv ld1 agg1 agg2
R1 drv n1 {3.79474758613*rho}
R2 n1 n2 {4.5*rho}
R3 n2 n3 {60.9672229955*rho}
R4 n3 n4 {4.5*rho}
R5 n4 ld1 {1.82648922317*rho}
C1 drv 0 1.80083794026e-16
C2 n1 0 1.80083794026e-16
C3 n2 0 8.0981318601e-17
C4 n3 0 8.0981318601e-17
C5 n4 0 8.66779941457e-17
C6 ld1 0 8.66779941457e-17
CC1 n2 agg1 {1.28915436893e-15*kappa}
CC2 n2 agg2 {1.28915436893e-15*kappa}
CC3 n3 agg1 {1.28915436893e-15*kappa}
CC4 n3 agg2 {1.28915436893e-15*kappa}
.ends short_5
