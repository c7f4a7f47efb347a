* mesh_300: reference subcircuit of the full mesh net, in ohm and farad
* written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef; path path_overload
* rho scales every resistor and kappa every capacitor to an aggressor; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge; via 4.5 ohm in every column piece
* ports: drv (u1:Y), ld1 (u2:A), ld2 (load1_1:A), ld3 (load1_2:A), ld4 (load1_3:A), ld5 (load1_4:A), ld6 (load1_5:A), agg1 (net mesh_300_agg1), agg2 (net mesh_300_agg2)
.param rho=1 kappa=1
.subckt mesh_300 drv ld1 ld2 ld3 ld4 ld5 ld6 agg1 agg2
R1 drv n1 {17.8571428571*rho}
R2 drv n19 {22.3571428571*rho}
R3 n1 n2 {17.8571428571*rho}
R4 n1 n20 {22.3571428571*rho}
R5 n2 n3 {17.8571428571*rho}
R6 n2 n21 {22.3571428571*rho}
R7 n3 n4 {17.8571428571*rho}
R8 n3 n22 {22.3571428571*rho}
R9 n4 n5 {17.8571428571*rho}
R10 n4 n23 {22.3571428571*rho}
R11 n5 n6 {17.8571428571*rho}
R12 n5 n24 {22.3571428571*rho}
R13 n6 n7 {17.8571428571*rho}
R14 n6 n25 {22.3571428571*rho}
R15 n7 n8 {17.8571428571*rho}
R16 n7 n26 {22.3571428571*rho}
R17 n8 n9 {17.8571428571*rho}
R18 n8 n27 {22.3571428571*rho}
R19 n9 n10 {17.8571428571*rho}
R20 n9 n28 {22.3571428571*rho}
R21 n10 n11 {17.8571428571*rho}
R22 n10 n29 {22.3571428571*rho}
R23 n11 n12 {17.8571428571*rho}
R24 n11 n30 {22.3571428571*rho}
R25 n12 n13 {17.8571428571*rho}
R26 n12 n31 {22.3571428571*rho}
R27 n13 n14 {17.8571428571*rho}
R28 n13 n32 {22.3571428571*rho}
R29 n14 n15 {17.8571428571*rho}
R30 n14 n33 {22.3571428571*rho}
R31 n15 n16 {17.8571428571*rho}
R32 n15 n34 {22.3571428571*rho}
R33 n16 n17 {17.8571428571*rho}
R34 n16 n35 {22.3571428571*rho}
R35 n17 n18 {17.8571428571*rho}
R36 n17 n36 {22.3571428571*rho}
R37 n18 ld2 {17.8571428571*rho}
R38 n18 n37 {22.3571428571*rho}
R39 ld2 n38 {22.3571428571*rho}
R40 n19 n20 {17.8571428571*rho}
R41 n19 n39 {22.3571428571*rho}
R42 n20 n21 {17.8571428571*rho}
R43 n20 n40 {22.3571428571*rho}
R44 n21 n22 {17.8571428571*rho}
R45 n21 n41 {22.3571428571*rho}
R46 n22 n23 {17.8571428571*rho}
R47 n22 n42 {22.3571428571*rho}
R48 n23 n24 {17.8571428571*rho}
R49 n23 n43 {22.3571428571*rho}
R50 n24 n25 {17.8571428571*rho}
R51 n24 n44 {22.3571428571*rho}
R52 n25 n26 {17.8571428571*rho}
R53 n25 n45 {22.3571428571*rho}
R54 n26 n27 {17.8571428571*rho}
R55 n26 n46 {22.3571428571*rho}
R56 n27 n28 {17.8571428571*rho}
R57 n27 n47 {22.3571428571*rho}
R58 n28 n29 {17.8571428571*rho}
R59 n28 n48 {22.3571428571*rho}
R60 n29 n30 {17.8571428571*rho}
R61 n29 n49 {22.3571428571*rho}
R62 n30 n31 {17.8571428571*rho}
R63 n30 n50 {22.3571428571*rho}
R64 n31 n32 {17.8571428571*rho}
R65 n31 n51 {22.3571428571*rho}
R66 n32 n33 {17.8571428571*rho}
R67 n32 n52 {22.3571428571*rho}
R68 n33 n34 {17.8571428571*rho}
R69 n33 n53 {22.3571428571*rho}
R70 n34 n35 {17.8571428571*rho}
R71 n34 n54 {22.3571428571*rho}
R72 n35 n36 {17.8571428571*rho}
R73 n35 n55 {22.3571428571*rho}
R74 n36 n37 {17.8571428571*rho}
R75 n36 n56 {22.3571428571*rho}
R76 n37 n38 {17.8571428571*rho}
R77 n37 n57 {22.3571428571*rho}
R78 n38 n58 {22.3571428571*rho}
R79 n39 n40 {17.8571428571*rho}
R80 n39 n59 {22.3571428571*rho}
R81 n40 n41 {17.8571428571*rho}
R82 n40 n60 {22.3571428571*rho}
R83 n41 n42 {17.8571428571*rho}
R84 n41 n61 {22.3571428571*rho}
R85 n42 n43 {17.8571428571*rho}
R86 n42 n62 {22.3571428571*rho}
R87 n43 n44 {17.8571428571*rho}
R88 n43 n63 {22.3571428571*rho}
R89 n44 n45 {17.8571428571*rho}
R90 n44 n64 {22.3571428571*rho}
R91 n45 n46 {17.8571428571*rho}
R92 n45 n65 {22.3571428571*rho}
R93 n46 n47 {17.8571428571*rho}
R94 n46 n66 {22.3571428571*rho}
R95 n47 n48 {17.8571428571*rho}
R96 n47 n67 {22.3571428571*rho}
R97 n48 n49 {17.8571428571*rho}
R98 n48 n68 {22.3571428571*rho}
R99 n49 n50 {17.8571428571*rho}
R100 n49 n69 {22.3571428571*rho}
R101 n50 n51 {17.8571428571*rho}
R102 n50 n70 {22.3571428571*rho}
R103 n51 n52 {17.8571428571*rho}
R104 n51 n71 {22.3571428571*rho}
R105 n52 n53 {17.8571428571*rho}
R106 n52 n72 {22.3571428571*rho}
R107 n53 n54 {17.8571428571*rho}
R108 n53 n73 {22.3571428571*rho}
R109 n54 n55 {17.8571428571*rho}
R110 n54 ld5 {22.3571428571*rho}
R111 n55 n56 {17.8571428571*rho}
R112 n55 n74 {22.3571428571*rho}
R113 n56 n57 {17.8571428571*rho}
R114 n56 n75 {22.3571428571*rho}
R115 n57 n58 {17.8571428571*rho}
R116 n57 n76 {22.3571428571*rho}
R117 n58 n77 {22.3571428571*rho}
R118 n59 n60 {17.8571428571*rho}
R119 n59 n78 {22.3571428571*rho}
R120 n60 n61 {17.8571428571*rho}
R121 n60 n79 {22.3571428571*rho}
R122 n61 n62 {17.8571428571*rho}
R123 n61 n80 {22.3571428571*rho}
R124 n62 n63 {17.8571428571*rho}
R125 n62 n81 {22.3571428571*rho}
R126 n63 n64 {17.8571428571*rho}
R127 n63 n82 {22.3571428571*rho}
R128 n64 n65 {17.8571428571*rho}
R129 n64 n83 {22.3571428571*rho}
R130 n65 n66 {17.8571428571*rho}
R131 n65 n84 {22.3571428571*rho}
R132 n66 n67 {17.8571428571*rho}
R133 n66 n85 {22.3571428571*rho}
R134 n67 n68 {17.8571428571*rho}
R135 n67 n86 {22.3571428571*rho}
R136 n68 n69 {17.8571428571*rho}
R137 n68 n87 {22.3571428571*rho}
R138 n69 n70 {17.8571428571*rho}
R139 n69 n88 {22.3571428571*rho}
R140 n70 n71 {17.8571428571*rho}
R141 n70 n89 {22.3571428571*rho}
R142 n71 n72 {17.8571428571*rho}
R143 n71 n90 {22.3571428571*rho}
R144 n72 n73 {17.8571428571*rho}
R145 n72 n91 {22.3571428571*rho}
R146 n73 ld5 {17.8571428571*rho}
R147 n73 n92 {22.3571428571*rho}
R148 ld5 n74 {17.8571428571*rho}
R149 ld5 n93 {22.3571428571*rho}
R150 n74 n75 {17.8571428571*rho}
R151 n74 n94 {22.3571428571*rho}
R152 n75 n76 {17.8571428571*rho}
R153 n75 n95 {22.3571428571*rho}
R154 n76 n77 {17.8571428571*rho}
R155 n76 n96 {22.3571428571*rho}
R156 n77 n97 {22.3571428571*rho}
R157 n78 n79 {17.8571428571*rho}
R158 n78 n98 {22.3571428571*rho}
R159 n79 n80 {17.8571428571*rho}
R160 n79 n99 {22.3571428571*rho}
R161 n80 n81 {17.8571428571*rho}
R162 n80 n100 {22.3571428571*rho}
R163 n81 n82 {17.8571428571*rho}
R164 n81 n101 {22.3571428571*rho}
R165 n82 n83 {17.8571428571*rho}
R166 n82 n102 {22.3571428571*rho}
R167 n83 n84 {17.8571428571*rho}
R168 n83 n103 {22.3571428571*rho}
R169 n84 n85 {17.8571428571*rho}
R170 n84 n104 {22.3571428571*rho}
R171 n85 n86 {17.8571428571*rho}
R172 n85 n105 {22.3571428571*rho}
R173 n86 n87 {17.8571428571*rho}
R174 n86 n106 {22.3571428571*rho}
R175 n87 n88 {17.8571428571*rho}
R176 n87 n107 {22.3571428571*rho}
R177 n88 n89 {17.8571428571*rho}
R178 n88 n108 {22.3571428571*rho}
R179 n89 n90 {17.8571428571*rho}
R180 n89 n109 {22.3571428571*rho}
R181 n90 n91 {17.8571428571*rho}
R182 n90 n110 {22.3571428571*rho}
R183 n91 n92 {17.8571428571*rho}
R184 n91 n111 {22.3571428571*rho}
R185 n92 n93 {17.8571428571*rho}
R186 n92 n112 {22.3571428571*rho}
R187 n93 n94 {17.8571428571*rho}
R188 n93 n113 {22.3571428571*rho}
R189 n94 n95 {17.8571428571*rho}
R190 n94 n114 {22.3571428571*rho}
R191 n95 n96 {17.8571428571*rho}
R192 n95 n115 {22.3571428571*rho}
R193 n96 n97 {17.8571428571*rho}
R194 n96 n116 {22.3571428571*rho}
R195 n97 n117 {22.3571428571*rho}
R196 n98 n99 {17.8571428571*rho}
R197 n98 n118 {22.3571428571*rho}
R198 n99 n100 {17.8571428571*rho}
R199 n99 n119 {22.3571428571*rho}
R200 n100 n101 {17.8571428571*rho}
R201 n100 n120 {22.3571428571*rho}
R202 n101 n102 {17.8571428571*rho}
R203 n101 n121 {22.3571428571*rho}
R204 n102 n103 {17.8571428571*rho}
R205 n102 n122 {22.3571428571*rho}
R206 n103 n104 {17.8571428571*rho}
R207 n103 n123 {22.3571428571*rho}
R208 n104 n105 {17.8571428571*rho}
R209 n104 n124 {22.3571428571*rho}
R210 n105 n106 {17.8571428571*rho}
R211 n105 n125 {22.3571428571*rho}
R212 n106 n107 {17.8571428571*rho}
R213 n106 n126 {22.3571428571*rho}
R214 n107 n108 {17.8571428571*rho}
R215 n107 n127 {22.3571428571*rho}
R216 n108 n109 {17.8571428571*rho}
R217 n108 n128 {22.3571428571*rho}
R218 n109 n110 {17.8571428571*rho}
R219 n109 n129 {22.3571428571*rho}
R220 n110 n111 {17.8571428571*rho}
R221 n110 n130 {22.3571428571*rho}
R222 n111 n112 {17.8571428571*rho}
R223 n111 n131 {22.3571428571*rho}
R224 n112 n113 {17.8571428571*rho}
R225 n112 n132 {22.3571428571*rho}
R226 n113 n114 {17.8571428571*rho}
R227 n113 n133 {22.3571428571*rho}
R228 n114 n115 {17.8571428571*rho}
R229 n114 n134 {22.3571428571*rho}
R230 n115 n116 {17.8571428571*rho}
R231 n115 n135 {22.3571428571*rho}
R232 n116 n117 {17.8571428571*rho}
R233 n116 n136 {22.3571428571*rho}
R234 n117 n137 {22.3571428571*rho}
R235 n118 n119 {17.8571428571*rho}
R236 n118 n138 {22.3571428571*rho}
R237 n119 n120 {17.8571428571*rho}
R238 n119 n139 {22.3571428571*rho}
R239 n120 n121 {17.8571428571*rho}
R240 n120 n140 {22.3571428571*rho}
R241 n121 n122 {17.8571428571*rho}
R242 n121 n141 {22.3571428571*rho}
R243 n122 n123 {17.8571428571*rho}
R244 n122 n142 {22.3571428571*rho}
R245 n123 n124 {17.8571428571*rho}
R246 n123 n143 {22.3571428571*rho}
R247 n124 n125 {17.8571428571*rho}
R248 n124 n144 {22.3571428571*rho}
R249 n125 n126 {17.8571428571*rho}
R250 n125 n145 {22.3571428571*rho}
R251 n126 n127 {17.8571428571*rho}
R252 n126 n146 {22.3571428571*rho}
R253 n127 n128 {17.8571428571*rho}
R254 n127 n147 {22.3571428571*rho}
R255 n128 n129 {17.8571428571*rho}
R256 n128 ld4 {22.3571428571*rho}
R257 n129 n130 {17.8571428571*rho}
R258 n129 n148 {22.3571428571*rho}
R259 n130 n131 {17.8571428571*rho}
R260 n130 n149 {22.3571428571*rho}
R261 n131 n132 {17.8571428571*rho}
R262 n131 n150 {22.3571428571*rho}
R263 n132 n133 {17.8571428571*rho}
R264 n132 n151 {22.3571428571*rho}
R265 n133 n134 {17.8571428571*rho}
R266 n133 n152 {22.3571428571*rho}
R267 n134 n135 {17.8571428571*rho}
R268 n134 n153 {22.3571428571*rho}
R269 n135 n136 {17.8571428571*rho}
R270 n135 n154 {22.3571428571*rho}
R271 n136 n137 {17.8571428571*rho}
R272 n136 n155 {22.3571428571*rho}
R273 n137 n156 {22.3571428571*rho}
R274 n138 n139 {17.8571428571*rho}
R275 n138 n157 {22.3571428571*rho}
R276 n139 n140 {17.8571428571*rho}
R277 n139 n158 {22.3571428571*rho}
R278 n140 n141 {17.8571428571*rho}
R279 n140 n159 {22.3571428571*rho}
R280 n141 n142 {17.8571428571*rho}
R281 n141 n160 {22.3571428571*rho}
R282 n142 n143 {17.8571428571*rho}
R283 n142 n161 {22.3571428571*rho}
R284 n143 n144 {17.8571428571*rho}
R285 n143 n162 {22.3571428571*rho}
R286 n144 n145 {17.8571428571*rho}
R287 n144 n163 {22.3571428571*rho}
R288 n145 n146 {17.8571428571*rho}
R289 n145 n164 {22.3571428571*rho}
R290 n146 n147 {17.8571428571*rho}
R291 n146 n165 {22.3571428571*rho}
R292 n147 ld4 {17.8571428571*rho}
R293 n147 n166 {22.3571428571*rho}
R294 ld4 n148 {17.8571428571*rho}
R295 ld4 n167 {22.3571428571*rho}
R296 n148 n149 {17.8571428571*rho}
R297 n148 n168 {22.3571428571*rho}
R298 n149 n150 {17.8571428571*rho}
R299 n149 n169 {22.3571428571*rho}
R300 n150 n151 {17.8571428571*rho}
R301 n150 n170 {22.3571428571*rho}
R302 n151 n152 {17.8571428571*rho}
R303 n151 n171 {22.3571428571*rho}
R304 n152 n153 {17.8571428571*rho}
R305 n152 n172 {22.3571428571*rho}
R306 n153 n154 {17.8571428571*rho}
R307 n153 n173 {22.3571428571*rho}
R308 n154 n155 {17.8571428571*rho}
R309 n154 n174 {22.3571428571*rho}
R310 n155 n156 {17.8571428571*rho}
R311 n155 n175 {22.3571428571*rho}
R312 n156 n176 {22.3571428571*rho}
R313 n157 n158 {17.8571428571*rho}
R314 n157 n177 {22.3571428571*rho}
R315 n158 n159 {17.8571428571*rho}
R316 n158 n178 {22.3571428571*rho}
R317 n159 n160 {17.8571428571*rho}
R318 n159 n179 {22.3571428571*rho}
R319 n160 n161 {17.8571428571*rho}
R320 n160 n180 {22.3571428571*rho}
R321 n161 n162 {17.8571428571*rho}
R322 n161 n181 {22.3571428571*rho}
R323 n162 n163 {17.8571428571*rho}
R324 n162 n182 {22.3571428571*rho}
R325 n163 n164 {17.8571428571*rho}
R326 n163 n183 {22.3571428571*rho}
R327 n164 n165 {17.8571428571*rho}
R328 n164 n184 {22.3571428571*rho}
R329 n165 n166 {17.8571428571*rho}
R330 n165 n185 {22.3571428571*rho}
R331 n166 n167 {17.8571428571*rho}
R332 n166 n186 {22.3571428571*rho}
R333 n167 n168 {17.8571428571*rho}
R334 n167 n187 {22.3571428571*rho}
R335 n168 n169 {17.8571428571*rho}
R336 n168 n188 {22.3571428571*rho}
R337 n169 n170 {17.8571428571*rho}
R338 n169 n189 {22.3571428571*rho}
R339 n170 n171 {17.8571428571*rho}
R340 n170 n190 {22.3571428571*rho}
R341 n171 n172 {17.8571428571*rho}
R342 n171 n191 {22.3571428571*rho}
R343 n172 n173 {17.8571428571*rho}
R344 n172 n192 {22.3571428571*rho}
R345 n173 n174 {17.8571428571*rho}
R346 n173 n193 {22.3571428571*rho}
R347 n174 n175 {17.8571428571*rho}
R348 n174 n194 {22.3571428571*rho}
R349 n175 n176 {17.8571428571*rho}
R350 n175 n195 {22.3571428571*rho}
R351 n176 n196 {22.3571428571*rho}
R352 n177 n178 {17.8571428571*rho}
R353 n177 n197 {22.3571428571*rho}
R354 n178 n179 {17.8571428571*rho}
R355 n178 n198 {22.3571428571*rho}
R356 n179 n180 {17.8571428571*rho}
R357 n179 n199 {22.3571428571*rho}
R358 n180 n181 {17.8571428571*rho}
R359 n180 n200 {22.3571428571*rho}
R360 n181 n182 {17.8571428571*rho}
R361 n181 n201 {22.3571428571*rho}
R362 n182 n183 {17.8571428571*rho}
R363 n182 n202 {22.3571428571*rho}
R364 n183 n184 {17.8571428571*rho}
R365 n183 n203 {22.3571428571*rho}
R366 n184 n185 {17.8571428571*rho}
R367 n184 n204 {22.3571428571*rho}
R368 n185 n186 {17.8571428571*rho}
R369 n185 n205 {22.3571428571*rho}
R370 n186 n187 {17.8571428571*rho}
R371 n186 n206 {22.3571428571*rho}
R372 n187 n188 {17.8571428571*rho}
R373 n187 n207 {22.3571428571*rho}
R374 n188 n189 {17.8571428571*rho}
R375 n188 n208 {22.3571428571*rho}
R376 n189 n190 {17.8571428571*rho}
R377 n189 n209 {22.3571428571*rho}
R378 n190 n191 {17.8571428571*rho}
R379 n190 n210 {22.3571428571*rho}
R380 n191 n192 {17.8571428571*rho}
R381 n191 n211 {22.3571428571*rho}
R382 n192 n193 {17.8571428571*rho}
R383 n192 n212 {22.3571428571*rho}
R384 n193 n194 {17.8571428571*rho}
R385 n193 n213 {22.3571428571*rho}
R386 n194 n195 {17.8571428571*rho}
R387 n194 n214 {22.3571428571*rho}
R388 n195 n196 {17.8571428571*rho}
R389 n195 n215 {22.3571428571*rho}
R390 n196 n216 {22.3571428571*rho}
R391 n197 n198 {17.8571428571*rho}
R392 n197 n217 {22.3571428571*rho}
R393 n198 n199 {17.8571428571*rho}
R394 n198 n218 {22.3571428571*rho}
R395 n199 n200 {17.8571428571*rho}
R396 n199 n219 {22.3571428571*rho}
R397 n200 n201 {17.8571428571*rho}
R398 n200 n220 {22.3571428571*rho}
R399 n201 n202 {17.8571428571*rho}
R400 n201 ld6 {22.3571428571*rho}
R401 n202 n203 {17.8571428571*rho}
R402 n202 n221 {22.3571428571*rho}
R403 n203 n204 {17.8571428571*rho}
R404 n203 n222 {22.3571428571*rho}
R405 n204 n205 {17.8571428571*rho}
R406 n204 n223 {22.3571428571*rho}
R407 n205 n206 {17.8571428571*rho}
R408 n205 n224 {22.3571428571*rho}
R409 n206 n207 {17.8571428571*rho}
R410 n206 n225 {22.3571428571*rho}
R411 n207 n208 {17.8571428571*rho}
R412 n207 n226 {22.3571428571*rho}
R413 n208 n209 {17.8571428571*rho}
R414 n208 n227 {22.3571428571*rho}
R415 n209 n210 {17.8571428571*rho}
R416 n209 n228 {22.3571428571*rho}
R417 n210 n211 {17.8571428571*rho}
R418 n210 n229 {22.3571428571*rho}
R419 n211 n212 {17.8571428571*rho}
R420 n211 n230 {22.3571428571*rho}
R421 n212 n213 {17.8571428571*rho}
R422 n212 n231 {22.3571428571*rho}
R423 n213 n214 {17.8571428571*rho}
R424 n213 n232 {22.3571428571*rho}
R425 n214 n215 {17.8571428571*rho}
R426 n214 n233 {22.3571428571*rho}
R427 n215 n216 {17.8571428571*rho}
R428 n215 n234 {22.3571428571*rho}
R429 n216 n235 {22.3571428571*rho}
R430 n217 n218 {17.8571428571*rho}
R431 n217 n236 {22.3571428571*rho}
R432 n218 n219 {17.8571428571*rho}
R433 n218 n237 {22.3571428571*rho}
R434 n219 n220 {17.8571428571*rho}
R435 n219 n238 {22.3571428571*rho}
R436 n220 ld6 {17.8571428571*rho}
R437 n220 n239 {22.3571428571*rho}
R438 ld6 n221 {17.8571428571*rho}
R439 ld6 n240 {22.3571428571*rho}
R440 n221 n222 {17.8571428571*rho}
R441 n221 n241 {22.3571428571*rho}
R442 n222 n223 {17.8571428571*rho}
R443 n222 n242 {22.3571428571*rho}
R444 n223 n224 {17.8571428571*rho}
R445 n223 n243 {22.3571428571*rho}
R446 n224 n225 {17.8571428571*rho}
R447 n224 n244 {22.3571428571*rho}
R448 n225 n226 {17.8571428571*rho}
R449 n225 n245 {22.3571428571*rho}
R450 n226 n227 {17.8571428571*rho}
R451 n226 n246 {22.3571428571*rho}
R452 n227 n228 {17.8571428571*rho}
R453 n227 n247 {22.3571428571*rho}
R454 n228 n229 {17.8571428571*rho}
R455 n228 n248 {22.3571428571*rho}
R456 n229 n230 {17.8571428571*rho}
R457 n229 n249 {22.3571428571*rho}
R458 n230 n231 {17.8571428571*rho}
R459 n230 n250 {22.3571428571*rho}
R460 n231 n232 {17.8571428571*rho}
R461 n231 n251 {22.3571428571*rho}
R462 n232 n233 {17.8571428571*rho}
R463 n232 n252 {22.3571428571*rho}
R464 n233 n234 {17.8571428571*rho}
R465 n233 n253 {22.3571428571*rho}
R466 n234 n235 {17.8571428571*rho}
R467 n234 n254 {22.3571428571*rho}
R468 n235 n255 {22.3571428571*rho}
R469 n236 n237 {17.8571428571*rho}
R470 n236 n256 {22.3571428571*rho}
R471 n237 n238 {17.8571428571*rho}
R472 n237 n257 {22.3571428571*rho}
R473 n238 n239 {17.8571428571*rho}
R474 n238 n258 {22.3571428571*rho}
R475 n239 n240 {17.8571428571*rho}
R476 n239 n259 {22.3571428571*rho}
R477 n240 n241 {17.8571428571*rho}
R478 n240 n260 {22.3571428571*rho}
R479 n241 n242 {17.8571428571*rho}
R480 n241 n261 {22.3571428571*rho}
R481 n242 n243 {17.8571428571*rho}
R482 n242 n262 {22.3571428571*rho}
R483 n243 n244 {17.8571428571*rho}
R484 n243 n263 {22.3571428571*rho}
R485 n244 n245 {17.8571428571*rho}
R486 n244 n264 {22.3571428571*rho}
R487 n245 n246 {17.8571428571*rho}
R488 n245 n265 {22.3571428571*rho}
R489 n246 n247 {17.8571428571*rho}
R490 n246 n266 {22.3571428571*rho}
R491 n247 n248 {17.8571428571*rho}
R492 n247 n267 {22.3571428571*rho}
R493 n248 n249 {17.8571428571*rho}
R494 n248 n268 {22.3571428571*rho}
R495 n249 n250 {17.8571428571*rho}
R496 n249 n269 {22.3571428571*rho}
R497 n250 n251 {17.8571428571*rho}
R498 n250 n270 {22.3571428571*rho}
R499 n251 n252 {17.8571428571*rho}
R500 n251 n271 {22.3571428571*rho}
R501 n252 n253 {17.8571428571*rho}
R502 n252 n272 {22.3571428571*rho}
R503 n253 n254 {17.8571428571*rho}
R504 n253 n273 {22.3571428571*rho}
R505 n254 n255 {17.8571428571*rho}
R506 n254 n274 {22.3571428571*rho}
R507 n255 n275 {22.3571428571*rho}
R508 n256 n257 {17.8571428571*rho}
R509 n256 ld3 {22.3571428571*rho}
R510 n257 n258 {17.8571428571*rho}
R511 n257 n276 {22.3571428571*rho}
R512 n258 n259 {17.8571428571*rho}
R513 n258 n277 {22.3571428571*rho}
R514 n259 n260 {17.8571428571*rho}
R515 n259 n278 {22.3571428571*rho}
R516 n260 n261 {17.8571428571*rho}
R517 n260 n279 {22.3571428571*rho}
R518 n261 n262 {17.8571428571*rho}
R519 n261 n280 {22.3571428571*rho}
R520 n262 n263 {17.8571428571*rho}
R521 n262 n281 {22.3571428571*rho}
R522 n263 n264 {17.8571428571*rho}
R523 n263 n282 {22.3571428571*rho}
R524 n264 n265 {17.8571428571*rho}
R525 n264 n283 {22.3571428571*rho}
R526 n265 n266 {17.8571428571*rho}
R527 n265 n284 {22.3571428571*rho}
R528 n266 n267 {17.8571428571*rho}
R529 n266 n285 {22.3571428571*rho}
R530 n267 n268 {17.8571428571*rho}
R531 n267 n286 {22.3571428571*rho}
R532 n268 n269 {17.8571428571*rho}
R533 n268 n287 {22.3571428571*rho}
R534 n269 n270 {17.8571428571*rho}
R535 n269 n288 {22.3571428571*rho}
R536 n270 n271 {17.8571428571*rho}
R537 n270 n289 {22.3571428571*rho}
R538 n271 n272 {17.8571428571*rho}
R539 n271 n290 {22.3571428571*rho}
R540 n272 n273 {17.8571428571*rho}
R541 n272 n291 {22.3571428571*rho}
R542 n273 n274 {17.8571428571*rho}
R543 n273 n292 {22.3571428571*rho}
R544 n274 n275 {17.8571428571*rho}
R545 n274 n293 {22.3571428571*rho}
R546 n275 ld1 {22.3571428571*rho}
R547 ld3 n276 {17.8571428571*rho}
R548 n276 n277 {17.8571428571*rho}
R549 n277 n278 {17.8571428571*rho}
R550 n278 n279 {17.8571428571*rho}
R551 n279 n280 {17.8571428571*rho}
R552 n280 n281 {17.8571428571*rho}
R553 n281 n282 {17.8571428571*rho}
R554 n282 n283 {17.8571428571*rho}
R555 n283 n284 {17.8571428571*rho}
R556 n284 n285 {17.8571428571*rho}
R557 n285 n286 {17.8571428571*rho}
R558 n286 n287 {17.8571428571*rho}
R559 n287 n288 {17.8571428571*rho}
R560 n288 n289 {17.8571428571*rho}
R561 n289 n290 {17.8571428571*rho}
R562 n290 n291 {17.8571428571*rho}
R563 n291 n292 {17.8571428571*rho}
R564 n292 n293 {17.8571428571*rho}
R565 n293 ld1 {17.8571428571*rho}
C1 drv 0 8.4306898e-16
C2 n1 0 1.66241874e-15
C3 n19 0 1.6500482e-15
C4 n2 0 1.66241874e-15
C5 n20 0 3.25265796e-15
C6 n3 0 1.66241874e-15
C7 n21 0 3.25265796e-15
C8 n4 0 1.66241874e-15
C9 n22 0 3.25265796e-15
C10 n5 0 1.66241874e-15
C11 n23 0 3.25265796e-15
C12 n6 0 1.66241874e-15
C13 n24 0 3.25265796e-15
C14 n7 0 1.66241874e-15
C15 n25 0 3.25265796e-15
C16 n8 0 1.66241874e-15
C17 n26 0 3.25265796e-15
C18 n9 0 1.66241874e-15
C19 n27 0 3.25265796e-15
C20 n10 0 1.66241874e-15
C21 n28 0 3.25265796e-15
C22 n11 0 1.66241874e-15
C23 n29 0 3.25265796e-15
C24 n12 0 1.66241874e-15
C25 n30 0 3.25265796e-15
C26 n13 0 1.66241874e-15
C27 n31 0 3.25265796e-15
C28 n14 0 1.66241874e-15
C29 n32 0 3.25265796e-15
C30 n15 0 1.66241874e-15
C31 n33 0 3.25265796e-15
C32 n16 0 1.66241874e-15
C33 n34 0 3.25265796e-15
C34 n17 0 1.66241874e-15
C35 n35 0 3.25265796e-15
C36 n18 0 1.66241874e-15
C37 n36 0 3.25265796e-15
C38 ld2 0 1.22065898e-15
C39 n37 0 3.25265796e-15
C40 n38 0 2.4052282e-15
C41 n39 0 1.6500482e-15
C42 n40 0 3.25265796e-15
C43 n41 0 3.25265796e-15
C44 n42 0 3.25265796e-15
C45 n43 0 3.25265796e-15
C46 n44 0 3.25265796e-15
C47 n45 0 3.25265796e-15
C48 n46 0 3.25265796e-15
C49 n47 0 3.25265796e-15
C50 n48 0 3.25265796e-15
C51 n49 0 3.25265796e-15
C52 n50 0 3.25265796e-15
C53 n51 0 3.25265796e-15
C54 n52 0 3.25265796e-15
C55 n53 0 3.25265796e-15
C56 n54 0 3.25265796e-15
C57 n55 0 3.25265796e-15
C58 n56 0 3.25265796e-15
C59 n57 0 3.25265796e-15
C60 n58 0 2.4052282e-15
C61 n59 0 1.6500482e-15
C62 n60 0 3.25265796e-15
C63 n61 0 3.25265796e-15
C64 n62 0 3.25265796e-15
C65 n63 0 3.25265796e-15
C66 n64 0 3.25265796e-15
C67 n65 0 3.25265796e-15
C68 n66 0 3.25265796e-15
C69 n67 0 3.25265796e-15
C70 n68 0 3.25265796e-15
C71 n69 0 3.25265796e-15
C72 n70 0 3.25265796e-15
C73 n71 0 3.25265796e-15
C74 n72 0 3.25265796e-15
C75 n73 0 3.25265796e-15
C76 ld5 0 3.25265796e-15
C77 n74 0 3.25265796e-15
C78 n75 0 3.25265796e-15
C79 n76 0 3.25265796e-15
C80 n77 0 2.4052282e-15
C81 n78 0 1.6500482e-15
C82 n79 0 3.25265796e-15
C83 n80 0 3.25265796e-15
C84 n81 0 3.25265796e-15
C85 n82 0 3.25265796e-15
C86 n83 0 3.25265796e-15
C87 n84 0 3.25265796e-15
C88 n85 0 3.25265796e-15
C89 n86 0 3.25265796e-15
C90 n87 0 3.25265796e-15
C91 n88 0 3.25265796e-15
C92 n89 0 3.25265796e-15
C93 n90 0 3.25265796e-15
C94 n91 0 3.25265796e-15
C95 n92 0 3.25265796e-15
C96 n93 0 3.25265796e-15
C97 n94 0 3.25265796e-15
C98 n95 0 3.25265796e-15
C99 n96 0 3.25265796e-15
C100 n97 0 2.4052282e-15
C101 n98 0 1.6500482e-15
C102 n99 0 3.25265796e-15
C103 n100 0 3.25265796e-15
C104 n101 0 3.25265796e-15
C105 n102 0 3.25265796e-15
C106 n103 0 3.25265796e-15
C107 n104 0 3.25265796e-15
C108 n105 0 3.25265796e-15
C109 n106 0 3.25265796e-15
C110 n107 0 3.25265796e-15
C111 n108 0 3.25265796e-15
C112 n109 0 3.25265796e-15
C113 n110 0 3.25265796e-15
C114 n111 0 3.25265796e-15
C115 n112 0 3.25265796e-15
C116 n113 0 3.25265796e-15
C117 n114 0 3.25265796e-15
C118 n115 0 3.25265796e-15
C119 n116 0 3.25265796e-15
C120 n117 0 2.4052282e-15
C121 n118 0 1.6500482e-15
C122 n119 0 3.25265796e-15
C123 n120 0 3.25265796e-15
C124 n121 0 3.25265796e-15
C125 n122 0 3.25265796e-15
C126 n123 0 3.25265796e-15
C127 n124 0 3.25265796e-15
C128 n125 0 3.25265796e-15
C129 n126 0 3.25265796e-15
C130 n127 0 3.25265796e-15
C131 n128 0 3.25265796e-15
C132 n129 0 3.25265796e-15
C133 n130 0 3.25265796e-15
C134 n131 0 3.25265796e-15
C135 n132 0 3.25265796e-15
C136 n133 0 3.25265796e-15
C137 n134 0 3.25265796e-15
C138 n135 0 3.25265796e-15
C139 n136 0 3.25265796e-15
C140 n137 0 2.4052282e-15
C141 n138 0 1.6500482e-15
C142 n139 0 3.25265796e-15
C143 n140 0 3.25265796e-15
C144 n141 0 3.25265796e-15
C145 n142 0 3.25265796e-15
C146 n143 0 3.25265796e-15
C147 n144 0 3.25265796e-15
C148 n145 0 3.25265796e-15
C149 n146 0 3.25265796e-15
C150 n147 0 3.25265796e-15
C151 ld4 0 3.25265796e-15
C152 n148 0 3.25265796e-15
C153 n149 0 3.25265796e-15
C154 n150 0 3.25265796e-15
C155 n151 0 3.25265796e-15
C156 n152 0 3.25265796e-15
C157 n153 0 3.25265796e-15
C158 n154 0 3.25265796e-15
C159 n155 0 3.25265796e-15
C160 n156 0 2.4052282e-15
C161 n157 0 1.6500482e-15
C162 n158 0 3.25265796e-15
C163 n159 0 3.25265796e-15
C164 n160 0 3.25265796e-15
C165 n161 0 3.25265796e-15
C166 n162 0 3.25265796e-15
C167 n163 0 3.25265796e-15
C168 n164 0 3.25265796e-15
C169 n165 0 3.25265796e-15
C170 n166 0 3.25265796e-15
C171 n167 0 3.25265796e-15
C172 n168 0 3.25265796e-15
C173 n169 0 3.25265796e-15
C174 n170 0 3.25265796e-15
C175 n171 0 3.25265796e-15
C176 n172 0 3.25265796e-15
C177 n173 0 3.25265796e-15
C178 n174 0 3.25265796e-15
C179 n175 0 3.25265796e-15
C180 n176 0 2.4052282e-15
C181 n177 0 1.6500482e-15
C182 n178 0 3.25265796e-15
C183 n179 0 3.25265796e-15
C184 n180 0 3.25265796e-15
C185 n181 0 3.25265796e-15
C186 n182 0 3.25265796e-15
C187 n183 0 3.25265796e-15
C188 n184 0 3.25265796e-15
C189 n185 0 3.25265796e-15
C190 n186 0 3.25265796e-15
C191 n187 0 3.25265796e-15
C192 n188 0 3.25265796e-15
C193 n189 0 3.25265796e-15
C194 n190 0 3.25265796e-15
C195 n191 0 3.25265796e-15
C196 n192 0 3.25265796e-15
C197 n193 0 3.25265796e-15
C198 n194 0 3.25265796e-15
C199 n195 0 3.25265796e-15
C200 n196 0 2.4052282e-15
C201 n197 0 1.6500482e-15
C202 n198 0 3.25265796e-15
C203 n199 0 3.25265796e-15
C204 n200 0 3.25265796e-15
C205 n201 0 3.25265796e-15
C206 n202 0 3.25265796e-15
C207 n203 0 3.25265796e-15
C208 n204 0 3.25265796e-15
C209 n205 0 3.25265796e-15
C210 n206 0 3.25265796e-15
C211 n207 0 3.25265796e-15
C212 n208 0 3.25265796e-15
C213 n209 0 3.25265796e-15
C214 n210 0 3.25265796e-15
C215 n211 0 3.25265796e-15
C216 n212 0 3.25265796e-15
C217 n213 0 3.25265796e-15
C218 n214 0 3.25265796e-15
C219 n215 0 3.25265796e-15
C220 n216 0 2.4052282e-15
C221 n217 0 1.6500482e-15
C222 n218 0 3.25265796e-15
C223 n219 0 3.25265796e-15
C224 n220 0 3.25265796e-15
C225 ld6 0 3.25265796e-15
C226 n221 0 3.25265796e-15
C227 n222 0 3.25265796e-15
C228 n223 0 3.25265796e-15
C229 n224 0 3.25265796e-15
C230 n225 0 3.25265796e-15
C231 n226 0 3.25265796e-15
C232 n227 0 3.25265796e-15
C233 n228 0 3.25265796e-15
C234 n229 0 3.25265796e-15
C235 n230 0 3.25265796e-15
C236 n231 0 3.25265796e-15
C237 n232 0 3.25265796e-15
C238 n233 0 3.25265796e-15
C239 n234 0 3.25265796e-15
C240 n235 0 2.4052282e-15
C241 n236 0 1.6500482e-15
C242 n237 0 3.25265796e-15
C243 n238 0 3.25265796e-15
C244 n239 0 3.25265796e-15
C245 n240 0 3.25265796e-15
C246 n241 0 3.25265796e-15
C247 n242 0 3.25265796e-15
C248 n243 0 3.25265796e-15
C249 n244 0 3.25265796e-15
C250 n245 0 3.25265796e-15
C251 n246 0 3.25265796e-15
C252 n247 0 3.25265796e-15
C253 n248 0 3.25265796e-15
C254 n249 0 3.25265796e-15
C255 n250 0 3.25265796e-15
C256 n251 0 3.25265796e-15
C257 n252 0 3.25265796e-15
C258 n253 0 3.25265796e-15
C259 n254 0 3.25265796e-15
C260 n255 0 2.4052282e-15
C261 n256 0 1.6500482e-15
C262 n257 0 3.25265796e-15
C263 n258 0 3.25265796e-15
C264 n259 0 3.25265796e-15
C265 n260 0 3.25265796e-15
C266 n261 0 3.25265796e-15
C267 n262 0 3.25265796e-15
C268 n263 0 3.25265796e-15
C269 n264 0 3.25265796e-15
C270 n265 0 3.25265796e-15
C271 n266 0 3.25265796e-15
C272 n267 0 3.25265796e-15
C273 n268 0 3.25265796e-15
C274 n269 0 3.25265796e-15
C275 n270 0 3.25265796e-15
C276 n271 0 3.25265796e-15
C277 n272 0 3.25265796e-15
C278 n273 0 3.25265796e-15
C279 n274 0 3.25265796e-15
C280 n275 0 2.4052282e-15
C281 ld3 0 1.24873898e-15
C282 n276 0 2.47375874e-15
C283 n277 0 2.47375874e-15
C284 n278 0 2.47375874e-15
C285 n279 0 2.47375874e-15
C286 n280 0 2.47375874e-15
C287 n281 0 2.47375874e-15
C288 n282 0 2.47375874e-15
C289 n283 0 2.47375874e-15
C290 n284 0 2.47375874e-15
C291 n285 0 2.47375874e-15
C292 n286 0 2.47375874e-15
C293 n287 0 2.47375874e-15
C294 n288 0 2.47375874e-15
C295 n289 0 2.47375874e-15
C296 n290 0 2.47375874e-15
C297 n291 0 2.47375874e-15
C298 n292 0 2.47375874e-15
C299 n293 0 2.47375874e-15
C300 ld1 0 1.62632898e-15
CC1 drv agg1 {4.0567e-16*kappa}
CC2 n1 agg1 {8.1134e-16*kappa}
CC3 drv agg2 {3.7759e-16*kappa}
CC4 n19 agg2 {7.5518e-16*kappa}
CC5 n2 agg1 {8.1134e-16*kappa}
CC6 n3 agg1 {8.1134e-16*kappa}
CC7 n4 agg1 {8.1134e-16*kappa}
CC8 n5 agg1 {8.1134e-16*kappa}
CC9 n6 agg1 {8.1134e-16*kappa}
CC10 n7 agg1 {8.1134e-16*kappa}
CC11 n8 agg1 {8.1134e-16*kappa}
CC12 n9 agg1 {8.1134e-16*kappa}
CC13 n10 agg1 {8.1134e-16*kappa}
CC14 n11 agg1 {8.1134e-16*kappa}
CC15 n12 agg1 {8.1134e-16*kappa}
CC16 n13 agg1 {8.1134e-16*kappa}
CC17 n14 agg1 {8.1134e-16*kappa}
CC18 n15 agg1 {8.1134e-16*kappa}
CC19 n16 agg1 {8.1134e-16*kappa}
CC20 n17 agg1 {8.1134e-16*kappa}
CC21 n18 agg1 {8.1134e-16*kappa}
CC22 ld2 agg1 {4.0567e-16*kappa}
CC23 n39 agg2 {7.5518e-16*kappa}
CC24 n59 agg2 {7.5518e-16*kappa}
CC25 n78 agg2 {7.5518e-16*kappa}
CC26 n98 agg2 {7.5518e-16*kappa}
CC27 n118 agg2 {7.5518e-16*kappa}
CC28 n138 agg2 {7.5518e-16*kappa}
CC29 n157 agg2 {7.5518e-16*kappa}
CC30 n177 agg2 {7.5518e-16*kappa}
CC31 n197 agg2 {7.5518e-16*kappa}
CC32 n217 agg2 {7.5518e-16*kappa}
CC33 n236 agg2 {7.5518e-16*kappa}
CC34 n256 agg2 {7.5518e-16*kappa}
CC35 ld3 agg2 {3.7759e-16*kappa}
.ends mesh_300
