* tree_03: reference subcircuit of the full tree net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef; path path_three
* rho scales every resistor and kappa every capacitor to an aggressor; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; via 4.5 ohm
* ports: drv (u1:Y), ld1 (u2:A), ld2 (load1_1:A), ld3 (load1_2:A), agg1 (net tree_03_agg1), agg2 (net tree_03_agg2)
.param rho=1 kappa=1
.subckt tree_03 drv ld1 ld2 ld3 agg1 agg2
R1 drv n1 {8.45990939537*rho}
R2 n1 n2 {11.4643026718*rho}
R3 n2 n3 {9.25798633604*rho}
R4 n3 n4 {6.55255087298*rho}
R5 n4 n5 {10.8801507594*rho}
R6 n5 n6 {13.796790509*rho}
R7 n6 n7 {14.7737391006*rho}
R8 n7 n8 {15.697506078*rho}
R9 n8 n9 {9.21521510336*rho}
R10 n9 n10 {7.9826665219*rho}
R11 n10 n11 {6.48690226086*rho}
R12 n11 n12 {9.94276096041*rho}
R13 n12 n13 {13.8805977269*rho}
R14 n13 n14 {7.80191038053*rho}
R15 n14 n15 {14.3323644949*rho}
R16 n15 n16 {12.8686186536*rho}
R17 n16 n17 {7.44399628193*rho}
R18 n17 n18 {12.0191747497*rho}
R19 n16 n19 {4.5*rho}
R20 n19 n20 {6.41031338254*rho}
R21 n20 n21 {6.84868581467*rho}
R22 n21 n22 {12.5589531903*rho}
R23 n22 n23 {7.42992104888*rho}
R24 n23 n24 {6.80037235655*rho}
R25 n24 n25 {10.5155654709*rho}
R26 n25 n26 {5.45516715803*rho}
R27 n26 n27 {8.47416974744*rho}
R28 n27 n28 {7.39645313854*rho}
R29 n28 n29 {8.99836613562*rho}
R30 n29 n30 {9.50917490489*rho}
R31 n30 n31 {9.82685681025*rho}
R32 n31 n32 {8.03656883699*rho}
R33 n32 n33 {11.9542996932*rho}
R34 n33 n34 {11.5125093338*rho}
R35 n34 n35 {12.3544510359*rho}
R36 n35 n36 {8.15298528612*rho}
R37 n36 n37 {10.6024025231*rho}
R38 n37 n38 {8.02188793641*rho}
R39 n38 n39 {6.71251344677*rho}
R40 n39 ld1 {9.92838274916*rho}
R41 n14 n40 {4.5*rho}
R42 n40 n41 {11.8035183244*rho}
R43 n41 n42 {10.6469977226*rho}
R44 n42 n43 {6.40956144323*rho}
R45 n43 n44 {5.94348960342*rho}
R46 n44 n45 {10.380376081*rho}
R47 n45 n46 {9.83740140184*rho}
R48 n46 n47 {11.1310104765*rho}
R49 n47 ld2 {5.27621637546*rho}
R50 n11 n48 {4.5*rho}
R51 n48 n49 {7.52721323779*rho}
R52 n49 n50 {8.20756384249*rho}
R53 n50 n51 {14.5367402682*rho}
R54 n51 n52 {14.1720157321*rho}
R55 n52 n53 {5.68178260369*rho}
R56 n53 n54 {7.93448413024*rho}
R57 n54 n55 {11.8705438066*rho}
R58 n55 n56 {5.21048681314*rho}
R59 n56 ld3 {5.21631242289*rho}
C1 drv 0 3.69007342442e-16
C2 n1 0 8.6906138134e-16
C3 n2 0 9.0387218571e-16
C4 n3 0 6.89629645594e-16
C5 n4 0 7.60385791422e-16
C6 n5 0 1.07636761713e-15
C7 n6 0 9.33808236531e-16
C8 n7 0 6.84789931563e-16
C9 n8 0 5.598714635e-16
C10 n9 0 3.86493433798e-16
C11 n10 0 3.25179196269e-16
C12 n11 0 3.69229018603e-16
C13 n12 0 5.35389875584e-16
C14 n13 0 4.87277863309e-16
C15 n14 0 4.97430560788e-16
C16 n15 0 6.1129629851e-16
C17 n16 0 6.13895419874e-16
C18 n17 0 8.48951529173e-16
C19 n18 0 5.24256646903e-16
C20 n19 0 1.58581836078e-16
C21 n20 0 3.28008368979e-16
C22 n21 0 4.80116781144e-16
C23 n22 0 4.94495696048e-16
C24 n23 0 3.52036775973e-16
C25 n24 0 4.28371134174e-16
C26 n25 0 3.95092712738e-16
C27 n26 0 3.44591549586e-16
C28 n27 0 3.92616143201e-16
C29 n28 0 4.05583999957e-16
C30 n29 0 4.57849665742e-16
C31 n30 0 4.78345320871e-16
C32 n31 0 4.41915187095e-16
C33 n32 0 4.94545031908e-16
C34 n33 0 5.80534747727e-16
C35 n34 0 5.90433910352e-16
C36 n35 0 5.07324168279e-16
C37 n36 0 4.63981034569e-16
C38 n37 0 4.6073787668e-16
C39 n38 0 3.64507674651e-16
C40 n39 0 4.11671585343e-16
C41 ld1 0 2.45613758906e-16
C42 n40 0 5.60148551247e-16
C43 n41 0 1.06541318384e-15
C44 n42 0 8.0943720706e-16
C45 n43 0 5.86227212689e-16
C46 n44 0 7.74666456438e-16
C47 n45 0 9.59456193923e-16
C48 n46 0 9.95078349756e-16
C49 n47 0 7.78622449552e-16
C50 ld2 0 2.50388475499e-16
C51 n48 0 1.8621231515e-16
C52 n49 0 3.89255515412e-16
C53 n50 0 5.62661026217e-16
C54 n51 0 7.10212896992e-16
C55 n52 0 4.91154114522e-16
C56 n53 0 3.36846648571e-16
C57 n54 0 4.89947605739e-16
C58 n55 0 4.2255987128e-16
C59 n56 0 2.57943858372e-16
C60 ld3 0 1.29043987745e-16
CC1 n6 agg1 {3.12391304232e-16*kappa}
CC2 n7 agg1 {6.44315698151e-16*kappa}
CC3 n8 agg1 {5.26780485888e-16*kappa}
CC4 n9 agg1 {3.63649894881e-16*kappa}
CC5 n10 agg1 {3.05959610694e-16*kappa}
CC6 n11 agg1 {3.47405886e-16*kappa}
CC7 n12 agg1 {5.03745872377e-16*kappa}
CC8 n13 agg1 {4.58477501231e-16*kappa}
CC9 n14 agg1 {4.68030127611e-16*kappa}
CC10 n15 agg1 {5.75165876713e-16*kappa}
CC11 n16 agg1 {2.72107456175e-16*kappa}
CC12 n19 agg2 {1.45626422474e-16*kappa}
CC13 n20 agg2 {3.01211579443e-16*kappa}
CC14 n21 agg2 {4.40893427248e-16*kappa}
CC15 n22 agg2 {4.54097650306e-16*kappa}
CC16 n23 agg2 {3.23276975044e-16*kappa}
CC17 n24 agg2 {3.93375163914e-16*kappa}
CC18 n25 agg2 {3.62815437912e-16*kappa}
CC19 n26 agg2 {3.16439989737e-16*kappa}
CC20 n27 agg2 {3.60541192825e-16*kappa}
CC21 n28 agg2 {3.72449634757e-16*kappa}
CC22 n29 agg2 {4.20445433739e-16*kappa}
CC23 n30 agg2 {4.39266687209e-16*kappa}
CC24 n31 agg2 {4.0581272941e-16*kappa}
CC25 n32 agg2 {4.54142955651e-16*kappa}
CC26 n33 agg2 {5.33107703405e-16*kappa}
CC27 n34 agg2 {5.42198149538e-16*kappa}
CC28 n35 agg2 {4.65878094795e-16*kappa}
CC29 n36 agg2 {4.26075897664e-16*kappa}
CC30 n37 agg2 {4.23097691e-16*kappa}
CC31 n38 agg2 {3.3472905811e-16*kappa}
CC32 n39 agg2 {3.78039892149e-16*kappa}
CC33 ld1 agg2 {2.25548233672e-16*kappa}
CC34 n48 agg2 {1.70999617274e-16*kappa}
CC35 n49 agg2 {3.57455113017e-16*kappa}
CC36 n50 agg2 {5.16694183521e-16*kappa}
CC37 n51 agg2 {6.52191738611e-16*kappa}
CC38 n52 agg2 {4.51029060768e-16*kappa}
CC39 n53 agg2 {3.09327811853e-16*kappa}
CC40 n54 agg2 {4.49921118257e-16*kappa}
CC41 n55 agg2 {3.88038654725e-16*kappa}
CC42 n56 agg2 {2.3687102018e-16*kappa}
CC43 ld3 agg2 {1.18501681793e-16*kappa}
.ends tree_03
