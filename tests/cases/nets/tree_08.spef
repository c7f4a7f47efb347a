// written by arwire cases --seed 1
// tree tree_08; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; via 4.5 ohm; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "tree_08"
*DATE "none"
*VENDOR "arwire"
*PROGRAM "arwire"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET tree_08 0.16735579031199999
*CONN
*I tree_08_drv:Y O
*I tree_08_ld1:A I
*I tree_08_ld2:A I
*I tree_08_ld3:A I
*I tree_08_ld4:A I
*I tree_08_ld5:A I
*I tree_08_ld6:A I
*I tree_08_ld7:A I
*I tree_08_ld8:A I
*CAP
1 tree_08_drv:Y 0.0002598561170010772
2 tree_08:1 0.0005515438674896526
3 tree_08:2 0.0007803183969486518
4 tree_08:3 0.000849542414385984
5 tree_08:4 0.0007376730627141284
6 tree_08:5 0.0009721995451152037
7 tree_08:6 0.001245174755257378
8 tree_08:7 0.0013030031239612842
9 tree_08:8 0.0010708374007012552
10 tree_08:9 0.0009977380744986002
11 tree_08:10 0.0012287646907179432
12 tree_08:11 0.0009608120840961063
13 tree_08:12 0.0006482168522462975
14 tree_08:13 0.0008865911685920688
15 tree_08:14 0.0009177651249384264
16 tree_08:15 0.0006994005255282473
17 tree_08:16 0.0007483076941132836
18 tree_08:17 0.0006635611027937117
19 tree_08:18 0.0006975180071231719
20 tree_08:19 0.000712523848629885
21 tree_08:20 0.0006196643636054064
22 tree_08:21 0.0007013309801398474
23 tree_08:22 0.0007419718902974159
24 tree_08:23 0.0006977734867284553
25 tree_08:24 0.000765760718236409
26 tree_08:25 0.0010355330909742853
27 tree_08:26 0.0009720944620991541
28 tree_08:27 0.0007550506098030356
29 tree_08:28 0.0006886987354822123
30 tree_08:29 0.0005351965160312142
31 tree_08:30 0.00033234836472246127
32 tree_08:31 0.00044655897591214217
33 tree_08:32 0.0004962566798003464
34 tree_08:33 0.00038850710543246583
35 tree_08:34 0.00047235877650680225
36 tree_08:35 0.0006371147348469421
37 tree_08:36 0.0005680072234806912
38 tree_08:37 0.00043694830698676136
39 tree_08:38 0.0005179459031185932
40 tree_08:39 0.0005710383366465137
41 tree_08:40 0.00046841539360914183
42 tree_08:41 0.00044665679048828765
43 tree_08:42 0.0005286840994311931
44 tree_08:43 0.0005443161079612548
45 tree_08:44 0.000438276861775281
46 tree_08:45 0.00030674134190489564
47 tree_08:46 0.0005193910595246518
48 tree_08:47 0.0006911374996431736
49 tree_08:48 0.0006545718980339766
50 tree_08:49 0.0006824471359250137
51 tree_08:50 0.0007153357378103894
52 tree_08:51 0.0005817413748365739
53 tree_08:52 0.000822274262130795
54 tree_08:53 0.0011490284739683852
55 tree_08:54 0.001055877435885026
56 tree_08:55 0.0010739728195893281
57 tree_08:56 0.0009586632074005994
58 tree_08:57 0.001046352975223412
59 tree_08:58 0.0010883626795292999
60 tree_08:59 0.0007459113187737379
61 tree_08:60 0.0005559604265617206
62 tree_08:61 0.0007914607853670431
63 tree_08:62 0.0008972901642319064
64 tree_08:63 0.00035090792276157355
65 tree_08:64 0.00023216177048442655
66 tree_08:65 0.0005558743291155934
67 tree_08:66 0.0006154216250045568
68 tree_08:67 0.0004326116699465048
69 tree_08:68 0.0003038905226939448
70 tree_08:69 0.00036494681440244376
71 tree_08:70 0.0005163225719770543
72 tree_08:71 0.0005042144577189129
73 tree_08:72 0.0004090887260639624
74 tree_08:73 0.0004425013849519317
75 tree_08:74 0.00041101239409974957
76 tree_08:75 0.00048060706887011396
77 tree_08:76 0.00041915999420573635
78 tree_08:77 0.000291549538253729
79 tree_08:78 0.00046689273794092413
80 tree_08:79 0.0005557713646361143
81 tree_08:80 0.00048446013814197917
82 tree_08:81 0.00042827040592886904
83 tree_08:82 0.00034138280220654126
84 tree_08:83 0.0003612505661757872
85 tree_08_ld1:A 0.00021780431718112486
86 tree_08:84 0.0004252703642501859
87 tree_08:85 0.0008433528326402306
88 tree_08:86 0.0009967601624803959
89 tree_08:87 0.0011166899312135153
90 tree_08:88 0.00112021637392253
91 tree_08:89 0.0011467130272210088
92 tree_08:90 0.0010178985688287657
93 tree_08:91 0.0007661273410032346
94 tree_08:92 0.0007508446021747752
95 tree_08:93 0.0007675036177013294
96 tree_08:94 0.0008384253535718582
97 tree_08:95 0.0007565200932337963
98 tree_08:96 0.0006212899183440707
99 tree_08:97 0.000894479998408392
100 tree_08:98 0.0008913599517301295
101 tree_08:99 0.0007982514515519078
102 tree_08:100 0.0006599122184963524
103 tree_08:101 0.0005372295470265847
104 tree_08_ld2:A 0.00030489032620093594
105 tree_08:102 0.00048362304462360925
106 tree_08:103 0.0008451842998167305
107 tree_08:104 0.0007866372000210717
108 tree_08:105 0.0009579955997393022
109 tree_08:106 0.0010711070934995824
110 tree_08:107 0.00109330365049628
111 tree_08:108 0.0008852020820172449
112 tree_08:109 0.0006387119927322315
113 tree_08:110 0.0007845446274899936
114 tree_08:111 0.0009053081877827924
115 tree_08:112 0.0008745328842322275
116 tree_08:113 0.0007438660203864016
117 tree_08:114 0.0006409234939997605
118 tree_08:115 0.0008655830536020269
119 tree_08:116 0.0008821780552447263
120 tree_08:117 0.0008844488907034795
121 tree_08:118 0.0007541612266973113
122 tree_08:119 0.0008349980595189922
123 tree_08:120 0.0009024782342077287
124 tree_08:121 0.0007048978452217635
125 tree_08_ld3:A 0.0004089096579667439
126 tree_08:122 0.0003152142261457494
127 tree_08:123 0.0009590212248706152
128 tree_08:124 0.0012524211591113494
129 tree_08:125 0.0010559412452752408
130 tree_08:126 0.0006904476814266165
131 tree_08:127 0.0007218322007483019
132 tree_08:128 0.0008044103383112731
133 tree_08:129 0.0006351173840576596
134 tree_08:130 0.0009300422681056739
135 tree_08:131 0.0011057291453445918
136 tree_08:132 0.000894207977624101
137 tree_08:133 0.000652932408510082
138 tree_08:134 0.0006215497892752358
139 tree_08_ld4:A 0.0003777198311935081
140 tree_08:135 0.00018455894086094618
141 tree_08:136 0.000373743600818115
142 tree_08:137 0.00044368350064577695
143 tree_08:138 0.00042743815636232465
144 tree_08:139 0.0004159597768556481
145 tree_08:140 0.0005347279773992529
146 tree_08:141 0.0004725870091900895
147 tree_08:142 0.0004045435955776191
148 tree_08:143 0.000471129692447539
149 tree_08_ld5:A 0.0002474655898426881
150 tree_08:144 0.0001230576779014017
151 tree_08:145 0.0003364619143384854
152 tree_08:146 0.0005013048942874284
153 tree_08:147 0.0003918036042463016
154 tree_08:148 0.00037742974283673546
155 tree_08:149 0.0005664434599486127
156 tree_08:150 0.0005016827590771337
157 tree_08:151 0.0005027663900399712
158 tree_08:152 0.0005353044586880218
159 tree_08:153 0.0004506508376063456
160 tree_08:154 0.0004023597749432138
161 tree_08:155 0.00038657178700673744
162 tree_08:156 0.00043029913226606456
163 tree_08_ld6:A 0.00023674044681354546
164 tree_08:157 0.0005069722856240197
165 tree_08:158 0.0009203373236199804
166 tree_08:159 0.0009033441714377797
167 tree_08:160 0.0010909963286275344
168 tree_08:161 0.0009069579105271848
169 tree_08:162 0.0006826972414761185
170 tree_08:163 0.000700093977769543
171 tree_08:164 0.0005538717333059507
172 tree_08:165 0.000698584188863641
173 tree_08:166 0.0009387820464396058
174 tree_08:167 0.0010961715357228224
175 tree_08:168 0.0010847035148545366
176 tree_08:169 0.0008330511195194319
177 tree_08:170 0.0009582431318319531
178 tree_08:171 0.0007994350064080644
179 tree_08:172 0.0005498067598443202
180 tree_08_ld7:A 0.000334827884127513
181 tree_08:173 0.0003479497424743955
182 tree_08:174 0.0008929877558064838
183 tree_08:175 0.0008862967800168477
184 tree_08:176 0.0006414238721756747
185 tree_08:177 0.0008619795718866263
186 tree_08:178 0.0007950979957254332
187 tree_08:179 0.0007814034158243426
188 tree_08:180 0.0008775451262866722
189 tree_08:181 0.0006153788194830637
190 tree_08:182 0.000685068539015547
191 tree_08:183 0.0007964277628236101
192 tree_08:184 0.0009890680880049883
193 tree_08:185 0.0010977823203158583
194 tree_08:186 0.0008939281025621157
195 tree_08:187 0.000815930935224208
196 tree_08:188 0.0007586605388153111
197 tree_08:189 0.0009296681131375986
198 tree_08:190 0.0009569674263028704
199 tree_08:191 0.0009177652588134498
200 tree_08_ld8:A 0.0005598352753049042
201 tree_08:27 tree_08_agg1:1 0.0003318353543628665
202 tree_08:28 tree_08_agg1:2 0.0006479934737874413
203 tree_08:29 tree_08_agg1:3 0.0005035639412626159
204 tree_08:30 tree_08_agg1:4 0.00031270504833044743
205 tree_08:31 tree_08_agg1:5 0.0004201652872930898
206 tree_08:32 tree_08_agg1:6 0.0004669256283865415
207 tree_08:33 tree_08_agg1:7 0.00036554454926364453
208 tree_08:34 tree_08_agg1:8 0.00044444020105295233
209 tree_08:35 tree_08_agg1:9 0.0005994583247572954
210 tree_08:36 tree_08_agg1:10 0.0005344353850481536
211 tree_08:37 tree_08_agg1:11 0.0004111226530881379
212 tree_08:38 tree_08_agg1:12 0.0004873329188862134
213 tree_08:39 tree_08_agg1:13 0.0005372873454897376
214 tree_08:40 tree_08_agg1:14 0.0004407298902150214
215 tree_08:41 tree_08_agg1:15 0.00042025732057806333
216 tree_08:42 tree_08_agg1:16 0.000497436438425771
217 tree_08:43 tree_08_agg1:17 0.0005121445233804751
218 tree_08:44 tree_08_agg1:18 0.0004123726841803643
219 tree_08:45 tree_08_agg1:19 0.0002886115182947194
220 tree_08:46 tree_08_agg1:20 0.0004886926599042836
221 tree_08:47 tree_08_agg1:21 0.0006502880957737924
222 tree_08:48 tree_08_agg1:22 0.0006158836893372378
223 tree_08:49 tree_08_agg1:23 0.0006421113725070307
224 tree_08:50 tree_08_agg1:24 0.0006730561068091706
225 tree_08:51 tree_08_agg1:25 0.0005473577849134439
226 tree_08:52 tree_08_agg1:26 0.000207743946601314
227 tree_08:64 tree_08_agg2:1 0.00021319521142536233
228 tree_08:65 tree_08_agg2:2 0.0005104619286562515
229 tree_08:66 tree_08_agg2:3 0.0005651444817327829
230 tree_08:67 tree_08_agg2:4 0.00039726926723067434
231 tree_08:68 tree_08_agg2:5 0.00027906405133245406
232 tree_08:69 tree_08_agg2:6 0.00033513232214414315
233 tree_08:70 tree_08_agg2:7 0.0004741413699018933
234 tree_08:71 tree_08_agg2:8 0.0004630224334213497
235 tree_08:72 tree_08_agg2:9 0.000375668040706939
236 tree_08:73 tree_08_agg2:10 0.0004063510375717565
237 tree_08:74 tree_08_agg2:11 0.000377434553827278
238 tree_08:75 tree_08_agg2:12 0.0004413436607004204
239 tree_08:76 tree_08_agg2:13 0.0003849165321201756
240 tree_08:77 tree_08_agg2:14 0.00026773126910289486
241 tree_08:78 tree_08_agg2:15 0.000428749728133895
242 tree_08:79 tree_08_agg2:16 0.0005103673759057016
243 tree_08:80 tree_08_agg2:17 0.00044488195176504243
244 tree_08:81 tree_08_agg2:18 0.0003932826647070895
245 tree_08:82 tree_08_agg2:19 0.00031349338240116664
246 tree_08:83 tree_08_agg2:20 0.00033173804055971866
247 tree_08_ld1:A tree_08_agg2:21 0.00020001069665301094
248 tree_08:135 tree_08_agg2:22 0.00016948131613223448
249 tree_08:136 tree_08_agg2:23 0.0003432104511825267
250 tree_08:137 tree_08_agg2:24 0.0004074365797984233
251 tree_08:138 tree_08_agg2:25 0.00039251840613890274
252 tree_08:139 tree_08_agg2:26 0.0003819777579493224
253 tree_08:140 tree_08_agg2:27 0.0004910431375450651
254 tree_08:141 tree_08_agg2:28 0.0004339788033616815
255 tree_08:142 tree_08_agg2:29 0.0003714942266764468
256 tree_08:143 tree_08_agg2:30 0.00043264054275833803
257 tree_08_ld5:A tree_08_agg2:31 0.00022724877845705838
258 tree_08:144 tree_08_agg2:32 0.00011300442619368866
259 tree_08:145 tree_08_agg2:33 0.0003089745086553229
260 tree_08:146 tree_08_agg2:34 0.0004603505680679949
261 tree_08:147 tree_08_agg2:35 0.00035979503460115326
262 tree_08:148 tree_08_agg2:36 0.00034659545219007374
263 tree_08:149 tree_08_agg2:37 0.0005201676096468219
264 tree_08:150 tree_08_agg2:38 0.0004606975630257062
265 tree_08:151 tree_08_agg2:39 0.0004616926662752513
266 tree_08:152 tree_08_agg2:40 0.0004915725229386438
267 tree_08:153 tree_08_agg2:41 0.0004138347170683138
268 tree_08:154 tree_08_agg2:42 0.0003694888142396979
269 tree_08:155 tree_08_agg2:43 0.0003549906329970461
270 tree_08:156 tree_08_agg2:44 0.0003951456533441942
271 tree_08_ld6:A tree_08_agg2:45 0.00021739983075609012
*RES
1 tree_08_drv:Y tree_08:1 5.95749447995424
2 tree_08:1 tree_08:2 6.687270569038614
3 tree_08:2 tree_08:3 11.20240851982834
4 tree_08:3 tree_08:4 8.274309221515102
5 tree_08:4 tree_08:5 8.637677495780993
6 tree_08:5 tree_08:6 13.6510932681331
7 tree_08:6 tree_08:7 14.895941978273859
8 tree_08:7 tree_08:8 14.976873824366278
9 tree_08:8 tree_08:9 9.57328099681051
10 tree_08:9 tree_08:10 13.300989348886002
11 tree_08:10 tree_08:11 14.869826664979401
12 tree_08:11 tree_08:12 7.157873715274318
13 tree_08:12 tree_08:13 7.703228511750118
14 tree_08:13 tree_08:14 12.622873693654324
15 tree_08:14 tree_08:15 8.417926610817725
16 tree_08:15 tree_08:16 7.616619037743459
17 tree_08:16 tree_08:17 9.539178595331668
18 tree_08:17 tree_08:18 5.673707876721244
19 tree_08:18 tree_08:19 10.317678914792127
20 tree_08:19 tree_08:20 6.017733712922518
21 tree_08:20 tree_08:21 8.188770517987173
22 tree_08:21 tree_08:22 7.890032979206308
23 tree_08:22 tree_08:23 9.120509207529071
24 tree_08:23 tree_08:24 6.876734741998441
25 tree_08:24 tree_08:25 10.67919314805115
26 tree_08:25 tree_08:26 13.06157056567618
27 tree_08:26 tree_08:27 9.224791051609863
28 tree_08:27 tree_08:28 15.693295182362696
29 tree_08:28 tree_08:29 14.951880886703204
30 tree_08:29 tree_08:30 8.862873838878574
31 tree_08:30 tree_08:31 5.925702977738816
32 tree_08:31 tree_08:32 13.944928020977182
33 tree_08:32 tree_08:33 8.137112419075965
34 tree_08:33 tree_08:34 9.150371986895577
35 tree_08:34 tree_08:35 11.86827829955232
36 tree_08:35 tree_08:36 16.481553375265758
37 tree_08:36 tree_08:37 8.793186471438414
38 tree_08:37 tree_08:38 10.64979652070243
39 tree_08:38 tree_08:39 12.397353964054911
40 tree_08:39 tree_08:40 13.012261978489422
41 tree_08:40 tree_08:41 7.830918749237808
42 tree_08:41 tree_08:42 12.044064725755065
43 tree_08:42 tree_08:43 11.480905594744257
44 tree_08:43 tree_08:44 12.739645578508428
45 tree_08:44 tree_08:45 6.762454402402663
46 tree_08:45 tree_08:46 6.886681200779895
47 tree_08:46 tree_08:47 16.224774720054658
48 tree_08:47 tree_08:48 14.52891956351219
49 tree_08:48 tree_08:49 14.597707264209003
50 tree_08:49 tree_08:50 15.769290031943218
51 tree_08:50 tree_08:51 16.06115847083429
52 tree_08:51 tree_08:52 9.824712868895682
53 tree_08:52 tree_08:53 13.789615951189228
54 tree_08:53 tree_08:54 12.553157388060365
55 tree_08:54 tree_08:55 11.654023371772217
56 tree_08:55 tree_08:56 12.968014462718285
57 tree_08:56 tree_08:57 9.010420496350324
58 tree_08:57 tree_08:58 14.978401263621299
59 tree_08:58 tree_08:59 9.973540335110169
60 tree_08:59 tree_08:60 7.127317691301081
61 tree_08:60 tree_08:61 5.618701954258102
62 tree_08:61 tree_08:62 12.526428952569317
63 tree_08:62 tree_08:63 8.04495979140494
64 tree_08:47 tree_08:64 4.5
65 tree_08:64 tree_08:65 9.384616429318092
66 tree_08:65 tree_08:66 13.08535074387033
67 tree_08:66 tree_08:67 11.791681684527786
68 tree_08:67 tree_08:68 5.69567024608235
69 tree_08:68 tree_08:69 6.588419361077853
70 tree_08:69 tree_08:70 8.163733256995911
71 tree_08:70 tree_08:71 12.707443257953488
72 tree_08:71 tree_08:72 7.674290021970978
73 tree_08:72 tree_08:73 8.862199907692956
74 tree_08:73 tree_08:74 9.024921466988632
75 tree_08:74 tree_08:75 7.589328408318091
76 tree_08:75 tree_08:76 11.838129373183602
77 tree_08:76 tree_08:77 5.105468876985235
78 tree_08:77 tree_08:78 6.679764242778492
79 tree_08:78 tree_08:79 12.193322614144929
80 tree_08:79 tree_08:80 10.272482451975911
81 tree_08:80 tree_08:81 9.31072697251419
82 tree_08:81 tree_08:82 8.001139142585055
83 tree_08:82 tree_08:83 5.7984913805163485
84 tree_08:83 tree_08_ld1:A 8.804248731948334
85 tree_08:43 tree_08:84 4.5
86 tree_08:84 tree_08:85 8.961348781667459
87 tree_08:85 tree_08:86 8.809884566843559
88 tree_08:86 tree_08:87 12.193966673548747
89 tree_08:87 tree_08:88 11.337059223881111
90 tree_08:88 tree_08:89 12.268276302741382
91 tree_08:89 tree_08:90 11.89539992127074
92 tree_08:90 tree_08:91 9.553882385803924
93 tree_08:91 tree_08:92 6.590046020790813
94 tree_08:92 tree_08:93 9.23184265650742
95 tree_08:93 tree_08:94 6.941086819873722
96 tree_08:94 tree_08:95 10.726314091068069
97 tree_08:95 tree_08:96 5.215169223342478
98 tree_08:96 tree_08:97 7.876727416648892
99 tree_08:97 tree_08:98 10.971863780379133
100 tree_08:98 tree_08:99 7.8109814139894045
101 tree_08:99 tree_08:100 9.009870152852038
102 tree_08:100 tree_08:101 4.895880288179719
103 tree_08:101 tree_08_ld2:A 6.424685994897085
104 tree_08:63 tree_08:102 4.5
105 tree_08:102 tree_08:103 10.19096355177586
106 tree_08:103 tree_08:104 7.618862695583701
107 tree_08:104 tree_08:105 8.957251951982059
108 tree_08:105 tree_08:106 11.229747712814898
109 tree_08:106 tree_08:107 11.340751090438264
110 tree_08:107 tree_08:108 11.697476258513767
111 tree_08:108 tree_08:109 6.955609557143956
112 tree_08:109 tree_08:110 6.50340715096628
113 tree_08:110 tree_08:111 10.028612553997519
114 tree_08:111 tree_08:112 9.048151565046917
115 tree_08:112 tree_08:113 9.3801116186818
116 tree_08:113 tree_08:114 6.294723535342426
117 tree_08:114 tree_08:115 7.210894196152943
118 tree_08:115 tree_08:116 11.028777069219347
119 tree_08:116 tree_08:117 7.5605860868982075
120 tree_08:117 tree_08:118 11.076628389890478
121 tree_08:118 tree_08:119 4.815148602284054
122 tree_08:119 tree_08:120 12.780031951993054
123 tree_08:120 tree_08:121 6.237099041505971
124 tree_08:121 tree_08_ld3:A 8.616593991197062
125 tree_08:9 tree_08:122 4.5
126 tree_08:122 tree_08:123 6.642232468787008
127 tree_08:123 tree_08:124 13.566379293380392
128 tree_08:124 tree_08:125 12.82479152832855
129 tree_08:125 tree_08:126 9.426130678639133
130 tree_08:126 tree_08:127 5.12306674701907
131 tree_08:127 tree_08:128 10.087469082697657
132 tree_08:128 tree_08:129 6.863163294181601
133 tree_08:129 tree_08:130 6.520107383228278
134 tree_08:130 tree_08:131 13.077856281328623
135 tree_08:131 tree_08:132 10.222202604643062
136 tree_08:132 tree_08:133 8.620656537370518
137 tree_08:133 tree_08:134 5.13801449965194
138 tree_08:134 tree_08_ld4:A 7.95935817217271
139 tree_08:16 tree_08:135 4.5
140 tree_08:135 tree_08:136 7.460379307786874
141 tree_08:136 tree_08:137 7.64736357887182
142 tree_08:137 tree_08:138 10.287542159009043
143 tree_08:138 tree_08:139 6.990682142715033
144 tree_08:139 tree_08:140 9.823554532297134
145 tree_08:140 tree_08:141 11.791619022961763
146 tree_08:141 tree_08:142 7.3116459180036895
147 tree_08:142 tree_08:143 9.041117353535054
148 tree_08:143 tree_08_ld5:A 10.00323884196243
149 tree_08:32 tree_08:144 4.5
150 tree_08:144 tree_08:145 4.974329336727278
151 tree_08:145 tree_08:146 8.626385382807376
152 tree_08:146 tree_08:147 11.637735351673978
153 tree_08:147 tree_08:148 4.200042477999035
154 tree_08:148 tree_08:149 11.056704393581741
155 tree_08:149 tree_08:150 11.84049607754459
156 tree_08:150 tree_08:151 8.438898989597693
157 tree_08:151 tree_08:152 11.884299417413782
158 tree_08:152 tree_08:153 9.754177094927522
159 tree_08:153 tree_08:154 8.4623675397119
160 tree_08:154 tree_08:155 7.802119703600657
161 tree_08:155 tree_08:156 7.824173703296139
162 tree_08:156 tree_08_ld6:A 9.56969910254685
163 tree_08:15 tree_08:157 4.5
164 tree_08:157 tree_08:158 10.682981594840795
165 tree_08:158 tree_08:159 8.710478300457792
166 tree_08:159 tree_08:160 10.324899827555766
167 tree_08:160 tree_08:161 12.664707354661028
168 tree_08:161 tree_08:162 6.446819922478409
169 tree_08:162 tree_08:163 7.939059290940296
170 tree_08:163 tree_08:164 6.813406063186661
171 tree_08:164 tree_08:165 4.8578463910317184
172 tree_08:165 tree_08:166 9.862804507845498
173 tree_08:166 tree_08:167 9.919324827561555
174 tree_08:167 tree_08:168 13.179334947304163
175 tree_08:168 tree_08:169 9.67766929857273
176 tree_08:169 tree_08:170 7.876485099499486
177 tree_08:170 tree_08:171 12.315730591626538
178 tree_08:171 tree_08:172 4.530060986934167
179 tree_08:172 tree_08_ld7:A 7.055533852646236
180 tree_08:51 tree_08:173 4.5
181 tree_08:173 tree_08:174 7.332039245909122
182 tree_08:174 tree_08:175 11.48510723371862
183 tree_08:175 tree_08:176 7.191046191181831
184 tree_08:176 tree_08:177 6.325115570027452
185 tree_08:177 tree_08:178 11.838622690850153
186 tree_08:178 tree_08:179 4.915778871701796
187 tree_08:179 tree_08:180 11.550048839416927
188 tree_08:180 tree_08:181 6.941688674840977
189 tree_08:181 tree_08:182 6.025648571810586
190 tree_08:182 tree_08:183 8.4101989114484
191 tree_08:183 tree_08:184 8.372223664950017
192 tree_08:184 tree_08:185 12.469539247584729
193 tree_08:185 tree_08:186 10.663063175920012
194 tree_08:186 tree_08:187 8.173898404785332
195 tree_08:187 tree_08:188 9.019497389883073
196 tree_08:188 tree_08:189 6.967089653864346
197 tree_08:189 tree_08:190 12.622989771749104
198 tree_08:190 tree_08:191 7.542344097482353
199 tree_08:191 tree_08_ld8:A 11.796916935732318
*END
