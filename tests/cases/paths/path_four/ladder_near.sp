* ladder_near: reference subcircuit of the full ladder net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef; path path_four
* rho scales every resistor and kappa every capacitor to an aggressor; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge
* ports: drv (u3:Y), ld1 (u4:A), agg1 (net ladder_near_agg1), agg2 (net ladder_near_agg2)
.param rho=1 kappa=1
.subckt ladder_near drv ld1 agg1 agg2
R1 drv n1 {4.65557044931*rho}
R2 n1 n2 {4.73343932279*rho}
R3 n2 n3 {2.78454646447*rho}
R4 n3 n4 {5.36129422613*rho}
R5 n4 n5 {4.65803250256*rho}
R6 n5 n6 {4.07009089821*rho}
R7 n6 n7 {6.24934162461*rho}
R8 n7 n8 {5.97789636539*rho}
R9 n8 n9 {3.17858239171*rho}
R10 n9 n10 {2.93880744698*rho}
R11 n10 n11 {6.24076495146*rho}
R12 n11 n12 {2.89766800682*rho}
R13 n12 n13 {5.54272511605*rho}
R14 n13 n14 {3.58219520227*rho}
R15 n14 n15 {3.7967623532*rho}
R16 n15 n16 {4.64562255047*rho}
R17 n16 n17 {6.28673849255*rho}
R18 n17 n18 {2.21344978566*rho}
R19 n18 n19 {2.91986809587*rho}
R20 n19 n20 {5.37962491149*rho}
R21 n20 n21 {3.94349121057*rho}
R22 n21 n22 {3.47326966886*rho}
R23 n22 n23 {6.44956069348*rho}
R24 n23 n24 {3.3684204751*rho}
R25 n24 n25 {5.35297472741*rho}
R26 n25 n26 {6.45542439702*rho}
R27 n26 n27 {5.56723664889*rho}
R28 n27 n28 {5.33202021954*rho}
R29 n28 n29 {5.39282886708*rho}
R30 n29 n30 {5.75443296175*rho}
R31 n30 n31 {3.40009843403*rho}
R32 n31 n32 {4.9672950878*rho}
R33 n32 n33 {5.74411551749*rho}
R34 n33 n34 {6.12037589851*rho}
R35 n34 n35 {6.19799002459*rho}
R36 n35 n36 {6.18944690108*rho}
R37 n36 n37 {2.63482596364*rho}
R38 n37 n38 {3.86386699645*rho}
R39 n38 n39 {4.21650632085*rho}
R40 n39 n40 {6.13561153815*rho}
R41 n40 n41 {4.05277162315*rho}
R42 n41 n42 {3.37231641121*rho}
R43 n42 n43 {2.29193428178*rho}
R44 n43 n44 {3.47743091478*rho}
R45 n44 n45 {5.64640978675*rho}
R46 n45 n46 {2.29331054294*rho}
R47 n46 n47 {2.93180082617*rho}
R48 n47 n48 {3.57536781362*rho}
R49 n48 n49 {4.54989254188*rho}
R50 n49 n50 {3.80495371005*rho}
R51 n50 n51 {6.0957311466*rho}
R52 n51 n52 {3.11910140768*rho}
R53 n52 n53 {4.68049478563*rho}
R54 n53 n54 {5.63359492442*rho}
R55 n54 n55 {6.30280429791*rho}
R56 n55 n56 {6.05534942633*rho}
R57 n56 n57 {2.8018616795*rho}
R58 n57 n58 {5.69524078579*rho}
R59 n58 n59 {5.18182350113*rho}
R60 n59 n60 {4.0631319436*rho}
R61 n60 n61 {2.3171009391*rho}
R62 n61 n62 {2.94497219616*rho}
R63 n62 n63 {5.50857703907*rho}
R64 n63 n64 {2.57473878888*rho}
R65 n64 n65 {3.58278116737*rho}
R66 n65 n66 {3.32955288375*rho}
R67 n66 n67 {5.49376390592*rho}
R68 n67 n68 {3.78739144984*rho}
R69 n68 n69 {2.58877396875*rho}
R70 n69 n70 {3.83757319576*rho}
R71 n70 n71 {3.6452972182*rho}
R72 n71 n72 {5.36555914305*rho}
R73 n72 n73 {3.61572474828*rho}
R74 n73 n74 {5.26236887145*rho}
R75 n74 n75 {4.57891711286*rho}
R76 n75 n76 {6.11818556947*rho}
R77 n76 n77 {5.43761511351*rho}
R78 n77 n78 {4.00279883408*rho}
R79 n78 n79 {4.34223294048*rho}
R80 n79 n80 {4.28260989103*rho}
R81 n80 n81 {6.04751119264*rho}
R82 n81 n82 {2.81295045975*rho}
R83 n82 n83 {4.07471136221*rho}
R84 n83 n84 {4.56268230072*rho}
R85 n84 n85 {4.12758486608*rho}
R86 n85 n86 {4.84094761522*rho}
R87 n86 n87 {4.40366278441*rho}
R88 n87 n88 {4.02826826024*rho}
R89 n88 n89 {5.23237748104*rho}
R90 n89 n90 {3.65628645306*rho}
R91 n90 n91 {4.88006456898*rho}
R92 n91 n92 {5.41642295716*rho}
R93 n92 n93 {2.78037174497*rho}
R94 n93 n94 {3.6436316967*rho}
R95 n94 n95 {6.36936042821*rho}
R96 n95 n96 {6.46334085383*rho}
R97 n96 n97 {6.57958881253*rho}
R98 n97 n98 {2.39186798731*rho}
R99 n98 n99 {5.84826318132*rho}
R100 n99 n100 {6.32779130738*rho}
R101 n100 n101 {6.18084119998*rho}
R102 n101 n102 {5.35638863393*rho}
R103 n102 n103 {5.18302741707*rho}
R104 n103 n104 {5.37695689471*rho}
R105 n104 n105 {4.73891714982*rho}
R106 n105 n106 {5.6803391667*rho}
R107 n106 n107 {4.4172704693*rho}
R108 n107 n108 {3.2004866097*rho}
R109 n108 n109 {2.62034417042*rho}
R110 n109 n110 {6.20866615395*rho}
R111 n110 n111 {5.53246440276*rho}
R112 n111 n112 {2.98579939355*rho}
R113 n112 n113 {5.83040552264*rho}
R114 n113 n114 {3.52853939386*rho}
R115 n114 n115 {5.00683396576*rho}
R116 n115 n116 {3.77457530089*rho}
R117 n116 n117 {3.14857600728*rho}
R118 n117 n118 {2.97859912486*rho}
R119 n118 n119 {2.51718477777*rho}
R120 n119 n120 {2.53256362719*rho}
R121 n120 n121 {2.5089840371*rho}
R122 n121 n122 {2.60081221003*rho}
R123 n122 n123 {5.8814193743*rho}
R124 n123 n124 {4.48727599489*rho}
R125 n124 n125 {2.77127813722*rho}
R126 n125 n126 {4.51895879363*rho}
R127 n126 n127 {4.59670800757*rho}
R128 n127 n128 {4.3937383916*rho}
R129 n128 n129 {3.1147311583*rho}
R130 n129 n130 {4.11953911548*rho}
R131 n130 n131 {6.043781626*rho}
R132 n131 n132 {3.8961805439*rho}
R133 n132 n133 {4.42633329558*rho}
R134 n133 n134 {6.30560020325*rho}
R135 n134 n135 {3.23074791155*rho}
R136 n135 n136 {5.40297331698*rho}
R137 n136 n137 {4.33752357141*rho}
R138 n137 n138 {5.67570041345*rho}
R139 n138 n139 {3.79009704461*rho}
R140 n139 n140 {4.59551240969*rho}
R141 n140 n141 {3.82806720477*rho}
R142 n141 n142 {6.02302863756*rho}
R143 n142 n143 {6.23759719217*rho}
R144 n143 n144 {4.98993214167*rho}
R145 n144 n145 {6.52946766933*rho}
R146 n145 n146 {5.43184187749*rho}
R147 n146 n147 {5.86552420852*rho}
R148 n147 n148 {6.14899321887*rho}
R149 n148 n149 {3.40314979575*rho}
R150 n149 n150 {6.55441110237*rho}
R151 n150 n151 {3.92562467048*rho}
R152 n151 n152 {4.39647406834*rho}
R153 n152 n153 {2.99938630223*rho}
R154 n153 n154 {5.82608717285*rho}
R155 n154 n155 {3.68968354482*rho}
R156 n155 n156 {5.24353814573*rho}
R157 n156 n157 {3.16705978507*rho}
R158 n157 n158 {3.7534582188*rho}
R159 n158 n159 {3.89842464189*rho}
R160 n159 n160 {3.24760083248*rho}
R161 n160 n161 {2.3589680681*rho}
R162 n161 n162 {5.60005045627*rho}
R163 n162 n163 {6.39427041463*rho}
R164 n163 n164 {3.20185490318*rho}
R165 n164 n165 {2.92147302048*rho}
R166 n165 n166 {3.73688618367*rho}
R167 n166 n167 {2.56927736215*rho}
R168 n167 n168 {5.06890011077*rho}
R169 n168 n169 {3.82924247326*rho}
R170 n169 n170 {4.68421646014*rho}
R171 n170 n171 {6.19805982923*rho}
R172 n171 n172 {6.00288097918*rho}
R173 n172 n173 {6.26783676471*rho}
R174 n173 n174 {6.3268297992*rho}
R175 n174 n175 {4.80475560151*rho}
R176 n175 n176 {4.41890471877*rho}
R177 n176 n177 {2.37021801333*rho}
R178 n177 n178 {2.65602114575*rho}
R179 n178 n179 {4.51423588828*rho}
R180 n179 n180 {5.97831965176*rho}
R181 n180 n181 {4.11176502626*rho}
R182 n181 n182 {2.22082352703*rho}
R183 n182 n183 {3.14037579511*rho}
R184 n183 n184 {5.55491134255*rho}
R185 n184 n185 {2.90280906578*rho}
R186 n185 n186 {3.08426647399*rho}
R187 n186 n187 {3.46324257294*rho}
R188 n187 n188 {4.89056784307*rho}
R189 n188 n189 {5.89189576763*rho}
R190 n189 n190 {3.16943717788*rho}
R191 n190 n191 {4.84729361461*rho}
R192 n191 n192 {4.54076437938*rho}
R193 n192 n193 {4.16568263971*rho}
R194 n193 n194 {4.76331835636*rho}
R195 n194 n195 {5.79363752235*rho}
R196 n195 n196 {3.16323501453*rho}
R197 n196 n197 {4.39656932877*rho}
R198 n197 n198 {2.63609022801*rho}
R199 n198 n199 {4.46712454988*rho}
R200 n199 ld1 {5.69174806507*rho}
C1 drv 0 9.40903153e-18
C2 n1 0 1.89754381215e-17
C3 n2 0 1.51940489537e-17
C4 n3 0 1.64629603892e-17
C5 n4 0 2.0249325432e-17
C6 n5 0 1.76397692119e-17
C7 n6 0 2.08558472127e-17
C8 n7 0 2.47115727332e-17
C9 n8 0 1.85054867642e-17
C10 n9 0 1.23634073419e-17
C11 n10 0 1.85521596267e-17
C12 n11 0 1.84690157255e-17
C13 n12 0 1.70582586782e-17
C14 n13 0 1.84417063212e-17
C15 n14 0 1.49130692047e-17
C16 n15 0 1.70622841201e-17
C17 n16 0 2.20945920315e-17
C18 n17 0 1.71791062753e-17
C19 n18 0 1.03745717795e-17
C20 n19 0 1.67734958024e-17
C21 n20 0 1.88422653047e-17
C22 n21 0 1.49894707265e-17
C23 n22 0 2.00543037127e-17
C24 n23 0 1.98424007073e-17
C25 n24 0 1.76261713445e-17
C26 n25 0 2.38650882615e-17
C27 n26 0 2.42981172957e-17
C28 n27 0 2.20276876154e-17
C29 n28 0 2.16752048561e-17
C30 n29 0 2.25289122273e-17
C31 n30 0 1.85015510952e-17
C32 n31 0 1.69107245456e-17
C33 n32 0 2.16480453284e-17
C34 n33 0 2.39784522726e-17
C35 n34 0 2.48957447064e-17
C36 n35 0 2.50353390371e-17
C37 n36 0 1.78340898323e-17
C38 n37 0 1.31340310776e-17
C39 n38 0 2.07907782437e-16
C40 n39 0 4.91270794154e-16
C41 n40 0 4.83500589442e-16
C42 n41 0 3.52365471973e-16
C43 n42 0 2.68803057899e-16
C44 n43 0 2.73791378777e-16
C45 n44 0 4.32981591615e-16
C46 n45 0 3.76787896434e-16
C47 n46 0 2.47963232916e-16
C48 n47 0 3.08804628087e-16
C49 n48 0 3.85592896248e-16
C50 n49 0 3.9648813983e-16
C51 n50 0 4.69847559547e-16
C52 n51 0 4.37299707035e-16
C53 n52 0 3.70138156091e-16
C54 n53 0 4.89466127786e-16
C55 n54 0 5.66454555982e-16
C56 n55 0 5.86469365696e-16
C57 n56 0 4.20328399774e-16
C58 n57 0 4.0323906016e-16
C59 n58 0 5.16182686777e-16
C60 n59 0 4.3872922093e-16
C61 n60 0 3.0278075635e-16
C62 n61 0 2.49717292951e-16
C63 n62 0 4.01172195175e-16
C64 n63 0 3.83602373956e-16
C65 n64 0 2.92211676888e-16
C66 n65 0 3.28032184815e-16
C67 n66 0 4.1871990885e-16
C68 n67 0 4.40447126317e-16
C69 n68 0 3.02587730502e-16
C70 n69 0 3.04969158777e-16
C71 n70 0 3.55107596425e-16
C72 n71 0 4.27619799242e-16
C73 n72 0 4.26216406141e-16
C74 n73 0 4.21319401744e-16
C75 n74 0 4.67028722708e-16
C76 n75 0 5.07642416892e-16
C77 n76 0 5.48392846366e-16
C78 n77 0 4.48004912651e-16
C79 n78 0 3.96022383339e-16
C80 n79 0 4.09301115482e-16
C81 n80 0 4.90226913719e-16
C82 n81 0 4.20482657928e-16
C83 n82 0 3.26861337866e-16
C84 n83 0 4.09896728573e-16
C85 n84 0 4.12405897092e-16
C86 n85 0 4.25611274378e-16
C87 n86 0 4.38712846446e-16
C88 n87 0 4.00146280884e-16
C89 n88 0 4.39473820687e-16
C90 n89 0 4.21821027286e-16
C91 n90 0 4.05101642281e-16
C92 n91 0 4.88630797375e-16
C93 n92 0 3.88987634963e-16
C94 n93 0 3.04857934909e-16
C95 n94 0 4.75177220745e-16
C96 n95 0 6.08989526186e-16
C97 n96 0 6.18966138384e-16
C98 n97 0 4.25750051033e-16
C99 n98 0 3.91044213201e-16
C100 n99 0 5.77827652254e-16
C101 n100 0 5.93610496844e-16
C102 n101 0 5.47511546916e-16
C103 n102 0 5.0015922962e-16
C104 n103 0 5.01135318373e-16
C105 n104 0 4.8005959197e-16
C106 n105 0 4.94456921262e-16
C107 n106 0 4.79192834983e-16
C108 n107 0 3.61508786979e-16
C109 n108 0 2.76233732936e-16
C110 n109 0 4.18990101613e-16
C111 n110 0 5.57187873189e-16
C112 n111 0 4.04243293693e-16
C113 n112 0 4.18382407309e-16
C114 n113 0 4.44138712889e-16
C115 n114 0 4.05055246269e-16
C116 n115 0 4.16731142649e-16
C117 n116 0 3.28545529286e-16
C118 n117 0 2.90771630896e-16
C119 n118 0 2.60808286683e-16
C120 n119 0 2.39641196417e-16
C121 n120 0 2.39252021522e-16
C122 n121 0 2.42490830812e-16
C123 n122 0 4.02533346643e-16
C124 n123 0 4.92057497581e-16
C125 n124 0 3.44462428023e-16
C126 n125 0 3.45965969029e-16
C127 n126 0 4.32593690457e-16
C128 n127 0 4.26651222723e-16
C129 n128 0 3.56322430724e-16
C130 n129 0 3.43310011625e-16
C131 n130 0 4.82311225578e-16
C132 n131 0 4.71711506339e-16
C133 n132 0 3.94953770713e-16
C134 n133 0 5.09295350438e-16
C135 n134 0 4.52557570875e-16
C136 n135 0 4.09722449282e-16
C137 n136 0 4.62245668663e-16
C138 n137 0 4.75188223906e-16
C139 n138 0 4.49209514213e-16
C140 n139 0 3.9794804041e-16
C141 n140 0 3.99749954857e-16
C142 n141 0 4.67494259982e-16
C143 n142 0 5.81841075443e-16
C144 n143 0 5.32814379371e-16
C145 n144 0 5.46665404162e-16
C146 n145 0 5.67636701999e-16
C147 n146 0 5.36128556931e-16
C148 n147 0 5.70161738721e-16
C149 n148 0 4.53307134692e-16
C150 n149 0 4.72546672756e-16
C151 n150 0 4.97341275187e-16
C152 n151 0 3.94934071668e-16
C153 n152 0 3.50978442014e-16
C154 n153 0 4.18822256657e-16
C155 n154 0 4.51581048547e-16
C156 n155 0 4.23935563142e-16
C157 n156 0 3.99133895213e-16
C158 n157 0 3.28420563021e-16
C159 n158 0 3.63128262346e-16
C160 n159 0 3.39122260551e-16
C161 n160 0 2.66065706919e-16
C162 n161 0 3.77703712845e-16
C163 n162 0 5.69203289592e-16
C164 n163 0 4.553943618e-16
C165 n164 0 2.90589057514e-16
C166 n165 0 3.15979537573e-16
C167 n166 0 2.99265716968e-16
C168 n167 0 3.62477858552e-16
C169 n168 0 4.22270846728e-16
C170 n169 0 4.04015273799e-16
C171 n170 0 5.16430027913e-16
C172 n171 0 5.79008659098e-16
C173 n172 0 5.82319997993e-16
C174 n173 0 5.97693334758e-16
C175 n174 0 5.28261257695e-16
C176 n175 0 4.37718638086e-16
C177 n176 0 3.22185060258e-16
C178 n177 0 2.3852554008e-16
C179 n178 0 3.40272195059e-16
C180 n179 0 4.97935414092e-16
C181 n180 0 4.78835730076e-16
C182 n181 0 3.00519743882e-16
C183 n182 0 2.54421431873e-16
C184 n183 0 4.12644125163e-16
C185 n184 0 4.01370142644e-16
C186 n185 0 2.84123055315e-16
C187 n186 0 3.10719025133e-16
C188 n187 0 3.96438983132e-16
C189 n188 0 5.1169331079e-16
C190 n189 0 4.30015219384e-16
C191 n190 0 3.80442510082e-16
C192 n191 0 4.45520305032e-16
C193 n192 0 4.13173729239e-16
C194 n193 0 4.23735265584e-16
C195 n194 0 5.00991600851e-16
C196 n195 0 4.2505793928e-16
C197 n196 0 3.58758578096e-16
C198 n197 0 3.3374236002e-16
C199 n198 0 3.3709063329e-16
C200 n199 0 4.8210013499e-16
C201 ld1 0 2.70107975019e-16
CC1 drv agg1 {1.05763014794e-16*kappa}
CC2 drv agg2 {1.05763014794e-16*kappa}
CC3 n1 agg1 {2.13295017278e-16*kappa}
CC4 n1 agg2 {2.13295017278e-16*kappa}
CC5 n2 agg1 {1.70789992482e-16*kappa}
CC6 n2 agg2 {1.70789992482e-16*kappa}
CC7 n3 agg1 {1.85053298805e-16*kappa}
CC8 n3 agg2 {1.85053298805e-16*kappa}
CC9 n4 agg1 {2.27614255346e-16*kappa}
CC10 n4 agg2 {2.27614255346e-16*kappa}
CC11 n5 agg1 {1.98281317919e-16*kappa}
CC12 n5 agg2 {1.98281317919e-16*kappa}
CC13 n6 agg1 {2.34431914726e-16*kappa}
CC14 n6 agg2 {2.34431914726e-16*kappa}
CC15 n7 agg1 {2.77772523583e-16*kappa}
CC16 n7 agg2 {2.77772523583e-16*kappa}
CC17 n8 agg1 {2.08012489294e-16*kappa}
CC18 n8 agg2 {2.08012489294e-16*kappa}
CC19 n9 agg1 {1.38971926008e-16*kappa}
CC20 n9 agg2 {1.38971926008e-16*kappa}
CC21 n10 agg1 {2.08537119553e-16*kappa}
CC22 n10 agg2 {2.08537119553e-16*kappa}
CC23 n11 agg1 {2.07602533498e-16*kappa}
CC24 n11 agg2 {2.07602533498e-16*kappa}
CC25 n12 agg1 {1.91744799577e-16*kappa}
CC26 n12 agg2 {1.91744799577e-16*kappa}
CC27 n13 agg1 {2.0729555983e-16*kappa}
CC28 n13 agg2 {2.0729555983e-16*kappa}
CC29 n14 agg1 {1.67631615846e-16*kappa}
CC30 n14 agg2 {1.67631615846e-16*kappa}
CC31 n15 agg1 {1.91790047897e-16*kappa}
CC32 n15 agg2 {1.91790047897e-16*kappa}
CC33 n16 agg1 {2.48356130642e-16*kappa}
CC34 n16 agg2 {2.48356130642e-16*kappa}
CC35 n17 agg1 {1.93103197214e-16*kappa}
CC36 n17 agg2 {1.93103197214e-16*kappa}
CC37 n18 agg1 {1.1661625164e-16*kappa}
CC38 n18 agg2 {1.1661625164e-16*kappa}
CC39 n19 agg1 {1.88543898385e-16*kappa}
CC40 n19 agg2 {1.88543898385e-16*kappa}
CC41 n20 agg1 {2.11798076965e-16*kappa}
CC42 n20 agg2 {2.11798076965e-16*kappa}
CC43 n21 agg1 {1.68490413614e-16*kappa}
CC44 n21 agg2 {1.68490413614e-16*kappa}
CC45 n22 agg1 {2.25422097213e-16*kappa}
CC46 n22 agg2 {2.25422097213e-16*kappa}
CC47 n23 agg1 {2.23040183557e-16*kappa}
CC48 n23 agg2 {2.23040183557e-16*kappa}
CC49 n24 agg1 {1.98128469941e-16*kappa}
CC50 n24 agg2 {1.98128469941e-16*kappa}
CC51 n25 agg1 {2.68257543277e-16*kappa}
CC52 n25 agg2 {2.68257543277e-16*kappa}
CC53 n26 agg1 {2.73125042764e-16*kappa}
CC54 n26 agg2 {2.73125042764e-16*kappa}
CC55 n27 agg1 {2.47604085894e-16*kappa}
CC56 n27 agg2 {2.47604085894e-16*kappa}
CC57 n28 agg1 {2.43641973622e-16*kappa}
CC58 n28 agg2 {2.43641973622e-16*kappa}
CC59 n29 agg1 {2.53238143542e-16*kappa}
CC60 n29 agg2 {2.53238143542e-16*kappa}
CC61 n30 agg1 {2.07968250074e-16*kappa}
CC62 n30 agg2 {2.07968250074e-16*kappa}
CC63 n31 agg1 {1.9008642968e-16*kappa}
CC64 n31 agg2 {1.9008642968e-16*kappa}
CC65 n32 agg1 {2.43336684654e-16*kappa}
CC66 n32 agg2 {2.43336684654e-16*kappa}
CC67 n33 agg1 {2.69531821033e-16*kappa}
CC68 n33 agg2 {2.69531821033e-16*kappa}
CC69 n34 agg1 {2.79842724225e-16*kappa}
CC70 n34 agg2 {2.79842724225e-16*kappa}
CC71 n35 agg1 {2.81411846108e-16*kappa}
CC72 n35 agg2 {2.81411846108e-16*kappa}
CC73 n36 agg1 {2.0046559529e-16*kappa}
CC74 n36 agg2 {2.0046559529e-16*kappa}
CC75 n37 agg1 {1.47634187295e-16*kappa}
CC76 n37 agg2 {1.47634187295e-16*kappa}
CC77 n38 agg1 {8.77774757691e-17*kappa}
CC78 n38 agg2 {8.77774757691e-17*kappa}
.ends ladder_near
