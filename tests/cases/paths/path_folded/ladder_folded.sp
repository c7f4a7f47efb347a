* ladder_folded: reference subcircuit of the full ladder net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef; path path_folded
* rho scales every resistor and kappa every capacitor to an aggressor; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge, folded back on itself
* ports: drv (u1:Y), ld1 (u2:A), agg1 (net ladder_folded_agg1), agg2 (net ladder_folded_agg2)
.param rho=1 kappa=1
.subckt ladder_folded drv ld1 agg1 agg2
R1 drv n1 {10.0213285064*rho}
R2 n1 n2 {10.6301394876*rho}
R3 n2 n3 {9.09747553636*rho}
R4 n3 n4 {7.20449085522*rho}
R5 n4 n5 {7.97562630172*rho}
R6 n5 n6 {12.8326393916*rho}
R7 n6 n7 {6.24475974834*rho}
R8 n7 n8 {13.2537465337*rho}
R9 n8 n9 {11.2061921423*rho}
R10 n9 n10 {7.65707113881*rho}
R11 n10 n11 {10.1660661397*rho}
R12 n11 n12 {7.84582564643*rho}
R13 n12 n13 {7.85038000184*rho}
R14 n13 n14 {8.93964581473*rho}
R15 n14 n15 {4.60181852316*rho}
R16 n15 n16 {8.84852732876*rho}
R17 n16 n17 {13.1057281663*rho}
R18 n17 n18 {6.9951786292*rho}
R19 n18 n19 {11.1163515225*rho}
R20 n19 n20 {8.39626816564*rho}
R21 n20 n21 {6.31669921161*rho}
R22 n21 n22 {12.5126404036*rho}
R23 n22 n23 {4.60274884781*rho}
R24 n23 n24 {7.15587178877*rho}
R25 n24 n25 {13.3499911038*rho}
R26 n25 n26 {6.78750985485*rho}
R27 n26 n27 {12.0142904655*rho}
R28 n27 n28 {9.84696820266*rho}
R29 n28 n29 {11.6312635308*rho}
R30 n29 n30 {10.0663585316*rho}
R31 n30 n31 {7.68298633321*rho}
R32 n31 n32 {11.2283044986*rho}
R33 n32 n33 {4.68875429507*rho}
R34 n33 n34 {8.43210556381*rho}
R35 n34 n35 {7.76454288671*rho}
R36 n35 n36 {8.7016037794*rho}
R37 n36 n37 {5.58945024239*rho}
R38 n37 n38 {6.43448545257*rho}
R39 n38 n39 {9.45839524642*rho}
R40 n39 n40 {7.90627429187*rho}
R41 n40 n41 {11.5032028847*rho}
R42 n41 n42 {9.8421006664*rho}
R43 n42 n43 {12.1231383301*rho}
R44 n43 n44 {10.9751315231*rho}
R45 n44 n45 {9.81259456492*rho}
R46 n45 n46 {7.01432937652*rho}
R47 n46 n47 {11.4239794236*rho}
R48 n47 n48 {6.69062195886*rho}
R49 n48 n49 {5.12270222689*rho}
R50 n49 n50 {13.0279465742*rho}
R51 n50 n51 {9.26210847967*rho}
R52 n51 n52 {11.3450192822*rho}
R53 n52 n53 {9.16602941133*rho}
R54 n53 n54 {9.89948184794*rho}
R55 n54 n55 {4.75472563806*rho}
R56 n55 n56 {6.11643175588*rho}
R57 n56 n57 {10.4615224885*rho}
R58 n57 n58 {9.53421020095*rho}
R59 n58 n59 {5.86494466091*rho}
R60 n59 n60 {12.9314497158*rho}
R61 n60 n61 {5.82752791414*rho}
R62 n61 n62 {8.99753603672*rho}
R63 n62 n63 {5.73534636975*rho}
R64 n63 n64 {10.8416418323*rho}
R65 n64 n65 {6.91367104075*rho}
R66 n65 n66 {5.64745614224*rho}
R67 n66 n67 {4.86244039593*rho}
R68 n67 n68 {6.00993520773*rho}
R69 n68 n69 {6.16100550551*rho}
R70 n69 n70 {9.23504270369*rho}
R71 n70 n71 {8.469740796*rho}
R72 n71 n72 {12.9783395123*rho}
R73 n72 n73 {12.9503483827*rho}
R74 n73 n74 {11.54675129*rho}
R75 n74 n75 {10.4338988909*rho}
R76 n75 n76 {10.4338988909*rho}
R77 n76 n77 {11.54675129*rho}
R78 n77 n78 {12.9503483827*rho}
R79 n78 n79 {12.9783395123*rho}
R80 n79 n80 {8.469740796*rho}
R81 n80 n81 {9.23504270369*rho}
R82 n81 n82 {6.16100550551*rho}
R83 n82 n83 {6.00993520773*rho}
R84 n83 n84 {4.86244039593*rho}
R85 n84 n85 {5.64745614224*rho}
R86 n85 n86 {6.91367104075*rho}
R87 n86 n87 {10.8416418323*rho}
R88 n87 n88 {5.73534636975*rho}
R89 n88 n89 {8.99753603672*rho}
R90 n89 n90 {5.82752791414*rho}
R91 n90 n91 {12.9314497158*rho}
R92 n91 n92 {5.86494466091*rho}
R93 n92 n93 {9.53421020095*rho}
R94 n93 n94 {10.4615224885*rho}
R95 n94 n95 {6.11643175588*rho}
R96 n95 n96 {4.75472563806*rho}
R97 n96 n97 {9.89948184794*rho}
R98 n97 n98 {9.16602941133*rho}
R99 n98 n99 {11.3450192822*rho}
R100 n99 n100 {9.26210847967*rho}
R101 n100 n101 {13.0279465742*rho}
R102 n101 n102 {5.12270222689*rho}
R103 n102 n103 {6.69062195886*rho}
R104 n103 n104 {11.4239794236*rho}
R105 n104 n105 {7.01432937652*rho}
R106 n105 n106 {9.81259456492*rho}
R107 n106 n107 {10.9751315231*rho}
R108 n107 n108 {12.1231383301*rho}
R109 n108 n109 {9.8421006664*rho}
R110 n109 n110 {11.5032028847*rho}
R111 n110 n111 {7.90627429187*rho}
R112 n111 n112 {9.45839524642*rho}
R113 n112 n113 {6.43448545257*rho}
R114 n113 n114 {5.58945024239*rho}
R115 n114 n115 {8.7016037794*rho}
R116 n115 n116 {7.76454288671*rho}
R117 n116 n117 {8.43210556381*rho}
R118 n117 n118 {4.68875429507*rho}
R119 n118 n119 {11.2283044986*rho}
R120 n119 n120 {7.68298633321*rho}
R121 n120 n121 {10.0663585316*rho}
R122 n121 n122 {11.6312635308*rho}
R123 n122 n123 {9.84696820266*rho}
R124 n123 n124 {12.0142904655*rho}
R125 n124 n125 {6.78750985485*rho}
R126 n125 n126 {13.3499911038*rho}
R127 n126 n127 {7.15587178877*rho}
R128 n127 n128 {4.60274884781*rho}
R129 n128 n129 {12.5126404036*rho}
R130 n129 n130 {6.31669921161*rho}
R131 n130 n131 {8.39626816564*rho}
R132 n131 n132 {11.1163515225*rho}
R133 n132 n133 {6.9951786292*rho}
R134 n133 n134 {13.1057281663*rho}
R135 n134 n135 {8.84852732876*rho}
R136 n135 n136 {4.60181852316*rho}
R137 n136 n137 {8.93964581473*rho}
R138 n137 n138 {7.85038000184*rho}
R139 n138 n139 {7.84582564643*rho}
R140 n139 n140 {10.1660661397*rho}
R141 n140 n141 {7.65707113881*rho}
R142 n141 n142 {11.2061921423*rho}
R143 n142 n143 {13.2537465337*rho}
R144 n143 n144 {6.24475974834*rho}
R145 n144 n145 {12.8326393916*rho}
R146 n145 n146 {7.97562630172*rho}
R147 n146 n147 {7.20449085522*rho}
R148 n147 n148 {9.09747553636*rho}
R149 n148 n149 {10.6301394876*rho}
R150 n149 ld1 {10.0213285064*rho}
C1 drv 0 1.331109335e-17
C2 n1 0 2.74308559097e-17
C3 n2 0 2.62037238864e-17
C4 n3 0 2.16535159274e-17
C5 n4 0 2.01633901544e-17
C6 n5 0 2.76391265807e-17
C7 n6 0 2.53400575247e-17
C8 n7 0 2.58994041699e-17
C9 n8 0 3.24895573321e-17
C10 n9 0 2.50556259343e-17
C11 n10 0 2.36740511951e-17
C12 n11 0 2.39247693379e-17
C13 n12 0 2.08488982764e-17
C14 n13 0 2.23017937043e-17
C15 n14 0 1.79868064182e-17
C16 n15 0 1.78657758909e-17
C17 n16 0 2.91613176973e-17
C18 n17 0 2.66995585069e-17
C19 n18 0 2.40571166195e-17
C20 n19 0 2.5918150673e-17
C21 n20 0 1.95428861641e-17
C22 n21 0 2.50105659322e-17
C23 n22 0 2.27339662503e-17
C24 n23 0 1.56186973474e-17
C25 n24 0 2.72374521014e-17
C26 n25 0 2.67481656674e-17
C27 n26 0 2.49739861388e-17
C28 n27 0 2.90377922143e-17
C29 n28 0 2.8529026607e-17
C30 n29 0 2.88204375858e-17
C31 n30 0 2.35760344795e-17
C32 n31 0 2.51194197925e-17
C33 n32 0 2.11422522797e-17
C34 n33 0 1.74281274486e-17
C35 n34 0 2.15136246002e-17
C36 n35 0 2.18715926982e-17
C37 n36 0 1.8982468645e-17
C38 n37 0 1.59711090568e-17
C39 n38 0 2.11101370891e-17
C40 n39 0 2.30650793523e-17
C41 n40 0 2.57811489173e-17
C42 n41 0 2.83524612502e-17
C43 n42 0 2.91759068222e-17
C44 n43 0 3.0680884879e-17
C45 n44 0 2.76118443093e-17
C46 n45 0 2.23508046099e-17
C47 n46 0 2.44911689601e-17
C48 n47 0 2.40611960626e-17
C49 n48 0 1.56913587764e-17
C50 n49 0 2.41090769952e-17
C51 n50 0 2.96073522996e-17
C52 n51 0 2.73719598293e-17
C53 n52 0 2.7244340278e-17
C54 n53 0 2.53242671344e-17
C55 n54 0 1.9464836792e-17
C56 n55 0 1.44399009374e-17
C57 n56 0 2.20201040569e-17
C58 n57 0 2.65598582325e-17
C59 n58 0 2.0454332751e-17
C60 n59 0 2.4966805552e-17
C61 n60 0 2.49171057733e-17
C62 n61 0 1.96917813884e-17
C63 n62 0 1.95693388259e-17
C64 n63 0 2.20188208858e-17
C65 n64 0 2.35839616435e-17
C66 n65 0 1.66846477897e-17
C67 n66 0 1.39600466973e-17
C68 n67 0 1.44415190565e-17
C69 n68 0 1.61663723415e-17
C70 n69 0 2.04502062579e-17
C71 n70 0 2.35168446734e-17
C72 n71 0 2.8488977183e-17
C73 n72 0 3.44404621396e-17
C74 n73 0 3.25389174039e-17
C75 n74 0 2.91963771335e-17
C76 n75 0 2.77182016441e-17
C77 n76 0 2.91963771335e-17
C78 n77 0 3.25389174039e-17
C79 n78 0 3.44404621396e-17
C80 n79 0 2.8488977183e-17
C81 n80 0 2.35168446734e-17
C82 n81 0 2.04502062579e-17
C83 n82 0 1.61663723415e-17
C84 n83 0 1.44415190565e-17
C85 n84 0 1.39600466973e-17
C86 n85 0 1.66846477897e-17
C87 n86 0 2.35839616435e-17
C88 n87 0 2.20188208858e-17
C89 n88 0 1.95693388259e-17
C90 n89 0 1.96917813884e-17
C91 n90 0 2.49171057733e-17
C92 n91 0 2.4966805552e-17
C93 n92 0 2.0454332751e-17
C94 n93 0 2.65598582325e-17
C95 n94 0 2.20201040569e-17
C96 n95 0 1.44399009374e-17
C97 n96 0 1.9464836792e-17
C98 n97 0 2.53242671344e-17
C99 n98 0 2.7244340278e-17
C100 n99 0 2.73719598293e-17
C101 n100 0 2.96073522996e-17
C102 n101 0 2.41090769952e-17
C103 n102 0 1.56913587764e-17
C104 n103 0 2.40611960626e-17
C105 n104 0 2.44911689601e-17
C106 n105 0 2.23508046099e-17
C107 n106 0 2.76118443093e-17
C108 n107 0 3.0680884879e-17
C109 n108 0 2.91759068222e-17
C110 n109 0 2.83524612502e-17
C111 n110 0 2.57811489173e-17
C112 n111 0 2.30650793523e-17
C113 n112 0 2.11101370891e-17
C114 n113 0 1.59711090568e-17
C115 n114 0 1.8982468645e-17
C116 n115 0 2.18715926982e-17
C117 n116 0 2.15136246002e-17
C118 n117 0 1.74281274486e-17
C119 n118 0 2.11422522797e-17
C120 n119 0 2.51194197925e-17
C121 n120 0 2.35760344795e-17
C122 n121 0 2.88204375858e-17
C123 n122 0 2.8529026607e-17
C124 n123 0 2.90377922143e-17
C125 n124 0 2.49739861388e-17
C126 n125 0 2.67481656674e-17
C127 n126 0 2.72374521014e-17
C128 n127 0 1.56186973474e-17
C129 n128 0 2.27339662503e-17
C130 n129 0 2.50105659322e-17
C131 n130 0 1.95428861641e-17
C132 n131 0 2.5918150673e-17
C133 n132 0 2.40571166195e-17
C134 n133 0 2.66995585069e-17
C135 n134 0 2.91613176973e-17
C136 n135 0 1.78657758909e-17
C137 n136 0 1.79868064182e-17
C138 n137 0 2.23017937043e-17
C139 n138 0 2.08488982764e-17
C140 n139 0 2.39247693379e-17
C141 n140 0 2.36740511951e-17
C142 n141 0 2.50556259343e-17
C143 n142 0 3.24895573321e-17
C144 n143 0 2.58994041699e-17
C145 n144 0 2.53400575247e-17
C146 n145 0 2.76391265807e-17
C147 n146 0 2.01633901544e-17
C148 n147 0 2.16535159274e-17
C149 n148 0 2.62037238864e-17
C150 n149 0 2.74308559097e-17
C151 ld1 0 1.331109335e-17
CC1 drv agg1 {2.11901392122e-16*kappa}
CC2 n1 agg1 {4.36676116792e-16*kappa}
CC3 n2 agg1 {4.17141208786e-16*kappa}
CC4 n3 agg1 {3.44705731428e-16*kappa}
CC5 n4 agg1 {3.20984184488e-16*kappa}
CC6 n5 agg1 {4.39991610415e-16*kappa}
CC7 n6 agg1 {4.03392367909e-16*kappa}
CC8 n7 agg1 {4.12296695275e-16*kappa}
CC9 n8 agg1 {5.17206381703e-16*kappa}
CC10 n9 agg1 {3.9886445661e-16*kappa}
CC11 n10 agg1 {3.76870950679e-16*kappa}
CC12 n11 agg1 {3.80862172293e-16*kappa}
CC13 n12 agg1 {3.31896896281e-16*kappa}
CC14 n13 agg1 {3.55025767492e-16*kappa}
CC15 n14 agg1 {2.86334805083e-16*kappa}
CC16 n15 agg1 {2.84408101053e-16*kappa}
CC17 n16 agg1 {4.64223610612e-16*kappa}
CC18 n17 agg1 {4.25034478226e-16*kappa}
CC19 n18 agg1 {3.8296902952e-16*kappa}
CC20 n19 agg1 {4.12595123812e-16*kappa}
CC21 n20 agg1 {3.11106283711e-16*kappa}
CC22 n21 agg1 {3.98147139338e-16*kappa}
CC23 n22 agg1 {3.61905590338e-16*kappa}
CC24 n23 agg1 {2.48636503705e-16*kappa}
CC25 n24 agg1 {4.33597291098e-16*kappa}
CC26 n25 agg1 {4.25808263271e-16*kappa}
CC27 n26 agg1 {3.97564819845e-16*kappa}
CC28 n27 agg1 {4.62257188988e-16*kappa}
CC29 n28 agg1 {4.54158069133e-16*kappa}
CC30 n29 agg1 {4.58797086415e-16*kappa}
CC31 n30 agg1 {3.75310607141e-16*kappa}
CC32 n31 agg1 {3.9988000109e-16*kappa}
CC33 n32 agg1 {3.36566844874e-16*kappa}
CC34 n33 agg1 {2.77441106551e-16*kappa}
CC35 n34 agg1 {3.42478779352e-16*kappa}
CC36 n35 agg1 {3.48177329901e-16*kappa}
CC37 n36 agg1 {3.02184908933e-16*kappa}
CC38 n37 agg1 {2.54246601227e-16*kappa}
CC39 n38 agg1 {3.36055598095e-16*kappa}
CC40 n39 agg1 {3.67176631974e-16*kappa}
CC41 n40 agg1 {4.10414171278e-16*kappa}
CC42 n41 agg1 {4.51347297401e-16*kappa}
CC43 n42 agg1 {4.64455857191e-16*kappa}
CC44 n43 agg1 {4.88413839977e-16*kappa}
CC45 n44 agg1 {4.3955729964e-16*kappa}
CC46 n45 agg1 {3.55805979819e-16*kappa}
CC47 n46 agg1 {3.89878777112e-16*kappa}
CC48 n47 agg1 {3.83033970817e-16*kappa}
CC49 n48 agg1 {2.49793212441e-16*kappa}
CC50 n49 agg1 {3.83796194926e-16*kappa}
CC51 n50 agg1 {4.71324105717e-16*kappa}
CC52 n51 agg1 {4.3573854081e-16*kappa}
CC53 n52 agg1 {4.33706945067e-16*kappa}
CC54 n53 agg1 {4.03140998198e-16*kappa}
CC55 n54 agg1 {3.0986380346e-16*kappa}
CC56 n55 agg1 {2.29871057941e-16*kappa}
CC57 n56 agg1 {3.50541505616e-16*kappa}
CC58 n57 agg1 {4.22810567548e-16*kappa}
CC59 n58 agg1 {3.2561574552e-16*kappa}
CC60 n59 agg1 {3.97450510952e-16*kappa}
CC61 n60 agg1 {3.96659332345e-16*kappa}
CC62 n61 agg1 {3.13476570243e-16*kappa}
CC63 n62 agg1 {3.115273878e-16*kappa}
CC64 n63 agg1 {3.50521078613e-16*kappa}
CC65 n64 agg1 {3.75436800914e-16*kappa}
CC66 n65 agg1 {2.65605536729e-16*kappa}
CC67 n66 agg1 {2.22232182696e-16*kappa}
CC68 n67 agg1 {2.29896817034e-16*kappa}
CC69 n68 agg1 {2.57355028219e-16*kappa}
CC70 n69 agg1 {3.25550055226e-16*kappa}
CC71 n70 agg1 {3.74368355292e-16*kappa}
CC72 n71 agg1 {4.53520516042e-16*kappa}
CC73 n72 agg1 {5.48263142687e-16*kappa}
CC74 n73 agg1 {5.17992152463e-16*kappa}
CC75 n74 agg1 {4.64781727301e-16*kappa}
CC76 n75 agg1 {2.20625209404e-16*kappa}
CC77 n75 agg2 {2.20625209404e-16*kappa}
CC78 n76 agg2 {4.64781727301e-16*kappa}
CC79 n77 agg2 {5.17992152463e-16*kappa}
CC80 n78 agg2 {5.48263142687e-16*kappa}
CC81 n79 agg2 {4.53520516042e-16*kappa}
CC82 n80 agg2 {3.74368355292e-16*kappa}
CC83 n81 agg2 {3.25550055226e-16*kappa}
CC84 n82 agg2 {2.57355028219e-16*kappa}
CC85 n83 agg2 {2.29896817034e-16*kappa}
CC86 n84 agg2 {2.22232182696e-16*kappa}
CC87 n85 agg2 {2.65605536729e-16*kappa}
CC88 n86 agg2 {3.75436800914e-16*kappa}
CC89 n87 agg2 {3.50521078613e-16*kappa}
CC90 n88 agg2 {3.115273878e-16*kappa}
CC91 n89 agg2 {3.13476570243e-16*kappa}
CC92 n90 agg2 {3.96659332345e-16*kappa}
CC93 n91 agg2 {3.97450510952e-16*kappa}
CC94 n92 agg2 {3.2561574552e-16*kappa}
CC95 n93 agg2 {4.22810567548e-16*kappa}
CC96 n94 agg2 {3.50541505616e-16*kappa}
CC97 n95 agg2 {2.29871057941e-16*kappa}
CC98 n96 agg2 {3.0986380346e-16*kappa}
CC99 n97 agg2 {4.03140998198e-16*kappa}
CC100 n98 agg2 {4.33706945067e-16*kappa}
CC101 n99 agg2 {4.3573854081e-16*kappa}
CC102 n100 agg2 {4.71324105717e-16*kappa}
CC103 n101 agg2 {3.83796194926e-16*kappa}
CC104 n102 agg2 {2.49793212441e-16*kappa}
CC105 n103 agg2 {3.83033970817e-16*kappa}
CC106 n104 agg2 {3.89878777112e-16*kappa}
CC107 n105 agg2 {3.55805979819e-16*kappa}
CC108 n106 agg2 {4.3955729964e-16*kappa}
CC109 n107 agg2 {4.88413839977e-16*kappa}
CC110 n108 agg2 {4.64455857191e-16*kappa}
CC111 n109 agg2 {4.51347297401e-16*kappa}
CC112 n110 agg2 {4.10414171278e-16*kappa}
CC113 n111 agg2 {3.67176631974e-16*kappa}
CC114 n112 agg2 {3.36055598095e-16*kappa}
CC115 n113 agg2 {2.54246601227e-16*kappa}
CC116 n114 agg2 {3.02184908933e-16*kappa}
CC117 n115 agg2 {3.48177329901e-16*kappa}
CC118 n116 agg2 {3.42478779352e-16*kappa}
CC119 n117 agg2 {2.77441106551e-16*kappa}
CC120 n118 agg2 {3.36566844874e-16*kappa}
CC121 n119 agg2 {3.9988000109e-16*kappa}
CC122 n120 agg2 {3.75310607141e-16*kappa}
CC123 n121 agg2 {4.58797086415e-16*kappa}
CC124 n122 agg2 {4.54158069133e-16*kappa}
CC125 n123 agg2 {4.62257188988e-16*kappa}
CC126 n124 agg2 {3.97564819845e-16*kappa}
CC127 n125 agg2 {4.25808263271e-16*kappa}
CC128 n126 agg2 {4.33597291098e-16*kappa}
CC129 n127 agg2 {2.48636503705e-16*kappa}
CC130 n128 agg2 {3.61905590338e-16*kappa}
CC131 n129 agg2 {3.98147139338e-16*kappa}
CC132 n130 agg2 {3.11106283711e-16*kappa}
CC133 n131 agg2 {4.12595123812e-16*kappa}
CC134 n132 agg2 {3.8296902952e-16*kappa}
CC135 n133 agg2 {4.25034478226e-16*kappa}
CC136 n134 agg2 {4.64223610612e-16*kappa}
CC137 n135 agg2 {2.84408101053e-16*kappa}
CC138 n136 agg2 {2.86334805083e-16*kappa}
CC139 n137 agg2 {3.55025767492e-16*kappa}
CC140 n138 agg2 {3.31896896281e-16*kappa}
CC141 n139 agg2 {3.80862172293e-16*kappa}
CC142 n140 agg2 {3.76870950679e-16*kappa}
CC143 n141 agg2 {3.9886445661e-16*kappa}
CC144 n142 agg2 {5.17206381703e-16*kappa}
CC145 n143 agg2 {4.12296695275e-16*kappa}
CC146 n144 agg2 {4.03392367909e-16*kappa}
CC147 n145 agg2 {4.39991610415e-16*kappa}
CC148 n146 agg2 {3.20984184488e-16*kappa}
CC149 n147 agg2 {3.44705731428e-16*kappa}
CC150 n148 agg2 {4.17141208786e-16*kappa}
CC151 n149 agg2 {4.36676116792e-16*kappa}
CC152 ld1 agg2 {2.11901392122e-16*kappa}
CF1 drv ld1 2.11901392122e-16
CF2 n1 n149 4.36676116792e-16
CF3 n2 n148 4.17141208786e-16
CF4 n3 n147 3.44705731428e-16
CF5 n4 n146 3.20984184488e-16
CF6 n5 n145 4.39991610415e-16
CF7 n6 n144 4.03392367909e-16
CF8 n7 n143 4.12296695275e-16
CF9 n8 n142 5.17206381703e-16
CF10 n9 n141 3.9886445661e-16
CF11 n10 n140 3.76870950679e-16
CF12 n11 n139 3.80862172293e-16
CF13 n12 n138 3.31896896281e-16
CF14 n13 n137 3.55025767492e-16
CF15 n14 n136 2.86334805083e-16
CF16 n15 n135 2.84408101053e-16
CF17 n16 n134 4.64223610612e-16
CF18 n17 n133 4.25034478226e-16
CF19 n18 n132 3.8296902952e-16
CF20 n19 n131 4.12595123812e-16
CF21 n20 n130 3.11106283711e-16
CF22 n21 n129 3.98147139338e-16
CF23 n22 n128 3.61905590338e-16
CF24 n23 n127 2.48636503705e-16
CF25 n24 n126 4.33597291098e-16
CF26 n25 n125 4.25808263271e-16
CF27 n26 n124 3.97564819845e-16
CF28 n27 n123 4.62257188988e-16
CF29 n28 n122 4.54158069133e-16
CF30 n29 n121 4.58797086415e-16
CF31 n30 n120 3.75310607141e-16
CF32 n31 n119 3.9988000109e-16
CF33 n32 n118 3.36566844874e-16
CF34 n33 n117 2.77441106551e-16
CF35 n34 n116 3.42478779352e-16
CF36 n35 n115 3.48177329901e-16
CF37 n36 n114 3.02184908933e-16
CF38 n37 n113 2.54246601227e-16
CF39 n38 n112 3.36055598095e-16
CF40 n39 n111 3.67176631974e-16
CF41 n40 n110 4.10414171278e-16
CF42 n41 n109 4.51347297401e-16
CF43 n42 n108 4.64455857191e-16
CF44 n43 n107 4.88413839977e-16
CF45 n44 n106 4.3955729964e-16
CF46 n45 n105 3.55805979819e-16
CF47 n46 n104 3.89878777112e-16
CF48 n47 n103 3.83033970817e-16
CF49 n48 n102 2.49793212441e-16
CF50 n49 n101 3.83796194926e-16
CF51 n50 n100 4.71324105717e-16
CF52 n51 n99 4.3573854081e-16
CF53 n52 n98 4.33706945067e-16
CF54 n53 n97 4.03140998198e-16
CF55 n54 n96 3.0986380346e-16
CF56 n55 n95 2.29871057941e-16
CF57 n56 n94 3.50541505616e-16
CF58 n57 n93 4.22810567548e-16
CF59 n58 n92 3.2561574552e-16
CF60 n59 n91 3.97450510952e-16
CF61 n60 n90 3.96659332345e-16
CF62 n61 n89 3.13476570243e-16
CF63 n62 n88 3.115273878e-16
CF64 n63 n87 3.50521078613e-16
CF65 n64 n86 3.75436800914e-16
CF66 n65 n85 2.65605536729e-16
CF67 n66 n84 2.22232182696e-16
CF68 n67 n83 2.29896817034e-16
CF69 n68 n82 2.57355028219e-16
CF70 n69 n81 3.25550055226e-16
CF71 n70 n80 3.74368355292e-16
CF72 n71 n79 4.53520516042e-16
CF73 n72 n78 5.48263142687e-16
CF74 n73 n77 5.17992152463e-16
CF75 n74 n76 4.64781727301e-16
.ends ladder_folded
