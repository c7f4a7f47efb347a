// written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef
// path path_four: inv_4 on tree_08, inv_1 on short_5, nand2_1 on ladder_near, nor2_1 on short_4, then nand2_1
*SPEF "IEEE 1481-1998"
*DESIGN "path_four"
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
*I u1:Y O
*I load1_1:A I
*I load1_2:A I
*I u2:A I
*I load1_3:A I
*I load1_4:A I
*I load1_5:A I
*I load1_6:A I
*I load1_7:A I
*CAP
1 u1:Y 0.0002598561170010772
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
85 load1_1:A 0.00021780431718112486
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
104 load1_2:A 0.00030489032620093594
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
125 u2:A 0.0004089096579667439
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
139 load1_3:A 0.0003777198311935081
140 tree_08:135 0.00018455894086094618
141 tree_08:136 0.000373743600818115
142 tree_08:137 0.00044368350064577695
143 tree_08:138 0.00042743815636232465
144 tree_08:139 0.0004159597768556481
145 tree_08:140 0.0005347279773992529
146 tree_08:141 0.0004725870091900895
147 tree_08:142 0.0004045435955776191
148 tree_08:143 0.000471129692447539
149 load1_4:A 0.0002474655898426881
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
163 load1_5:A 0.00023674044681354546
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
180 load1_6:A 0.000334827884127513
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
200 load1_7:A 0.0005598352753049042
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
247 load1_1:A tree_08_agg2:21 0.00020001069665301094
248 tree_08:135 tree_08_agg2:22 0.00016948131613223448
249 tree_08:136 tree_08_agg2:23 0.0003432104511825267
250 tree_08:137 tree_08_agg2:24 0.0004074365797984233
251 tree_08:138 tree_08_agg2:25 0.00039251840613890274
252 tree_08:139 tree_08_agg2:26 0.0003819777579493224
253 tree_08:140 tree_08_agg2:27 0.0004910431375450651
254 tree_08:141 tree_08_agg2:28 0.0004339788033616815
255 tree_08:142 tree_08_agg2:29 0.0003714942266764468
256 tree_08:143 tree_08_agg2:30 0.00043264054275833803
257 load1_4:A tree_08_agg2:31 0.00022724877845705838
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
271 load1_5:A tree_08_agg2:45 0.00021739983075609012
*RES
1 u1:Y tree_08:1 5.95749447995424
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
84 tree_08:83 load1_1:A 8.804248731948334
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
103 tree_08:101 load1_2:A 6.424685994897085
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
124 tree_08:121 u2:A 8.616593991197062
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
138 tree_08:134 load1_3:A 7.95935817217271
139 tree_08:16 tree_08:135 4.5
140 tree_08:135 tree_08:136 7.460379307786874
141 tree_08:136 tree_08:137 7.64736357887182
142 tree_08:137 tree_08:138 10.287542159009043
143 tree_08:138 tree_08:139 6.990682142715033
144 tree_08:139 tree_08:140 9.823554532297134
145 tree_08:140 tree_08:141 11.791619022961763
146 tree_08:141 tree_08:142 7.3116459180036895
147 tree_08:142 tree_08:143 9.041117353535054
148 tree_08:143 load1_4:A 10.00323884196243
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
162 tree_08:156 load1_5:A 9.56969910254685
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
179 tree_08:172 load1_6:A 7.055533852646236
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
199 tree_08:191 load1_7:A 11.796916935732318
*END

*D_NET short_5 0.0058521036892579545
*CONN
*I u2:Y O
*I u3:A I
*CAP
1 u2:Y 0.00018008379402580929
2 short_5:1 0.00018008379402580929
3 short_5:2 8.098131860104683e-05
4 short_5:3 8.098131860104683e-05
5 short_5:4 8.667799414570984e-05
6 u3:A 8.667799414570984e-05
7 short_5:2 short_5_agg1:1 0.0012891543689282057
8 short_5:2 short_5_agg2:1 0.0012891543689282057
9 short_5:3 short_5_agg1:2 0.0012891543689282057
10 short_5:3 short_5_agg2:2 0.0012891543689282057
*RES
1 u2:Y short_5:1 3.7947475861305198
2 short_5:1 short_5:2 4.5
3 short_5:2 short_5:3 60.967222995473435
4 short_5:3 short_5:4 4.5
5 short_5:4 u3:A 1.826489223166452
*END

