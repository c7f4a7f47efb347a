* tree_08: reference subcircuit of the full tree net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef; path path_overload
* rho scales every resistor and kappa every capacitor to an aggressor; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; via 4.5 ohm
* ports: drv (u4:Y), ld1 (load4_1:A), ld2 (load4_2:A), ld3 (u5:A), ld4 (load4_3:A), ld5 (load4_4:A), ld6 (load4_5:A), ld7 (load4_6:A), ld8 (load4_7:A), agg1 (net tree_08_agg1), agg2 (net tree_08_agg2)
.param rho=1 kappa=1
.subckt tree_08 drv ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 agg1 agg2
R1 drv n1 {5.95749447995*rho}
R2 n1 n2 {6.68727056904*rho}
R3 n2 n3 {11.2024085198*rho}
R4 n3 n4 {8.27430922152*rho}
R5 n4 n5 {8.63767749578*rho}
R6 n5 n6 {13.6510932681*rho}
R7 n6 n7 {14.8959419783*rho}
R8 n7 n8 {14.9768738244*rho}
R9 n8 n9 {9.57328099681*rho}
R10 n9 n10 {13.3009893489*rho}
R11 n10 n11 {14.869826665*rho}
R12 n11 n12 {7.15787371527*rho}
R13 n12 n13 {7.70322851175*rho}
R14 n13 n14 {12.6228736937*rho}
R15 n14 n15 {8.41792661082*rho}
R16 n15 n16 {7.61661903774*rho}
R17 n16 n17 {9.53917859533*rho}
R18 n17 n18 {5.67370787672*rho}
R19 n18 n19 {10.3176789148*rho}
R20 n19 n20 {6.01773371292*rho}
R21 n20 n21 {8.18877051799*rho}
R22 n21 n22 {7.89003297921*rho}
R23 n22 n23 {9.12050920753*rho}
R24 n23 n24 {6.876734742*rho}
R25 n24 n25 {10.6791931481*rho}
R26 n25 n26 {13.0615705657*rho}
R27 n26 n27 {9.22479105161*rho}
R28 n27 n28 {15.6932951824*rho}
R29 n28 n29 {14.9518808867*rho}
R30 n29 n30 {8.86287383888*rho}
R31 n30 n31 {5.92570297774*rho}
R32 n31 n32 {13.944928021*rho}
R33 n32 n33 {8.13711241908*rho}
R34 n33 n34 {9.1503719869*rho}
R35 n34 n35 {11.8682782996*rho}
R36 n35 n36 {16.4815533753*rho}
R37 n36 n37 {8.79318647144*rho}
R38 n37 n38 {10.6497965207*rho}
R39 n38 n39 {12.3973539641*rho}
R40 n39 n40 {13.0122619785*rho}
R41 n40 n41 {7.83091874924*rho}
R42 n41 n42 {12.0440647258*rho}
R43 n42 n43 {11.4809055947*rho}
R44 n43 n44 {12.7396455785*rho}
R45 n44 n45 {6.7624544024*rho}
R46 n45 n46 {6.88668120078*rho}
R47 n46 n47 {16.2247747201*rho}
R48 n47 n48 {14.5289195635*rho}
R49 n48 n49 {14.5977072642*rho}
R50 n49 n50 {15.7692900319*rho}
R51 n50 n51 {16.0611584708*rho}
R52 n51 n52 {9.8247128689*rho}
R53 n52 n53 {13.7896159512*rho}
R54 n53 n54 {12.5531573881*rho}
R55 n54 n55 {11.6540233718*rho}
R56 n55 n56 {12.9680144627*rho}
R57 n56 n57 {9.01042049635*rho}
R58 n57 n58 {14.9784012636*rho}
R59 n58 n59 {9.97354033511*rho}
R60 n59 n60 {7.1273176913*rho}
R61 n60 n61 {5.61870195426*rho}
R62 n61 n62 {12.5264289526*rho}
R63 n62 n63 {8.0449597914*rho}
R64 n47 n64 {4.5*rho}
R65 n64 n65 {9.38461642932*rho}
R66 n65 n66 {13.0853507439*rho}
R67 n66 n67 {11.7916816845*rho}
R68 n67 n68 {5.69567024608*rho}
R69 n68 n69 {6.58841936108*rho}
R70 n69 n70 {8.163733257*rho}
R71 n70 n71 {12.707443258*rho}
R72 n71 n72 {7.67429002197*rho}
R73 n72 n73 {8.86219990769*rho}
R74 n73 n74 {9.02492146699*rho}
R75 n74 n75 {7.58932840832*rho}
R76 n75 n76 {11.8381293732*rho}
R77 n76 n77 {5.10546887699*rho}
R78 n77 n78 {6.67976424278*rho}
R79 n78 n79 {12.1933226141*rho}
R80 n79 n80 {10.272482452*rho}
R81 n80 n81 {9.31072697251*rho}
R82 n81 n82 {8.00113914259*rho}
R83 n82 n83 {5.79849138052*rho}
R84 n83 ld1 {8.80424873195*rho}
R85 n43 n84 {4.5*rho}
R86 n84 n85 {8.96134878167*rho}
R87 n85 n86 {8.80988456684*rho}
R88 n86 n87 {12.1939666735*rho}
R89 n87 n88 {11.3370592239*rho}
R90 n88 n89 {12.2682763027*rho}
R91 n89 n90 {11.8953999213*rho}
R92 n90 n91 {9.5538823858*rho}
R93 n91 n92 {6.59004602079*rho}
R94 n92 n93 {9.23184265651*rho}
R95 n93 n94 {6.94108681987*rho}
R96 n94 n95 {10.7263140911*rho}
R97 n95 n96 {5.21516922334*rho}
R98 n96 n97 {7.87672741665*rho}
R99 n97 n98 {10.9718637804*rho}
R100 n98 n99 {7.81098141399*rho}
R101 n99 n100 {9.00987015285*rho}
R102 n100 n101 {4.89588028818*rho}
R103 n101 ld2 {6.4246859949*rho}
R104 n63 n102 {4.5*rho}
R105 n102 n103 {10.1909635518*rho}
R106 n103 n104 {7.61886269558*rho}
R107 n104 n105 {8.95725195198*rho}
R108 n105 n106 {11.2297477128*rho}
R109 n106 n107 {11.3407510904*rho}
R110 n107 n108 {11.6974762585*rho}
R111 n108 n109 {6.95560955714*rho}
R112 n109 n110 {6.50340715097*rho}
R113 n110 n111 {10.028612554*rho}
R114 n111 n112 {9.04815156505*rho}
R115 n112 n113 {9.38011161868*rho}
R116 n113 n114 {6.29472353534*rho}
R117 n114 n115 {7.21089419615*rho}
R118 n115 n116 {11.0287770692*rho}
R119 n116 n117 {7.5605860869*rho}
R120 n117 n118 {11.0766283899*rho}
R121 n118 n119 {4.81514860228*rho}
R122 n119 n120 {12.780031952*rho}
R123 n120 n121 {6.23709904151*rho}
R124 n121 ld3 {8.6165939912*rho}
R125 n9 n122 {4.5*rho}
R126 n122 n123 {6.64223246879*rho}
R127 n123 n124 {13.5663792934*rho}
R128 n124 n125 {12.8247915283*rho}
R129 n125 n126 {9.42613067864*rho}
R130 n126 n127 {5.12306674702*rho}
R131 n127 n128 {10.0874690827*rho}
R132 n128 n129 {6.86316329418*rho}
R133 n129 n130 {6.52010738323*rho}
R134 n130 n131 {13.0778562813*rho}
R135 n131 n132 {10.2222026046*rho}
R136 n132 n133 {8.62065653737*rho}
R137 n133 n134 {5.13801449965*rho}
R138 n134 ld4 {7.95935817217*rho}
R139 n16 n135 {4.5*rho}
R140 n135 n136 {7.46037930779*rho}
R141 n136 n137 {7.64736357887*rho}
R142 n137 n138 {10.287542159*rho}
R143 n138 n139 {6.99068214272*rho}
R144 n139 n140 {9.8235545323*rho}
R145 n140 n141 {11.791619023*rho}
R146 n141 n142 {7.311645918*rho}
R147 n142 n143 {9.04111735354*rho}
R148 n143 ld5 {10.003238842*rho}
R149 n32 n144 {4.5*rho}
R150 n144 n145 {4.97432933673*rho}
R151 n145 n146 {8.62638538281*rho}
R152 n146 n147 {11.6377353517*rho}
R153 n147 n148 {4.200042478*rho}
R154 n148 n149 {11.0567043936*rho}
R155 n149 n150 {11.8404960775*rho}
R156 n150 n151 {8.4388989896*rho}
R157 n151 n152 {11.8842994174*rho}
R158 n152 n153 {9.75417709493*rho}
R159 n153 n154 {8.46236753971*rho}
R160 n154 n155 {7.8021197036*rho}
R161 n155 n156 {7.8241737033*rho}
R162 n156 ld6 {9.56969910255*rho}
R163 n15 n157 {4.5*rho}
R164 n157 n158 {10.6829815948*rho}
R165 n158 n159 {8.71047830046*rho}
R166 n159 n160 {10.3248998276*rho}
R167 n160 n161 {12.6647073547*rho}
R168 n161 n162 {6.44681992248*rho}
R169 n162 n163 {7.93905929094*rho}
R170 n163 n164 {6.81340606319*rho}
R171 n164 n165 {4.85784639103*rho}
R172 n165 n166 {9.86280450785*rho}
R173 n166 n167 {9.91932482756*rho}
R174 n167 n168 {13.1793349473*rho}
R175 n168 n169 {9.67766929857*rho}
R176 n169 n170 {7.8764850995*rho}
R177 n170 n171 {12.3157305916*rho}
R178 n171 n172 {4.53006098693*rho}
R179 n172 ld7 {7.05553385265*rho}
R180 n51 n173 {4.5*rho}
R181 n173 n174 {7.33203924591*rho}
R182 n174 n175 {11.4851072337*rho}
R183 n175 n176 {7.19104619118*rho}
R184 n176 n177 {6.32511557003*rho}
R185 n177 n178 {11.8386226909*rho}
R186 n178 n179 {4.9157788717*rho}
R187 n179 n180 {11.5500488394*rho}
R188 n180 n181 {6.94168867484*rho}
R189 n181 n182 {6.02564857181*rho}
R190 n182 n183 {8.41019891145*rho}
R191 n183 n184 {8.37222366495*rho}
R192 n184 n185 {12.4695392476*rho}
R193 n185 n186 {10.6630631759*rho}
R194 n186 n187 {8.17389840479*rho}
R195 n187 n188 {9.01949738988*rho}
R196 n188 n189 {6.96708965386*rho}
R197 n189 n190 {12.6229897717*rho}
R198 n190 n191 {7.54234409748*rho}
R199 n191 ld8 {11.7969169357*rho}
C1 drv 0 2.59856117001e-16
C2 n1 0 5.5154386749e-16
C3 n2 0 7.80318396949e-16
C4 n3 0 8.49542414386e-16
C5 n4 0 7.37673062714e-16
C6 n5 0 9.72199545115e-16
C7 n6 0 1.24517475526e-15
C8 n7 0 1.30300312396e-15
C9 n8 0 1.0708374007e-15
C10 n9 0 9.97738074499e-16
C11 n10 0 1.22876469072e-15
C12 n11 0 9.60812084096e-16
C13 n12 0 6.48216852246e-16
C14 n13 0 8.86591168592e-16
C15 n14 0 9.17765124938e-16
C16 n15 0 6.99400525528e-16
C17 n16 0 7.48307694113e-16
C18 n17 0 6.63561102794e-16
C19 n18 0 6.97518007123e-16
C20 n19 0 7.1252384863e-16
C21 n20 0 6.19664363605e-16
C22 n21 0 7.0133098014e-16
C23 n22 0 7.41971890297e-16
C24 n23 0 6.97773486728e-16
C25 n24 0 7.65760718236e-16
C26 n25 0 1.03553309097e-15
C27 n26 0 9.72094462099e-16
C28 n27 0 7.55050609803e-16
C29 n28 0 6.88698735482e-16
C30 n29 0 5.35196516031e-16
C31 n30 0 3.32348364722e-16
C32 n31 0 4.46558975912e-16
C33 n32 0 4.962566798e-16
C34 n33 0 3.88507105432e-16
C35 n34 0 4.72358776507e-16
C36 n35 0 6.37114734847e-16
C37 n36 0 5.68007223481e-16
C38 n37 0 4.36948306987e-16
C39 n38 0 5.17945903119e-16
C40 n39 0 5.71038336647e-16
C41 n40 0 4.68415393609e-16
C42 n41 0 4.46656790488e-16
C43 n42 0 5.28684099431e-16
C44 n43 0 5.44316107961e-16
C45 n44 0 4.38276861775e-16
C46 n45 0 3.06741341905e-16
C47 n46 0 5.19391059525e-16
C48 n47 0 6.91137499643e-16
C49 n48 0 6.54571898034e-16
C50 n49 0 6.82447135925e-16
C51 n50 0 7.1533573781e-16
C52 n51 0 5.81741374837e-16
C53 n52 0 8.22274262131e-16
C54 n53 0 1.14902847397e-15
C55 n54 0 1.05587743589e-15
C56 n55 0 1.07397281959e-15
C57 n56 0 9.58663207401e-16
C58 n57 0 1.04635297522e-15
C59 n58 0 1.08836267953e-15
C60 n59 0 7.45911318774e-16
C61 n60 0 5.55960426562e-16
C62 n61 0 7.91460785367e-16
C63 n62 0 8.97290164232e-16
C64 n63 0 3.50907922762e-16
C65 n64 0 2.32161770484e-16
C66 n65 0 5.55874329116e-16
C67 n66 0 6.15421625005e-16
C68 n67 0 4.32611669947e-16
C69 n68 0 3.03890522694e-16
C70 n69 0 3.64946814402e-16
C71 n70 0 5.16322571977e-16
C72 n71 0 5.04214457719e-16
C73 n72 0 4.09088726064e-16
C74 n73 0 4.42501384952e-16
C75 n74 0 4.110123941e-16
C76 n75 0 4.8060706887e-16
C77 n76 0 4.19159994206e-16
C78 n77 0 2.91549538254e-16
C79 n78 0 4.66892737941e-16
C80 n79 0 5.55771364636e-16
C81 n80 0 4.84460138142e-16
C82 n81 0 4.28270405929e-16
C83 n82 0 3.41382802207e-16
C84 n83 0 3.61250566176e-16
C85 ld1 0 2.17804317181e-16
C86 n84 0 4.2527036425e-16
C87 n85 0 8.4335283264e-16
C88 n86 0 9.9676016248e-16
C89 n87 0 1.11668993121e-15
C90 n88 0 1.12021637392e-15
C91 n89 0 1.14671302722e-15
C92 n90 0 1.01789856883e-15
C93 n91 0 7.66127341003e-16
C94 n92 0 7.50844602175e-16
C95 n93 0 7.67503617701e-16
C96 n94 0 8.38425353572e-16
C97 n95 0 7.56520093234e-16
C98 n96 0 6.21289918344e-16
C99 n97 0 8.94479998408e-16
C100 n98 0 8.9135995173e-16
C101 n99 0 7.98251451552e-16
C102 n100 0 6.59912218496e-16
C103 n101 0 5.37229547027e-16
C104 ld2 0 3.04890326201e-16
C105 n102 0 4.83623044624e-16
C106 n103 0 8.45184299817e-16
C107 n104 0 7.86637200021e-16
C108 n105 0 9.57995599739e-16
C109 n106 0 1.0711070935e-15
C110 n107 0 1.0933036505e-15
C111 n108 0 8.85202082017e-16
C112 n109 0 6.38711992732e-16
C113 n110 0 7.8454462749e-16
C114 n111 0 9.05308187783e-16
C115 n112 0 8.74532884232e-16
C116 n113 0 7.43866020386e-16
C117 n114 0 6.40923494e-16
C118 n115 0 8.65583053602e-16
C119 n116 0 8.82178055245e-16
C120 n117 0 8.84448890703e-16
C121 n118 0 7.54161226697e-16
C122 n119 0 8.34998059519e-16
C123 n120 0 9.02478234208e-16
C124 n121 0 7.04897845222e-16
C125 ld3 0 4.08909657967e-16
C126 n122 0 3.15214226146e-16
C127 n123 0 9.59021224871e-16
C128 n124 0 1.25242115911e-15
C129 n125 0 1.05594124528e-15
C130 n126 0 6.90447681427e-16
C131 n127 0 7.21832200748e-16
C132 n128 0 8.04410338311e-16
C133 n129 0 6.35117384058e-16
C134 n130 0 9.30042268106e-16
C135 n131 0 1.10572914534e-15
C136 n132 0 8.94207977624e-16
C137 n133 0 6.5293240851e-16
C138 n134 0 6.21549789275e-16
C139 ld4 0 3.77719831194e-16
C140 n135 0 1.84558940861e-16
C141 n136 0 3.73743600818e-16
C142 n137 0 4.43683500646e-16
C143 n138 0 4.27438156362e-16
C144 n139 0 4.15959776856e-16
C145 n140 0 5.34727977399e-16
C146 n141 0 4.7258700919e-16
C147 n142 0 4.04543595578e-16
C148 n143 0 4.71129692448e-16
C149 ld5 0 2.47465589843e-16
C150 n144 0 1.23057677901e-16
C151 n145 0 3.36461914338e-16
C152 n146 0 5.01304894287e-16
C153 n147 0 3.91803604246e-16
C154 n148 0 3.77429742837e-16
C155 n149 0 5.66443459949e-16
C156 n150 0 5.01682759077e-16
C157 n151 0 5.0276639004e-16
C158 n152 0 5.35304458688e-16
C159 n153 0 4.50650837606e-16
C160 n154 0 4.02359774943e-16
C161 n155 0 3.86571787007e-16
C162 n156 0 4.30299132266e-16
C163 ld6 0 2.36740446814e-16
C164 n157 0 5.06972285624e-16
C165 n158 0 9.2033732362e-16
C166 n159 0 9.03344171438e-16
C167 n160 0 1.09099632863e-15
C168 n161 0 9.06957910527e-16
C169 n162 0 6.82697241476e-16
C170 n163 0 7.0009397777e-16
C171 n164 0 5.53871733306e-16
C172 n165 0 6.98584188864e-16
C173 n166 0 9.3878204644e-16
C174 n167 0 1.09617153572e-15
C175 n168 0 1.08470351485e-15
C176 n169 0 8.33051119519e-16
C177 n170 0 9.58243131832e-16
C178 n171 0 7.99435006408e-16
C179 n172 0 5.49806759844e-16
C180 ld7 0 3.34827884128e-16
C181 n173 0 3.47949742474e-16
C182 n174 0 8.92987755806e-16
C183 n175 0 8.86296780017e-16
C184 n176 0 6.41423872176e-16
C185 n177 0 8.61979571887e-16
C186 n178 0 7.95097995725e-16
C187 n179 0 7.81403415824e-16
C188 n180 0 8.77545126287e-16
C189 n181 0 6.15378819483e-16
C190 n182 0 6.85068539016e-16
C191 n183 0 7.96427762824e-16
C192 n184 0 9.89068088005e-16
C193 n185 0 1.09778232032e-15
C194 n186 0 8.93928102562e-16
C195 n187 0 8.15930935224e-16
C196 n188 0 7.58660538815e-16
C197 n189 0 9.29668113138e-16
C198 n190 0 9.56967426303e-16
C199 n191 0 9.17765258813e-16
C200 ld8 0 5.59835275305e-16
CC1 n27 agg1 {3.31835354363e-16*kappa}
CC2 n28 agg1 {6.47993473787e-16*kappa}
CC3 n29 agg1 {5.03563941263e-16*kappa}
CC4 n30 agg1 {3.1270504833e-16*kappa}
CC5 n31 agg1 {4.20165287293e-16*kappa}
CC6 n32 agg1 {4.66925628387e-16*kappa}
CC7 n33 agg1 {3.65544549264e-16*kappa}
CC8 n34 agg1 {4.44440201053e-16*kappa}
CC9 n35 agg1 {5.99458324757e-16*kappa}
CC10 n36 agg1 {5.34435385048e-16*kappa}
CC11 n37 agg1 {4.11122653088e-16*kappa}
CC12 n38 agg1 {4.87332918886e-16*kappa}
CC13 n39 agg1 {5.3728734549e-16*kappa}
CC14 n40 agg1 {4.40729890215e-16*kappa}
CC15 n41 agg1 {4.20257320578e-16*kappa}
CC16 n42 agg1 {4.97436438426e-16*kappa}
CC17 n43 agg1 {5.1214452338e-16*kappa}
CC18 n44 agg1 {4.1237268418e-16*kappa}
CC19 n45 agg1 {2.88611518295e-16*kappa}
CC20 n46 agg1 {4.88692659904e-16*kappa}
CC21 n47 agg1 {6.50288095774e-16*kappa}
CC22 n48 agg1 {6.15883689337e-16*kappa}
CC23 n49 agg1 {6.42111372507e-16*kappa}
CC24 n50 agg1 {6.73056106809e-16*kappa}
CC25 n51 agg1 {5.47357784913e-16*kappa}
CC26 n52 agg1 {2.07743946601e-16*kappa}
CC27 n64 agg2 {2.13195211425e-16*kappa}
CC28 n65 agg2 {5.10461928656e-16*kappa}
CC29 n66 agg2 {5.65144481733e-16*kappa}
CC30 n67 agg2 {3.97269267231e-16*kappa}
CC31 n68 agg2 {2.79064051332e-16*kappa}
CC32 n69 agg2 {3.35132322144e-16*kappa}
CC33 n70 agg2 {4.74141369902e-16*kappa}
CC34 n71 agg2 {4.63022433421e-16*kappa}
CC35 n72 agg2 {3.75668040707e-16*kappa}
CC36 n73 agg2 {4.06351037572e-16*kappa}
CC37 n74 agg2 {3.77434553827e-16*kappa}
CC38 n75 agg2 {4.413436607e-16*kappa}
CC39 n76 agg2 {3.8491653212e-16*kappa}
CC40 n77 agg2 {2.67731269103e-16*kappa}
CC41 n78 agg2 {4.28749728134e-16*kappa}
CC42 n79 agg2 {5.10367375906e-16*kappa}
CC43 n80 agg2 {4.44881951765e-16*kappa}
CC44 n81 agg2 {3.93282664707e-16*kappa}
CC45 n82 agg2 {3.13493382401e-16*kappa}
CC46 n83 agg2 {3.3173804056e-16*kappa}
CC47 ld1 agg2 {2.00010696653e-16*kappa}
CC48 n135 agg2 {1.69481316132e-16*kappa}
CC49 n136 agg2 {3.43210451183e-16*kappa}
CC50 n137 agg2 {4.07436579798e-16*kappa}
CC51 n138 agg2 {3.92518406139e-16*kappa}
CC52 n139 agg2 {3.81977757949e-16*kappa}
CC53 n140 agg2 {4.91043137545e-16*kappa}
CC54 n141 agg2 {4.33978803362e-16*kappa}
CC55 n142 agg2 {3.71494226676e-16*kappa}
CC56 n143 agg2 {4.32640542758e-16*kappa}
CC57 ld5 agg2 {2.27248778457e-16*kappa}
CC58 n144 agg2 {1.13004426194e-16*kappa}
CC59 n145 agg2 {3.08974508655e-16*kappa}
CC60 n146 agg2 {4.60350568068e-16*kappa}
CC61 n147 agg2 {3.59795034601e-16*kappa}
CC62 n148 agg2 {3.4659545219e-16*kappa}
CC63 n149 agg2 {5.20167609647e-16*kappa}
CC64 n150 agg2 {4.60697563026e-16*kappa}
CC65 n151 agg2 {4.61692666275e-16*kappa}
CC66 n152 agg2 {4.91572522939e-16*kappa}
CC67 n153 agg2 {4.13834717068e-16*kappa}
CC68 n154 agg2 {3.6948881424e-16*kappa}
CC69 n155 agg2 {3.54990632997e-16*kappa}
CC70 n156 agg2 {3.95145653344e-16*kappa}
CC71 ld6 agg2 {2.17399830756e-16*kappa}
.ends tree_08
