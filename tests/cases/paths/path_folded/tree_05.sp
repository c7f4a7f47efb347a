* tree_05: reference subcircuit of the full tree net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef; path path_folded
* rho scales every resistor and kappa every capacitor to an aggressor; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; via 4.5 ohm
* ports: drv (u2:Y), ld1 (load2_1:A), ld2 (load2_2:A), ld3 (load2_3:A), ld4 (load2_4:A), ld5 (u3:A), agg1 (net tree_05_agg1), agg2 (net tree_05_agg2)
.param rho=1 kappa=1
.subckt tree_05 drv ld1 ld2 ld3 ld4 ld5 agg1 agg2
R1 drv n1 {14.0325657653*rho}
R2 n1 n2 {8.88130838177*rho}
R3 n2 n3 {13.4367692056*rho}
R4 n3 n4 {9.43220259394*rho}
R5 n4 n5 {8.65295216317*rho}
R6 n5 n6 {9.62626040186*rho}
R7 n6 n7 {7.24809318912*rho}
R8 n7 n8 {6.23877548646*rho}
R9 n8 n9 {14.8773080772*rho}
R10 n9 n10 {14.8467303509*rho}
R11 n10 n11 {10.4247520752*rho}
R12 n11 n12 {12.8936847805*rho}
R13 n12 n13 {14.7845221387*rho}
R14 n13 n14 {9.66420076977*rho}
R15 n14 n15 {13.1479409048*rho}
R16 n15 n16 {13.6142786147*rho}
R17 n16 n17 {6.27201355933*rho}
R18 n17 n18 {6.92395255625*rho}
R19 n18 n19 {13.5658727571*rho}
R20 n19 n20 {13.0810908347*rho}
R21 n20 n21 {7.43503842613*rho}
R22 n21 n22 {14.3948211286*rho}
R23 n22 n23 {14.1145617575*rho}
R24 n23 n24 {9.03512905143*rho}
R25 n24 n25 {9.1169202046*rho}
R26 n25 n26 {6.62460477366*rho}
R27 n26 n27 {10.2583352936*rho}
R28 n27 n28 {6.61580845241*rho}
R29 n28 n29 {11.3207942859*rho}
R30 n29 n30 {12.2015423089*rho}
R31 n30 n31 {11.7388817978*rho}
R32 n31 n32 {6.202291808*rho}
R33 n32 n33 {12.1699381543*rho}
R34 n33 n34 {13.5863241373*rho}
R35 n34 n35 {6.96400075801*rho}
R36 n35 n36 {11.8814014541*rho}
R37 n36 n37 {14.3115329451*rho}
R38 n37 n38 {7.5256557992*rho}
R39 drv ld1 {4.5*rho}
R40 n17 n39 {4.5*rho}
R41 n39 n40 {6.65492810936*rho}
R42 n40 n41 {10.0452895996*rho}
R43 n41 n42 {12.2973569122*rho}
R44 n42 n43 {4.69708948978*rho}
R45 n43 n44 {11.3892060293*rho}
R46 n44 n45 {6.35434120625*rho}
R47 n45 n46 {11.2192383558*rho}
R48 n46 n47 {9.85085539974*rho}
R49 n47 n48 {11.2229590254*rho}
R50 n48 n49 {7.76909966437*rho}
R51 n49 n50 {8.19352309095*rho}
R52 n50 n51 {12.28143121*rho}
R53 n51 n52 {4.9256340477*rho}
R54 n52 n53 {5.65828773512*rho}
R55 n53 n54 {12.6999395519*rho}
R56 n54 n55 {12.1861835999*rho}
R57 n55 n56 {5.57781396489*rho}
R58 n56 n57 {12.7053443791*rho}
R59 n57 n58 {6.60036922094*rho}
R60 n58 n59 {12.0038593157*rho}
R61 n59 n60 {12.1130960637*rho}
R62 n60 n61 {4.51615531568*rho}
R63 n61 ld2 {4.39514156993*rho}
R64 n10 n62 {4.5*rho}
R65 n62 n63 {12.0125719103*rho}
R66 n63 n64 {10.8388710162*rho}
R67 n64 n65 {7.44376841952*rho}
R68 n65 n66 {11.398440386*rho}
R69 n66 n67 {6.77825631942*rho}
R70 n67 n68 {7.11278337946*rho}
R71 n68 n69 {5.79551790695*rho}
R72 n69 n70 {12.2507170671*rho}
R73 n70 n71 {10.9420012762*rho}
R74 n71 n72 {8.07809603493*rho}
R75 n72 n73 {6.41494223731*rho}
R76 n73 n74 {12.3046745385*rho}
R77 n74 n75 {7.52744294111*rho}
R78 n75 n76 {5.96529491971*rho}
R79 n76 n77 {7.76108741809*rho}
R80 n77 ld3 {10.2326770864*rho}
R81 n13 n78 {4.5*rho}
R82 n78 n79 {5.16281047419*rho}
R83 n79 n80 {12.2581996986*rho}
R84 n80 n81 {9.95768481372*rho}
R85 n81 n82 {4.76868293819*rho}
R86 n82 n83 {11.3384148847*rho}
R87 n83 n84 {12.4783913234*rho}
R88 n84 n85 {11.341053191*rho}
R89 n85 n86 {4.32181470508*rho}
R90 n86 n87 {8.24957766213*rho}
R91 n87 n88 {9.2337129324*rho}
R92 n88 n89 {11.7670676568*rho}
R93 n89 n90 {8.50112505796*rho}
R94 n90 n91 {4.89439105837*rho}
R95 n91 n92 {12.1530313264*rho}
R96 n92 n93 {12.3074131339*rho}
R97 n93 n94 {8.3604095287*rho}
R98 n94 ld4 {4.69193390017*rho}
R99 n25 n95 {4.5*rho}
R100 n95 n96 {13.9463114439*rho}
R101 n96 n97 {4.80899326688*rho}
R102 n97 n98 {8.86785938836*rho}
R103 n98 n99 {7.42992057612*rho}
R104 n99 n100 {5.76063635747*rho}
R105 n100 n101 {11.7082468932*rho}
R106 n101 n102 {7.97415270358*rho}
R107 n102 n103 {5.10906563138*rho}
R108 n103 n104 {6.00635676755*rho}
R109 n104 n105 {12.3800061058*rho}
R110 n105 n106 {10.4829148845*rho}
R111 n106 n107 {6.77819991648*rho}
R112 n107 n108 {11.3376774239*rho}
R113 n108 n109 {5.97581425658*rho}
R114 n109 n110 {11.1210323856*rho}
R115 n110 n111 {10.9490062482*rho}
R116 n111 n112 {4.79204457785*rho}
R117 n112 n113 {9.58848766549*rho}
R118 n113 n114 {11.6246470749*rho}
R119 n114 ld5 {11.9300550038*rho}
C1 drv 0 6.12077453634e-16
C2 n1 0 9.99465527218e-16
C3 n2 0 9.73477860582e-16
C4 n3 0 9.97506960623e-16
C5 n4 0 7.88844724298e-16
C6 n5 0 7.97309206911e-16
C7 n6 0 7.36031567601e-16
C8 n7 0 5.88275043533e-16
C9 n8 0 9.21048856963e-16
C10 n9 0 1.29651369943e-15
C11 n10 0 1.1023005252e-15
C12 n11 0 1.0171118876e-15
C13 n12 0 1.2072778917e-15
C14 n13 0 8.62063195545e-16
C15 n14 0 5.12664475788e-16
C16 n15 0 6.01435824686e-16
C17 n16 0 4.46910934459e-16
C18 n17 0 2.96557120663e-16
C19 n18 0 4.60474325608e-16
C20 n19 0 5.98845641766e-16
C21 n20 0 4.61065462541e-16
C22 n21 0 4.90589338994e-16
C23 n22 0 6.40700379688e-16
C24 n23 0 5.2025032426e-16
C25 n24 0 4.07936744787e-16
C26 n25 0 3.53764270196e-16
C27 n26 0 3.79415652542e-16
C28 n27 0 3.79217970032e-16
C29 n28 0 4.03094947043e-16
C30 n29 0 5.2862491088e-16
C31 n30 0 5.38020723786e-16
C32 n31 0 4.03197669595e-16
C33 n32 0 4.12884935448e-16
C34 n33 0 5.788286297e-16
C35 n34 0 4.6183395185e-16
C36 n35 0 4.2351868509e-16
C37 n36 0 8.91260036689e-16
C38 n37 0 9.52502279678e-16
C39 n38 0 3.28256736191e-16
C40 n39 0 1.64633248887e-16
C41 n40 0 4.13139113354e-16
C42 n41 0 5.52724601004e-16
C43 n42 0 4.20417903576e-16
C44 n43 0 3.97951570676e-16
C45 n44 0 4.38949569426e-16
C46 n45 0 4.34744816221e-16
C47 n46 0 5.21243495395e-16
C48 n47 0 5.21335539354e-16
C49 n48 0 4.69835928168e-16
C50 n49 0 3.94892086252e-16
C51 n50 0 5.06520610288e-16
C52 n51 0 4.25677785039e-16
C53 n52 0 2.61830841812e-16
C54 n53 0 4.54155860498e-16
C55 n54 0 6.15646516288e-16
C56 n55 0 4.39455480849e-16
C57 n56 0 4.52298763956e-16
C58 n57 0 4.77595294768e-16
C59 n58 0 4.60241573866e-16
C60 n59 0 5.96618423538e-16
C61 n60 0 4.11383509506e-16
C62 n61 0 2.20452532915e-16
C63 ld2 0 1.08729414366e-16
C64 n62 0 5.7006941213e-16
C65 n63 0 1.08443959651e-15
C66 n64 0 8.67622153952e-16
C67 n65 0 8.94177115214e-16
C68 n66 0 8.62594528696e-16
C69 n67 0 6.59214104538e-16
C70 n68 0 6.12577205025e-16
C71 n69 0 8.56403328086e-16
C72 n70 0 1.10063518541e-15
C73 n71 0 9.02619003977e-16
C74 n72 0 6.87782588904e-16
C75 n73 0 8.88359379689e-16
C76 n74 0 9.41154287136e-16
C77 n75 0 6.40312266e-16
C78 n76 0 6.51400113851e-16
C79 n77 0 8.53913285989e-16
C80 ld3 0 4.85602604898e-16
C81 n78 0 2.450066775e-16
C82 n79 0 8.26732618305e-16
C83 n80 0 1.05427849411e-15
C84 n81 0 6.98855488222e-16
C85 n82 0 7.64379506371e-16
C86 n83 0 1.13025194066e-15
C87 n84 0 1.1303771443e-15
C88 n85 0 7.43298101397e-16
C89 n86 0 5.9658883293e-16
C90 n87 0 8.29688202142e-16
C91 n88 0 9.96614441454e-16
C92 n89 0 9.61848702523e-16
C93 n90 0 6.35698504422e-16
C94 n91 0 8.09003611367e-16
C95 n92 0 1.16079648039e-15
C96 n93 0 9.80813567927e-16
C97 n94 0 6.19412878524e-16
C98 ld4 0 2.22660727461e-16
C99 n95 0 6.61837084148e-16
C100 n96 0 8.90052988708e-16
C101 n97 0 6.49049629939e-16
C102 n98 0 7.73428530775e-16
C103 n99 0 6.25971947804e-16
C104 n100 0 8.29004486273e-16
C105 n101 0 9.34049265326e-16
C106 n102 0 6.20878080123e-16
C107 n103 0 5.27494225206e-16
C108 n104 0 8.72544460313e-16
C109 n105 0 1.08498430027e-15
C110 n106 0 8.19144612893e-16
C111 n107 0 8.59708280856e-16
C112 n108 0 8.21630213573e-16
C113 n109 0 8.11349092218e-16
C114 n110 0 1.04735722239e-15
C115 n111 0 7.47008355727e-16
C116 n112 0 6.82443495308e-16
C117 n113 0 1.00669193418e-15
C118 n114 0 1.11781350964e-15
C119 ld5 0 5.66153484323e-16
CC1 n13 agg1 {2.04349911845e-16*kappa}
CC2 n14 agg1 {4.82363648193e-16*kappa}
CC3 n15 agg1 {5.65888202228e-16*kappa}
CC4 n16 agg1 {4.20496443472e-16*kappa}
CC5 n17 agg1 {2.79029231352e-16*kappa}
CC6 n18 agg1 {4.33258175844e-16*kappa}
CC7 n19 agg1 {5.63451111027e-16*kappa}
CC8 n20 agg1 {4.33814373865e-16*kappa}
CC9 n21 agg1 {4.61593253479e-16*kappa}
CC10 n22 agg1 {6.02832041503e-16*kappa}
CC11 n23 agg1 {4.89501138143e-16*kappa}
CC12 n24 agg1 {3.83825807601e-16*kappa}
CC13 n25 agg1 {3.32855175326e-16*kappa}
CC14 n26 agg1 {3.56990443039e-16*kappa}
CC15 n27 agg1 {3.56804444474e-16*kappa}
CC16 n28 agg1 {3.79270182365e-16*kappa}
CC17 n29 agg1 {4.9738074819e-16*kappa}
CC18 n30 agg1 {5.06221225354e-16*kappa}
CC19 n31 agg1 {3.79366833542e-16*kappa}
CC20 n32 agg1 {3.88481537443e-16*kappa}
CC21 n33 agg1 {5.44617196407e-16*kappa}
CC22 n34 agg1 {4.34537441924e-16*kappa}
CC23 n35 agg1 {3.98486783591e-16*kappa}
CC24 n36 agg1 {2.51232709002e-16*kappa}
CC25 n39 agg2 {1.51183462423e-16*kappa}
CC26 n40 agg2 {3.79387529807e-16*kappa}
CC27 n41 agg2 {5.07569518983e-16*kappa}
CC28 n42 agg2 {3.86071676025e-16*kappa}
CC29 n43 agg2 {3.6544074018e-16*kappa}
CC30 n44 agg2 {4.03089389194e-16*kappa}
CC31 n45 agg2 {3.99228145172e-16*kappa}
CC32 n46 agg2 {4.78660276293e-16*kappa}
CC33 n47 agg2 {4.7874480068e-16*kappa}
CC34 n48 agg2 {4.31452473127e-16*kappa}
CC35 n49 agg2 {3.62631201696e-16*kappa}
CC36 n50 agg2 {4.65140183831e-16*kappa}
CC37 n51 agg2 {3.90901849134e-16*kappa}
CC38 n52 agg2 {2.4044045478e-16*kappa}
CC39 n53 agg2 {4.17053395557e-16*kappa}
CC40 n54 agg2 {5.65351000423e-16*kappa}
CC41 n55 agg2 {4.03553969958e-16*kappa}
CC42 n56 agg2 {4.15348015342e-16*kappa}
CC43 n57 agg2 {4.38577934822e-16*kappa}
CC44 n58 agg2 {4.22641933865e-16*kappa}
CC45 n59 agg2 {5.4787741617e-16*kappa}
CC46 n60 agg2 {3.77775350796e-16*kappa}
CC47 n61 agg2 {2.02442565225e-16*kappa}
CC48 ld2 agg2 {9.98467165177e-17*kappa}
.ends tree_05
