* tree_12: reference subcircuit of the full tree net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef; path path_wires
* rho scales every resistor and kappa every capacitor to an aggressor; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; via 4.5 ohm
* ports: drv (u1:Y), ld1 (load1_1:A), ld2 (load1_2:A), ld3 (u2:A), ld4 (load1_3:A), ld5 (load1_4:A), ld6 (load1_5:A), ld7 (load1_6:A), ld8 (load1_7:A), ld9 (load1_8:A), ld10 (load1_9:A), ld11 (load1_10:A), ld12 (load1_11:A), agg1 (net tree_12_agg1), agg2 (net tree_12_agg2)
.param rho=1 kappa=1
.subckt tree_12 drv ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 ld9 ld10 ld11 ld12 agg1 agg2
R1 drv n1 {7.20053668391*rho}
R2 n1 n2 {7.77338041928*rho}
R3 n2 n3 {12.6815098237*rho}
R4 n3 n4 {7.36113455369*rho}
R5 n4 n5 {11.1706158095*rho}
R6 n5 n6 {13.7394691978*rho}
R7 n6 n7 {12.156175713*rho}
R8 n7 n8 {11.6911413245*rho}
R9 n8 n9 {7.98262869951*rho}
R10 n9 n10 {6.53094992794*rho}
R11 n10 n11 {5.62467524272*rho}
R12 n11 n12 {5.75562634751*rho}
R13 n12 n13 {7.70902840105*rho}
R14 n13 n14 {11.1425582102*rho}
R15 n14 n15 {9.73085905719*rho}
R16 n15 n16 {7.41759648484*rho}
R17 n16 n17 {8.45621124748*rho}
R18 n17 n18 {10.1266652782*rho}
R19 n18 n19 {13.6841981951*rho}
R20 n19 n20 {12.1775728041*rho}
R21 n20 n21 {5.69837389108*rho}
R22 n21 n22 {10.3401830853*rho}
R23 n22 n23 {7.22689633206*rho}
R24 n23 n24 {14.2729992576*rho}
R25 n24 n25 {14.5897974366*rho}
R26 n25 n26 {11.110764285*rho}
R27 n26 n27 {13.0254081466*rho}
R28 n27 n28 {12.5025933246*rho}
R29 n28 n29 {13.8726949568*rho}
R30 n29 n30 {8.2047290153*rho}
R31 n30 n31 {7.6829635701*rho}
R32 n31 n32 {13.1297141141*rho}
R33 n32 n33 {15.3712503912*rho}
R34 n33 n34 {7.68854187979*rho}
R35 n34 n35 {11.2488688734*rho}
R36 n35 n36 {11.00072539*rho}
R37 n36 n37 {9.20282949366*rho}
R38 n37 n38 {13.171102818*rho}
R39 n38 n39 {6.65558153056*rho}
R40 n39 n40 {9.1840652999*rho}
R41 n40 n41 {9.80867985945*rho}
R42 n41 n42 {15.3071757156*rho}
R43 n42 n43 {12.4764961964*rho}
R44 n43 n44 {12.7573043048*rho}
R45 n44 n45 {15.8001170398*rho}
R46 n45 n46 {7.65652514382*rho}
R47 n46 n47 {11.6255186749*rho}
R48 n47 n48 {6.40164195833*rho}
R49 n48 n49 {6.97932177744*rho}
R50 n49 n50 {12.6010611294*rho}
R51 n50 n51 {13.9690739203*rho}
R52 n51 n52 {11.9654892787*rho}
R53 n52 n53 {11.3753812885*rho}
R54 n53 n54 {13.5966375169*rho}
R55 n54 n55 {15.3412838781*rho}
R56 n55 n56 {15.0177024823*rho}
R57 n56 n57 {13.7878063723*rho}
R58 n57 n58 {9.81974860215*rho}
R59 n58 n59 {13.3406745487*rho}
R60 n59 n60 {7.73083403755*rho}
R61 n60 n61 {14.7914818267*rho}
R62 n61 n62 {8.21440593124*rho}
R63 n62 n63 {15.5956726377*rho}
R64 n63 n64 {8.44563545481*rho}
R65 n64 n65 {8.04952426364*rho}
R66 n65 n66 {8.81060774637*rho}
R67 n66 n67 {10.3783498858*rho}
R68 n67 n68 {7.37652850221*rho}
R69 n68 n69 {8.04573081494*rho}
R70 n69 n70 {14.5827636631*rho}
R71 n70 n71 {15.0787799395*rho}
R72 n71 n72 {6.90434724524*rho}
R73 n72 n73 {9.91702052415*rho}
R74 n73 n74 {9.69046988679*rho}
R75 n74 n75 {13.9933640655*rho}
R76 n75 n76 {12.2248196296*rho}
R77 n76 n77 {9.56610846335*rho}
R78 n77 n78 {13.5762532299*rho}
R79 n78 n79 {11.6426310721*rho}
R80 n79 n80 {7.47303275656*rho}
R81 n80 n81 {13.6176801961*rho}
R82 n81 n82 {10.1728736321*rho}
R83 n82 n83 {14.6113546045*rho}
R84 n83 n84 {12.2755423401*rho}
R85 n84 n85 {6.85974493604*rho}
R86 n85 n86 {13.2389254138*rho}
R87 n86 n87 {11.3903709273*rho}
R88 n87 n88 {10.9729127386*rho}
R89 n88 n89 {9.68932312545*rho}
R90 n89 n90 {12.2509071013*rho}
R91 n90 n91 {5.93418931644*rho}
R92 n91 n92 {10.5752643248*rho}
R93 n92 n93 {15.1228884538*rho}
R94 n93 n94 {7.4256894455*rho}
R95 n94 n95 {6.7108585234*rho}
R96 n16 n96 {4.5*rho}
R97 n96 n97 {10.5870301031*rho}
R98 n97 n98 {11.6515339982*rho}
R99 n98 n99 {4.97137492754*rho}
R100 n99 n100 {7.94668173572*rho}
R101 n100 n101 {10.0873864921*rho}
R102 n101 n102 {4.69490033002*rho}
R103 n102 n103 {13.061291295*rho}
R104 n103 n104 {10.2819730454*rho}
R105 n104 n105 {8.87762535625*rho}
R106 n105 n106 {8.54695196715*rho}
R107 n106 n107 {5.83359367968*rho}
R108 n107 n108 {5.10353403174*rho}
R109 n108 n109 {10.6437978449*rho}
R110 n109 n110 {12.8340794942*rho}
R111 n110 n111 {11.6478381559*rho}
R112 n111 n112 {4.69975528652*rho}
R113 n112 n113 {4.85760651058*rho}
R114 n113 n114 {9.12687230908*rho}
R115 n114 n115 {9.67309773914*rho}
R116 n115 n116 {9.97126116727*rho}
R117 n116 ld1 {12.4018145304*rho}
R118 n20 n117 {4.5*rho}
R119 n117 n118 {12.4140306661*rho}
R120 n118 n119 {6.94878470508*rho}
R121 n119 n120 {8.07330848016*rho}
R122 n120 n121 {12.4501641247*rho}
R123 n121 n122 {10.0056377306*rho}
R124 n122 n123 {4.64650507376*rho}
R125 n123 n124 {11.7493333318*rho}
R126 n124 n125 {9.30803829636*rho}
R127 n125 n126 {5.78244636405*rho}
R128 n126 n127 {7.0662551767*rho}
R129 n127 n128 {8.98284128537*rho}
R130 n128 n129 {9.6088978051*rho}
R131 n129 n130 {7.59138756407*rho}
R132 n130 ld2 {10.3723693961*rho}
R133 n86 n131 {4.5*rho}
R134 n131 n132 {12.7673011662*rho}
R135 n132 n133 {11.7175117105*rho}
R136 n133 n134 {5.62802808741*rho}
R137 n134 n135 {5.22106216599*rho}
R138 n135 n136 {11.7178019869*rho}
R139 n136 n137 {9.58986692388*rho}
R140 n137 n138 {12.7799905737*rho}
R141 n138 n139 {8.10172654863*rho}
R142 n139 n140 {5.88083472254*rho}
R143 n140 n141 {4.64882566625*rho}
R144 n141 n142 {10.9824156407*rho}
R145 n142 n143 {5.05164245196*rho}
R146 n143 n144 {9.90302000368*rho}
R147 n144 n145 {9.20732947756*rho}
R148 n145 ld3 {10.7312143026*rho}
R149 n1 n146 {4.5*rho}
R150 n146 n147 {9.85486900799*rho}
R151 n147 n148 {12.5523395784*rho}
R152 n148 n149 {7.04418778592*rho}
R153 n149 n150 {5.93748493833*rho}
R154 n150 n151 {6.39894847155*rho}
R155 n151 n152 {14.3588833641*rho}
R156 n152 n153 {12.932081767*rho}
R157 n153 n154 {7.0246574762*rho}
R158 n154 n155 {5.17403270339*rho}
R159 n155 n156 {11.4115719629*rho}
R160 n156 n157 {8.2431822748*rho}
R161 n157 n158 {7.30090319735*rho}
R162 n158 n159 {7.01608025101*rho}
R163 n159 ld4 {9.750777221*rho}
R164 n23 n160 {4.5*rho}
R165 n160 n161 {11.2044337735*rho}
R166 n161 n162 {8.29226653347*rho}
R167 n162 n163 {10.892537363*rho}
R168 n163 n164 {11.083236999*rho}
R169 n164 n165 {10.8925867279*rho}
R170 n165 n166 {7.76681129624*rho}
R171 n166 n167 {8.42764925366*rho}
R172 n167 n168 {8.04620624558*rho}
R173 n168 n169 {4.04748488128*rho}
R174 n169 n170 {11.2526115274*rho}
R175 n170 n171 {5.06527645722*rho}
R176 n171 n172 {8.1955528863*rho}
R177 n172 n173 {9.20062525521*rho}
R178 n173 n174 {10.0070536151*rho}
R179 n174 n175 {8.10816580172*rho}
R180 n175 n176 {8.86192137577*rho}
R181 n176 n177 {10.3244899311*rho}
R182 n177 n178 {8.8962879523*rho}
R183 n178 ld5 {9.07765926708*rho}
R184 n52 n179 {4.5*rho}
R185 n179 n180 {9.18366241676*rho}
R186 n180 n181 {4.74774284463*rho}
R187 n181 n182 {5.8733304489*rho}
R188 n182 n183 {4.76536492732*rho}
R189 n183 n184 {12.3189409525*rho}
R190 n184 n185 {7.48147098419*rho}
R191 n185 n186 {9.20719732207*rho}
R192 n186 n187 {11.6067727185*rho}
R193 n187 n188 {10.7198835784*rho}
R194 n188 n189 {12.860599605*rho}
R195 n189 n190 {8.92472760271*rho}
R196 n190 n191 {10.8419781424*rho}
R197 n191 n192 {12.3325847198*rho}
R198 n192 n193 {5.4748917321*rho}
R199 n193 n194 {8.74485840541*rho}
R200 n194 n195 {5.3017468494*rho}
R201 n195 n196 {9.53029285028*rho}
R202 n196 n197 {7.33373409735*rho}
R203 n197 n198 {12.0868229489*rho}
R204 n198 n199 {8.73156523304*rho}
R205 n199 n200 {5.9771044048*rho}
R206 n200 ld6 {12.383298644*rho}
R207 n7 n201 {4.5*rho}
R208 n201 n202 {5.75751621632*rho}
R209 n202 n203 {8.51576454261*rho}
R210 n203 n204 {9.78323890068*rho}
R211 n204 n205 {5.82989160985*rho}
R212 n205 n206 {7.09134658816*rho}
R213 n206 n207 {8.82396291676*rho}
R214 n207 n208 {9.27899766819*rho}
R215 n208 n209 {10.3867850689*rho}
R216 n209 n210 {8.83624814722*rho}
R217 n210 n211 {9.09160765397*rho}
R218 n211 n212 {10.6581957398*rho}
R219 n212 n213 {9.43796516975*rho}
R220 n213 n214 {13.8455016499*rho}
R221 n214 n215 {14.1920847432*rho}
R222 n215 n216 {5.73485801258*rho}
R223 n216 n217 {7.33485508364*rho}
R224 n217 n218 {6.66713205138*rho}
R225 n218 ld7 {9.4483339513*rho}
R226 n6 n219 {4.5*rho}
R227 n219 n220 {9.70458924917*rho}
R228 n220 n221 {10.911384752*rho}
R229 n221 n222 {9.3373907673*rho}
R230 n222 n223 {8.64703929448*rho}
R231 n223 n224 {11.7947560345*rho}
R232 n224 n225 {9.0135311123*rho}
R233 n225 n226 {7.02059110858*rho}
R234 n226 n227 {6.35201849966*rho}
R235 n227 n228 {4.22867958478*rho}
R236 n228 n229 {11.39856886*rho}
R237 n229 n230 {9.88707104036*rho}
R238 n230 n231 {6.92273947676*rho}
R239 n231 ld8 {10.8530687916*rho}
R240 n72 n232 {4.5*rho}
R241 n232 n233 {8.17910499738*rho}
R242 n233 n234 {12.3366487767*rho}
R243 n234 n235 {11.799519454*rho}
R244 n235 n236 {8.01701710418*rho}
R245 n236 n237 {7.85569915177*rho}
R246 n237 n238 {5.52262315659*rho}
R247 n238 n239 {5.10493899239*rho}
R248 n239 n240 {7.26420312664*rho}
R249 n240 n241 {6.05565647961*rho}
R250 n241 n242 {4.81849079056*rho}
R251 n242 n243 {10.4697444895*rho}
R252 n243 n244 {12.3823442356*rho}
R253 n244 n245 {10.0622070392*rho}
R254 n245 n246 {11.9269122159*rho}
R255 n246 n247 {11.6128101824*rho}
R256 n247 n248 {9.71193294788*rho}
R257 n248 ld9 {8.66586114545*rho}
R258 n37 n249 {4.5*rho}
R259 n249 n250 {8.0853229339*rho}
R260 n250 n251 {6.61657620331*rho}
R261 n251 n252 {9.79911249728*rho}
R262 n252 n253 {11.4317334827*rho}
R263 n253 n254 {10.685056169*rho}
R264 n254 n255 {12.1865123101*rho}
R265 n255 n256 {8.2302264609*rho}
R266 n256 n257 {4.92350487387*rho}
R267 n257 n258 {7.01621759385*rho}
R268 n258 n259 {7.77464469065*rho}
R269 n259 n260 {10.3679424048*rho}
R270 n260 n261 {8.75675573432*rho}
R271 n261 n262 {11.3974170608*rho}
R272 n262 n263 {7.12730395556*rho}
R273 n263 ld10 {9.53024505757*rho}
R274 n48 n264 {4.5*rho}
R275 n264 n265 {10.0659479639*rho}
R276 n265 n266 {11.5852867509*rho}
R277 n266 n267 {11.5284264749*rho}
R278 n267 n268 {11.6644077566*rho}
R279 n268 n269 {5.90679089346*rho}
R280 n269 n270 {12.5700957627*rho}
R281 n270 n271 {8.92104250263*rho}
R282 n271 n272 {5.8172537991*rho}
R283 n272 n273 {5.01518793001*rho}
R284 n273 n274 {4.84481963033*rho}
R285 n274 n275 {9.6473490709*rho}
R286 n275 ld11 {9.57624860737*rho}
R287 n38 n276 {4.5*rho}
R288 n276 n277 {9.36977433423*rho}
R289 n277 n278 {6.09227709813*rho}
R290 n278 n279 {11.346576857*rho}
R291 n279 n280 {4.63303810379*rho}
R292 n280 n281 {10.6648650918*rho}
R293 n281 n282 {6.11515451364*rho}
R294 n282 n283 {6.0554273297*rho}
R295 n283 n284 {12.9239925038*rho}
R296 n284 n285 {13.1186376764*rho}
R297 n285 n286 {11.2161649069*rho}
R298 n286 n287 {6.69699608707*rho}
R299 n287 ld12 {8.9099526404*rho}
C1 drv 0 3.14075574774e-16
C2 n1 0 6.53137651713e-16
C3 n2 0 8.92208691104e-16
C4 n3 0 8.74227204048e-16
C5 n4 0 8.08324490573e-16
C6 n5 0 1.08653696381e-15
C7 n6 0 1.12952546686e-15
C8 n7 0 1.04018077182e-15
C9 n8 0 8.58137511064e-16
C10 n9 0 6.33058444051e-16
C11 n10 0 5.30208389986e-16
C12 n11 0 4.96390049792e-16
C13 n12 0 5.87306108549e-16
C14 n13 0 8.22275222008e-16
C15 n14 0 9.10464151986e-16
C16 n15 0 7.4798744417e-16
C17 n16 0 6.92389401824e-16
C18 n17 0 8.1055452975e-16
C19 n18 0 7.49237809064e-16
C20 n19 0 5.81199760262e-16
C21 n20 0 4.01731804601e-16
C22 n21 0 3.60439564247e-16
C23 n22 0 3.94790532565e-16
C24 n23 0 4.83173954433e-16
C25 n24 0 6.48642759988e-16
C26 n25 0 5.77576853171e-16
C27 n26 0 5.4241983781e-16
C28 n27 0 5.7369885208e-16
C29 n28 0 5.9274019658e-16
C30 n29 0 4.96152932456e-16
C31 n30 0 3.57049141067e-16
C32 n31 0 4.67729889064e-16
C33 n32 0 6.40511190754e-16
C34 n33 0 5.1823000598e-16
C35 n34 0 4.25586422139e-16
C36 n35 0 5.00022169875e-16
C37 n36 0 4.5404087969e-16
C38 n37 0 5.02816458163e-16
C39 n38 0 4.45571348942e-16
C40 n39 0 3.55969393618e-16
C41 n40 0 4.26829969751e-16
C42 n41 0 5.64436566986e-16
C43 n42 0 6.24391247411e-16
C44 n43 0 5.6708718062e-16
C45 n44 0 6.4177996316e-16
C46 n45 0 5.27148539596e-16
C47 n46 0 4.33331470035e-16
C48 n47 0 4.05130083263e-16
C49 n48 0 3.007146307e-16
C50 n49 0 4.40036138732e-16
C51 n50 0 5.97119049638e-16
C52 n51 0 5.82835642394e-16
C53 n52 0 5.24546767441e-16
C54 n53 0 5.61204077762e-16
C55 n54 0 6.50331061152e-16
C56 n55 0 6.82267103631e-16
C57 n56 0 6.47355312246e-16
C58 n57 0 5.30540050482e-16
C59 n58 0 5.20491515575e-16
C60 n59 0 4.73546677799e-16
C61 n60 0 5.06151128675e-16
C62 n61 0 5.17018592806e-16
C63 n62 0 5.35091427284e-16
C64 n63 0 7.18871221027e-16
C65 n64 0 7.19491754154e-16
C66 n65 0 7.35411245615e-16
C67 n66 0 8.3699079141e-16
C68 n67 0 7.74438611947e-16
C69 n68 0 6.72693602155e-16
C70 n69 0 9.87017735129e-16
C71 n70 0 1.29378777786e-15
C72 n71 0 9.58867874574e-16
C73 n72 0 7.33720413155e-16
C74 n73 0 8.55246503285e-16
C75 n74 0 1.03304990836e-15
C76 n75 0 1.14359407848e-15
C77 n76 0 9.50484466104e-16
C78 n77 0 1.00943177842e-15
C79 n78 0 1.10000628148e-15
C80 n79 0 8.33793836172e-16
C81 n80 0 9.19942232612e-16
C82 n81 0 1.03770485393e-15
C83 n82 0 1.08104729834e-15
C84 n83 0 1.17276225127e-15
C85 n84 0 8.34649778696e-16
C86 n85 0 8.76670964875e-16
C87 n86 0 1.07428942372e-15
C88 n87 0 9.75449675424e-16
C89 n88 0 9.01252766284e-16
C90 n89 0 9.56996779773e-16
C91 n90 0 7.93204015262e-16
C92 n91 0 7.20115231571e-16
C93 n92 0 1.12091118466e-15
C94 n93 0 9.83531905319e-16
C95 n94 0 6.16612986442e-16
C96 n95 0 2.92716618287e-16
C97 n96 0 2.61907737139e-16
C98 n97 0 5.5014975345e-16
C99 n98 0 4.11226606423e-16
C100 n99 0 3.19573946229e-16
C101 n100 0 4.46136636521e-16
C102 n101 0 3.65692290813e-16
C103 n102 0 4.39262373245e-16
C104 n103 0 5.77478431747e-16
C105 n104 0 4.73980617129e-16
C106 n105 0 4.31058717403e-16
C107 n106 0 3.55753798042e-16
C108 n107 0 2.70568643122e-16
C109 n108 0 3.89566102825e-16
C110 n109 0 5.80808561683e-16
C111 n110 0 6.05647059665e-16
C112 n111 0 4.04415701518e-16
C113 n112 0 2.36435239809e-16
C114 n113 0 3.45955680398e-16
C115 n114 0 4.65083934365e-16
C116 n115 0 4.85972887448e-16
C117 n116 0 5.53477374837e-16
C118 ld1 0 3.06802866189e-16
C119 n117 0 5.8912106557e-16
C120 n118 0 9.18883055046e-16
C121 n119 0 7.12889454069e-16
C122 n120 0 9.7396328198e-16
C123 n121 0 1.0656640275e-15
C124 n122 0 6.95333064168e-16
C125 n123 0 7.78081998682e-16
C126 n124 0 9.99300029565e-16
C127 n125 0 7.16135044468e-16
C128 n126 0 6.09748835528e-16
C129 n127 0 7.61626989932e-16
C130 n128 0 8.82290807743e-16
C131 n129 0 8.1625788733e-16
C132 n130 0 8.52489245969e-16
C133 ld2 0 4.92231852446e-16
C134 n131 0 6.05885893935e-16
C135 n132 0 1.16195290959e-15
C136 n133 0 8.2315109117e-16
C137 n134 0 5.1485514918e-16
C138 n135 0 8.03851864692e-16
C139 n136 0 1.01117815407e-15
C140 n137 0 1.06158544634e-15
C141 n138 0 9.90964157646e-16
C142 n139 0 6.63557358364e-16
C143 n140 0 4.99696264264e-16
C144 n141 0 7.41797227877e-16
C145 n142 0 7.60913328071e-16
C146 n143 0 7.09689456877e-16
C147 n144 0 9.06902016966e-16
C148 n145 0 9.46204860741e-16
C149 ld3 0 5.09261220214e-16
C150 n146 0 2.43795135797e-16
C151 n147 0 5.54321772895e-16
C152 n148 0 4.84789604618e-16
C153 n149 0 3.21147715116e-16
C154 n150 0 3.05185432295e-16
C155 n151 0 5.13518589352e-16
C156 n152 0 6.75138811563e-16
C157 n153 0 4.93700722953e-16
C158 n154 0 3.01777864979e-16
C159 n155 0 4.10303753263e-16
C160 n156 0 4.86230052834e-16
C161 n157 0 3.84538082185e-16
C162 n158 0 3.54181361636e-16
C163 n159 0 4.14787684236e-16
C164 ld4 0 2.41220056278e-16
C165 n160 0 5.31718354922e-16
C166 n161 0 9.25236707467e-16
C167 n162 0 9.10435330653e-16
C168 n163 0 1.04288381083e-15
C169 n164 0 1.0428861535e-15
C170 n165 0 8.85501634603e-16
C171 n166 0 7.68525397759e-16
C172 n167 0 7.81784383072e-16
C173 n168 0 5.73919011073e-16
C174 n169 0 7.26082393545e-16
C175 n170 0 7.74382778317e-16
C176 n171 0 6.29306799967e-16
C177 n172 0 8.25554187773e-16
C178 n173 0 9.11520886933e-16
C179 n174 0 8.59677058394e-16
C180 n175 0 8.05333586624e-16
C181 n176 0 9.10511612025e-16
C182 n177 0 9.12142514569e-16
C183 n178 0 8.52972835589e-16
C184 ld5 0 4.30790002388e-16
C185 n179 0 2.27190460288e-16
C186 n180 0 3.44642717705e-16
C187 n181 0 2.62749916189e-16
C188 n182 0 2.63185860902e-16
C189 n183 0 4.22640896453e-16
C190 n184 0 4.89833412603e-16
C191 n185 0 4.12853397919e-16
C192 n186 0 5.14907366948e-16
C193 n187 0 5.52329026332e-16
C194 n188 0 5.8334688114e-16
C195 n189 0 5.38937331452e-16
C196 n190 0 4.88999570413e-16
C197 n191 0 5.73305002374e-16
C198 n192 0 4.40531085322e-16
C199 n193 0 3.51775950848e-16
C200 n194 0 3.47492598106e-16
C201 n195 0 3.6692310469e-16
C202 n196 0 4.17191515833e-16
C203 n197 0 4.8043635471e-16
C204 n198 0 5.15016665343e-16
C205 n199 0 3.63871108671e-16
C206 n200 0 4.54209685684e-16
C207 ld6 0 3.06344810072e-16
C208 n201 0 1.42432582987e-16
C209 n202 0 3.53100220619e-16
C210 n203 0 4.52690748684e-16
C211 n204 0 3.86246156082e-16
C212 n205 0 3.19652652774e-16
C213 n206 0 3.93721625204e-16
C214 n207 0 4.47840933305e-16
C215 n208 0 4.8650288188e-16
C216 n209 0 4.75549902242e-16
C217 n210 0 4.43509095459e-16
C218 n211 0 4.88581430808e-16
C219 n212 0 4.97149812339e-16
C220 n213 0 5.75999127997e-16
C221 n214 0 6.93609136417e-16
C222 n215 0 4.92963601163e-16
C223 n216 0 3.23325705957e-16
C224 n217 0 3.46388810672e-16
C225 n218 0 3.98673206043e-16
C226 ld7 0 2.33738049369e-16
C227 n219 0 4.60541633346e-16
C228 n220 0 9.78353034397e-16
C229 n221 0 9.609272388e-16
C230 n222 0 8.53470310056e-16
C231 n223 0 9.70087199739e-16
C232 n224 0 9.87479459839e-16
C233 n225 0 7.60916371345e-16
C234 n226 0 6.3461145165e-16
C235 n227 0 5.02118312546e-16
C236 n228 0 7.41607742345e-16
C237 n229 0 1.01013274388e-15
C238 n230 0 7.97727486762e-16
C239 n231 0 8.43569940339e-16
C240 ld8 0 5.15043954952e-16
C241 n232 0 2.02339169797e-16
C242 n233 0 5.07529929954e-16
C243 n234 0 5.97093721556e-16
C244 n235 0 4.90232312303e-16
C245 n236 0 3.92667930131e-16
C246 n237 0 3.3096024932e-16
C247 n238 0 2.62910441042e-16
C248 n239 0 3.05994598219e-16
C249 n240 0 3.29513967042e-16
C250 n241 0 2.69010598543e-16
C251 n242 0 3.78208720295e-16
C252 n243 0 5.65327460919e-16
C253 n244 0 5.5524557673e-16
C254 n245 0 5.43978850505e-16
C255 n246 0 5.82338518559e-16
C256 n247 0 5.27543150808e-16
C257 n248 0 4.54639914848e-16
C258 ld9 0 2.14380809429e-16
C259 n249 0 2.00019137853e-16
C260 n250 0 3.63703616326e-16
C261 n251 0 4.06100279234e-16
C262 n252 0 5.25220271783e-16
C263 n253 0 5.47137230555e-16
C264 n254 0 5.6580936172e-16
C265 n255 0 5.05080442689e-16
C266 n256 0 3.25404195063e-16
C267 n257 0 2.95371380181e-16
C268 n258 0 3.65904435288e-16
C269 n259 0 4.48821235581e-16
C270 n260 0 4.73117235362e-16
C271 n261 0 4.9858494207e-16
C272 n262 0 4.58274673374e-16
C273 n263 0 4.12083551837e-16
C274 ld10 0 2.35764411085e-16
C275 n264 0 4.77690296565e-16
C276 n265 0 1.02748243573e-15
C277 n266 0 1.09688591329e-15
C278 n267 0 1.10064068501e-15
C279 n268 0 8.33859972677e-16
C280 n269 0 8.76840362977e-16
C281 n270 0 1.01988488797e-15
C282 n271 0 6.99421570276e-16
C283 n272 0 5.14065075704e-16
C284 n273 0 4.67917175066e-16
C285 n274 0 6.87741322484e-16
C286 n275 0 9.12276330942e-16
C287 ld11 0 4.54451091306e-16
C288 n276 0 2.31794598624e-16
C289 n277 0 3.82508679273e-16
C290 n278 0 4.31411900522e-16
C291 n279 0 3.95312448718e-16
C292 n280 0 3.78447890475e-16
C293 n281 0 4.15113296288e-16
C294 n282 0 3.01082505594e-16
C295 n283 0 4.69523261234e-16
C296 n284 0 6.44256819258e-16
C297 n285 0 6.02007646734e-16
C298 n286 0 4.43145567285e-16
C299 n287 0 3.86093227754e-16
C300 ld12 0 2.20419278242e-16
CC1 n18 agg1 {2.89352918204e-16*kappa}
CC2 n19 agg1 {5.4684818225e-16*kappa}
CC3 n20 agg1 {3.77987607908e-16*kappa}
CC4 n21 agg1 {3.39135928808e-16*kappa}
CC5 n22 agg1 {3.71456596964e-16*kappa}
CC6 n23 agg1 {4.54616152239e-16*kappa}
CC7 n24 agg1 {6.10304990611e-16*kappa}
CC8 n25 agg1 {5.43439405625e-16*kappa}
CC9 n26 agg1 {5.10360331513e-16*kappa}
CC10 n27 agg1 {5.39790612229e-16*kappa}
CC11 n28 agg1 {5.57706525722e-16*kappa}
CC12 n29 agg1 {4.66828012988e-16*kappa}
CC13 n30 agg1 {3.35945895226e-16*kappa}
CC14 n31 agg1 {4.4008490214e-16*kappa}
CC15 n32 agg1 {6.02654034504e-16*kappa}
CC16 n33 agg1 {4.87600229962e-16*kappa}
CC17 n34 agg1 {4.00432307873e-16*kappa}
CC18 n35 agg1 {4.70468560685e-16*kappa}
CC19 n36 agg1 {4.27204976158e-16*kappa}
CC20 n37 agg1 {4.73097693688e-16*kappa}
CC21 n38 agg1 {4.19236033618e-16*kappa}
CC22 n39 agg1 {3.34929965816e-16*kappa}
CC23 n40 agg1 {4.01602356104e-16*kappa}
CC24 n41 agg1 {5.31075770769e-16*kappa}
CC25 n42 agg1 {5.87486853927e-16*kappa}
CC26 n43 agg1 {5.33569720951e-16*kappa}
CC27 n44 agg1 {6.03847816627e-16*kappa}
CC28 n45 agg1 {4.95991637237e-16*kappa}
CC29 n46 agg1 {4.07719587829e-16*kappa}
CC30 n47 agg1 {3.81185032677e-16*kappa}
CC31 n48 agg1 {2.82941013431e-16*kappa}
CC32 n49 agg1 {4.14027979781e-16*kappa}
CC33 n50 agg1 {5.61826568433e-16*kappa}
CC34 n51 agg1 {5.48387376227e-16*kappa}
CC35 n52 agg1 {4.93543641779e-16*kappa}
CC36 n53 agg1 {5.2803433652e-16*kappa}
CC37 n54 agg1 {6.11893505413e-16*kappa}
CC38 n55 agg1 {6.41941980949e-16*kappa}
CC39 n56 agg1 {6.09093636949e-16*kappa}
CC40 n57 agg1 {4.99182694236e-16*kappa}
CC41 n58 agg1 {4.89728073942e-16*kappa}
CC42 n59 agg1 {4.45557891917e-16*kappa}
CC43 n60 agg1 {4.76235269841e-16*kappa}
CC44 n61 agg1 {4.86460416876e-16*kappa}
CC45 n62 agg1 {5.03465063744e-16*kappa}
CC46 n63 agg1 {3.29771121752e-16*kappa}
CC47 n96 agg2 {2.40511068109e-16*kappa}
CC48 n97 agg2 {5.05205024744e-16*kappa}
CC49 n98 agg2 {3.7763126598e-16*kappa}
CC50 n99 agg2 {2.93466210609e-16*kappa}
CC51 n100 agg2 {4.09689305648e-16*kappa}
CC52 n101 agg2 {3.35816896528e-16*kappa}
CC53 n102 agg2 {4.03376638366e-16*kappa}
CC54 n103 agg2 {5.30301074518e-16*kappa}
CC55 n104 agg2 {4.3525855988e-16*kappa}
CC56 n105 agg2 {3.95843183836e-16*kappa}
CC57 n106 agg2 {3.26690333343e-16*kappa}
CC58 n107 agg2 {2.48464417527e-16*kappa}
CC59 n108 agg2 {3.57740326853e-16*kappa}
CC60 n109 agg2 {5.33359148009e-16*kappa}
CC61 n110 agg2 {5.56168453855e-16*kappa}
CC62 n111 agg2 {3.71376780979e-16*kappa}
CC63 n112 agg2 {2.17119557773e-16*kappa}
CC64 n113 agg2 {3.17692677275e-16*kappa}
CC65 n114 agg2 {4.2708869557e-16*kappa}
CC66 n115 agg2 {4.46271116344e-16*kappa}
CC67 n116 agg2 {5.08260794623e-16*kappa}
CC68 ld1 agg2 {2.81738469631e-16*kappa}
CC69 n146 agg2 {2.23878183786e-16*kappa}
CC70 n147 agg2 {5.09036209206e-16*kappa}
CC71 n148 agg2 {4.4518450233e-16*kappa}
CC72 n149 agg2 {2.94911409747e-16*kappa}
CC73 n150 agg2 {2.80253172718e-16*kappa}
CC74 n151 agg2 {4.71566459884e-16*kappa}
CC75 n152 agg2 {6.19983046185e-16*kappa}
CC76 n153 agg2 {4.53367622892e-16*kappa}
CC77 n154 agg2 {2.77123988129e-16*kappa}
CC78 n155 agg2 {3.76783805718e-16*kappa}
CC79 n156 agg2 {4.4650727249e-16*kappa}
CC80 n157 agg2 {3.53123072595e-16*kappa}
CC81 n158 agg2 {3.25246357828e-16*kappa}
CC82 n159 agg2 {3.80901419958e-16*kappa}
CC83 ld4 agg2 {2.21513476534e-16*kappa}
CC84 n179 agg2 {2.08630034626e-16*kappa}
CC85 n180 agg2 {3.16486977654e-16*kappa}
CC86 n181 agg2 {2.41284444967e-16*kappa}
CC87 n182 agg2 {2.41684774983e-16*kappa}
CC88 n183 agg2 {3.88113060511e-16*kappa}
CC89 n184 agg2 {4.4981625418e-16*kappa}
CC90 n185 agg2 {3.79125156021e-16*kappa}
CC91 n186 agg2 {4.72841780677e-16*kappa}
CC92 n187 agg2 {5.0720626096e-16*kappa}
CC93 n188 agg2 {5.35690098329e-16*kappa}
CC94 n189 agg2 {4.94908606547e-16*kappa}
CC95 n190 agg2 {4.49050533098e-16*kappa}
CC96 n191 agg2 {5.26468595314e-16*kappa}
CC97 n192 agg2 {4.04541702446e-16*kappa}
CC98 n193 agg2 {3.23037458144e-16*kappa}
CC99 n194 agg2 {3.19104035808e-16*kappa}
CC100 n195 agg2 {3.36947158518e-16*kappa}
CC101 n196 agg2 {3.83108869463e-16*kappa}
CC102 n197 agg2 {4.4118689311e-16*kappa}
CC103 n198 agg2 {4.72942149891e-16*kappa}
CC104 n199 agg2 {3.34144496671e-16*kappa}
CC105 n200 agg2 {4.1710282347e-16*kappa}
CC106 ld6 agg2 {2.81317834612e-16*kappa}
CC107 n201 agg2 {1.30796489794e-16*kappa}
CC108 n202 agg2 {3.24253541107e-16*kappa}
CC109 n203 agg2 {4.15707976703e-16*kappa}
CC110 n204 agg2 {3.54691604636e-16*kappa}
CC111 n205 agg2 {2.93538487188e-16*kappa}
CC112 n206 agg2 {3.61556361984e-16*kappa}
CC113 n207 agg2 {4.11254369148e-16*kappa}
CC114 n208 agg2 {4.46757812646e-16*kappa}
CC115 n209 agg2 {4.36699641548e-16*kappa}
CC116 n210 agg2 {4.07276422721e-16*kappa}
CC117 n211 agg2 {4.48666553595e-16*kappa}
CC118 n212 agg2 {4.56534937387e-16*kappa}
CC119 n213 agg2 {5.28942623145e-16*kappa}
CC120 n214 agg2 {6.36944429638e-16*kappa}
CC121 n215 agg2 {4.52690720594e-16*kappa}
CC122 n216 agg2 {2.96911468658e-16*kappa}
CC123 n217 agg2 {3.1809042278e-16*kappa}
CC124 n218 agg2 {3.66103421225e-16*kappa}
CC125 ld7 agg2 {2.14642715505e-16*kappa}
CC126 n232 agg2 {1.8580898136e-16*kappa}
CC127 n233 agg2 {4.66067046678e-16*kappa}
CC128 n234 agg2 {5.48313884505e-16*kappa}
CC129 n235 agg2 {4.50182565592e-16*kappa}
CC130 n236 agg2 {3.60588748999e-16*kappa}
CC131 n237 agg2 {3.03922304607e-16*kappa}
CC132 n238 agg2 {2.41431855671e-16*kappa}
CC133 n239 agg2 {2.80996233472e-16*kappa}
CC134 n240 agg2 {3.02594177002e-16*kappa}
CC135 n241 agg2 {2.47033658093e-16*kappa}
CC136 n242 agg2 {3.47310790739e-16*kappa}
CC137 n243 agg2 {5.19142782654e-16*kappa}
CC138 n244 agg2 {5.09884542477e-16*kappa}
CC139 n245 agg2 {4.99538256459e-16*kappa}
CC140 n246 agg2 {5.34764114377e-16*kappa}
CC141 n247 agg2 {4.84445278556e-16*kappa}
CC142 n248 agg2 {4.17497904871e-16*kappa}
CC143 ld9 agg2 {1.96866873889e-16*kappa}
CC144 n249 agg2 {1.83678485457e-16*kappa}
CC145 n250 agg2 {3.33990687688e-16*kappa}
CC146 n251 agg2 {3.72923736369e-16*kappa}
CC147 n252 agg2 {4.82312168166e-16*kappa}
CC148 n253 agg2 {5.02438611247e-16*kappa}
CC149 n254 agg2 {5.19585314354e-16*kappa}
CC150 n255 agg2 {4.63817671365e-16*kappa}
CC151 n256 agg2 {2.98820154672e-16*kappa}
CC152 n257 agg2 {2.71240883955e-16*kappa}
CC153 n258 agg2 {3.36011709765e-16*kappa}
CC154 n259 agg2 {4.12154585194e-16*kappa}
CC155 n260 agg2 {4.3446571247e-16*kappa}
CC156 n261 agg2 {4.57852823556e-16*kappa}
CC157 n262 agg2 {4.20835720183e-16*kappa}
CC158 n263 agg2 {3.78418202857e-16*kappa}
CC159 ld10 agg2 {2.165035327e-16*kappa}
CC160 n276 agg2 {2.12858035833e-16*kappa}
CC161 n277 agg2 {3.51259462656e-16*kappa}
CC162 n278 agg2 {3.96167513502e-16*kappa}
CC163 n279 agg2 {3.63017222464e-16*kappa}
CC164 n280 agg2 {3.47530421805e-16*kappa}
CC165 n281 agg2 {3.81200430988e-16*kappa}
CC166 n282 agg2 {2.76485436438e-16*kappa}
CC167 n283 agg2 {4.31165349657e-16*kappa}
CC168 n284 agg2 {5.91623971972e-16*kappa}
CC169 n285 agg2 {5.52826364381e-16*kappa}
CC170 n286 agg2 {4.06942593143e-16*kappa}
CC171 n287 agg2 {3.54551169855e-16*kappa}
CC172 ld12 agg2 {2.02412027307e-16*kappa}
.ends tree_12
