// written by arwire cases --seed 1
// tree tree_12; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; via 4.5 ohm; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "tree_12"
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

*D_NET tree_12 251.501025
*CONN
*I tree_12_drv:Y O
*I tree_12_ld1:A I
*I tree_12_ld2:A I
*I tree_12_ld3:A I
*I tree_12_ld4:A I
*I tree_12_ld5:A I
*I tree_12_ld6:A I
*I tree_12_ld7:A I
*I tree_12_ld8:A I
*I tree_12_ld9:A I
*I tree_12_ld10:A I
*I tree_12_ld11:A I
*I tree_12_ld12:A I
*CAP
1 tree_12_drv:Y 0.3140755747740841
2 tree_12:1 0.653137651712953
3 tree_12:2 0.8922086911043916
4 tree_12:3 0.8742272040479491
5 tree_12:4 0.8083244905731051
6 tree_12:5 1.0865369638099507
7 tree_12:6 1.1295254668579848
8 tree_12:7 1.0401807718175018
9 tree_12:8 0.8581375110643865
10 tree_12:9 0.6330584440506163
11 tree_12:10 0.5302083899863079
12 tree_12:11 0.4963900497919549
13 tree_12:12 0.5873061085488656
14 tree_12:13 0.8222752220083349
15 tree_12:14 0.9104641519864823
16 tree_12:15 0.7479874441700389
17 tree_12:16 0.6923894018236815
18 tree_12:17 0.8105545297496097
19 tree_12:18 0.7492378090643463
20 tree_12:19 0.581199760261984
21 tree_12:20 0.40173180460120694
22 tree_12:21 0.3604395642469989
23 tree_12:22 0.39479053256518803
24 tree_12:23 0.4831739544331518
25 tree_12:24 0.6486427599884454
26 tree_12:25 0.577576853170923
27 tree_12:26 0.5424198378096226
28 tree_12:27 0.5736988520802995
29 tree_12:28 0.5927401965798855
30 tree_12:29 0.4961529324563355
31 tree_12:30 0.3570491410665274
32 tree_12:31 0.46772988906382496
33 tree_12:32 0.6405111907539598
34 tree_12:33 0.5182300059801092
35 tree_12:34 0.42558642213904163
36 tree_12:35 0.5000221698749063
37 tree_12:36 0.4540408796900057
38 tree_12:37 0.5028164581625445
39 tree_12:38 0.4455713489422055
40 tree_12:39 0.35596939361786495
41 tree_12:40 0.42682996975113974
42 tree_12:41 0.5644365669858635
43 tree_12:42 0.6243912474108526
44 tree_12:43 0.5670871806201194
45 tree_12:44 0.641779963159539
46 tree_12:45 0.5271485395964249
47 tree_12:46 0.43333147003507033
48 tree_12:47 0.4051300832630007
49 tree_12:48 0.30071463070031046
50 tree_12:49 0.4400361387323357
51 tree_12:50 0.5971190496383532
52 tree_12:51 0.5828356423935961
53 tree_12:52 0.5245467674413058
54 tree_12:53 0.5612040777620191
55 tree_12:54 0.6503310611522538
56 tree_12:55 0.6822671036306627
57 tree_12:56 0.6473553122462268
58 tree_12:57 0.5305400504817868
59 tree_12:58 0.5204915155745404
60 tree_12:59 0.4735466777990407
61 tree_12:60 0.5061511286754382
62 tree_12:61 0.5170185928056645
63 tree_12:62 0.5350914272844102
64 tree_12:63 0.7188712210273376
65 tree_12:64 0.7194917541544631
66 tree_12:65 0.7354112456147884
67 tree_12:66 0.8369907914099807
68 tree_12:67 0.774438611947045
69 tree_12:68 0.6726936021549984
70 tree_12:69 0.9870177351285737
71 tree_12:70 1.2937877778613198
72 tree_12:71 0.9588678745738692
73 tree_12:72 0.7337204131550978
74 tree_12:73 0.8552465032852308
75 tree_12:74 1.0330499083559466
76 tree_12:75 1.1435940784791954
77 tree_12:76 0.9504844661037205
78 tree_12:77 1.0094317784244489
79 tree_12:78 1.1000062814792153
80 tree_12:79 0.8337938361716059
81 tree_12:80 0.9199422326116743
82 tree_12:81 1.037704853927835
83 tree_12:82 1.081047298340912
84 tree_12:83 1.1727622512692384
85 tree_12:84 0.8346497786955255
86 tree_12:85 0.8766709648754673
87 tree_12:86 1.0742894237165435
88 tree_12:87 0.9754496754243647
89 tree_12:88 0.9012527662841097
90 tree_12:89 0.9569967797730161
91 tree_12:90 0.7932040152624391
92 tree_12:91 0.7201152315713047
93 tree_12:92 1.1209111846599369
94 tree_12:93 0.9835319053190232
95 tree_12:94 0.6166129864422647
96 tree_12:95 0.292716618286603
97 tree_12:96 0.26190773713885984
98 tree_12:97 0.5501497534495654
99 tree_12:98 0.41122660642299214
100 tree_12:99 0.3195739462288428
101 tree_12:100 0.4461366365212678
102 tree_12:101 0.36569229081341736
103 tree_12:102 0.43926237324493034
104 tree_12:103 0.5774784317473892
105 tree_12:104 0.47398061712894113
106 tree_12:105 0.4310587174032461
107 tree_12:106 0.35575379804236906
108 tree_12:107 0.27056864312168044
109 tree_12:108 0.389566102824975
110 tree_12:109 0.5808085616832895
111 tree_12:110 0.6056470596652359
112 tree_12:111 0.4044157015184354
113 tree_12:112 0.23643523980852174
114 tree_12:113 0.34595568039763996
115 tree_12:114 0.4650839343646237
116 tree_12:115 0.48597288744774364
117 tree_12:116 0.5534773748372834
118 tree_12_ld1:A 0.3068028661887502
119 tree_12:117 0.5891210655704788
120 tree_12:118 0.9188830550458738
121 tree_12:119 0.7128894540691192
122 tree_12:120 0.973963281980113
123 tree_12:121 1.0656640275027003
124 tree_12:122 0.6953330641682247
125 tree_12:123 0.7780819986819266
126 tree_12:124 0.9993000295653385
127 tree_12:125 0.716135044467528
128 tree_12:126 0.609748835527808
129 tree_12:127 0.7616269899319534
130 tree_12:128 0.8822908077432741
131 tree_12:129 0.816257887330119
132 tree_12:130 0.8524892459693667
133 tree_12_ld2:A 0.4922318524461735
134 tree_12:131 0.6058858939347458
135 tree_12:132 1.1619529095872276
136 tree_12:133 0.8231510911699813
137 tree_12:134 0.5148551491804241
138 tree_12:135 0.8038518646918154
139 tree_12:136 1.01117815406999
140 tree_12:137 1.061585446344494
141 tree_12:138 0.9909641576461309
142 tree_12:139 0.6635573583638498
143 tree_12:140 0.4996962642644391
144 tree_12:141 0.741797227877278
145 tree_12:142 0.7609133280714896
146 tree_12:143 0.7096894568769969
147 tree_12:144 0.9069020169663831
148 tree_12:145 0.9462048607408379
149 tree_12_ld3:A 0.5092612202139144
150 tree_12:146 0.24379513579673912
151 tree_12:147 0.5543217728950868
152 tree_12:148 0.4847896046176241
153 tree_12:149 0.32114771511552065
154 tree_12:150 0.3051854322946893
155 tree_12:151 0.5135185893518708
156 tree_12:152 0.6751388115634895
157 tree_12:153 0.4937007229530866
158 tree_12:154 0.30177786497891873
159 tree_12:155 0.41030375326269364
160 tree_12:156 0.48623005283447907
161 tree_12:157 0.3845380821853657
162 tree_12:158 0.3541813616360501
163 tree_12:159 0.4147876842363759
164 tree_12_ld4:A 0.24122005627801005
165 tree_12:160 0.5317183549215216
166 tree_12:161 0.9252367074670219
167 tree_12:162 0.9104353306527898
168 tree_12:163 1.0428838108331129
169 tree_12:164 1.042886153495424
170 tree_12:165 0.8855016346028364
171 tree_12:166 0.7685253977591002
172 tree_12:167 0.7817843830717643
173 tree_12:168 0.5739190110725995
174 tree_12:169 0.7260823935452033
175 tree_12:170 0.7743827783173056
176 tree_12:171 0.6293067999670241
177 tree_12:172 0.8255541877728787
178 tree_12:173 0.9115208869329526
179 tree_12:174 0.8596770583940586
180 tree_12:175 0.8053335866237357
181 tree_12:176 0.9105116120253174
182 tree_12:177 0.9121425145687174
183 tree_12:178 0.8529728355890033
184 tree_12_ld5:A 0.43079000238763016
185 tree_12:179 0.22719046028831175
186 tree_12:180 0.3446427177051037
187 tree_12:181 0.2627499161891049
188 tree_12:182 0.26318586090214235
189 tree_12:183 0.4226408964529341
190 tree_12:184 0.48983341260289515
191 tree_12:185 0.4128533979190254
192 tree_12:186 0.5149073669480415
193 tree_12:187 0.5523290263316787
194 tree_12:188 0.5833468811401732
195 tree_12:189 0.5389373314521856
196 tree_12:190 0.4889995704125145
197 tree_12:191 0.5733050023744488
198 tree_12:192 0.4405310853223856
199 tree_12:193 0.35177595084845803
200 tree_12:194 0.34749259810621314
201 tree_12:195 0.3669231046904009
202 tree_12:196 0.4171915158330288
203 tree_12:197 0.4804363547102301
204 tree_12:198 0.5150166653434431
205 tree_12:199 0.3638711086712675
206 tree_12:200 0.45420968568405873
207 tree_12_ld6:A 0.30634481007195385
208 tree_12:201 0.1424325829872869
209 tree_12:202 0.35310022061866286
210 tree_12:203 0.4526907486835165
211 tree_12:204 0.386246156082244
212 tree_12:205 0.31965265277448235
213 tree_12:206 0.39372162520424003
214 tree_12:207 0.44784093330453256
215 tree_12:208 0.48650288188038693
216 tree_12:209 0.47554990224151994
217 tree_12:210 0.44350909545871925
218 tree_12:211 0.4885814308084039
219 tree_12:212 0.4971498123389808
220 tree_12:213 0.5759991279966881
221 tree_12:214 0.6936091364167347
222 tree_12:215 0.49296360116262683
223 tree_12:216 0.32332570595662213
224 tree_12:217 0.3463888106723692
225 tree_12:218 0.3986732060434093
226 tree_12_ld7:A 0.23373804936857367
227 tree_12:219 0.4605416333460608
228 tree_12:220 0.9783530343967815
229 tree_12:221 0.9609272388003827
230 tree_12:222 0.8534703100555414
231 tree_12:223 0.9700871997389104
232 tree_12:224 0.987479459839005
233 tree_12:225 0.7609163713454081
234 tree_12:226 0.6346114516495578
235 tree_12:227 0.5021183125464302
236 tree_12:228 0.74160774234541
237 tree_12:229 1.0101327438840362
238 tree_12:230 0.7977274867615488
239 tree_12:231 0.8435699403387718
240 tree_12_ld8:A 0.5150439549521555
241 tree_12:232 0.20233916979681607
242 tree_12:233 0.5075299299539343
243 tree_12:234 0.5970937215562246
244 tree_12:235 0.49023231230310116
245 tree_12:236 0.39266793013140555
246 tree_12:237 0.33096024932011836
247 tree_12:238 0.2629104410419302
248 tree_12:239 0.3059945982188325
249 tree_12:240 0.32951396704170166
250 tree_12:241 0.2690105985433133
251 tree_12:242 0.37820872029511493
252 tree_12:243 0.5653274609190386
253 tree_12:244 0.5552455767302624
254 tree_12:245 0.5439788505045988
255 tree_12:246 0.582338518558501
256 tree_12:247 0.5275431508077978
257 tree_12:248 0.4546399148480439
258 tree_12_ld9:A 0.21438080942926555
259 tree_12:249 0.20001913785285091
260 tree_12:250 0.36370361632624243
261 tree_12:251 0.40610027923396785
262 tree_12:252 0.5252202717829383
263 tree_12:253 0.5471372305548707
264 tree_12:254 0.565809361719531
265 tree_12:255 0.5050804426892728
266 tree_12:256 0.325404195062811
267 tree_12:257 0.29537138018113823
268 tree_12:258 0.3659044352877565
269 tree_12:259 0.4488212355809479
270 tree_12:260 0.47311723536170847
271 tree_12:261 0.49858494207016163
272 tree_12:262 0.45827467337399597
273 tree_12:263 0.41208355183678946
274 tree_12_ld10:A 0.23576441108501586
275 tree_12:264 0.4776902965651236
276 tree_12:265 1.0274824357324424
277 tree_12:266 1.0968859132923994
278 tree_12:267 1.1006406850060995
279 tree_12:268 0.8338599726770131
280 tree_12:269 0.8768403629771815
281 tree_12:270 1.0198848879705134
282 tree_12:271 0.6994215702759639
283 tree_12:272 0.5140650757042743
284 tree_12:273 0.46791717506585073
285 tree_12:274 0.6877413224843846
286 tree_12:275 0.9122763309424629
287 tree_12_ld11:A 0.4544510913062928
288 tree_12:276 0.23179459862401317
289 tree_12:277 0.38250867927258014
290 tree_12:278 0.4314119005215872
291 tree_12:279 0.3953124487180069
292 tree_12:280 0.37844789047541405
293 tree_12:281 0.41511329628772153
294 tree_12:282 0.301082505593673
295 tree_12:283 0.4695232612336051
296 tree_12:284 0.6442568192582414
297 tree_12:285 0.6020076467340771
298 tree_12:286 0.4431455672851969
299 tree_12:287 0.38609322775400867
300 tree_12_ld12:A 0.22041927824187396
301 tree_12:18 tree_12_agg1:1 0.2893529182039486
302 tree_12:19 tree_12_agg1:2 0.5468481822503917
303 tree_12:20 tree_12_agg1:3 0.3779876079083599
304 tree_12:21 tree_12_agg1:4 0.33913592880827487
305 tree_12:22 tree_12_agg1:5 0.3714565969635319
306 tree_12:23 tree_12_agg1:6 0.4546161522389488
307 tree_12:24 tree_12_agg1:7 0.6103049906105749
308 tree_12:25 tree_12_agg1:8 0.5434394056254397
309 tree_12:26 tree_12_agg1:9 0.510360331513279
310 tree_12:27 tree_12_agg1:10 0.539790612229144
311 tree_12:28 tree_12_agg1:11 0.5577065257224816
312 tree_12:29 tree_12_agg1:12 0.4668280129875604
313 tree_12:30 tree_12_agg1:13 0.3359458952259061
314 tree_12:31 tree_12_agg1:14 0.4400849021400746
315 tree_12:32 tree_12_agg1:15 0.6026540345043349
316 tree_12:33 tree_12_agg1:16 0.4876002299623951
317 tree_12:34 tree_12_agg1:17 0.40043230787341677
318 tree_12:35 tree_12_agg1:18 0.4704685606851143
319 tree_12:36 tree_12_agg1:19 0.42720497615815867
320 tree_12:37 tree_12_agg1:20 0.47309769368766363
321 tree_12:38 tree_12_agg1:21 0.41923603361788553
322 tree_12:39 tree_12_agg1:22 0.3349299658158107
323 tree_12:40 tree_12_agg1:23 0.4016023561041854
324 tree_12:41 tree_12_agg1:24 0.5310757707689652
325 tree_12:42 tree_12_agg1:25 0.5874868539274125
326 tree_12:43 tree_12_agg1:26 0.5335697209507195
327 tree_12:44 tree_12_agg1:27 0.6038478166273138
328 tree_12:45 tree_12_agg1:28 0.4959916372372758
329 tree_12:46 tree_12_agg1:29 0.4077195878294105
330 tree_12:47 tree_12_agg1:30 0.38118503267698767
331 tree_12:48 tree_12_agg1:31 0.28294101343131417
332 tree_12:49 tree_12_agg1:32 0.41402797978063555
333 tree_12:50 tree_12_agg1:33 0.5618265684325563
334 tree_12:51 tree_12_agg1:34 0.5483873762267361
335 tree_12:52 tree_12_agg1:35 0.49354364177868293
336 tree_12:53 tree_12_agg1:36 0.5280343365202544
337 tree_12:54 tree_12_agg1:37 0.6118935054133058
338 tree_12:55 tree_12_agg1:38 0.6419419809490097
339 tree_12:56 tree_12_agg1:39 0.6090936369492154
340 tree_12:57 tree_12_agg1:40 0.499182694236175
341 tree_12:58 tree_12_agg1:41 0.48972807394206075
342 tree_12:59 tree_12_agg1:42 0.4455578919172098
343 tree_12:60 tree_12_agg1:43 0.4762352698414423
344 tree_12:61 tree_12_agg1:44 0.4864604168762703
345 tree_12:62 tree_12_agg1:45 0.5034650637439141
346 tree_12:63 tree_12_agg1:46 0.3297711217516347
347 tree_12:96 tree_12_agg2:1 0.24051106810887726
348 tree_12:97 tree_12_agg2:2 0.5052050247444113
349 tree_12:98 tree_12_agg2:3 0.3776312659795342
350 tree_12:99 tree_12_agg2:4 0.29346621060880385
351 tree_12:100 tree_12_agg2:5 0.40968930564789946
352 tree_12:101 tree_12_agg2:6 0.3358168965282827
353 tree_12:102 tree_12_agg2:7 0.4033766383662262
354 tree_12:103 tree_12_agg2:8 0.5303010745183386
355 tree_12:104 tree_12_agg2:9 0.43525855988036927
356 tree_12:105 tree_12_agg2:10 0.39584318383588135
357 tree_12:106 tree_12_agg2:11 0.3266903333428283
358 tree_12:107 tree_12_agg2:12 0.24846441752678444
359 tree_12:108 tree_12_agg2:13 0.3577403268532372
360 tree_12:109 tree_12_agg2:14 0.5333591480085467
361 tree_12:110 tree_12_agg2:15 0.5561684538546388
362 tree_12:111 tree_12_agg2:16 0.37137678097929
363 tree_12:112 tree_12_agg2:17 0.21711955777303715
364 tree_12:113 tree_12_agg2:18 0.3176926772753376
365 tree_12:114 tree_12_agg2:19 0.4270886955699561
366 tree_12:115 tree_12_agg2:20 0.44627111634370265
367 tree_12:116 tree_12_agg2:21 0.508260794623396
368 tree_12_ld1:A tree_12_agg2:22 0.28173846963062066
369 tree_12:146 tree_12_agg2:23 0.2238781837862805
370 tree_12:147 tree_12_agg2:24 0.5090362092064471
371 tree_12:148 tree_12_agg2:25 0.4451845023304784
372 tree_12:149 tree_12_agg2:26 0.2949114097465855
373 tree_12:150 tree_12_agg2:27 0.28025317271764777
374 tree_12:151 tree_12_agg2:28 0.4715664598839274
375 tree_12:152 tree_12_agg2:29 0.619983046185467
376 tree_12:153 tree_12_agg2:30 0.45336762289163374
377 tree_12:154 tree_12_agg2:31 0.27712398812874667
378 tree_12:155 tree_12_agg2:32 0.37678380571846776
379 tree_12:156 tree_12_agg2:33 0.4465072724898328
380 tree_12:157 tree_12_agg2:34 0.35312307259524345
381 tree_12:158 tree_12_agg2:35 0.32524635782783035
382 tree_12:159 tree_12_agg2:36 0.38090141995769516
383 tree_12_ld4:A tree_12_agg2:37 0.22151347653371672
384 tree_12:179 tree_12_agg2:38 0.20863003462596827
385 tree_12:180 tree_12_agg2:39 0.31648697765371253
386 tree_12:181 tree_12_agg2:40 0.24128444496717893
387 tree_12:182 tree_12_agg2:41 0.2416847749830634
388 tree_12:183 tree_12_agg2:42 0.38811306051067623
389 tree_12:184 tree_12_agg2:43 0.449816254179911
390 tree_12:185 tree_12_agg2:44 0.37912515602102614
391 tree_12:186 tree_12_agg2:45 0.47284178067692717
392 tree_12:187 tree_12_agg2:46 0.5072062609595136
393 tree_12:188 tree_12_agg2:47 0.535690098328861
394 tree_12:189 tree_12_agg2:48 0.4949086065471606
395 tree_12:190 tree_12_agg2:49 0.44905053309800047
396 tree_12:191 tree_12_agg2:50 0.5264685953135312
397 tree_12:192 tree_12_agg2:51 0.4045417024464433
398 tree_12:193 tree_12_agg2:52 0.32303745814397844
399 tree_12:194 tree_12_agg2:53 0.31910403580839386
400 tree_12:195 tree_12_agg2:54 0.33694715851836515
401 tree_12:196 tree_12_agg2:55 0.3831088694633137
402 tree_12:197 tree_12_agg2:56 0.44118689310972786
403 tree_12:198 tree_12_agg2:57 0.4729421498913222
404 tree_12:199 tree_12_agg2:58 0.33414449667093504
405 tree_12:200 tree_12_agg2:59 0.417102823470051
406 tree_12_ld6:A tree_12_agg2:60 0.2813178346119382
407 tree_12:201 tree_12_agg2:61 0.13079648979448166
408 tree_12:202 tree_12_agg2:62 0.3242535411065348
409 tree_12:203 tree_12_agg2:63 0.4157079767030889
410 tree_12:204 tree_12_agg2:64 0.354691604635705
411 tree_12:205 tree_12_agg2:65 0.2935384871882044
412 tree_12:206 tree_12_agg2:66 0.36155636198417906
413 tree_12:207 tree_12_agg2:67 0.4112543691477235
414 tree_12:208 tree_12_agg2:68 0.44675781264553516
415 tree_12:209 tree_12_agg2:69 0.43669964154797036
416 tree_12:210 tree_12_agg2:70 0.407276422720663
417 tree_12:211 tree_12_agg2:71 0.44866655359475294
418 tree_12:212 tree_12_agg2:72 0.456534937386679
419 tree_12:213 tree_12_agg2:73 0.5289426231452508
420 tree_12:214 tree_12_agg2:74 0.6369444296379027
421 tree_12:215 tree_12_agg2:75 0.4526907205935707
422 tree_12:216 tree_12_agg2:76 0.29691146865758644
423 tree_12:217 tree_12_agg2:77 0.31809042277970273
424 tree_12:218 tree_12_agg2:78 0.36610342122521494
425 tree_12_ld7:A tree_12_agg2:79 0.21464271550525402
426 tree_12:232 tree_12_agg2:80 0.18580898136008217
427 tree_12:233 tree_12_agg2:81 0.466067046678069
428 tree_12:234 tree_12_agg2:82 0.5483138845052651
429 tree_12:235 tree_12_agg2:83 0.4501825655917574
430 tree_12:236 tree_12_agg2:84 0.36058874899879356
431 tree_12:237 tree_12_agg2:85 0.3039223046066768
432 tree_12:238 tree_12_agg2:86 0.24143185567078318
433 tree_12:239 tree_12_agg2:87 0.28099623347186214
434 tree_12:240 tree_12_agg2:88 0.30259417700201374
435 tree_12:241 tree_12_agg2:89 0.24703365809295508
436 tree_12:242 tree_12_agg2:90 0.34731079073865684
437 tree_12:243 tree_12_agg2:91 0.519142782654143
438 tree_12:244 tree_12_agg2:92 0.5098845424765841
439 tree_12:245 tree_12_agg2:93 0.4995382564591229
440 tree_12:246 tree_12_agg2:94 0.5347641143766175
441 tree_12:247 tree_12_agg2:95 0.4844452785563794
442 tree_12:248 tree_12_agg2:96 0.41749790487120414
443 tree_12_ld9:A tree_12_agg2:97 0.1968668738890345
444 tree_12:249 tree_12_agg2:98 0.18367848545726762
445 tree_12:250 tree_12_agg2:99 0.3339906876875041
446 tree_12:251 tree_12_agg2:100 0.37292373636938714
447 tree_12:252 tree_12_agg2:101 0.48231216816621003
448 tree_12:253 tree_12_agg2:102 0.5024386112469692
449 tree_12:254 tree_12_agg2:103 0.5195853143544856
450 tree_12:255 tree_12_agg2:104 0.4638176713645382
451 tree_12:256 tree_12_agg2:105 0.298820154672147
452 tree_12:257 tree_12_agg2:106 0.2712408839548499
453 tree_12:258 tree_12_agg2:107 0.3360117097654711
454 tree_12:259 tree_12_agg2:108 0.41215458519382375
455 tree_12:260 tree_12_agg2:109 0.43446571247047094
456 tree_12:261 tree_12_agg2:110 0.457852823556411
457 tree_12:262 tree_12_agg2:111 0.4208357201833615
458 tree_12:263 tree_12_agg2:112 0.37841820285675276
459 tree_12_ld10:A tree_12_agg2:113 0.21650353270034914
460 tree_12:276 tree_12_agg2:114 0.21285803583333035
461 tree_12:277 tree_12_agg2:115 0.35125946265569225
462 tree_12:278 tree_12_agg2:116 0.396167513502344
463 tree_12:279 tree_12_agg2:117 0.3630172224637071
464 tree_12:280 tree_12_agg2:118 0.34753042180474114
465 tree_12:281 tree_12_agg2:119 0.3812004309877387
466 tree_12:282 tree_12_agg2:120 0.276485436437636
467 tree_12:283 tree_12_agg2:121 0.4311653496566473
468 tree_12:284 tree_12_agg2:122 0.5916239719717584
469 tree_12:285 tree_12_agg2:123 0.5528263643809773
470 tree_12:286 tree_12_agg2:124 0.4069425931429015
471 tree_12:287 tree_12_agg2:125 0.35455116985523694
472 tree_12_ld12:A tree_12_agg2:126 0.20241202730728802
*RES
1 tree_12_drv:Y tree_12:1 0.007200536683911523
2 tree_12:1 tree_12:2 0.007773380419275478
3 tree_12:2 tree_12:3 0.012681509823695317
4 tree_12:3 tree_12:4 0.007361134553692563
5 tree_12:4 tree_12:5 0.011170615809456039
6 tree_12:5 tree_12:6 0.013739469197845095
7 tree_12:6 tree_12:7 0.01215617571301258
8 tree_12:7 tree_12:8 0.011691141324483291
9 tree_12:8 tree_12:9 0.007982628699512568
10 tree_12:9 tree_12:10 0.006530949927941228
11 tree_12:10 tree_12:11 0.005624675242721046
12 tree_12:11 tree_12:12 0.005755626347514456
13 tree_12:12 tree_12:13 0.007709028401054607
14 tree_12:13 tree_12:14 0.011142558210229577
15 tree_12:14 tree_12:15 0.009730859057193083
16 tree_12:15 tree_12:16 0.007417596484839109
17 tree_12:16 tree_12:17 0.008456211247484937
18 tree_12:17 tree_12:18 0.010126665278239442
19 tree_12:18 tree_12:19 0.013684198195129853
20 tree_12:19 tree_12:20 0.012177572804139556
21 tree_12:20 tree_12:21 0.005698373891083523
22 tree_12:21 tree_12:22 0.010340183085317319
23 tree_12:22 tree_12:23 0.007226896332055826
24 tree_12:23 tree_12:24 0.014272999257593032
25 tree_12:24 tree_12:25 0.01458979743659978
26 tree_12:25 tree_12:26 0.011110764284987864
27 tree_12:26 tree_12:27 0.013025408146621576
28 tree_12:27 tree_12:28 0.012502593324604962
29 tree_12:28 tree_12:29 0.013872694956830378
30 tree_12:29 tree_12:30 0.00820472901529549
31 tree_12:30 tree_12:31 0.007682963570100709
32 tree_12:31 tree_12:32 0.013129714114125689
33 tree_12:32 tree_12:33 0.015371250391230405
34 tree_12:33 tree_12:34 0.00768854187978895
35 tree_12:34 tree_12:35 0.011248868873438128
36 tree_12:35 tree_12:36 0.011000725390044666
37 tree_12:36 tree_12:37 0.00920282949366133
38 tree_12:37 tree_12:38 0.013171102818013822
39 tree_12:38 tree_12:39 0.006655581530556123
40 tree_12:39 tree_12:40 0.009184065299897287
41 tree_12:40 tree_12:41 0.009808679859449077
42 tree_12:41 tree_12:42 0.015307175715615575
43 tree_12:42 tree_12:43 0.012476496196445714
44 tree_12:43 tree_12:44 0.012757304304793325
45 tree_12:44 tree_12:45 0.015800117039754324
46 tree_12:45 tree_12:46 0.007656525143815711
47 tree_12:46 tree_12:47 0.011625518674943224
48 tree_12:47 tree_12:48 0.006401641958330001
49 tree_12:48 tree_12:49 0.0069793217774356524
50 tree_12:49 tree_12:50 0.012601061129413213
51 tree_12:50 tree_12:51 0.013969073920345795
52 tree_12:51 tree_12:52 0.011965489278718194
53 tree_12:52 tree_12:53 0.011375381288501489
54 tree_12:53 tree_12:54 0.01359663751686631
55 tree_12:54 tree_12:55 0.015341283878094669
56 tree_12:55 tree_12:56 0.015017702482253174
57 tree_12:56 tree_12:57 0.013787806372268514
58 tree_12:57 tree_12:58 0.009819748602145103
59 tree_12:58 tree_12:59 0.013340674548724353
60 tree_12:59 tree_12:60 0.007730834037554498
61 tree_12:60 tree_12:61 0.014791481826659628
62 tree_12:61 tree_12:62 0.00821440593123869
63 tree_12:62 tree_12:63 0.015595672637726607
64 tree_12:63 tree_12:64 0.00844563545480566
65 tree_12:64 tree_12:65 0.008049524263639753
66 tree_12:65 tree_12:66 0.008810607746368741
67 tree_12:66 tree_12:67 0.010378349885815152
68 tree_12:67 tree_12:68 0.007376528502207629
69 tree_12:68 tree_12:69 0.008045730814944889
70 tree_12:69 tree_12:70 0.01458276366310136
71 tree_12:70 tree_12:71 0.015078779939542122
72 tree_12:71 tree_12:72 0.006904347245243764
73 tree_12:72 tree_12:73 0.009917020524148097
74 tree_12:73 tree_12:74 0.009690469886788842
75 tree_12:74 tree_12:75 0.013993364065529755
76 tree_12:75 tree_12:76 0.012224819629641528
77 tree_12:76 tree_12:77 0.009566108463352704
78 tree_12:77 tree_12:78 0.013576253229942041
79 tree_12:78 tree_12:79 0.011642631072097499
80 tree_12:79 tree_12:80 0.007473032756557423
81 tree_12:80 tree_12:81 0.013617680196095952
82 tree_12:81 tree_12:82 0.010172873632087251
83 tree_12:82 tree_12:83 0.01461135460452852
84 tree_12:83 tree_12:84 0.01227554234008423
85 tree_12:84 tree_12:85 0.006859744936039461
86 tree_12:85 tree_12:86 0.013238925413753011
87 tree_12:86 tree_12:87 0.011390370927337162
88 tree_12:87 tree_12:88 0.010972912738560606
89 tree_12:88 tree_12:89 0.009689323125445688
90 tree_12:89 tree_12:90 0.01225090710129973
91 tree_12:90 tree_12:91 0.005934189316437985
92 tree_12:91 tree_12:92 0.010575264324783146
93 tree_12:92 tree_12:93 0.015122888453751834
94 tree_12:93 tree_12:94 0.0074256894455041154
95 tree_12:94 tree_12:95 0.006710858523396165
96 tree_12:16 tree_12:96 0.0045
97 tree_12:96 tree_12:97 0.010587030103148463
98 tree_12:97 tree_12:98 0.01165153399823282
99 tree_12:98 tree_12:99 0.004971374927544916
100 tree_12:99 tree_12:100 0.007946681735717793
101 tree_12:100 tree_12:101 0.010087386492147724
102 tree_12:101 tree_12:102 0.004694900330017843
103 tree_12:102 tree_12:103 0.013061291295046256
104 tree_12:103 tree_12:104 0.010281973045354394
105 tree_12:104 tree_12:105 0.008877625356247948
106 tree_12:105 tree_12:106 0.008546951967151849
107 tree_12:106 tree_12:107 0.005833593679680567
108 tree_12:107 tree_12:108 0.005103534031741475
109 tree_12:108 tree_12:109 0.010643797844855845
110 tree_12:109 tree_12:110 0.012834079494243962
111 tree_12:110 tree_12:111 0.011647838155862154
112 tree_12:111 tree_12:112 0.004699755286524602
113 tree_12:112 tree_12:113 0.004857606510583407
114 tree_12:113 tree_12:114 0.009126872309082544
115 tree_12:114 tree_12:115 0.009673097739142619
116 tree_12:115 tree_12:116 0.009971261167274217
117 tree_12:116 tree_12_ld1:A 0.012401814530398594
118 tree_12:20 tree_12:117 0.0045
119 tree_12:117 tree_12:118 0.012414030666145432
120 tree_12:118 tree_12:119 0.006948784705080179
121 tree_12:119 tree_12:120 0.008073308480156602
122 tree_12:120 tree_12:121 0.012450164124735853
123 tree_12:121 tree_12:122 0.010005637730551754
124 tree_12:122 tree_12:123 0.004646505073763813
125 tree_12:123 tree_12:124 0.01174933333181024
126 tree_12:124 tree_12:125 0.00930803829636497
127 tree_12:125 tree_12:126 0.005782446364054554
128 tree_12:126 tree_12:127 0.007066255176703904
129 tree_12:127 tree_12:128 0.00898284128536818
130 tree_12:128 tree_12:129 0.009608897805097095
131 tree_12:129 tree_12:130 0.007591387564068547
132 tree_12:130 tree_12_ld2:A 0.010372369396098839
133 tree_12:86 tree_12:131 0.0045
134 tree_12:131 tree_12:132 0.012767301166199852
135 tree_12:132 tree_12:133 0.011717511710529805
136 tree_12:133 tree_12:134 0.005628028087406226
137 tree_12:134 tree_12:135 0.0052210621659859015
138 tree_12:135 tree_12:136 0.011717801986935061
139 tree_12:136 tree_12:137 0.009589866923878056
140 tree_12:137 tree_12:138 0.012779990573736135
141 tree_12:138 tree_12:139 0.008101726548630672
142 tree_12:139 tree_12:140 0.0058808347225378105
143 tree_12:140 tree_12:141 0.00464882566624851
144 tree_12:141 tree_12:142 0.010982415640685418
145 tree_12:142 tree_12:143 0.00505164245196004
146 tree_12:143 tree_12:144 0.009903020003675997
147 tree_12:144 tree_12:145 0.009207329477559706
148 tree_12:145 tree_12_ld3:A 0.010731214302602208
149 tree_12:1 tree_12:146 0.0045
150 tree_12:146 tree_12:147 0.009854869007985049
151 tree_12:147 tree_12:148 0.012552339578447234
152 tree_12:148 tree_12:149 0.007044187785916412
153 tree_12:149 tree_12:150 0.005937484938332778
154 tree_12:150 tree_12:151 0.006398948471548572
155 tree_12:151 tree_12:152 0.014358883364141565
156 tree_12:152 tree_12:153 0.012932081766976041
157 tree_12:153 tree_12:154 0.007024657476199874
158 tree_12:154 tree_12:155 0.005174032703394846
159 tree_12:155 tree_12:156 0.01141157196289213
160 tree_12:156 tree_12:157 0.008243182274798987
161 tree_12:157 tree_12:158 0.007300903197349529
162 tree_12:158 tree_12:159 0.0070160802510123655
163 tree_12:159 tree_12_ld4:A 0.009750777221004613
164 tree_12:23 tree_12:160 0.0045
165 tree_12:160 tree_12:161 0.011204433773483008
166 tree_12:161 tree_12:162 0.008292266533467629
167 tree_12:162 tree_12:163 0.010892537363031075
168 tree_12:163 tree_12:164 0.01108323699902159
169 tree_12:164 tree_12:165 0.010892586727895904
170 tree_12:165 tree_12:166 0.007766811296238112
171 tree_12:166 tree_12:167 0.008427649253656654
172 tree_12:167 tree_12:168 0.00804620624558353
173 tree_12:168 tree_12:169 0.004047484881281734
174 tree_12:169 tree_12:170 0.011252611527408134
175 tree_12:170 tree_12:171 0.005065276457223553
176 tree_12:171 tree_12:172 0.008195552886299352
177 tree_12:172 tree_12:173 0.009200625255205652
178 tree_12:173 tree_12:174 0.010007053615113105
179 tree_12:174 tree_12:175 0.008108165801716258
180 tree_12:175 tree_12:176 0.008861921375768847
181 tree_12:176 tree_12:177 0.010324489931079197
182 tree_12:177 tree_12:178 0.00889628795230207
183 tree_12:178 tree_12_ld5:A 0.009077659267081702
184 tree_12:52 tree_12:179 0.0045
185 tree_12:179 tree_12:180 0.009183662416758881
186 tree_12:180 tree_12:181 0.004747742844630235
187 tree_12:181 tree_12:182 0.005873330448897358
188 tree_12:182 tree_12:183 0.004765364927317273
189 tree_12:183 tree_12:184 0.012318940952491622
190 tree_12:184 tree_12:185 0.0074814709841947305
191 tree_12:185 tree_12:186 0.009207197322074003
192 tree_12:186 tree_12:187 0.011606772718534619
193 tree_12:187 tree_12:188 0.010719883578434135
194 tree_12:188 tree_12:189 0.012860599604979416
195 tree_12:189 tree_12:190 0.008924727602707011
196 tree_12:190 tree_12:191 0.010841978142374335
197 tree_12:191 tree_12:192 0.012332584719836467
198 tree_12:192 tree_12:193 0.005474891732102092
199 tree_12:193 tree_12:194 0.008744858405411969
200 tree_12:194 tree_12:195 0.005301746849404307
201 tree_12:195 tree_12:196 0.009530292850279688
202 tree_12:196 tree_12:197 0.0073337340973498805
203 tree_12:197 tree_12:198 0.012086822948917839
204 tree_12:198 tree_12:199 0.008731565233036982
205 tree_12:199 tree_12:200 0.0059771044047991495
206 tree_12:200 tree_12_ld6:A 0.01238329864403941
207 tree_12:7 tree_12:201 0.0045
208 tree_12:201 tree_12:202 0.005757516216315938
209 tree_12:202 tree_12:203 0.008515764542610861
210 tree_12:203 tree_12:204 0.009783238900682634
211 tree_12:204 tree_12:205 0.005829891609853067
212 tree_12:205 tree_12:206 0.007091346588163459
213 tree_12:206 tree_12:207 0.00882396291675517
214 tree_12:207 tree_12:208 0.009278997668190875
215 tree_12:208 tree_12:209 0.010386785068900808
216 tree_12:209 tree_12:210 0.008836248147223589
217 tree_12:210 tree_12:211 0.009091607653966988
218 tree_12:211 tree_12:212 0.010658195739834486
219 tree_12:212 tree_12:213 0.009437965169748909
220 tree_12:213 tree_12:214 0.013845501649923785
221 tree_12:214 tree_12:215 0.014192084743216954
222 tree_12:215 tree_12:216 0.005734858012575519
223 tree_12:216 tree_12:217 0.007334855083642131
224 tree_12:217 tree_12:218 0.0066671320513841704
225 tree_12:218 tree_12_ld7:A 0.009448333951296356
226 tree_12:6 tree_12:219 0.0045
227 tree_12:219 tree_12:220 0.009704589249169764
228 tree_12:220 tree_12:221 0.01091138475195869
229 tree_12:221 tree_12:222 0.009337390767298816
230 tree_12:222 tree_12:223 0.008647039294482128
231 tree_12:223 tree_12:224 0.011794756034517646
232 tree_12:224 tree_12:225 0.009013531112300723
233 tree_12:225 tree_12:226 0.007020591108582475
234 tree_12:226 tree_12:227 0.006352018499658049
235 tree_12:227 tree_12:228 0.004228679584781554
236 tree_12:228 tree_12:229 0.011398568860004217
237 tree_12:229 tree_12:230 0.00988707104036337
238 tree_12:230 tree_12:231 0.006922739476759033
239 tree_12:231 tree_12_ld8:A 0.010853068791552106
240 tree_12:72 tree_12:232 0.0045
241 tree_12:232 tree_12:233 0.00817910499738009
242 tree_12:233 tree_12:234 0.012336648776714481
243 tree_12:234 tree_12:235 0.01179951945402836
244 tree_12:235 tree_12:236 0.008017017104176825
245 tree_12:236 tree_12:237 0.007855699151769844
246 tree_12:237 tree_12:238 0.005522623156592899
247 tree_12:238 tree_12:239 0.005104938992390933
248 tree_12:239 tree_12:240 0.007264203126637119
249 tree_12:240 tree_12:241 0.006055656479605716
250 tree_12:241 tree_12:242 0.0048184907905608814
251 tree_12:242 tree_12:243 0.010469744489463383
252 tree_12:243 tree_12:244 0.012382344235632621
253 tree_12:244 tree_12:245 0.010062207039180123
254 tree_12:245 tree_12:246 0.011926912215876016
255 tree_12:246 tree_12:247 0.01161281018237069
256 tree_12:247 tree_12:248 0.009711932947882059
257 tree_12:248 tree_12_ld9:A 0.008665861145452255
258 tree_12:37 tree_12:249 0.0045
259 tree_12:249 tree_12:250 0.008085322933897167
260 tree_12:250 tree_12:251 0.00661657620331077
261 tree_12:251 tree_12:252 0.00979911249727746
262 tree_12:252 tree_12:253 0.011431733482662692
263 tree_12:253 tree_12:254 0.010685056168979266
264 tree_12:254 tree_12:255 0.012186512310083837
265 tree_12:255 tree_12:256 0.008230226460897248
266 tree_12:256 tree_12:257 0.004923504873867593
267 tree_12:257 tree_12:258 0.007016217593851149
268 tree_12:258 tree_12:259 0.0077746446906531074
269 tree_12:259 tree_12:260 0.010367942404849558
270 tree_12:260 tree_12:261 0.008756755734316644
271 tree_12:261 tree_12:262 0.011397417060795277
272 tree_12:262 tree_12:263 0.007127303955555165
273 tree_12:263 tree_12_ld10:A 0.009530245057574467
274 tree_12:48 tree_12:264 0.0045
275 tree_12:264 tree_12:265 0.010065947963916619
276 tree_12:265 tree_12:266 0.01158528675089836
277 tree_12:266 tree_12:267 0.011528426474903371
278 tree_12:267 tree_12:268 0.01166440775661747
279 tree_12:268 tree_12:269 0.00590679089345904
280 tree_12:269 tree_12:270 0.012570095762719431
281 tree_12:270 tree_12:271 0.008921042502628474
282 tree_12:271 tree_12:272 0.0058172537991028565
283 tree_12:272 tree_12:273 0.005015187930013646
284 tree_12:273 tree_12:274 0.004844819630331673
285 tree_12:274 tree_12:275 0.009647349070899694
286 tree_12:275 tree_12_ld11:A 0.009576248607366517
287 tree_12:38 tree_12:276 0.0045
288 tree_12:276 tree_12:277 0.00936977433422884
289 tree_12:277 tree_12:278 0.006092277098132274
290 tree_12:278 tree_12:279 0.011346576856980081
291 tree_12:279 tree_12:280 0.0046330381037949986
292 tree_12:280 tree_12:281 0.010664865091832919
293 tree_12:281 tree_12:282 0.006115154513640683
294 tree_12:282 tree_12:283 0.0060554273296959124
295 tree_12:283 tree_12:284 0.012923992503835531
296 tree_12:284 tree_12:285 0.013118637676384775
297 tree_12:285 tree_12:286 0.011216164906862747
298 tree_12:286 tree_12:287 0.006696996087070634
299 tree_12:287 tree_12_ld12:A 0.00890995264039772
*END