*D_NET ladder_near 0.084742976
*CONN
*I u3:Y O
*I u4:A I
*CAP
1 u3:Y 9.40903153000178e-06
2 ladder_near:1 1.8975438121498886e-05
3 ladder_near:2 1.5194048953738975e-05
4 ladder_near:3 1.6462960389221504e-05
5 ladder_near:4 2.024932543200068e-05
6 ladder_near:5 1.7639769211913717e-05
7 ladder_near:6 2.08558472127464e-05
8 ladder_near:7 2.471157273323443e-05
9 ladder_near:8 1.850548676417237e-05
10 ladder_near:9 1.2363407341861542e-05
11 ladder_near:10 1.8552159626684315e-05
12 ladder_near:11 1.8469015725465417e-05
13 ladder_near:12 1.7058258678172586e-05
14 ladder_near:13 1.8441706321216635e-05
15 ladder_near:14 1.491306920472917e-05
16 ladder_near:15 1.7062284120077736e-05
17 ladder_near:16 2.2094592031453787e-05
18 ladder_near:17 1.7179106275253296e-05
19 ladder_near:18 1.0374571779492483e-05
20 ladder_near:19 1.6773495802404165e-05
21 ladder_near:20 1.8842265304651054e-05
22 ladder_near:21 1.4989470726506856e-05
23 ladder_near:22 2.0054303712672204e-05
24 ladder_near:23 1.9842400707292818e-05
25 ladder_near:24 1.76261713445349e-05
26 ladder_near:25 2.3865088261549476e-05
27 ladder_near:26 2.4298117295660828e-05
28 ladder_near:27 2.2027687615371442e-05
29 ladder_near:28 2.1675204856053038e-05
30 ladder_near:29 2.2528912227325865e-05
31 ladder_near:30 1.8501551095222348e-05
32 ladder_near:31 1.6910724545593406e-05
33 ladder_near:32 2.1648045328352925e-05
34 ladder_near:33 2.3978452272621985e-05
35 ladder_near:34 2.4895744706375865e-05
36 ladder_near:35 2.5035339037104272e-05
37 ladder_near:36 1.7834089832284873e-05
38 ladder_near:37 1.3134031077610078e-05
39 ladder_near:38 0.00020790778243702632
40 ladder_near:39 0.000491270794153734
41 ladder_near:40 0.00048350058944170816
42 ladder_near:41 0.0003523654719727457
43 ladder_near:42 0.00026880305789918964
44 ladder_near:43 0.00027379137877697057
45 ladder_near:44 0.000432981591614843
46 ladder_near:45 0.00037678789643364195
47 ladder_near:46 0.0002479632329159239
48 ladder_near:47 0.0003088046280869301
49 ladder_near:48 0.00038559289624784886
50 ladder_near:49 0.0003964881398300577
51 ladder_near:50 0.00046984755954663794
52 ladder_near:51 0.00043729970703545773
53 ladder_near:52 0.00037013815609124984
54 ladder_near:53 0.0004894661277860407
55 ladder_near:54 0.000566454555981694
56 ladder_near:55 0.0005864693656961961
57 ladder_near:56 0.00042032839977385994
58 ladder_near:57 0.00040323906015968394
59 ladder_near:58 0.0005161826867774035
60 ladder_near:59 0.0004387292209295348
61 ladder_near:60 0.0003027807563500184
62 ladder_near:61 0.0002497172929505065
63 ladder_near:62 0.0004011721951751087
64 ladder_near:63 0.00038360237395642293
65 ladder_near:64 0.00029221167688810726
66 ladder_near:65 0.0003280321848146757
67 ladder_near:66 0.0004187199088504805
68 ladder_near:67 0.00044044712631694503
69 ladder_near:68 0.00030258773050231743
70 ladder_near:69 0.0003049691587766814
71 ladder_near:70 0.00035510759642459213
72 ladder_near:71 0.00042761979924179505
73 ladder_near:72 0.0004262164061412308
74 ladder_near:73 0.0004213194017439254
75 ladder_near:74 0.0004670287227076712
76 ladder_near:75 0.0005076424168920887
77 ladder_near:76 0.0005483928463658205
78 ladder_near:77 0.0004480049126511537
79 ladder_near:78 0.0003960223833391391
80 ladder_near:79 0.00040930111548163135
81 ladder_near:80 0.0004902269137193856
82 ladder_near:81 0.0004204826579282457
83 ladder_near:82 0.000326861337865643
84 ladder_near:83 0.0004098967285729611
85 ladder_near:84 0.00041240589709221244
86 ladder_near:85 0.00042561127437839273
87 ladder_near:86 0.00043871284644637155
88 ladder_near:87 0.0004001462808843466
89 ladder_near:88 0.0004394738206867607
90 ladder_near:89 0.00042182102728632474
91 ladder_near:90 0.00040510164228137256
92 ladder_near:91 0.0004886307973746173
93 ladder_near:92 0.0003889876349629407
94 ladder_near:93 0.0003048579349092705
95 ladder_near:94 0.00047517722074453796
96 ladder_near:95 0.0006089895261855563
97 ladder_near:96 0.0006189661383844526
98 ladder_near:97 0.0004257500510332442
99 ladder_near:98 0.00039104421320129343
100 ladder_near:99 0.000577827652253557
101 ladder_near:100 0.0005936104968436927
102 ladder_near:101 0.0005475115469160193
103 ladder_near:102 0.0005001592296197412
104 ladder_near:103 0.0005011353183725813
105 ladder_near:104 0.0004800595919701513
106 ladder_near:105 0.0004944569212624877
107 ladder_near:106 0.0004791928349826097
108 ladder_near:107 0.00036150878697875345
109 ladder_near:108 0.0002762337329358884
110 ladder_near:109 0.0004189901016125198
111 ladder_near:110 0.0005571878731888709
112 ladder_near:111 0.000404243293692907
113 ladder_near:112 0.0004183824073092489
114 ladder_near:113 0.0004441387128891455
115 ladder_near:114 0.0004050552462686272
116 ladder_near:115 0.00041673114264863
117 ladder_near:116 0.0003285455292855389
118 ladder_near:117 0.0002907716308958252
119 ladder_near:118 0.0002608082866829402
120 ladder_near:119 0.00023964119641706628
121 ladder_near:120 0.00023925202152190366
122 ladder_near:121 0.00024249083081172808
123 ladder_near:122 0.0004025333466431034
124 ladder_near:123 0.0004920574975808113
125 ladder_near:124 0.00034446242802294724
126 ladder_near:125 0.00034596596902878993
127 ladder_near:126 0.0004325936904568484
128 ladder_near:127 0.0004266512227230492
129 ladder_near:128 0.0003563224307237247
130 ladder_near:129 0.00034331001162548187
131 ladder_near:130 0.0004823112255782167
132 ladder_near:131 0.00047171150633896163
133 ladder_near:132 0.0003949537707129188
134 ladder_near:133 0.0005092953504379364
135 ladder_near:134 0.00045255757087545983
136 ladder_near:135 0.0004097224492815665
137 ladder_near:136 0.00046224566866281134
138 ladder_near:137 0.00047518822390567626
139 ladder_near:138 0.0004492095142134064
140 ladder_near:139 0.0003979480404095816
141 ladder_near:140 0.0003997499548572081
142 ladder_near:141 0.00046749425998233096
143 ladder_near:142 0.0005818410754428543
144 ladder_near:143 0.0005328143793709939
145 ladder_near:144 0.0005466654041617366
146 ladder_near:145 0.0005676367019985527
147 ladder_near:146 0.000536128556930568
148 ladder_near:147 0.0005701617387206313
149 ladder_near:148 0.00045330713469237885
150 ladder_near:149 0.00047254667275649766
151 ladder_near:150 0.0004973412751874444
152 ladder_near:151 0.00039493407166809886
153 ladder_near:152 0.00035097844201411406
154 ladder_near:153 0.0004188222566566673
155 ladder_near:154 0.0004515810485471081
156 ladder_near:155 0.0004239355631417212
157 ladder_near:156 0.0003991338952132557
158 ladder_near:157 0.00032842056302105654
159 ladder_near:158 0.0003631282623460819
160 ladder_near:159 0.00033912226055113337
161 ladder_near:160 0.00026606570691922504
162 ladder_near:161 0.00037770371284491673
163 ladder_near:162 0.0005692032895915873
164 ladder_near:163 0.00045539436180041073
165 ladder_near:164 0.0002905890575141134
166 ladder_near:165 0.00031597953757250184
167 ladder_near:166 0.0002992657169684434
168 ladder_near:167 0.0003624778585518265
169 ladder_near:168 0.0004222708467283057
170 ladder_near:169 0.0004040152737994447
171 ladder_near:170 0.0005164300279125838
172 ladder_near:171 0.0005790086590982974
173 ladder_near:172 0.0005823199979927742
174 ladder_near:173 0.0005976933347580681
175 ladder_near:174 0.0005282612576945766
176 ladder_near:175 0.000437718638085997
177 ladder_near:176 0.00032218506025847953
178 ladder_near:177 0.00023852554007951964
179 ladder_near:178 0.00034027219505883364
180 ladder_near:179 0.0004979354140923588
181 ladder_near:180 0.0004788357300759156
182 ladder_near:181 0.0003005197438816979
183 ladder_near:182 0.0002544214318730038
184 ladder_near:183 0.0004126441251634019
185 ladder_near:184 0.00040137014264368074
186 ladder_near:185 0.00028412305531514255
187 ladder_near:186 0.0003107190251334653
188 ladder_near:187 0.0003964389831319094
189 ladder_near:188 0.0005116933107900272
190 ladder_near:189 0.00043001521938413625
191 ladder_near:190 0.0003804425100820266
192 ladder_near:191 0.0004455203050320533
193 ladder_near:192 0.0004131737292389326
194 ladder_near:193 0.0004237352655839138
195 ladder_near:194 0.0005009916008512171
196 ladder_near:195 0.00042505793927976893
197 ladder_near:196 0.00035875857809624913
198 ladder_near:197 0.0003337423600204352
199 ladder_near:198 0.00033709063328962084
200 ladder_near:199 0.00048210013498968795
201 u4:A 0.0002701079750188451
202 u3:Y ladder_near_agg1:1 0.00010576301479355424
203 u3:Y ladder_near_agg2:1 0.00010576301479355424
204 ladder_near:1 ladder_near_agg1:2 0.00021329501727771123
205 ladder_near:1 ladder_near_agg2:2 0.00021329501727771123
206 ladder_near:2 ladder_near_agg1:3 0.00017078999248161498
207 ladder_near:2 ladder_near_agg2:3 0.00017078999248161498
208 ladder_near:3 ladder_near_agg1:4 0.00018505329880540868
209 ladder_near:3 ladder_near_agg2:4 0.00018505329880540868
210 ladder_near:4 ladder_near_agg1:5 0.00022761425534555273
211 ladder_near:4 ladder_near_agg2:5 0.00022761425534555273
212 ladder_near:5 ladder_near_agg1:6 0.0001982813179194607
213 ladder_near:5 ladder_near_agg2:6 0.0001982813179194607
214 ladder_near:6 ladder_near_agg1:7 0.00023443191472580672
215 ladder_near:6 ladder_near_agg2:7 0.00023443191472580672
216 ladder_near:7 ladder_near_agg1:8 0.0002777725235826232
217 ladder_near:7 ladder_near_agg2:8 0.0002777725235826232
218 ladder_near:8 ladder_near_agg1:9 0.00020801248929396603
219 ladder_near:8 ladder_near_agg2:9 0.00020801248929396603
220 ladder_near:9 ladder_near_agg1:10 0.00013897192600817993
221 ladder_near:9 ladder_near_agg2:10 0.00013897192600817993
222 ladder_near:10 ladder_near_agg1:11 0.0002085371195529432
223 ladder_near:10 ladder_near_agg2:11 0.0002085371195529432
224 ladder_near:11 ladder_near_agg1:12 0.00020760253349840936
225 ladder_near:11 ladder_near_agg2:12 0.00020760253349840936
226 ladder_near:12 ladder_near_agg1:13 0.00019174479957678503
227 ladder_near:12 ladder_near_agg2:13 0.00019174479957678503
228 ladder_near:13 ladder_near_agg1:14 0.0002072955598299338
229 ladder_near:13 ladder_near_agg2:14 0.0002072955598299338
230 ladder_near:14 ladder_near_agg1:15 0.00016763161584567148
231 ladder_near:14 ladder_near_agg2:15 0.00016763161584567148
232 ladder_near:15 ladder_near_agg1:16 0.0001917900478970194
233 ladder_near:15 ladder_near_agg2:16 0.0001917900478970194
234 ladder_near:16 ladder_near_agg1:17 0.00024835613064203965
235 ladder_near:16 ladder_near_agg2:17 0.00024835613064203965
236 ladder_near:17 ladder_near_agg1:18 0.00019310319721389124
237 ladder_near:17 ladder_near_agg2:18 0.00019310319721389124
238 ladder_near:18 ladder_near_agg1:19 0.00011661625163998639
239 ladder_near:18 ladder_near_agg2:19 0.00011661625163998639
240 ladder_near:19 ladder_near_agg1:20 0.00018854389838450841
241 ladder_near:19 ladder_near_agg2:20 0.00018854389838450841
242 ladder_near:20 ladder_near_agg1:21 0.00021179807696526085
243 ladder_near:20 ladder_near_agg2:21 0.00021179807696526085
244 ladder_near:21 ladder_near_agg1:22 0.0001684904136137795
245 ladder_near:21 ladder_near_agg2:22 0.0001684904136137795
246 ladder_near:22 ladder_near_agg1:23 0.0002254220972131633
247 ladder_near:22 ladder_near_agg2:23 0.0002254220972131633
248 ladder_near:23 ladder_near_agg1:24 0.0002230401835569834
249 ladder_near:23 ladder_near_agg2:24 0.0002230401835569834
250 ladder_near:24 ladder_near_agg1:25 0.00019812846994098803
251 ladder_near:24 ladder_near_agg2:25 0.00019812846994098803
252 ladder_near:25 ladder_near_agg1:26 0.00026825754327717264
253 ladder_near:25 ladder_near_agg2:26 0.00026825754327717264
254 ladder_near:26 ladder_near_agg1:27 0.0002731250427636739
255 ladder_near:26 ladder_near_agg2:27 0.0002731250427636739
256 ladder_near:27 ladder_near_agg1:28 0.0002476040858938306
257 ladder_near:27 ladder_near_agg2:28 0.0002476040858938306
258 ladder_near:28 ladder_near_agg1:29 0.00024364197362229716
259 ladder_near:28 ladder_near_agg2:29 0.00024364197362229716
260 ladder_near:29 ladder_near_agg1:30 0.00025323814354152765
261 ladder_near:29 ladder_near_agg2:30 0.00025323814354152765
262 ladder_near:30 ladder_near_agg1:31 0.0002079682500742274
263 ladder_near:30 ladder_near_agg2:31 0.0002079682500742274
264 ladder_near:31 ladder_near_agg1:32 0.00019008642968007758
265 ladder_near:31 ladder_near_agg2:32 0.00019008642968007758
266 ladder_near:32 ladder_near_agg1:33 0.00024333668465384444
267 ladder_near:32 ladder_near_agg2:33 0.00024333668465384444
268 ladder_near:33 ladder_near_agg1:34 0.00026953182103274054
269 ladder_near:33 ladder_near_agg2:34 0.00026953182103274054
270 ladder_near:34 ladder_near_agg1:35 0.00027984272422525104
271 ladder_near:34 ladder_near_agg2:35 0.00027984272422525104
272 ladder_near:35 ladder_near_agg1:36 0.0002814118461076518
273 ladder_near:35 ladder_near_agg2:36 0.0002814118461076518
274 ladder_near:36 ladder_near_agg1:37 0.00020046559528971665
275 ladder_near:36 ladder_near_agg2:37 0.00020046559528971665
276 ladder_near:37 ladder_near_agg1:38 0.00014763418729451456
277 ladder_near:37 ladder_near_agg2:38 0.00014763418729451456
278 ladder_near:38 ladder_near_agg1:39 8.777747576908106e-05
279 ladder_near:38 ladder_near_agg2:39 8.777747576908106e-05
*RES
1 u3:Y ladder_near:1 4.655570449307593
2 ladder_near:1 ladder_near:2 4.733439322785101
3 ladder_near:2 ladder_near:3 2.7845464644669837
4 ladder_near:3 ladder_near:4 5.361294226128146
5 ladder_near:4 ladder_near:5 4.658032502561989
6 ladder_near:5 ladder_near:6 4.0700908982080195
7 ladder_near:6 ladder_near:7 6.2493416246116675
8 ladder_near:7 ladder_near:8 5.97789636539002
9 ladder_near:8 ladder_near:9 3.1785823917087312
10 ladder_near:9 ladder_near:10 2.9388074469787617
11 ladder_near:10 ladder_near:11 6.240764951458353
12 ladder_near:11 ladder_near:12 2.8976680068227147
13 ladder_near:12 ladder_near:13 5.542725116052714
14 ladder_near:13 ladder_near:14 3.582195202271372
15 ladder_near:14 ladder_near:15 3.7967623532043784
16 ladder_near:15 ladder_near:16 4.645622550474341
17 ladder_near:16 ladder_near:17 6.286738492546182
18 ladder_near:17 ladder_near:18 2.213449785658974
19 ladder_near:18 ladder_near:19 2.919868095869748
20 ladder_near:19 ladder_near:20 5.379624911487939
21 ladder_near:20 ladder_near:21 3.9434912105738373
22 ladder_near:21 ladder_near:22 3.473269668861044
23 ladder_near:22 ladder_near:23 6.44956069348323
24 ladder_near:23 ladder_near:24 3.368420475103103
25 ladder_near:24 ladder_near:25 5.352974727409672
26 ladder_near:25 ladder_near:26 6.455424397018198
27 ladder_near:26 ladder_near:27 5.567236648891471
28 ladder_near:27 ladder_near:28 5.332020219544457
29 ladder_near:28 ladder_near:29 5.392828867076667
30 ladder_near:29 ladder_near:30 5.754432961746532
31 ladder_near:30 ladder_near:31 3.4000984340320306
32 ladder_near:31 ladder_near:32 4.967295087799471
33 ladder_near:32 ladder_near:33 5.744115517488626
34 ladder_near:33 ladder_near:34 6.1203758985083905
35 ladder_near:34 ladder_near:35 6.197990024587573
36 ladder_near:35 ladder_near:36 6.1894469010826505
37 ladder_near:36 ladder_near:37 2.6348259636365894
38 ladder_near:37 ladder_near:38 3.863866996445081
39 ladder_near:38 ladder_near:39 4.216506320849685
40 ladder_near:39 ladder_near:40 6.1356115381516885
41 ladder_near:40 ladder_near:41 4.052771623154045
42 ladder_near:41 ladder_near:42 3.372316411212234
43 ladder_near:42 ladder_near:43 2.291934281780506
44 ladder_near:43 ladder_near:44 3.477430914781004
45 ladder_near:44 ladder_near:45 5.646409786753171
46 ladder_near:45 ladder_near:46 2.2933105429386864
47 ladder_near:46 ladder_near:47 2.9318008261718815
48 ladder_near:47 ladder_near:48 3.5753678136162463
49 ladder_near:48 ladder_near:49 4.549892541881889
50 ladder_near:49 ladder_near:50 3.8049537100460253
51 ladder_near:50 ladder_near:51 6.095731146601266
52 ladder_near:51 ladder_near:52 3.119101407684872
53 ladder_near:52 ladder_near:53 4.680494785633721
54 ladder_near:53 ladder_near:54 5.633594924418317
55 ladder_near:54 ladder_near:55 6.302804297913143
56 ladder_near:55 ladder_near:56 6.055349426325818
57 ladder_near:56 ladder_near:57 2.801861679496179
58 ladder_near:57 ladder_near:58 5.695240785788374
59 ladder_near:58 ladder_near:59 5.181823501130129
60 ladder_near:59 ladder_near:60 4.063131943603948
61 ladder_near:60 ladder_near:61 2.3171009391025117
62 ladder_near:61 ladder_near:62 2.944972196157911
63 ladder_near:62 ladder_near:63 5.508577039067805
64 ladder_near:63 ladder_near:64 2.5747387888764255
65 ladder_near:64 ladder_near:65 3.5827811673689176
66 ladder_near:65 ladder_near:66 3.3295528837462456
67 ladder_near:66 ladder_near:67 5.493763905922392
68 ladder_near:67 ladder_near:68 3.7873914498438856
69 ladder_near:68 ladder_near:69 2.588773968749066
70 ladder_near:69 ladder_near:70 3.8375731957615145
71 ladder_near:70 ladder_near:71 3.645297218195358
72 ladder_near:71 ladder_near:72 5.3655591430486504
73 ladder_near:72 ladder_near:73 3.6157247482817407
74 ladder_near:73 ladder_near:74 5.262368871450518
75 ladder_near:74 ladder_near:75 4.578917112864976
76 ladder_near:75 ladder_near:76 6.11818556947096
77 ladder_near:76 ladder_near:77 5.43761511351385
78 ladder_near:77 ladder_near:78 4.002798834083952
79 ladder_near:78 ladder_near:79 4.342232940482469
80 ladder_near:79 ladder_near:80 4.282609891026557
81 ladder_near:80 ladder_near:81 6.047511192640972
82 ladder_near:81 ladder_near:82 2.812950459751098
83 ladder_near:82 ladder_near:83 4.074711362207603
84 ladder_near:83 ladder_near:84 4.562682300723088
85 ladder_near:84 ladder_near:85 4.127584866084687
86 ladder_near:85 ladder_near:86 4.840947615221592
87 ladder_near:86 ladder_near:87 4.403662784413931
88 ladder_near:87 ladder_near:88 4.028268260238299
89 ladder_near:88 ladder_near:89 5.232377481041626
90 ladder_near:89 ladder_near:90 3.6562864530626653
91 ladder_near:90 ladder_near:91 4.880064568975613
92 ladder_near:91 ladder_near:92 5.416422957162441
93 ladder_near:92 ladder_near:93 2.7803717449676433
94 ladder_near:93 ladder_near:94 3.643631696696243
95 ladder_near:94 ladder_near:95 6.3693604282148755
96 ladder_near:95 ladder_near:96 6.463340853835
97 ladder_near:96 ladder_near:97 6.57958881253077
98 ladder_near:97 ladder_near:98 2.3918679873065436
99 ladder_near:98 ladder_near:99 5.84826318131624
100 ladder_near:99 ladder_near:100 6.327791307375815
101 ladder_near:100 ladder_near:101 6.180841199980746
102 ladder_near:101 ladder_near:102 5.356388633928591
103 ladder_near:102 ladder_near:103 5.183027417070416
104 ladder_near:103 ladder_near:104 5.376956894713668
105 ladder_near:104 ladder_near:105 4.7389171498239
106 ladder_near:105 ladder_near:106 5.680339166696398
107 ladder_near:106 ladder_near:107 4.417270469297202
108 ladder_near:107 ladder_near:108 3.200486609698966
109 ladder_near:108 ladder_near:109 2.620344170421391
110 ladder_near:109 ladder_near:110 6.208666153954716
111 ladder_near:110 ladder_near:111 5.5324644027551
112 ladder_near:111 ladder_near:112 2.9857993935460776
113 ladder_near:112 ladder_near:113 5.830405522642593
114 ladder_near:113 ladder_near:114 3.5285393938647363
115 ladder_near:114 ladder_near:115 5.006833965756311
116 ladder_near:115 ladder_near:116 3.774575300891303
117 ladder_near:116 ladder_near:117 3.1485760072802207
118 ladder_near:117 ladder_near:118 2.978599124864258
119 ladder_near:118 ladder_near:119 2.5171847777732084
120 ladder_near:119 ladder_near:120 2.532563627187437
121 ladder_near:120 ladder_near:121 2.508984037101401
122 ladder_near:121 ladder_near:122 2.6008122100262514
123 ladder_near:122 ladder_near:123 5.881419374299631
124 ladder_near:123 ladder_near:124 4.487275994893885
125 ladder_near:124 ladder_near:125 2.7712781372197397
126 ladder_near:125 ladder_near:126 4.518958793634521
127 ladder_near:126 ladder_near:127 4.596708007572198
128 ladder_near:127 ladder_near:128 4.393738391596228
129 ladder_near:128 ladder_near:129 3.114731158302445
130 ladder_near:129 ladder_near:130 4.119539115476474
131 ladder_near:130 ladder_near:131 6.043781626001697
132 ladder_near:131 ladder_near:132 3.896180543904732
133 ladder_near:132 ladder_near:133 4.426333295576
134 ladder_near:133 ladder_near:134 6.305600203253288
135 ladder_near:134 ladder_near:135 3.2307479115505147
136 ladder_near:135 ladder_near:136 5.402973316978681
137 ladder_near:136 ladder_near:137 4.3375235714092675
138 ladder_near:137 ladder_near:138 5.675700413450135
139 ladder_near:138 ladder_near:139 3.7900970446147566
140 ladder_near:139 ladder_near:140 4.595512409688521
141 ladder_near:140 ladder_near:141 3.828067204770114
142 ladder_near:141 ladder_near:142 6.023028637555231
143 ladder_near:142 ladder_near:143 6.237597192173337
144 ladder_near:143 ladder_near:144 4.989932141665194
145 ladder_near:144 ladder_near:145 6.529467669327834
146 ladder_near:145 ladder_near:146 5.431841877490044
147 ladder_near:146 ladder_near:147 5.865524208523975
148 ladder_near:147 ladder_near:148 6.148993218868798
149 ladder_near:148 ladder_near:149 3.4031497957497914
150 ladder_near:149 ladder_near:150 6.554411102371504
151 ladder_near:150 ladder_near:151 3.9256246704762567
152 ladder_near:151 ladder_near:152 4.3964740683387875
153 ladder_near:152 ladder_near:153 2.999386302228638
154 ladder_near:153 ladder_near:154 5.826087172846226
155 ladder_near:154 ladder_near:155 3.6896835448166425
156 ladder_near:155 ladder_near:156 5.243538145727976
157 ladder_near:156 ladder_near:157 3.1670597850680746
158 ladder_near:157 ladder_near:158 3.7534582187960974
159 ladder_near:158 ladder_near:159 3.898424641890827
160 ladder_near:159 ladder_near:160 3.247600832478647
161 ladder_near:160 ladder_near:161 2.3589680681029224
162 ladder_near:161 ladder_near:162 5.600050456270048
163 ladder_near:162 ladder_near:163 6.394270414633317
164 ladder_near:163 ladder_near:164 3.201854903183389
165 ladder_near:164 ladder_near:165 2.9214730204807795
166 ladder_near:165 ladder_near:166 3.736886183668606
167 ladder_near:166 ladder_near:167 2.569277362146418
168 ladder_near:167 ladder_near:168 5.06890011077026
169 ladder_near:168 ladder_near:169 3.8292424732641157
170 ladder_near:169 ladder_near:170 4.684216460139838
171 ladder_near:170 ladder_near:171 6.198059829228714
172 ladder_near:171 ladder_near:172 6.0028809791764886
173 ladder_near:172 ladder_near:173 6.267836764708396
174 ladder_near:173 ladder_near:174 6.326829799204734
175 ladder_near:174 ladder_near:175 4.8047556015086075
176 ladder_near:175 ladder_near:176 4.4189047187705155
177 ladder_near:176 ladder_near:177 2.3702180133280697
178 ladder_near:177 ladder_near:178 2.656021145746467
179 ladder_near:178 ladder_near:179 4.514235888275056
180 ladder_near:179 ladder_near:180 5.978319651759124
181 ladder_near:180 ladder_near:181 4.111765026255868
182 ladder_near:181 ladder_near:182 2.2208235270272527
183 ladder_near:182 ladder_near:183 3.1403757951148767
184 ladder_near:183 ladder_near:184 5.554911342551381
185 ladder_near:184 ladder_near:185 2.902809065780766
186 ladder_near:185 ladder_near:186 3.0842664739906973
187 ladder_near:186 ladder_near:187 3.463242572942528
188 ladder_near:187 ladder_near:188 4.890567843069949
189 ladder_near:188 ladder_near:189 5.891895767627314
190 ladder_near:189 ladder_near:190 3.169437177876213
191 ladder_near:190 ladder_near:191 4.8472936146142
192 ladder_near:191 ladder_near:192 4.540764379378407
193 ladder_near:192 ladder_near:193 4.165682639709148
194 ladder_near:193 ladder_near:194 4.763318356363161
195 ladder_near:194 ladder_near:195 5.793637522350462
196 ladder_near:195 ladder_near:196 3.163235014532816
197 ladder_near:196 ladder_near:197 4.396569328767758
198 ladder_near:197 ladder_near:198 2.636090228013579
199 ladder_near:198 ladder_near:199 4.4671245498784735
200 ladder_near:199 u4:A 5.6917480650727805
*END

*D_NET short_4 0.004807920568505966
*CONN
*I u4:Y O
*I load4_1:A I
*I u5:A I
*CAP
1 u4:Y 0.00024193747301389898
2 short_4:1 0.0006105353340225669
3 load4_1:A 0.00036859786100866787
4 short_4:2 0.0009240193717301542
5 u5:A 0.0009240193717301542
6 short_4:2 short_4_agg1:1 0.0008694055785002621
7 u5:A short_4_agg1:2 0.0008694055785002621
*RES
1 u4:Y short_4:1 5.09813582438424
2 short_4:1 load4_1:A 7.767138908207647
3 short_4:1 short_4:2 4.5
4 short_4:2 u5:A 41.11628913921478
*END
