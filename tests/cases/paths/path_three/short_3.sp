* short_3: reference subcircuit of the full short net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef; path path_three
* rho scales every resistor and kappa every capacitor to an aggressor; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge
* ports: drv (u2:Y), ld1 (u3:A1), ld2 (load2_1:A), agg1 (net short_3_agg1), agg2 (net short_3_agg2)
.param rho=1 kappa=1
.subckt short_3 drv ld1 ld2 agg1 agg2
R1 drv n1 {2.09626181521*rho}
R2 n1 ld1 {21.82676677*rho}
R3 n1 ld2 {8.68384255654*rho}
C1 drv 0 9.948034023e-17
C2 n1 0 1.54739384721e-15
C3 ld1 0 1.03581249662e-15
C4 ld2 0 4.1210101036e-16
.ends short_3
