* ladder_100: reference subcircuit of the full ladder net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef; path path_wires
* rho scales every resistor and kappa every capacitor to an aggressor; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge
* ports: drv (u2:Y), ld1 (u3:A), agg1 (net ladder_100_agg1), agg2 (net ladder_100_agg2)
.param rho=1 kappa=1
.subckt ladder_100 drv ld1 agg1 agg2
R1 drv n1 {12.3271525007*rho}
R2 n1 n2 {8.70363708947*rho}
R3 n2 n3 {6.93175109786*rho}
R4 n3 n4 {4.54110413682*rho}
R5 n4 n5 {10.2601493557*rho}
R6 n5 n6 {10.9245214289*rho}
R7 n6 n7 {11.9602773146*rho}
R8 n7 n8 {7.00186521663*rho}
R9 n8 n9 {6.40491523317*rho}
R10 n9 n10 {10.2029300245*rho}
R11 n10 n11 {11.687015186*rho}
R12 n11 n12 {13.1074521038*rho}
R13 n12 n13 {5.82557405168*rho}
R14 n13 n14 {8.79589945588*rho}
R15 n14 n15 {12.4899468188*rho}
R16 n15 n16 {8.26310606264*rho}
R17 n16 n17 {9.75669896877*rho}
R18 n17 n18 {4.69691415034*rho}
R19 n18 n19 {10.5085573211*rho}
R20 n19 n20 {12.7082095148*rho}
R21 n20 n21 {11.8819741377*rho}
R22 n21 n22 {12.4075985057*rho}
R23 n22 n23 {10.3912039624*rho}
R24 n23 n24 {6.67656289063*rho}
R25 n24 n25 {11.3598119047*rho}
R26 n25 n26 {6.37318318978*rho}
R27 n26 n27 {11.9218203054*rho}
R28 n27 n28 {5.03924642818*rho}
R29 n28 n29 {11.8699964251*rho}
R30 n29 n30 {5.950789436*rho}
R31 n30 n31 {7.83710843274*rho}
R32 n31 n32 {7.31404620948*rho}
R33 n32 n33 {10.6686505956*rho}
R34 n33 n34 {6.07674071893*rho}
R35 n34 n35 {8.02614504183*rho}
R36 n35 n36 {4.52975581894*rho}
R37 n36 n37 {6.82828572472*rho}
R38 n37 n38 {8.24942170063*rho}
R39 n38 n39 {5.42614035446*rho}
R40 n39 n40 {10.1476636545*rho}
R41 n40 n41 {7.88436742346*rho}
R42 n41 n42 {10.9727411431*rho}
R43 n42 n43 {10.33309042*rho}
R44 n43 n44 {8.33931332091*rho}
R45 n44 n45 {12.2446161707*rho}
R46 n45 n46 {10.1384861193*rho}
R47 n46 n47 {11.7337569748*rho}
R48 n47 n48 {7.53843246453*rho}
R49 n48 n49 {9.34625774161*rho}
R50 n49 n50 {6.23547154006*rho}
R51 n50 n51 {13.398229994*rho}
R52 n51 n52 {6.6556363742*rho}
R53 n52 n53 {6.77789266674*rho}
R54 n53 n54 {5.13302652912*rho}
R55 n54 n55 {6.78627160696*rho}
R56 n55 n56 {11.3115571597*rho}
R57 n56 n57 {10.7273656219*rho}
R58 n57 n58 {5.62988863975*rho}
R59 n58 n59 {7.84688306778*rho}
R60 n59 n60 {8.24702690695*rho}
R61 n60 n61 {10.4326563397*rho}
R62 n61 n62 {8.5605263657*rho}
R63 n62 n63 {9.72997904989*rho}
R64 n63 n64 {11.9971313919*rho}
R65 n64 n65 {10.9833053331*rho}
R66 n65 n66 {7.746305188*rho}
R67 n66 n67 {8.49307001372*rho}
R68 n67 n68 {7.77041530386*rho}
R69 n68 n69 {5.46029032397*rho}
R70 n69 n70 {6.297662287*rho}
R71 n70 n71 {7.01913674929*rho}
R72 n71 n72 {7.29072446588*rho}
R73 n72 n73 {7.28099879916*rho}
R74 n73 n74 {9.64205151769*rho}
R75 n74 n75 {13.1792647001*rho}
R76 n75 n76 {11.4148606814*rho}
R77 n76 n77 {11.5623510033*rho}
R78 n77 n78 {11.2769898362*rho}
R79 n78 n79 {9.82373455878*rho}
R80 n79 n80 {12.6957048224*rho}
R81 n80 n81 {10.6533651608*rho}
R82 n81 n82 {8.95838282078*rho}
R83 n82 n83 {5.16789567936*rho}
R84 n83 n84 {8.85175153881*rho}
R85 n84 n85 {6.38353765375*rho}
R86 n85 n86 {5.66591613605*rho}
R87 n86 n87 {9.00950345462*rho}
R88 n87 n88 {11.5081841379*rho}
R89 n88 n89 {7.11943447436*rho}
R90 n89 n90 {11.3620933382*rho}
R91 n90 n91 {9.18470818847*rho}
R92 n91 n92 {5.8123489626*rho}
R93 n92 n93 {13.1190658324*rho}
R94 n93 n94 {8.07432452124*rho}
R95 n94 n95 {7.12147458199*rho}
R96 n95 n96 {12.0626275719*rho}
R97 n96 n97 {5.59216149682*rho}
R98 n97 n98 {11.0470380904*rho}
R99 n98 n99 {6.15960188607*rho}
R100 n99 ld1 {7.99243424469*rho}
C1 drv 0 5.84998169566e-16
C2 n1 0 9.98038550598e-16
C3 n2 0 7.41994022509e-16
C4 n3 0 5.4445658165e-16
C5 n4 0 7.02409270914e-16
C6 n5 0 1.00534114681e-15
C7 n6 0 1.08602253238e-15
C8 n7 0 8.99868698082e-16
C9 n8 0 6.36233065381e-16
C10 n9 0 5.56357743076e-16
C11 n10 0 5.41525428785e-16
C12 n11 0 6.13379083478e-16
C13 n12 0 4.68375549068e-16
C14 n13 0 3.61714003143e-16
C15 n14 0 5.26580899136e-16
C16 n15 0 3.2568308773e-16
C17 n16 0 3.64185045745e-17
C18 n17 0 2.92111360017e-17
C19 n18 0 3.07306617011e-17
C20 n19 0 4.69217024127e-17
C21 n20 0 4.9697414277e-17
C22 n21 0 4.90898714432e-17
C23 n22 0 4.60769853241e-17
C24 n23 0 3.44944101298e-17
C25 n24 0 3.64519925074e-17
C26 n25 0 3.58388540742e-17
C27 n26 0 3.6974687979e-17
C28 n27 0 3.42787663545e-17
C29 n28 0 3.41740289159e-17
C30 n29 0 3.60162815453e-17
C31 n30 0 2.78657077993e-17
C32 n31 0 3.06208859466e-17
C33 n32 0 3.63435078635e-17
C34 n33 0 3.38428806043e-17
C35 n34 0 2.85023066951e-17
C36 n35 0 2.53758091243e-17
C37 n36 0 2.29549036293e-17
C38 n37 0 3.04724471705e-17
C39 n38 0 2.76386741363e-17
C40 n39 0 3.14750715424e-17
C41 n40 0 3.64432137394e-17
C42 n41 0 3.81107172577e-17
C43 n42 0 4.30596514718e-17
C44 n43 0 3.77374238994e-17
C45 n44 0 4.16006682117e-17
C46 n45 0 4.52368442233e-17
C47 n46 0 4.420438422e-17
C48 n47 0 3.89496067262e-17
C49 n48 0 3.4124407364e-17
C50 n49 0 3.1491088729e-17
C51 n50 0 3.96802322715e-17
C52 n51 0 4.05293965609e-17
C53 n52 0 2.71495189863e-17
C54 n53 0 2.40722840488e-17
C55 n54 0 2.40892181096e-17
C56 n55 0 3.65761926158e-17
C57 n56 0 4.45412482954e-17
C58 n57 0 3.30584453115e-17
C59 n58 0 2.7236913564e-17
C60 n59 0 3.25262195132e-17
C61 n60 0 3.77521359739e-17
C62 n61 0 3.83857267065e-17
C63 n62 0 3.69655972407e-17
C64 n63 0 4.39110672748e-17
C65 n64 0 4.64440729816e-17
C66 n65 0 3.78530403217e-17
C67 n66 0 2.25761696499e-16
C68 n67 0 4.02334988757e-16
C69 n68 0 3.27308427196e-16
C70 n69 0 2.90874658117e-16
C71 n70 0 3.29438252989e-16
C72 n71 0 3.54005167939e-16
C73 n72 0 3.60483254452e-16
C74 n73 0 4.18651668201e-16
C75 n74 0 5.64566193814e-16
C76 n75 0 8.67740241677e-16
C77 n76 0 1.09040808707e-15
C78 n77 0 1.08386527907e-15
C79 n78 0 1.00135738135e-15
C80 n79 0 1.06868401417e-15
C81 n80 0 1.10805501924e-15
C82 n81 0 9.30696417574e-16
C83 n82 0 6.70377612748e-16
C84 n83 0 6.65317311533e-16
C85 n84 0 7.23006897983e-16
C86 n85 0 5.7181968106e-16
C87 n86 0 6.96437688891e-16
C88 n87 0 9.73688748047e-16
C89 n88 0 8.83993508717e-16
C90 n89 0 8.77060614002e-16
C91 n90 0 9.75070380843e-16
C92 n91 0 7.11701342366e-16
C93 n92 0 8.98410480585e-16
C94 n93 0 1.00575494325e-15
C95 n94 0 7.21132853675e-16
C96 n95 0 9.10402028707e-16
C97 n96 0 8.37826845147e-16
C98 n97 0 7.89630963118e-16
C99 n98 0 8.16559451999e-16
C100 n99 0 6.71599968581e-16
C101 ld1 0 3.79289491492e-16
CC1 n9 agg1 {2.3178526689e-16*kappa}
CC2 n10 agg1 {4.97285268118e-16*kappa}
CC3 n11 agg1 {5.63268806544e-16*kappa}
CC4 n12 agg1 {4.30111400347e-16*kappa}
CC5 n13 agg1 {3.32163616837e-16*kappa}
CC6 n14 agg1 {4.83561638462e-16*kappa}
CC7 n15 agg1 {4.71457893896e-16*kappa}
CC8 n15 agg2 {1.8771727724e-16*kappa}
CC9 n16 agg1 {4.09365281197e-16*kappa}
CC10 n16 agg2 {4.09365281197e-16*kappa}
CC11 n17 agg1 {3.28350245106e-16*kappa}
CC12 n17 agg2 {3.28350245106e-16*kappa}
CC13 n18 agg1 {3.45430602262e-16*kappa}
CC14 n18 agg2 {3.45430602262e-16*kappa}
CC15 n19 agg1 {5.2742736493e-16*kappa}
CC16 n19 agg2 {5.2742736493e-16*kappa}
CC17 n20 agg1 {5.58627988929e-16*kappa}
CC18 n20 agg2 {5.58627988929e-16*kappa}
CC19 n21 agg1 {5.51798852316e-16*kappa}
CC20 n21 agg2 {5.51798852316e-16*kappa}
CC21 n22 agg1 {5.17932251043e-16*kappa}
CC22 n22 agg2 {5.17932251043e-16*kappa}
CC23 n23 agg1 {3.87737334838e-16*kappa}
CC24 n23 agg2 {3.87737334838e-16*kappa}
CC25 n24 agg1 {4.09741705139e-16*kappa}
CC26 n24 agg2 {4.09741705139e-16*kappa}
CC27 n25 agg1 {4.02849670718e-16*kappa}
CC28 n25 agg2 {4.02849670718e-16*kappa}
CC29 n26 agg1 {4.15617107802e-16*kappa}
CC30 n26 agg2 {4.15617107802e-16*kappa}
CC31 n27 agg1 {3.85313372741e-16*kappa}
CC32 n27 agg2 {3.85313372741e-16*kappa}
CC33 n28 agg1 {3.84136062704e-16*kappa}
CC34 n28 agg2 {3.84136062704e-16*kappa}
CC35 n29 agg1 {4.04844059215e-16*kappa}
CC36 n29 agg2 {4.04844059215e-16*kappa}
CC37 n30 agg1 {3.13226845591e-16*kappa}
CC38 n30 agg2 {3.13226845591e-16*kappa}
CC39 n31 agg1 {3.44196658608e-16*kappa}
CC40 n31 agg2 {3.44196658608e-16*kappa}
CC41 n32 agg1 {4.08522274323e-16*kappa}
CC42 n32 agg2 {4.08522274323e-16*kappa}
CC43 n33 agg1 {3.80413762096e-16*kappa}
CC44 n33 agg2 {3.80413762096e-16*kappa}
CC45 n34 agg1 {3.20382589328e-16*kappa}
CC46 n34 agg2 {3.20382589328e-16*kappa}
CC47 n35 agg1 {2.85238928923e-16*kappa}
CC48 n35 agg2 {2.85238928923e-16*kappa}
CC49 n36 agg1 {2.58026535929e-16*kappa}
CC50 n36 agg2 {2.58026535929e-16*kappa}
CC51 n37 agg1 {3.4252811999e-16*kappa}
CC52 n37 agg2 {3.4252811999e-16*kappa}
CC53 n38 agg1 {3.10674854498e-16*kappa}
CC54 n38 agg2 {3.10674854498e-16*kappa}
CC55 n39 agg1 {3.5379820405e-16*kappa}
CC56 n39 agg2 {3.5379820405e-16*kappa}
CC57 n40 agg1 {4.09643026655e-16*kappa}
CC58 n40 agg2 {4.09643026655e-16*kappa}
CC59 n41 agg1 {4.28386741002e-16*kappa}
CC60 n41 agg2 {4.28386741002e-16*kappa}
CC61 n42 agg1 {4.8401565465e-16*kappa}
CC62 n42 agg2 {4.8401565465e-16*kappa}
CC63 n43 agg1 {4.24190705432e-16*kappa}
CC64 n43 agg2 {4.24190705432e-16*kappa}
CC65 n44 agg1 {4.67615829904e-16*kappa}
CC66 n44 agg2 {4.67615829904e-16*kappa}
CC67 n45 agg1 {5.08488573935e-16*kappa}
CC68 n45 agg2 {5.08488573935e-16*kappa}
CC69 n46 agg1 {4.96883119935e-16*kappa}
CC70 n46 agg2 {4.96883119935e-16*kappa}
CC71 n47 agg1 {4.37816349031e-16*kappa}
CC72 n47 agg2 {4.37816349031e-16*kappa}
CC73 n48 agg1 {3.83578287452e-16*kappa}
CC74 n48 agg2 {3.83578287452e-16*kappa}
CC75 n49 agg1 {3.53978246591e-16*kappa}
CC76 n49 agg2 {3.53978246591e-16*kappa}
CC77 n50 agg1 {4.46029007275e-16*kappa}
CC78 n50 agg2 {4.46029007275e-16*kappa}
CC79 n51 agg1 {4.55574110298e-16*kappa}
CC80 n51 agg2 {4.55574110298e-16*kappa}
CC81 n52 agg1 {3.05176464658e-16*kappa}
CC82 n52 agg2 {3.05176464658e-16*kappa}
CC83 n53 agg1 {2.7058654505e-16*kappa}
CC84 n53 agg2 {2.7058654505e-16*kappa}
CC85 n54 agg1 {2.70776893792e-16*kappa}
CC86 n54 agg2 {2.70776893792e-16*kappa}
CC87 n55 agg1 {4.11137786964e-16*kappa}
CC88 n55 agg2 {4.11137786964e-16*kappa}
CC89 n56 agg1 {5.0066966907e-16*kappa}
CC90 n56 agg2 {5.0066966907e-16*kappa}
CC91 n57 agg1 {3.71596250834e-16*kappa}
CC92 n57 agg2 {3.71596250834e-16*kappa}
CC93 n58 agg1 {3.06158830801e-16*kappa}
CC94 n58 agg2 {3.06158830801e-16*kappa}
CC95 n59 agg1 {3.65613721729e-16*kappa}
CC96 n59 agg2 {3.65613721729e-16*kappa}
CC97 n60 agg1 {4.24356077749e-16*kappa}
CC98 n60 agg2 {4.24356077749e-16*kappa}
CC99 n61 agg1 {4.31478007974e-16*kappa}
CC100 n61 agg2 {4.31478007974e-16*kappa}
CC101 n62 agg1 {4.15514922589e-16*kappa}
CC102 n62 agg2 {4.15514922589e-16*kappa}
CC103 n63 agg1 {4.93586066003e-16*kappa}
CC104 n63 agg2 {4.93586066003e-16*kappa}
CC105 n64 agg1 {5.22058530909e-16*kappa}
CC106 n64 agg2 {5.22058530909e-16*kappa}
CC107 n65 agg1 {4.25490301606e-16*kappa}
CC108 n65 agg2 {4.25490301606e-16*kappa}
CC109 n66 agg1 {1.75976843034e-16*kappa}
CC110 n66 agg2 {3.68918330933e-16*kappa}
CC111 n67 agg2 {3.69466052972e-16*kappa}
CC112 n68 agg2 {3.00568819714e-16*kappa}
CC113 n69 agg2 {2.67111523599e-16*kappa}
CC114 n70 agg2 {3.02524648443e-16*kappa}
CC115 n71 agg2 {3.25084558353e-16*kappa}
CC116 n72 agg2 {3.31033414708e-16*kappa}
CC117 n73 agg2 {3.84449734034e-16*kappa}
CC118 n74 agg2 {5.18443707603e-16*kappa}
CC119 n75 agg2 {2.99400209409e-16*kappa}
.ends ladder_100
