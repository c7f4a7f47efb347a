// written by arwire cases --seed 1
// ladder ladder_200; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "ladder_200"
*DATE "none"
*VENDOR "arwire"
*PROGRAM "arwire"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET ladder_200 84.74297600000001
*CONN
*I ladder_200_drv:Y O
*I ladder_200_ld1:A I
*CAP
1 ladder_200_drv:Y 0.29538857229981935
2 ladder_200:1 0.611361473562706
3 ladder_200:2 0.43074810903608435
4 ladder_200:3 0.25052099661779764
5 ladder_200:4 0.3246734900051008
6 ladder_200:5 0.3192888631028916
7 ladder_200:6 0.3718343131023496
8 ladder_200:7 0.40846128948654703
9 ladder_200:8 0.334849361495005
10 ladder_200:9 0.34099065160012826
11 ladder_200:10 0.3043973418540951
12 ladder_200:11 0.403799152955213
13 ladder_200:12 0.5252372995959873
14 ladder_200:13 0.4957129252847822
15 ladder_200:14 0.36029181228384477
16 ladder_200:15 0.321410131536646
17 ladder_200:16 0.46441483935084155
18 ladder_200:17 0.3354311209166174
19 ladder_200:18 0.17653549138846658
20 ladder_200:19 0.16090693639017306
21 ladder_200:20 0.1261265868091591
22 ladder_200:21 0.14863644888384708
23 ladder_200:22 0.18673596702435097
24 ladder_200:23 0.2149891715270248
25 ladder_200:24 0.26878212321366257
26 ladder_200:25 0.25200081431568
27 ladder_200:26 0.15319415855067844
28 ladder_200:27 0.21153140149949187
29 ladder_200:28 0.21615463262916385
30 ladder_200:29 0.13221106576174585
31 ladder_200:30 0.23539985612858408
32 ladder_200:31 0.3110023252366442
33 ladder_200:32 0.2394120670077537
34 ladder_200:33 0.16829588160443257
35 ladder_200:34 0.08066809156307704
36 ladder_200:35 0.01614233175415089
37 ladder_200:36 0.020703818861722408
38 ladder_200:37 0.02144791451666155
39 ladder_200:38 0.014036747279348945
40 ladder_200:39 0.018788486031222858
41 ladder_200:40 0.02384153799569291
42 ladder_200:41 0.01626483316180625
43 ladder_200:42 0.011502927681645157
44 ladder_200:43 0.01476916358709453
45 ladder_200:44 0.01457195680781531
46 ladder_200:45 0.01612283752172388
47 ladder_200:46 0.02102649134435086
48 ladder_200:47 0.015417856503856985
49 ladder_200:48 0.0172046166012818
50 ladder_200:49 0.024263342207534018
51 ladder_200:50 0.025272379600071365
52 ladder_200:51 0.024182883082438687
53 ladder_200:52 0.022102377414108275
54 ladder_200:53 0.017364548161442506
55 ladder_200:54 0.011107736342595586
56 ladder_200:55 0.010189486984651108
57 ladder_200:56 0.01898652605498384
58 ladder_200:57 0.02441266207949344
59 ladder_200:58 0.024248475750617733
60 ladder_200:59 0.021476878501866546
61 ladder_200:60 0.019684075525472987
62 ladder_200:61 0.017028001131872358
63 ladder_200:62 0.011519015660786926
64 ladder_200:63 0.013499336655996457
65 ladder_200:64 0.01709189090551738
66 ladder_200:65 0.01971326762354598
67 ladder_200:66 0.0192331687133106
68 ladder_200:67 0.017989750554887225
69 ladder_200:68 0.01870728955714107
70 ladder_200:69 0.023778396770393586
71 ladder_200:70 0.022678261513648636
72 ladder_200:71 0.02146995698575175
73 ladder_200:72 0.01770816740216714
74 ladder_200:73 0.01348176003822811
75 ladder_200:74 0.018201439946597307
76 ladder_200:75 0.020396866604161797
77 ladder_200:76 0.017493009716154077
78 ladder_200:77 0.015425752312786804
79 ladder_200:78 0.021944578868803903
80 ladder_200:79 0.024278675099209734
81 ladder_200:80 0.02089256798311656
82 ladder_200:81 0.015434689953217857
83 ladder_200:82 0.010451582075183005
84 ladder_200:83 0.011818031829481813
85 ladder_200:84 0.01261907135160176
86 ladder_200:85 0.019842763272363197
87 ladder_200:86 0.018579420418884857
88 ladder_200:87 0.012800231050583482
89 ladder_200:88 0.013320954113929674
90 ladder_200:89 0.01588519876277998
91 ladder_200:90 0.01577400034660945
92 ladder_200:91 0.010427899423683117
93 ladder_200:92 0.010740371817160154
94 ladder_200:93 0.012642513472756273
95 ladder_200:94 0.01728541657261804
96 ladder_200:95 0.02227669412852979
97 ladder_200:96 0.01938510463506699
98 ladder_200:97 0.014500317994671007
99 ladder_200:98 0.01971257615504696
100 ladder_200:99 0.024040865663098942
101 ladder_200:100 0.017515683216978477
102 ladder_200:101 0.018080600884973298
103 ladder_200:102 0.02466909248071014
104 ladder_200:103 0.09005149167584522
105 ladder_200:104 0.2066184810737035
106 ladder_200:105 0.2087842788284962
107 ladder_200:106 0.1648846224562887
108 ladder_200:107 0.19891650562848975
109 ladder_200:108 0.23082644094538446
110 ladder_200:109 0.22911235272927905
111 ladder_200:110 0.23127851535728539
112 ladder_200:111 0.20084067532602734
113 ladder_200:112 0.22802377775224492
114 ladder_200:113 0.23542905775617556
115 ladder_200:114 0.25078175305844763
116 ladder_200:115 0.2779496950841357
117 ladder_200:116 0.20822877021109248
118 ladder_200:117 0.16921575374245826
119 ladder_200:118 0.18999695543697842
120 ladder_200:119 0.21311289381235637
121 ladder_200:120 0.22889913093638095
122 ladder_200:121 0.3478544277132445
123 ladder_200:122 0.3372026190689292
124 ladder_200:123 0.4106938553966149
125 ladder_200:124 0.41392533796652364
126 ladder_200:125 0.41271753680357154
127 ladder_200:126 0.579861927939892
128 ladder_200:127 0.6010302651169226
129 ladder_200:128 0.5684505405750132
130 ladder_200:129 0.4008045933304175
131 ladder_200:130 0.3519462670418106
132 ladder_200:131 0.4131771861761785
133 ladder_200:132 0.4549928550229376
134 ladder_200:133 0.4421903130659206
135 ladder_200:134 0.4517095902625421
136 ladder_200:135 0.41278701563435066
137 ladder_200:136 0.34199878570834474
138 ladder_200:137 0.4165377758650984
139 ladder_200:138 0.43285530358681157
140 ladder_200:139 0.3404435847100588
141 ladder_200:140 0.45863587242233456
142 ladder_200:141 0.5835468021134054
143 ladder_200:142 0.5543833270618692
144 ladder_200:143 0.4810678999936552
145 ladder_200:144 0.5056343269788576
146 ladder_200:145 0.6055566037370508
147 ladder_200:146 0.6131575866720396
148 ladder_200:147 0.4780821490481605
149 ladder_200:148 0.3677609642781693
150 ladder_200:149 0.4091486381684619
151 ladder_200:150 0.4391757478204952
152 ladder_200:151 0.409389394081227
153 ladder_200:152 0.29663356035706706
154 ladder_200:153 0.34635392846644086
155 ladder_200:154 0.46472686728605356
156 ladder_200:155 0.4443901704070094
157 ladder_200:156 0.5208093753765308
158 ladder_200:157 0.5256350751033554
159 ladder_200:158 0.3746218962836567
160 ladder_200:159 0.464205245100929
161 ladder_200:160 0.5008535003611884
162 ladder_200:161 0.38211130018232375
163 ladder_200:162 0.3425367677724047
164 ladder_200:163 0.4905445471246297
165 ladder_200:164 0.6388393024505568
166 ladder_200:165 0.5727527030911099
167 ladder_200:166 0.42276184300920244
168 ladder_200:167 0.4370659037902873
169 ladder_200:168 0.42345004324455143
170 ladder_200:169 0.3379569755430001
171 ladder_200:170 0.409324896785373
172 ladder_200:171 0.4266876210570707
173 ladder_200:172 0.3848041079918676
174 ladder_200:173 0.5106419306748607
175 ladder_200:174 0.47093147582435574
176 ladder_200:175 0.39179156604504867
177 ladder_200:176 0.36287587448115766
178 ladder_200:177 0.24822231355555655
179 ladder_200:178 0.2858764879801299
180 ladder_200:179 0.48352460719519375
181 ladder_200:180 0.5969405908404682
182 ladder_200:181 0.569785491370912
183 ladder_200:182 0.42111845820056076
184 ladder_200:183 0.38013819364151835
185 ladder_200:184 0.46588784715333575
186 ladder_200:185 0.40768554709686544
187 ladder_200:186 0.4666125383366828
188 ladder_200:187 0.4428718310808606
189 ladder_200:188 0.40009349841119957
190 ladder_200:189 0.38964104494996155
191 ladder_200:190 0.3628338935639941
192 ladder_200:191 0.4227015305033619
193 ladder_200:192 0.3714161317478042
194 ladder_200:193 0.31494428504656036
195 ladder_200:194 0.37259895030681833
196 ladder_200:195 0.41576685662148316
197 ladder_200:196 0.4991326594229909
198 ladder_200:197 0.536511769176174
199 ladder_200:198 0.48434991953806966
200 ladder_200:199 0.5341845816640638
201 ladder_200_ld1:A 0.30084477820630257
202 ladder_200:17 ladder_200_agg1:1 0.06900275056408141
203 ladder_200:18 ladder_200_agg1:2 0.16211334593164223
204 ladder_200:19 ladder_200_agg1:3 0.14776157268240436
205 ladder_200:20 ladder_200_agg1:4 0.11582261922378712
206 ladder_200:21 ladder_200_agg1:5 0.13649352810837784
207 ladder_200:22 ladder_200_agg1:6 0.17148048917531208
208 ladder_200:23 ladder_200_agg1:7 0.19742553557473896
209 ladder_200:24 ladder_200_agg1:8 0.24682384815694047
210 ladder_200:25 ladder_200_agg1:9 0.23141349575036413
211 ladder_200:26 ladder_200_agg1:10 0.14067889365761543
212 ladder_200:27 ladder_200_agg1:11 0.1942502496069331
213 ladder_200:28 ladder_200_agg1:12 0.19849578381397368
214 ladder_200:29 ladder_200_agg1:13 0.12141002396317727
215 ladder_200:30 ladder_200_agg1:14 0.2161687602231645
216 ladder_200:31 ladder_200_agg1:15 0.2855948520045136
217 ladder_200:32 ladder_200_agg1:16 0.2198531917507277
218 ladder_200:33 ladder_200_agg1:17 0.15454687473225304
219 ladder_200:34 ladder_200_agg1:18 0.15968532404889707
220 ladder_200:34 ladder_200_agg2:1 0.09322337299521663
221 ladder_200:35 ladder_200_agg1:19 0.18144924551192337
222 ladder_200:35 ladder_200_agg2:2 0.18144924551192337
223 ladder_200:36 ladder_200_agg1:20 0.23272302718651855
224 ladder_200:36 ladder_200_agg2:3 0.23272302718651855
225 ladder_200:37 ladder_200_agg1:21 0.24108709733658773
226 ladder_200:37 ladder_200_agg2:4 0.24108709733658773
227 ladder_200:38 ladder_200_agg1:22 0.15778124511810238
228 ladder_200:38 ladder_200_agg2:5 0.15778124511810238
229 ladder_200:39 ladder_200_agg1:23 0.21119356649327056
230 ladder_200:39 ladder_200_agg2:6 0.21119356649327056
231 ladder_200:40 ladder_200_agg1:24 0.26799282452176854
232 ladder_200:40 ladder_200_agg2:7 0.26799282452176854
233 ladder_200:41 ladder_200_agg1:25 0.1828262329466846
234 ladder_200:41 ladder_200_agg2:8 0.1828262329466846
235 ladder_200:42 ladder_200_agg1:26 0.12929963160223262
236 ladder_200:42 ladder_200_agg2:9 0.12929963160223262
237 ladder_200:43 ladder_200_agg1:27 0.16601403257812292
238 ladder_200:43 ladder_200_agg2:10 0.16601403257812292
239 ladder_200:44 ladder_200_agg1:28 0.16379731309452977
240 ladder_200:44 ladder_200_agg2:11 0.16379731309452977
241 ladder_200:45 ladder_200_agg1:29 0.18123011894337138
242 ladder_200:45 ladder_200_agg2:12 0.18123011894337138
243 ladder_200:46 ladder_200_agg1:30 0.23635005452136046
244 ladder_200:46 ladder_200_agg2:13 0.23635005452136046
245 ladder_200:47 ladder_200_agg1:31 0.17330572017989762
246 ladder_200:47 ladder_200_agg2:14 0.17330572017989762
247 ladder_200:48 ladder_200_agg1:32 0.1933899481914534
248 ladder_200:48 ladder_200_agg2:15 0.1933899481914534
249 ladder_200:49 ladder_200_agg1:33 0.27273415044406846
250 ladder_200:49 ladder_200_agg2:16 0.27273415044406846
251 ladder_200:50 ladder_200_agg1:34 0.2840763206062038
252 ladder_200:50 ladder_200_agg2:17 0.2840763206062038
253 ladder_200:51 ladder_200_agg1:35 0.2718297428426485
254 ladder_200:51 ladder_200_agg2:18 0.2718297428426485
255 ladder_200:52 ladder_200_agg1:36 0.2484436428943086
256 ladder_200:52 ladder_200_agg2:19 0.2484436428943086
257 ladder_200:53 ladder_200_agg1:37 0.1951876724215506
258 ladder_200:53 ladder_200_agg2:20 0.1951876724215506
259 ladder_200:54 ladder_200_agg1:38 0.1248574499276457
260 ladder_200:54 ladder_200_agg2:21 0.1248574499276457
261 ladder_200:55 ladder_200_agg1:39 0.1145357903478276
262 ladder_200:55 ladder_200_agg2:22 0.1145357903478276
263 ladder_200:56 ladder_200_agg1:40 0.21341965213194253
264 ladder_200:56 ladder_200_agg2:23 0.21341965213194253
265 ladder_200:57 ladder_200_agg1:41 0.2744125930953296
266 ladder_200:57 ladder_200_agg2:24 0.2744125930953296
267 ladder_200:58 ladder_200_agg1:42 0.2725670427775938
268 ladder_200:58 ladder_200_agg2:25 0.2725670427775938
269 ladder_200:59 ladder_200_agg1:43 0.24141266946225748
270 ladder_200:59 ladder_200_agg2:26 0.24141266946225748
271 ladder_200:60 ladder_200_agg1:44 0.22126051595850527
272 ladder_200:60 ladder_200_agg2:27 0.22126051595850527
273 ladder_200:61 ladder_200_agg1:45 0.19140468706820601
274 ladder_200:61 ladder_200_agg2:28 0.19140468706820601
275 ladder_200:62 ladder_200_agg1:46 0.12948046989260753
276 ladder_200:62 ladder_200_agg2:29 0.12948046989260753
277 ladder_200:63 ladder_200_agg1:47 0.15174043554842376
278 ladder_200:63 ladder_200_agg2:30 0.15174043554842376
279 ladder_200:64 ladder_200_agg1:48 0.19212284547309913
280 ladder_200:64 ladder_200_agg2:31 0.19212284547309913
281 ladder_200:65 ladder_200_agg1:49 0.22158865220616308
282 ladder_200:65 ladder_200_agg2:32 0.22158865220616308
283 ladder_200:66 ladder_200_agg1:50 0.21619205979559603
284 ladder_200:66 ladder_200_agg2:33 0.21619205979559603
285 ladder_200:67 ladder_200_agg1:51 0.20221531280898236
286 ladder_200:67 ladder_200_agg2:34 0.20221531280898236
287 ladder_200:68 ladder_200_agg1:52 0.21028087065819828
288 ladder_200:68 ladder_200_agg2:35 0.21028087065819828
289 ladder_200:69 ladder_200_agg1:53 0.2672830802378726
290 ladder_200:69 ladder_200_agg2:36 0.2672830802378726
291 ladder_200:70 ladder_200_agg1:54 0.25491691682742806
292 ladder_200:70 ladder_200_agg2:37 0.25491691682742806
293 ladder_200:71 ladder_200_agg1:55 0.2413348675748997
294 ladder_200:71 ladder_200_agg2:38 0.2413348675748997
295 ladder_200:72 ladder_200_agg1:56 0.19905015356259342
296 ladder_200:72 ladder_200_agg2:39 0.19905015356259342
297 ladder_200:73 ladder_200_agg1:57 0.1515428640896475
298 ladder_200:73 ladder_200_agg2:40 0.1515428640896475
299 ladder_200:74 ladder_200_agg1:58 0.20459482532264356
300 ladder_200:74 ladder_200_agg2:41 0.20459482532264356
301 ladder_200:75 ladder_200_agg1:59 0.22927270437127636
302 ladder_200:75 ladder_200_agg2:42 0.22927270437127636
303 ladder_200:76 ladder_200_agg1:60 0.19663165539344746
304 ladder_200:76 ladder_200_agg2:43 0.19663165539344746
305 ladder_200:77 ladder_200_agg1:61 0.17339447368805505
306 ladder_200:77 ladder_200_agg2:44 0.17339447368805505
307 ladder_200:78 ladder_200_agg1:62 0.24666989499812902
308 ladder_200:78 ladder_200_agg2:45 0.24666989499812902
309 ladder_200:79 ladder_200_agg1:63 0.2729065011099107
310 ladder_200:79 ladder_200_agg2:46 0.2729065011099107
311 ladder_200:80 ladder_200_agg1:64 0.23484467765124775
312 ladder_200:80 ladder_200_agg2:47 0.23484467765124775
313 ladder_200:81 ladder_200_agg1:65 0.17349493799132737
314 ladder_200:81 ladder_200_agg2:48 0.17349493799132737
315 ladder_200:82 ladder_200_agg1:66 0.11748189238275591
316 ladder_200:82 ladder_200_agg2:49 0.11748189238275591
317 ladder_200:83 ladder_200_agg1:67 0.13284158642966554
318 ladder_200:83 ladder_200_agg2:50 0.13284158642966554
319 ladder_200:84 ladder_200_agg1:68 0.14184573893548436
320 ladder_200:84 ladder_200_agg2:51 0.14184573893548436
321 ladder_200:85 ladder_200_agg1:69 0.22304425900032523
322 ladder_200:85 ladder_200_agg2:52 0.22304425900032523
323 ladder_200:86 ladder_200_agg1:70 0.20884354679357853
324 ladder_200:86 ladder_200_agg2:53 0.20884354679357853
325 ladder_200:87 ladder_200_agg1:71 0.14388207985562113
326 ladder_200:87 ladder_200_agg2:54 0.14388207985562113
327 ladder_200:88 ladder_200_agg1:72 0.1497353114955004
328 ladder_200:88 ladder_200_agg2:55 0.1497353114955004
329 ladder_200:89 ladder_200_agg1:73 0.1785589203723426
330 ladder_200:89 ladder_200_agg2:56 0.1785589203723426
331 ladder_200:90 ladder_200_agg1:74 0.17730898516945126
332 ladder_200:90 ladder_200_agg2:57 0.17730898516945126
333 ladder_200:91 ladder_200_agg1:75 0.11721568553532995
334 ladder_200:91 ladder_200_agg2:58 0.11721568553532995
335 ladder_200:92 ladder_200_agg1:76 0.12072805790527173
336 ladder_200:92 ladder_200_agg2:59 0.12072805790527173
337 ladder_200:93 ladder_200_agg1:77 0.14210924208121742
338 ladder_200:93 ladder_200_agg2:60 0.14210924208121742
339 ladder_200:94 ladder_200_agg1:78 0.19429818710387542
340 ladder_200:94 ladder_200_agg2:61 0.19429818710387542
341 ladder_200:95 ladder_200_agg1:79 0.2504030646676697
342 ladder_200:95 ladder_200_agg2:62 0.2504030646676697
343 ladder_200:96 ladder_200_agg1:80 0.21789990837588347
344 ladder_200:96 ladder_200_agg2:63 0.21789990837588347
345 ladder_200:97 ladder_200_agg1:81 0.16299205095567793
346 ladder_200:97 ladder_200_agg2:64 0.16299205095567793
347 ladder_200:98 ladder_200_agg1:82 0.2215808796960107
348 ladder_200:98 ladder_200_agg2:65 0.2215808796960107
349 ladder_200:99 ladder_200_agg1:83 0.27023338402775043
350 ladder_200:99 ladder_200_agg2:66 0.27023338402775043
351 ladder_200:100 ladder_200_agg1:84 0.1968865187973447
352 ladder_200:100 ladder_200_agg2:67 0.1968865187973447
353 ladder_200:101 ladder_200_agg1:85 0.20323652362906036
354 ladder_200:101 ladder_200_agg2:68 0.20323652362906036
355 ladder_200:102 ladder_200_agg1:86 0.2772950207108521
356 ladder_200:102 ladder_200_agg2:69 0.2772950207108521
357 ladder_200:103 ladder_200_agg1:87 0.13995651261541572
358 ladder_200:103 ladder_200_agg2:70 0.21121739811891382
359 ladder_200:104 ladder_200_agg2:71 0.18973869239961855
360 ladder_200:105 ladder_200_agg2:72 0.19172755434391775
361 ladder_200:106 ladder_200_agg2:73 0.15141429991686578
362 ladder_200:107 ladder_200_agg2:74 0.18266593326270697
363 ladder_200:108 ladder_200_agg2:75 0.21196897222670102
364 ladder_200:109 ladder_200_agg2:76 0.21039491720949555
365 ladder_200:110 ladder_200_agg2:77 0.212384114218529
366 ladder_200:111 ladder_200_agg2:78 0.18443290706131654
367 ladder_200:112 ladder_200_agg2:79 0.20939527384919165
368 ladder_200:113 ladder_200_agg2:80 0.21619557621080682
369 ladder_200:114 ladder_200_agg2:81 0.2302940262445372
370 ladder_200:115 ladder_200_agg2:82 0.2552424711675444
371 ladder_200:116 ladder_200_agg2:83 0.19121742824999244
372 ladder_200:117 ladder_200_agg2:84 0.1553915975069867
373 ladder_200:118 ladder_200_agg2:85 0.17447506968973142
374 ladder_200:119 ladder_200_agg2:86 0.19570254120216518
375 ladder_200:120 ladder_200_agg2:87 0.21019911466576685
376 ladder_200:121 ladder_200_agg2:88 0.11807260799249598
*RES
1 ladder_200_drv:Y ladder_200:1 0.0062244638823226416
2 ladder_200:1 ladder_200:2 0.006658219363026926
3 ladder_200:2 ladder_200:3 0.002418557122261373
4 ladder_200:3 ladder_200:4 0.0028604517543183387
5 ladder_200:4 ladder_200:5 0.003981107471720913
6 ladder_200:5 ladder_200:6 0.0027469862420555122
7 ladder_200:6 ladder_200:7 0.005088351577867455
8 ladder_200:7 ladder_200:8 0.0035187943382425173
9 ladder_200:8 ladder_200:9 0.0035371920881007986
10 ladder_200:9 ladder_200:10 0.003648204349444324
11 ladder_200:10 ladder_200:11 0.002766093419403358
12 ladder_200:11 ladder_200:12 0.00574281138931438
13 ladder_200:12 ladder_200:13 0.005325052798964171
14 ladder_200:13 ladder_200:14 0.0051206701869061155
15 ladder_200:14 ladder_200:15 0.0024714426534684242
16 ladder_200:15 ladder_200:16 0.004301350686457429
17 ladder_200:16 ladder_200:17 0.005484855230201701
18 ladder_200:17 ladder_200:18 0.0030374244443971614
19 ladder_200:18 ladder_200:19 0.004098624998131874
20 ladder_200:19 ladder_200:20 0.002405675325248687
21 ladder_200:20 ladder_200:21 0.0026927077387383642
22 ladder_200:21 ladder_200:22 0.0033155857769437097
23 ladder_200:22 ladder_200:23 0.004232794907889497
24 ladder_200:23 ladder_200:24 0.0044576579045098735
25 ladder_200:24 ladder_200:25 0.006407253765291252
26 ladder_200:25 ladder_200:26 0.0037793113065283882
27 ladder_200:26 ladder_200:27 0.002413217352304769
28 ladder_200:27 ladder_200:28 0.00613746289830943
29 ladder_200:28 ladder_200:29 0.0026001010529481746
30 ladder_200:29 ladder_200:30 0.0027442333622158593
31 ladder_200:30 ladder_200:31 0.006771275382716004
32 ladder_200:31 ladder_200:32 0.005800292816828381
33 ladder_200:32 ladder_200:33 0.0038774005119648885
34 ladder_200:33 ladder_200:34 0.0029255812717972926
35 ladder_200:34 ladder_200:35 0.00410358934404885
36 ladder_200:35 ladder_200:36 0.0038836049232797735
37 ladder_200:36 ladder_200:37 0.006360604267975192
38 ladder_200:37 ladder_200:38 0.004251782002030852
39 ladder_200:38 ladder_200:39 0.0026935731739787814
40 ladder_200:39 ladder_200:40 0.006602933068483888
41 ladder_200:40 ladder_200:41 0.005193813430331499
42 ladder_200:41 ladder_200:42 0.0028539942945735343
43 ladder_200:42 ladder_200:43 0.002837631886551545
44 ladder_200:43 ladder_200:44 0.004470121449997642
45 ladder_200:44 ladder_200:45 0.002740054356803881
46 ladder_200:45 ladder_200:46 0.00523749420234216
47 ladder_200:46 ladder_200:47 0.005166372703964534
48 ladder_200:47 ladder_200:48 0.0024623526225630798
49 ladder_200:48 ladder_200:49 0.006050458115204659
50 ladder_200:49 ladder_200:50 0.005954996284926535
51 ladder_200:50 ladder_200:51 0.0065497278489667675
52 ladder_200:51 ladder_200:52 0.005415915532997833
53 ladder_200:52 ladder_200:53 0.005520297702175222
54 ladder_200:53 ladder_200:54 0.003071646859623363
55 ladder_200:54 ladder_200:55 0.002424439417736388
56 ladder_200:55 ladder_200:56 0.0026172988683013302
57 ladder_200:56 ladder_200:57 0.006777197191653388
58 ladder_200:57 ladder_200:58 0.0053021403898841045
59 ladder_200:58 ladder_200:59 0.006695958116361024
60 ladder_200:59 ladder_200:60 0.0039307594770319814
61 ladder_200:60 ladder_200:61 0.005808882700393427
62 ladder_200:61 ladder_200:62 0.002616539047588131
63 ladder_200:62 ladder_200:63 0.0030830474342376808
64 ladder_200:63 ladder_200:64 0.003596398013523508
65 ladder_200:64 ladder_200:65 0.004860636269844532
66 ladder_200:65 ladder_200:66 0.0048934501007700006
67 ladder_200:66 ladder_200:67 0.004623084265463462
68 ladder_200:67 ladder_200:68 0.004278209221192755
69 ladder_200:68 ladder_200:69 0.004978121164262977
70 ladder_200:69 ladder_200:70 0.006787383179427382
71 ladder_200:70 ladder_200:71 0.004433776384971728
72 ladder_200:71 ladder_200:72 0.006189516455747669
73 ladder_200:72 ladder_200:73 0.0025724502361532714
74 ladder_200:73 ladder_200:74 0.0040982983354182516
75 ladder_200:74 ladder_200:75 0.004907738649368976
76 ladder_200:75 ladder_200:76 0.0051845911635364965
77 ladder_200:76 ladder_200:77 0.0034709159249770136
78 ladder_200:77 ladder_200:78 0.004161716232408786
79 ladder_200:78 ladder_200:79 0.006696418590324022
80 ladder_200:79 ladder_200:80 0.005316622494702454
81 ladder_200:80 ladder_200:81 0.0050209793936747855
82 ladder_200:81 ladder_200:82 0.002616075090763981
83 ladder_200:82 ladder_200:83 0.0025553473348685664
84 ladder_200:83 ladder_200:84 0.0032921917640148296
85 ladder_200:84 ladder_200:85 0.002951700128035198
86 ladder_200:85 ladder_200:86 0.006866460437040797
87 ladder_200:86 ladder_200:87 0.002326600548206646
88 ladder_200:87 ladder_200:88 0.0040069288095586865
89 ladder_200:88 ladder_200:89 0.0025842533043120347
90 ladder_200:89 ladder_200:90 0.005275712060408348
91 ladder_200:90 ladder_200:91 0.0025292325448765265
92 ladder_200:91 ladder_200:92 0.002630471750985431
93 ladder_200:92 ladder_200:93 0.0026838432757107806
94 ladder_200:93 ladder_200:94 0.0035716477321640844
95 ladder_200:94 ladder_200:95 0.004981142673825451
96 ladder_200:95 ladder_200:96 0.006041322131649341
97 ladder_200:96 ladder_200:97 0.0035503898323275144
98 ladder_200:97 ladder_200:98 0.0036243392294573067
99 ladder_200:98 ladder_200:99 0.006129405003892579
100 ladder_200:99 ladder_200:100 0.005765968435978957
101 ladder_200:100 ladder_200:101 0.0029007574565191978
102 ladder_200:101 ladder_200:102 0.006045488596265628
103 ladder_200:102 ladder_200:103 0.00616073024764216
104 ladder_200:103 ladder_200:104 0.0031368250365135858
105 ladder_200:104 ladder_200:105 0.005215261476434066
106 ladder_200:105 ladder_200:106 0.0032243725304433456
107 ladder_200:106 ladder_200:107 0.0034407167890275194
108 ladder_200:107 ladder_200:108 0.00460003472181992
109 ladder_200:108 ladder_200:109 0.00473060401985175
110 ladder_200:109 ladder_200:110 0.0045307465681303696
111 ladder_200:110 ladder_200:111 0.004818166262958984
112 ladder_200:111 ladder_200:112 0.0033003654720770823
113 ladder_200:112 ladder_200:113 0.005916981925402558
114 ladder_200:113 ladder_200:114 0.0035997072295231047
115 ladder_200:114 ladder_200:115 0.0065375800379487495
116 ladder_200:115 ladder_200:116 0.004697910066937011
117 ladder_200:116 ladder_200:117 0.0037192687558390866
118 ladder_200:117 ladder_200:118 0.003120896786305773
119 ladder_200:118 ladder_200:119 0.0045593020069485705
120 ladder_200:119 ladder_200:120 0.004055306506752096
121 ladder_200:120 ladder_200:121 0.0051974250707161685
122 ladder_200:121 ladder_200:122 0.00462064603125045
123 ladder_200:122 ladder_200:123 0.002484928524588363
124 ladder_200:123 ladder_200:124 0.0061692622916134695
125 ladder_200:124 ladder_200:125 0.0025530227178949885
126 ladder_200:125 ladder_200:126 0.006143811358771721
127 ladder_200:126 ladder_200:127 0.006075109634327373
128 ladder_200:127 ladder_200:128 0.0065898731315119224
129 ladder_200:128 ladder_200:129 0.005388585720662554
130 ladder_200:129 ladder_200:130 0.003057217363831803
131 ladder_200:130 ladder_200:131 0.004359037133300514
132 ladder_200:131 ladder_200:132 0.00434748273078867
133 ladder_200:132 ladder_200:133 0.005240181987433977
134 ladder_200:133 ladder_200:134 0.004077706011286846
135 ladder_200:134 ladder_200:135 0.005440773353020207
136 ladder_200:135 ladder_200:136 0.0032575247900096783
137 ladder_200:136 ladder_200:137 0.003949115171942212
138 ladder_200:137 ladder_200:138 0.0048282194463506525
139 ladder_200:138 ladder_200:139 0.004292960098514086
140 ladder_200:139 ladder_200:140 0.00288090847906022
141 ladder_200:140 ladder_200:141 0.0067835223443934835
142 ladder_200:141 ladder_200:142 0.005513046764966039
143 ladder_200:142 ladder_200:143 0.006168986055030688
144 ladder_200:143 ladder_200:144 0.0039681351786777135
145 ladder_200:144 ladder_200:145 0.006686652789043343
146 ladder_200:145 ladder_200:146 0.006073709534105143
147 ladder_200:146 ladder_200:147 0.006846821624894468
148 ladder_200:147 ladder_200:148 0.0032273835021509475
149 ladder_200:148 ladder_200:149 0.004522120216476872
150 ladder_200:149 ladder_200:150 0.004099509594564548
151 ladder_200:150 ladder_200:151 0.005154855119064493
152 ladder_200:151 ladder_200:152 0.0034718479298201997
153 ladder_200:152 ladder_200:153 0.002778850492098632
154 ladder_200:153 ladder_200:154 0.0045195615671590845
155 ladder_200:154 ladder_200:155 0.005273219440059174
156 ladder_200:155 ladder_200:156 0.0040910242198142115
157 ladder_200:156 ladder_200:157 0.006883534211362492
158 ladder_200:157 ladder_200:158 0.004192711950733149
159 ladder_200:158 ladder_200:159 0.0037013661606503977
160 ladder_200:159 ladder_200:160 0.006080423160510925
161 ladder_200:160 ladder_200:161 0.004473622647898958
162 ladder_200:161 ladder_200:162 0.0035782730923265846
163 ladder_200:162 ladder_200:163 0.0036397032930387324
164 ladder_200:163 ladder_200:164 0.00669711100033345
165 ladder_200:164 ladder_200:165 0.00676458839362822
166 ladder_200:165 ladder_200:166 0.005304526149756093
167 ladder_200:166 ladder_200:167 0.003603962767560582
168 ladder_200:167 ladder_200:168 0.005605943056338517
169 ladder_200:168 ladder_200:169 0.0033170476999470244
170 ladder_200:169 ladder_200:170 0.0038044227471603406
171 ladder_200:170 ladder_200:171 0.004820921206870328
172 ladder_200:171 ladder_200:172 0.0041702921824146415
173 ladder_200:172 ladder_200:173 0.003938346731123404
174 ladder_200:173 ladder_200:174 0.006821962070054676
175 ladder_200:174 ladder_200:175 0.0031015632020819054
176 ladder_200:175 ladder_200:176 0.005154316276460545
177 ladder_200:176 ladder_200:177 0.0024922482364740394
178 ladder_200:177 ladder_200:178 0.0027383225113506307
179 ladder_200:178 ladder_200:179 0.0032857015745623563
180 ladder_200:179 ladder_200:180 0.006903187691762748
181 ladder_200:180 ladder_200:181 0.0056756169608677
182 ladder_200:181 ladder_200:182 0.006330972136661415
183 ladder_200:182 ladder_200:183 0.0025428871763123907
184 ladder_200:183 ladder_200:184 0.005467431023172163
185 ladder_200:184 ladder_200:185 0.004349814292857158
186 ladder_200:185 ladder_200:186 0.004240985085372334
187 ladder_200:186 ladder_200:187 0.005591531011315364
188 ladder_200:187 ladder_200:188 0.003740718017814044
189 ladder_200:188 ladder_200:189 0.004690100788151477
190 ladder_200:189 ladder_200:190 0.0035204626486080295
191 ladder_200:190 ladder_200:191 0.004125217237339814
192 ladder_200:191 ladder_200:192 0.004782000767526409
193 ladder_200:192 ladder_200:193 0.003044525084088634
194 ladder_200:193 ladder_200:194 0.003592019153061061
195 ladder_200:194 ladder_200:195 0.004259431194930408
196 ladder_200:195 ladder_200:196 0.004501658519401852
197 ladder_200:196 ladder_200:197 0.0060161255196929985
198 ladder_200:197 ladder_200:198 0.005289315661316968
199 ladder_200:198 ladder_200:199 0.0049169646869645905
200 ladder_200:199 ladder_200_ld1:A 0.00633943771605968
*END
