* short_4: reference subcircuit of the full short net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef; path path_four
* rho scales every resistor and kappa every capacitor to an aggressor; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; via 4.5 ohm; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge
* ports: drv (u4:Y), ld1 (load4_1:A), ld2 (u5:A), agg1 (net short_4_agg1), agg2 (net short_4_agg2)
.param rho=1 kappa=1
.subckt short_4 drv ld1 ld2 agg1 agg2
R1 drv n1 {5.09813582438*rho}
R2 n1 ld1 {7.76713890821*rho}
R3 n1 n2 {4.5*rho}
R4 n2 ld2 {41.1162891392*rho}
C1 drv 0 2.41937473014e-16
C2 n1 0 6.10535334023e-16
C3 ld1 0 3.68597861009e-16
C4 n2 0 9.2401937173e-16
C5 ld2 0 9.2401937173e-16
CC1 n2 agg1 {8.694055785e-16*kappa}
CC2 ld2 agg1 {8.694055785e-16*kappa}
.ends short_4
