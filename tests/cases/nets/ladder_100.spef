// written by arwire cases --seed 1
// ladder ladder_100; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "ladder_100"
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

*D_NET ladder_100 84.74297600000001
*CONN
*I ladder_100_drv:Y O
*I ladder_100_ld1:A I
*CAP
1 ladder_100_drv:Y 0.5849981695663302
2 ladder_100:1 0.9980385505983524
3 ladder_100:2 0.7419940225093
4 ladder_100:3 0.5444565816502182
5 ladder_100:4 0.7024092709140668
6 ladder_100:5 1.0053411468075768
7 ladder_100:6 1.0860225323842332
8 ladder_100:7 0.8998686980824284
9 ladder_100:8 0.6362330653809269
10 ladder_100:9 0.55635774307571
11 ladder_100:10 0.5415254287853902
12 ladder_100:11 0.6133790834777414
13 ladder_100:12 0.46837554906808165
14 ladder_100:13 0.3617140031425965
15 ladder_100:14 0.5265808991355626
16 ladder_100:15 0.3256830877299601
17 ladder_100:16 0.03641850457451039
18 ladder_100:17 0.02921113600170281
19 ladder_100:18 0.030730661701141006
20 ladder_100:19 0.04692170241273093
21 ladder_100:20 0.04969741427695604
22 ladder_100:21 0.049089871443232236
23 ladder_100:22 0.04607698532407527
24 ladder_100:23 0.03449441012980511
25 ladder_100:24 0.036451992507384456
26 ladder_100:25 0.035838854074188894
27 ladder_100:26 0.03697468797904129
28 ladder_100:27 0.034278766354503054
29 ladder_100:28 0.034174028915948396
30 ladder_100:29 0.036016281545326934
31 ladder_100:30 0.02786570779929011
32 ladder_100:31 0.03062088594658862
33 ladder_100:32 0.036343507863485655
34 ladder_100:33 0.03384288060425081
35 ladder_100:34 0.028502306695141543
36 ladder_100:35 0.025375809124341925
37 ladder_100:36 0.022954903629323946
38 ladder_100:37 0.03047244717054254
39 ladder_100:38 0.02763867413625836
40 ladder_100:39 0.03147507154241272
41 ladder_100:40 0.036443213739370345
42 ladder_100:41 0.03811071725772917
43 ladder_100:42 0.0430596514718305
44 ladder_100:43 0.0377374238994216
45 ladder_100:44 0.04160066821166225
46 ladder_100:45 0.04523684422331979
47 ladder_100:46 0.04420438421996965
48 ladder_100:47 0.038949606726180384
49 ladder_100:48 0.034124407363974214
50 ladder_100:49 0.031491088728975755
51 ladder_100:50 0.03968023227150467
52 ladder_100:51 0.040529396560887145
53 ladder_100:52 0.027149518986268266
54 ladder_100:53 0.024072284048840455
55 ladder_100:54 0.024089218109584844
56 ladder_100:55 0.03657619261581101
57 ladder_100:56 0.04454124829544595
58 ladder_100:57 0.03305844531145985
59 ladder_100:58 0.027236913563984527
60 ladder_100:59 0.0325262195131919
61 ladder_100:60 0.037752135973872246
62 ladder_100:61 0.03838572670653992
63 ladder_100:62 0.03696559724072991
64 ladder_100:63 0.043911067274817875
65 ladder_100:64 0.046444072981622564
66 ladder_100:65 0.03785304032169294
67 ladder_100:66 0.2257616964985354
68 ladder_100:67 0.40233498875670504
69 ladder_100:68 0.3273084271955694
70 ladder_100:69 0.2908746581167292
71 ladder_100:70 0.32943825298942675
72 ladder_100:71 0.3540051679386935
73 ladder_100:72 0.3604832544516523
74 ladder_100:73 0.4186516682005653
75 ladder_100:74 0.5645661938137332
76 ladder_100:75 0.8677402416771814
77 ladder_100:76 1.0904080870727442
78 ladder_100:77 1.083865279067434
79 ladder_100:78 1.0013573813517962
80 ladder_100:79 1.0686840141656964
81 ladder_100:80 1.108055019237346
82 ladder_100:81 0.9306964175738555
83 ladder_100:82 0.6703776127475265
84 ladder_100:83 0.6653173115331059
85 ladder_100:84 0.7230068979828901
86 ladder_100:85 0.5718196810602312
87 ladder_100:86 0.6964376888908176
88 ladder_100:87 0.9736887480472145
89 ladder_100:88 0.8839935087170705
90 ladder_100:89 0.8770606140015101
91 ladder_100:90 0.9750703808429912
92 ladder_100:91 0.7117013423655221
93 ladder_100:92 0.8984104805847624
94 ladder_100:93 1.0057549432524444
95 ladder_100:94 0.7211328536751551
96 ladder_100:95 0.9104020287074236
97 ladder_100:96 0.837826845146552
98 ladder_100:97 0.7896309631178982
99 ladder_100:98 0.8165594519987207
100 ladder_100:99 0.6715999685807377
101 ladder_100_ld1:A 0.37928949149246854
102 ladder_100:9 ladder_100_agg1:1 0.23178526689009998
103 ladder_100:10 ladder_100_agg1:2 0.4972852681180587
104 ladder_100:11 ladder_100_agg1:3 0.5632688065441165
105 ladder_100:12 ladder_100_agg1:4 0.4301114003467601
106 ladder_100:13 ladder_100_agg1:5 0.33216361683747997
107 ladder_100:14 ladder_100_agg1:6 0.4835616384623255
108 ladder_100:15 ladder_100_agg1:7 0.471457893895592
109 ladder_100:15 ladder_100_agg2:1 0.18771727724014417
110 ladder_100:16 ladder_100_agg1:8 0.40936528119726007
111 ladder_100:16 ladder_100_agg2:2 0.40936528119726007
112 ladder_100:17 ladder_100_agg1:9 0.3283502451058355
113 ladder_100:17 ladder_100_agg2:3 0.3283502451058355
114 ladder_100:18 ladder_100_agg1:10 0.3454306022623002
115 ladder_100:18 ladder_100_agg2:4 0.3454306022623002
116 ladder_100:19 ladder_100_agg1:11 0.5274273649304554
117 ladder_100:19 ladder_100_agg2:5 0.5274273649304554
118 ladder_100:20 ladder_100_agg1:12 0.5586279889290688
119 ladder_100:20 ladder_100_agg2:6 0.5586279889290688
120 ladder_100:21 ladder_100_agg1:13 0.551798852316447
121 ladder_100:21 ladder_100_agg2:7 0.551798852316447
122 ladder_100:22 ladder_100_agg1:14 0.5179322510434432
123 ladder_100:22 ladder_100_agg2:8 0.5179322510434432
124 ladder_100:23 ladder_100_agg1:15 0.38773733483841505
125 ladder_100:23 ladder_100_agg2:9 0.38773733483841505
126 ladder_100:24 ladder_100_agg1:16 0.4097417051393706
127 ladder_100:24 ladder_100_agg2:10 0.4097417051393706
128 ladder_100:25 ladder_100_agg1:17 0.40284967071757216
129 ladder_100:25 ladder_100_agg2:11 0.40284967071757216
130 ladder_100:26 ladder_100_agg1:18 0.41561710780170547
131 ladder_100:26 ladder_100_agg2:12 0.41561710780170547
132 ladder_100:27 ladder_100_agg1:19 0.38531337274149935
133 ladder_100:27 ladder_100_agg2:13 0.38531337274149935
134 ladder_100:28 ladder_100_agg1:20 0.384136062704013
135 ladder_100:28 ladder_100_agg2:14 0.384136062704013
136 ladder_100:29 ladder_100_agg1:21 0.4048440592149345
137 ladder_100:29 ladder_100_agg2:15 0.4048440592149345
138 ladder_100:30 ladder_100_agg1:22 0.3132268455910491
139 ladder_100:30 ladder_100_agg2:16 0.3132268455910491
140 ladder_100:31 ladder_100_agg1:23 0.34419665860766613
141 ladder_100:31 ladder_100_agg2:17 0.34419665860766613
142 ladder_100:32 ladder_100_agg1:24 0.40852227432324917
143 ladder_100:32 ladder_100_agg2:18 0.40852227432324917
144 ladder_100:33 ladder_100_agg1:25 0.38041376209557576
145 ladder_100:33 ladder_100_agg2:19 0.38041376209557576
146 ladder_100:34 ladder_100_agg1:26 0.32038258932777797
147 ladder_100:34 ladder_100_agg2:20 0.32038258932777797
148 ladder_100:35 ladder_100_agg1:27 0.2852389289225472
149 ladder_100:35 ladder_100_agg2:21 0.2852389289225472
150 ladder_100:36 ladder_100_agg1:28 0.25802653592896835
151 ladder_100:36 ladder_100_agg2:22 0.25802653592896835
152 ladder_100:37 ladder_100_agg1:29 0.342528119989548
153 ladder_100:37 ladder_100_agg2:23 0.342528119989548
154 ladder_100:38 ladder_100_agg1:30 0.3106748544976727
155 ladder_100:38 ladder_100_agg2:24 0.3106748544976727
156 ladder_100:39 ladder_100_agg1:31 0.3537982040504167
157 ladder_100:39 ladder_100_agg2:25 0.3537982040504167
158 ladder_100:40 ladder_100_agg1:32 0.4096430266549394
159 ladder_100:40 ladder_100_agg2:26 0.4096430266549394
160 ladder_100:41 ladder_100_agg1:33 0.4283867410019626
161 ladder_100:41 ladder_100_agg2:27 0.4283867410019626
162 ladder_100:42 ladder_100_agg1:34 0.48401565465044594
163 ladder_100:42 ladder_100_agg2:28 0.48401565465044594
164 ladder_100:43 ladder_100_agg1:35 0.4241907054321879
165 ladder_100:43 ladder_100_agg2:29 0.4241907054321879
166 ladder_100:44 ladder_100_agg1:36 0.46761582990369077
167 ladder_100:44 ladder_100_agg2:30 0.46761582990369077
168 ladder_100:45 ladder_100_agg1:37 0.5084885739354913
169 ladder_100:45 ladder_100_agg2:31 0.5084885739354913
170 ladder_100:46 ladder_100_agg1:38 0.49688311993526935
171 ladder_100:46 ladder_100_agg2:32 0.49688311993526935
172 ladder_100:47 ladder_100_agg1:39 0.43781634903112665
173 ladder_100:47 ladder_100_agg2:33 0.43781634903112665
174 ladder_100:48 ladder_100_agg1:40 0.3835782874517153
175 ladder_100:48 ladder_100_agg2:34 0.3835782874517153
176 ladder_100:49 ladder_100_agg1:41 0.3539782465908222
177 ladder_100:49 ladder_100_agg2:35 0.3539782465908222
178 ladder_100:50 ladder_100_agg1:42 0.44602900727467565
179 ladder_100:50 ladder_100_agg2:36 0.44602900727467565
180 ladder_100:51 ladder_100_agg1:43 0.4555741102976325
181 ladder_100:51 ladder_100_agg2:37 0.4555741102976325
182 ladder_100:52 ladder_100_agg1:44 0.3051764646581038
183 ladder_100:52 ladder_100_agg2:38 0.3051764646581038
184 ladder_100:53 ladder_100_agg1:45 0.270586545050261
185 ladder_100:53 ladder_100_agg2:39 0.270586545050261
186 ladder_100:54 ladder_100_agg1:46 0.27077689379245756
187 ladder_100:54 ladder_100_agg2:40 0.27077689379245756
188 ladder_100:55 ladder_100_agg1:47 0.4111377869638381
189 ladder_100:55 ladder_100_agg2:41 0.4111377869638381
190 ladder_100:56 ladder_100_agg1:48 0.5006696690699399
191 ladder_100:56 ladder_100_agg2:42 0.5006696690699399
192 ladder_100:57 ladder_100_agg1:49 0.37159625083402925
193 ladder_100:57 ladder_100_agg2:43 0.37159625083402925
194 ladder_100:58 ladder_100_agg1:50 0.3061588308013576
195 ladder_100:58 ladder_100_agg2:44 0.3061588308013576
196 ladder_100:59 ladder_100_agg1:51 0.36561372172928164
197 ladder_100:59 ladder_100_agg2:45 0.36561372172928164
198 ladder_100:60 ladder_100_agg1:52 0.42435607774949885
199 ladder_100:60 ladder_100_agg2:46 0.42435607774949885
200 ladder_100:61 ladder_100_agg1:53 0.43147800797350955
201 ladder_100:61 ladder_100_agg2:47 0.43147800797350955
202 ladder_100:62 ladder_100_agg1:54 0.4155149225887593
203 ladder_100:62 ladder_100_agg2:48 0.4155149225887593
204 ladder_100:63 ladder_100_agg1:55 0.4935860660025272
205 ladder_100:63 ladder_100_agg2:49 0.4935860660025272
206 ladder_100:64 ladder_100_agg1:56 0.5220585309089012
207 ladder_100:64 ladder_100_agg2:50 0.5220585309089012
208 ladder_100:65 ladder_100_agg1:57 0.4254903016063607
209 ladder_100:65 ladder_100_agg2:51 0.4254903016063607
210 ladder_100:66 ladder_100_agg1:58 0.17597684303445454
211 ladder_100:66 ladder_100_agg2:52 0.36891833093251414
212 ladder_100:67 ladder_100_agg2:53 0.369466052971716
213 ladder_100:68 ladder_100_agg2:54 0.30056881971419636
214 ladder_100:69 ladder_100_agg2:55 0.2671115235987396
215 ladder_100:70 ladder_100_agg2:56 0.302524648442902
216 ladder_100:71 ladder_100_agg2:57 0.32508455835291517
217 ladder_100:72 ladder_100_agg2:58 0.3310334147080345
218 ladder_100:73 ladder_100_agg2:59 0.38444973403399924
219 ladder_100:74 ladder_100_agg2:60 0.5184437076034656
220 ladder_100:75 ladder_100_agg2:61 0.2994002094092881
*RES
1 ladder_100_drv:Y ladder_100:1 0.012327152500654496
2 ladder_100:1 ladder_100:2 0.008703637089471038
3 ladder_100:2 ladder_100:3 0.006931751097857481
4 ladder_100:3 ladder_100:4 0.0045411041368225115
5 ladder_100:4 ladder_100:5 0.010260149355731312
6 ladder_100:5 ladder_100:6 0.010924521428908974
7 ladder_100:6 ladder_100:7 0.011960277314601411
8 ladder_100:7 ladder_100:8 0.0070018652166321865
9 ladder_100:8 ladder_100:9 0.0064049152331659455
10 ladder_100:9 ladder_100:10 0.01020293002449651
11 ladder_100:10 ladder_100:11 0.011687015185986792
12 ladder_100:11 ladder_100:12 0.01310745210375771
13 ladder_100:12 ladder_100:13 0.0058255740516835585
14 ladder_100:13 ladder_100:14 0.008795899455877125
15 ladder_100:14 ladder_100:15 0.012489946818818593
16 ladder_100:15 ladder_100:16 0.008263106062639943
17 ladder_100:16 ladder_100:17 0.009756698968774579
18 ladder_100:17 ladder_100:18 0.004696914150343857
19 ladder_100:18 ladder_100:19 0.010508557321115185
20 ladder_100:19 ladder_100:20 0.012708209514809487
21 ladder_100:20 ladder_100:21 0.011881974137678495
22 ladder_100:21 ladder_100:22 0.012407598505657882
23 ladder_100:22 ladder_100:23 0.010391203962368693
24 ladder_100:23 ladder_100:24 0.006676562890633527
25 ladder_100:24 ladder_100:25 0.011359811904650931
26 ladder_100:25 ladder_100:26 0.006373183189777165
27 ladder_100:26 ladder_100:27 0.011921820305397724
28 ladder_100:27 ladder_100:28 0.0050392464281849595
29 ladder_100:28 ladder_100:29 0.011869996425084808
30 ladder_100:29 ladder_100:30 0.005950789436001018
31 ladder_100:30 ladder_100:31 0.007837108432738571
32 ladder_100:31 ladder_100:32 0.007314046209478804
33 ladder_100:32 ladder_100:33 0.01066865059559715
34 ladder_100:33 ladder_100:34 0.006076740718929071
35 ladder_100:34 ladder_100:35 0.008026145041830815
36 ladder_100:35 ladder_100:36 0.004529755818938633
37 ladder_100:36 ladder_100:37 0.00682828572472319
38 ladder_100:37 ladder_100:38 0.008249421700627287
39 ladder_100:38 ladder_100:39 0.0054261403544593875
40 ladder_100:39 ladder_100:40 0.010147663654535287
41 ladder_100:40 ladder_100:41 0.007884367423458235
42 ladder_100:41 ladder_100:42 0.01097274114305618
43 ladder_100:42 ladder_100:43 0.01033309042000378
44 ladder_100:43 ladder_100:44 0.008339313320905784
45 ladder_100:44 ladder_100:45 0.012244616170680036
46 ladder_100:45 ladder_100:46 0.010138486119336272
47 ladder_100:46 ladder_100:47 0.01173375697477212
48 ladder_100:47 ladder_100:48 0.007538432464529645
49 ladder_100:48 ladder_100:49 0.009346257741607085
50 ladder_100:49 ladder_100:50 0.00623547154005844
51 ladder_100:50 ladder_100:51 0.013398229994029596
52 ladder_100:51 ladder_100:52 0.0066556363742021705
53 ladder_100:52 ladder_100:53 0.006777892666736442
54 ladder_100:53 ladder_100:54 0.005133026529120367
55 ladder_100:54 ladder_100:55 0.006786271606963921
56 ladder_100:55 ladder_100:56 0.011311557159725318
57 ladder_100:56 ladder_100:57 0.010727365621896091
58 ladder_100:57 ladder_100:58 0.005629888639749952
59 ladder_100:58 ladder_100:59 0.007846883067784919
60 ladder_100:59 ladder_100:60 0.00824702690695183
61 ladder_100:60 ladder_100:61 0.010432656339700922
62 ladder_100:61 ladder_100:62 0.00856052636569604
63 ladder_100:62 ladder_100:63 0.009729979049893306
64 ladder_100:63 ladder_100:64 0.011997131391850649
65 ladder_100:64 ladder_100:65 0.010983305333148431
66 ladder_100:65 ladder_100:66 0.0077463051879982725
67 ladder_100:66 ladder_100:67 0.008493070013718908
68 ladder_100:67 ladder_100:68 0.00777041530385607
69 ladder_100:68 ladder_100:69 0.00546029032396758
70 ladder_100:69 ladder_100:70 0.006297662287001379
71 ladder_100:70 ladder_100:71 0.007019136749288762
72 ladder_100:71 ladder_100:72 0.0072907244658841595
73 ladder_100:72 ladder_100:73 0.00728099879915685
74 ladder_100:73 ladder_100:74 0.009642051517691081
75 ladder_100:74 ladder_100:75 0.013179264700076772
76 ladder_100:75 ladder_100:76 0.011414860681360436
77 ladder_100:76 ladder_100:77 0.011562351003348232
78 ladder_100:77 ladder_100:78 0.011276989836185388
79 ladder_100:78 ladder_100:79 0.00982373455878217
80 ladder_100:79 ladder_100:80 0.012695704822366916
81 ladder_100:80 ladder_100:81 0.0106533651608438
82 ladder_100:81 ladder_100:82 0.008958382820779383
83 ladder_100:82 ladder_100:83 0.0051678956793561
84 ladder_100:83 ladder_100:84 0.008851751538812036
85 ladder_100:84 ladder_100:85 0.00638353765374615
86 ladder_100:85 ladder_100:86 0.0056659161360504365
87 ladder_100:86 ladder_100:87 0.009009503454620702
88 ladder_100:87 ladder_100:88 0.01150818413788453
89 ladder_100:88 ladder_100:89 0.00711943447436209
90 ladder_100:89 ladder_100:90 0.011362093338159381
91 ladder_100:90 ladder_100:91 0.009184708188473324
92 ladder_100:91 ladder_100:92 0.005812348962601314
93 ladder_100:92 ladder_100:93 0.013119065832362305
94 ladder_100:93 ladder_100:94 0.008074324521236449
95 ladder_100:94 ladder_100:95 0.0071214745819911055
96 ladder_100:95 ladder_100:96 0.01206262757186898
97 ladder_100:96 ladder_100:97 0.0055921614968218415
98 ladder_100:97 ladder_100:98 0.011047038090433165
99 ladder_100:98 ladder_100:99 0.00615960188606641
100 ladder_100:99 ladder_100_ld1:A 0.00799243424469077
*END
