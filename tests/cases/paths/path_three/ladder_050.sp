* ladder_050: reference subcircuit of the full ladder net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef; path path_three
* rho scales every resistor and kappa every capacitor to an aggressor; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge
* ports: drv (u3:Y), ld1 (u4:A), agg1 (net ladder_050_agg1), agg2 (net ladder_050_agg2)
.param rho=1 kappa=1
.subckt ladder_050 drv ld1 agg1 agg2
R1 drv n1 {7.12103231117*rho}
R2 n1 n2 {8.09901791882*rho}
R3 n2 n3 {11.6460295383*rho}
R4 n3 n4 {7.97509927872*rho}
R5 n4 n5 {9.20657920436*rho}
R6 n5 n6 {4.62751902769*rho}
R7 n6 n7 {10.9952716506*rho}
R8 n7 n8 {9.10614150111*rho}
R9 n8 n9 {7.27804564379*rho}
R10 n9 n10 {11.3015360578*rho}
R11 n10 n11 {7.04527561403*rho}
R12 n11 n12 {8.36366866892*rho}
R13 n12 n13 {5.56153792951*rho}
R14 n13 n14 {7.92171421938*rho}
R15 n14 n15 {6.17040333423*rho}
R16 n15 n16 {6.68668097926*rho}
R17 n16 n17 {10.9676549393*rho}
R18 n17 n18 {6.84540610958*rho}
R19 n18 n19 {8.64166662209*rho}
R20 n19 n20 {12.9883825245*rho}
R21 n20 n21 {12.8210210114*rho}
R22 n21 n22 {10.7433245177*rho}
R23 n22 n23 {9.13318899292*rho}
R24 n23 n24 {6.81455165672*rho}
R25 n24 n25 {5.79495200547*rho}
R26 n25 n26 {12.8935462362*rho}
R27 n26 n27 {8.91251159355*rho}
R28 n27 n28 {5.40210522133*rho}
R29 n28 n29 {9.85476336331*rho}
R30 n29 n30 {11.1985088602*rho}
R31 n30 n31 {9.76278074668*rho}
R32 n31 n32 {12.4319188735*rho}
R33 n32 n33 {4.73307396515*rho}
R34 n33 n34 {9.02233753134*rho}
R35 n34 n35 {8.41487700726*rho}
R36 n35 n36 {4.93268585909*rho}
R37 n36 n37 {10.0112341669*rho}
R38 n37 n38 {11.8647067986*rho}
R39 n38 n39 {9.58680312872*rho}
R40 n39 n40 {6.66724413247*rho}
R41 n40 n41 {11.7528577894*rho}
R42 n41 n42 {8.85485869327*rho}
R43 n42 n43 {8.86707750909*rho}
R44 n43 n44 {10.9910358533*rho}
R45 n44 n45 {5.68329022055*rho}
R46 n45 n46 {11.5751914788*rho}
R47 n46 n47 {10.3792779525*rho}
R48 n47 n48 {11.289854422*rho}
R49 n48 n49 {6.06655693767*rho}
R50 n49 ld1 {11.4237718302*rho}
C1 drv 0 3.37936183335e-16
C2 n1 0 7.22283716761e-16
C3 n2 0 9.37022286355e-16
C4 n3 0 9.31141595122e-16
C5 n4 0 6.06224230499e-16
C6 n5 0 3.42235483229e-16
C7 n6 0 3.86485134592e-16
C8 n7 0 4.97279745175e-16
C9 n8 0 4.05320976532e-16
C10 n9 0 4.5963184699e-16
C11 n10 0 4.53873454771e-16
C12 n11 0 3.81194885584e-16
C13 n12 0 3.44489371793e-16
C14 n13 0 3.33556061065e-16
C15 n14 0 3.48618506229e-16
C16 n15 0 3.18065578915e-16
C17 n16 0 4.36742611108e-16
C18 n17 0 4.40669240134e-16
C19 n18 0 3.8312766985e-16
C20 n19 0 2.4003213814e-16
C21 n20 0 5.21614900438e-17
C22 n21 0 4.76241681834e-17
C23 n22 0 4.01709617252e-17
C24 n23 0 3.22308074249e-17
C25 n24 0 2.54841418097e-17
C26 n25 0 3.30679345805e-16
C27 n26 0 5.39450176912e-16
C28 n27 0 3.54122814563e-16
C29 n28 0 3.77432753841e-16
C30 n29 0 5.20827355142e-16
C31 n30 0 5.18551838898e-16
C32 n31 0 5.4906460994e-16
C33 n32 0 4.24636974542e-16
C34 n33 0 3.40288887758e-16
C35 n34 0 4.3137134374e-16
C36 n35 0 3.30199305432e-16
C37 n36 0 3.69690861351e-16
C38 n37 0 5.41178984117e-16
C39 n38 0 5.30679177119e-16
C40 n39 0 4.02101504959e-16
C41 n40 0 4.55686549033e-16
C42 n41 0 5.09804953701e-16
C43 n42 0 4.38414943875e-16
C44 n43 0 4.9126086201e-16
C45 n44 0 4.12498591936e-16
C46 n45 0 4.26949753074e-16
C47 n46 0 7.789131187e-16
C48 n47 0 1.02833178827e-15
C49 n48 0 8.23667012729e-16
C50 n49 0 8.30022206165e-16
C51 ld1 0 5.4212727634e-16
CC1 n4 agg1 {2.09150647207e-16*kappa}
CC2 n5 agg1 {3.14276403268e-16*kappa}
CC3 n6 agg1 {3.5491105969e-16*kappa}
CC4 n7 agg1 {4.56654255302e-16*kappa}
CC5 n8 agg1 {3.72208099148e-16*kappa}
CC6 n9 agg1 {4.22082018897e-16*kappa}
CC7 n10 agg1 {4.16794061091e-16*kappa}
CC8 n11 agg1 {3.50052999927e-16*kappa}
CC9 n12 agg1 {3.16346159404e-16*kappa}
CC10 n13 agg1 {3.06306050357e-16*kappa}
CC11 n14 agg1 {3.20137962366e-16*kappa}
CC12 n15 agg1 {2.92081070033e-16*kappa}
CC13 n16 agg1 {4.01062729317e-16*kappa}
CC14 n17 agg1 {4.0466857064e-16*kappa}
CC15 n18 agg1 {3.51827884523e-16*kappa}
CC16 n19 agg1 {4.91381074089e-16*kappa}
CC17 n19 agg2 {2.95063839768e-16*kappa}
CC18 n20 agg1 {5.86325641015e-16*kappa}
CC19 n20 agg2 {5.86325641015e-16*kappa}
CC20 n21 agg1 {5.35323490845e-16*kappa}
CC21 n21 agg2 {5.35323490845e-16*kappa}
CC22 n22 agg1 {4.51545093208e-16*kappa}
CC23 n22 agg2 {4.51545093208e-16*kappa}
CC24 n23 agg1 {3.62293117163e-16*kappa}
CC25 n23 agg2 {3.62293117163e-16*kappa}
CC26 n24 agg1 {2.86456651636e-16*kappa}
CC27 n24 agg2 {2.86456651636e-16*kappa}
CC28 n25 agg1 {1.31646938083e-16*kappa}
CC29 n25 agg2 {4.24556332576e-16*kappa}
CC30 n26 agg2 {4.95379554869e-16*kappa}
CC31 n27 agg2 {3.25192593784e-16*kappa}
CC32 n28 agg2 {3.46598217209e-16*kappa}
CC33 n29 agg2 {4.78278132804e-16*kappa}
CC34 n30 agg2 {4.76188515871e-16*kappa}
CC35 n31 agg2 {5.04208532516e-16*kappa}
CC36 n32 agg2 {3.89946068112e-16*kappa}
CC37 n33 agg2 {3.1248883578e-16*kappa}
CC38 n34 agg2 {3.96130270025e-16*kappa}
CC39 n35 agg2 {3.03223526368e-16*kappa}
CC40 n36 agg2 {3.39488802068e-16*kappa}
CC41 n37 agg2 {4.96967126401e-16*kappa}
CC42 n38 agg2 {4.87325105804e-16*kappa}
CC43 n39 agg2 {3.69251643737e-16*kappa}
CC44 n40 agg2 {4.18459033811e-16*kappa}
CC45 n41 agg2 {4.68156211349e-16*kappa}
CC46 n42 agg2 {4.02598440116e-16*kappa}
CC47 n43 agg2 {4.51127087473e-16*kappa}
CC48 n44 agg2 {3.7879933607e-16*kappa}
CC49 n45 agg2 {3.92069903175e-16*kappa}
CC50 n46 agg2 {2.62959643923e-16*kappa}
.ends ladder_050
