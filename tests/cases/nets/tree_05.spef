// written by arwire cases --seed 1
// tree tree_05; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; via 4.5 ohm; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "tree_05"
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
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET tree_05 0.09992246619199999
*CONN
*I tree_05_drv:Y O
*I tree_05_ld1:A I
*I tree_05_ld2:A I
*I tree_05_ld3:A I
*I tree_05_ld4:A I
*I tree_05_ld5:A I
*CAP
1 tree_05_drv:Y 0.0006120774536343636
2 tree_05:1 0.0009994655272180044
3 tree_05:2 0.0009734778605820187
4 tree_05:3 0.0009975069606232812
5 tree_05:4 0.0007888447242981573
6 tree_05:5 0.0007973092069105283
7 tree_05:6 0.0007360315676008988
8 tree_05:7 0.0005882750435325981
9 tree_05:8 0.0009210488569634392
10 tree_05:9 0.0012965136994280578
11 tree_05:10 0.0011023005251969583
12 tree_05:11 0.0010171118875956613
13 tree_05:12 0.0012072778916985545
14 tree_05:13 0.000862063195545231
15 tree_05:14 0.00051266447578816
16 tree_05:15 0.0006014358246861742
17 tree_05:16 0.00044691093445910056
18 tree_05:17 0.00029655712066329096
19 tree_05:18 0.0004604743256083369
20 tree_05:19 0.0005988456417660078
21 tree_05:20 0.00046106546254058356
22 tree_05:21 0.0004905893389944373
23 tree_05:22 0.0006407003796882713
24 tree_05:23 0.0005202503242603191
25 tree_05:24 0.0004079367447869151
26 tree_05:25 0.0003537642701955433
27 tree_05:26 0.0003794156525420602
28 tree_05:27 0.0003792179700323123
29 tree_05:28 0.0004030949470433476
30 tree_05:29 0.0005286249108802976
31 tree_05:30 0.0005380207237858508
32 tree_05:31 0.00040319766959548935
33 tree_05:32 0.0004128849354477442
34 tree_05:33 0.0005788286297003647
35 tree_05:34 0.00046183395185039997
36 tree_05:35 0.00042351868508985226
37 tree_05:36 0.0008912600366889546
38 tree_05:37 0.0009525022796778643
39 tree_05:38 0.0003282567361912004
40 tree_05:39 0.0001646332488867742
41 tree_05:40 0.00041313911335405425
42 tree_05:41 0.0005527246010037268
43 tree_05:42 0.0004204179035758503
44 tree_05:43 0.0003979515706762162
45 tree_05:44 0.0004389495694257807
46 tree_05:45 0.0004347448162212229
47 tree_05:46 0.0005212434953945082
48 tree_05:47 0.0005213355393538701
49 tree_05:48 0.0004698359281679444
50 tree_05:49 0.0003948920862522104
51 tree_05:50 0.0005065206102884201
52 tree_05:51 0.0004256777850390431
53 tree_05:52 0.00026183084181165245
54 tree_05:53 0.0004541558604981605
55 tree_05:54 0.0006156465162882914
56 tree_05:55 0.0004394554808487056
57 tree_05:56 0.0004522987639557047
58 tree_05:57 0.00047759529476759866
59 tree_05:58 0.0004602415738660706
60 tree_05:59 0.0005966184235379091
61 tree_05:60 0.00041138350950621925
62 tree_05:61 0.0002204525329145617
63 tree_05_ld2:A 0.000108729414365503
64 tree_05:62 0.0005700694121296789
65 tree_05:63 0.0010844395965074912
66 tree_05:64 0.0008676221539515605
67 tree_05:65 0.0008941771152140506
68 tree_05:66 0.0008625945286955727
69 tree_05:67 0.0006592141045379559
70 tree_05:68 0.0006125772050246546
71 tree_05:69 0.0008564033280863147
72 tree_05:70 0.0011006351854096071
73 tree_05:71 0.0009026190039770929
74 tree_05:72 0.0006877825889040477
75 tree_05:73 0.0008883593796886533
76 tree_05:74 0.0009411542871363189
77 tree_05:75 0.0006403122659998903
78 tree_05:76 0.0006514001138508464
79 tree_05:77 0.0008539132859885504
80 tree_05_ld3:A 0.00048560260489771256
81 tree_05:78 0.00024500667749980515
82 tree_05:79 0.0008267326183045357
83 tree_05:80 0.0010542784941081815
84 tree_05:81 0.0006988554882218754
85 tree_05:82 0.0007643795063714148
86 tree_05:83 0.0011302519406564508
87 tree_05:84 0.0011303771442965152
88 tree_05:85 0.0007432981013973282
89 tree_05:86 0.0005965888329301562
90 tree_05:87 0.0008296882021420057
91 tree_05:88 0.0009966144414536784
92 tree_05:89 0.0009618487025229799
93 tree_05:90 0.0006356985044222534
94 tree_05:91 0.000809003611366527
95 tree_05:92 0.0011607964803936493
96 tree_05:93 0.0009808135679269183
97 tree_05:94 0.0006194128785243455
98 tree_05_ld4:A 0.00022266072746137818
99 tree_05:95 0.0006618370841481086
100 tree_05:96 0.0008900529887079524
101 tree_05:97 0.0006490496299388129
102 tree_05:98 0.0007734285307748146
103 tree_05:99 0.0006259719478036852
104 tree_05:100 0.000829004486272936
105 tree_05:101 0.0009340492653259064
106 tree_05:102 0.0006208780801232245
107 tree_05:103 0.0005274942252063795
108 tree_05:104 0.0008725444603128645
109 tree_05:105 0.0010849843002683393
110 tree_05:106 0.0008191446128927722
111 tree_05:107 0.0008597082808556462
112 tree_05:108 0.0008216302135728941
113 tree_05:109 0.0008113490922183782
114 tree_05:110 0.0010473572223901433
115 tree_05:111 0.0007470083557272744
116 tree_05:112 0.0006824434953082507
117 tree_05:113 0.0010066919341843576
118 tree_05:114 0.0011178135096441472
119 tree_05_ld5:A 0.0005661534843231113
120 tree_05:13 tree_05_agg1:1 0.00020434991184476397
121 tree_05:14 tree_05_agg1:2 0.0004823636481934089
122 tree_05:15 tree_05_agg1:3 0.0005658882022278295
123 tree_05:16 tree_05_agg1:4 0.0004204964434717243
124 tree_05:17 tree_05_agg1:5 0.000279029231352452
125 tree_05:18 tree_05_agg1:6 0.0004332581758436848
126 tree_05:19 tree_05_agg1:7 0.00056345111102712
127 tree_05:20 tree_05_agg1:8 0.00043381437386536724
128 tree_05:21 tree_05_agg1:9 0.0004615932534789746
129 tree_05:22 tree_05_agg1:10 0.0006028320415027952
130 tree_05:23 tree_05_agg1:11 0.0004895011381434343
131 tree_05:24 tree_05_agg1:12 0.0003838258076006609
132 tree_05:25 tree_05_agg1:13 0.00033285517532623645
133 tree_05:26 tree_05_agg1:14 0.00035699044303880314
134 tree_05:27 tree_05_agg1:15 0.0003568044444742655
135 tree_05:28 tree_05_agg1:16 0.0003792701823648548
136 tree_05:29 tree_05_agg1:17 0.0004973807481903644
137 tree_05:30 tree_05_agg1:18 0.0005062212253541033
138 tree_05:31 tree_05_agg1:19 0.00037936683354187784
139 tree_05:32 tree_05_agg1:20 0.00038848153744315593
140 tree_05:33 tree_05_agg1:21 0.0005446171964067028
141 tree_05:34 tree_05_agg1:22 0.00043453744192369304
142 tree_05:35 tree_05_agg1:23 0.0003984867835906619
143 tree_05:36 tree_05_agg1:24 0.00025123270900243196
144 tree_05:39 tree_05_agg2:1 0.00015118346242287367
145 tree_05:40 tree_05_agg2:2 0.0003793875298065609
146 tree_05:41 tree_05_agg2:3 0.0005075695189828559
147 tree_05:42 tree_05_agg2:4 0.00038607167602503037
148 tree_05:43 tree_05_agg2:5 0.0003654407401801844
149 tree_05:44 tree_05_agg2:6 0.00040308938919415485
150 tree_05:45 tree_05_agg2:7 0.0003992281451720806
151 tree_05:46 tree_05_agg2:8 0.0004786602762929112
152 tree_05:47 tree_05_agg2:9 0.0004787448006800903
153 tree_05:48 tree_05_agg2:10 0.0004314524731267737
154 tree_05:49 tree_05_agg2:11 0.00036263120169644734
155 tree_05:50 tree_05_agg2:12 0.0004651401838313733
156 tree_05:51 tree_05_agg2:13 0.0003909018491335395
157 tree_05:52 tree_05_agg2:14 0.00024044045477961378
158 tree_05:53 tree_05_agg2:15 0.00041705339555664546
159 tree_05:54 tree_05_agg2:16 0.000565351000423106
160 tree_05:55 tree_05_agg2:17 0.00040355396995845526
161 tree_05:56 tree_05_agg2:18 0.0004153480153418925
162 tree_05:57 tree_05_agg2:19 0.0004385779348222476
163 tree_05:58 tree_05_agg2:20 0.00042264193386525034
164 tree_05:59 tree_05_agg2:21 0.0005478774161698738
165 tree_05:60 tree_05_agg2:22 0.000377775350795618
166 tree_05:61 tree_05_agg2:23 0.0002024425652247055
167 tree_05_ld2:A tree_05_agg2:24 9.984671651771451e-05
*RES
1 tree_05_drv:Y tree_05:1 0.014032565765292541
2 tree_05:1 tree_05:2 0.008881308381765285
3 tree_05:2 tree_05:3 0.013436769205575093
4 tree_05:3 tree_05:4 0.009432202593940004
5 tree_05:4 tree_05:5 0.008652952163174356
6 tree_05:5 tree_05:6 0.0096262604018563
7 tree_05:6 tree_05:7 0.00724809318912053
8 tree_05:7 tree_05:8 0.0062387754864618354
9 tree_05:8 tree_05:9 0.014877308077217006
10 tree_05:9 tree_05:10 0.014846730350924698
11 tree_05:10 tree_05:11 0.010424752075191583
12 tree_05:11 tree_05:12 0.012893684780469858
13 tree_05:12 tree_05:13 0.014784522138688859
14 tree_05:13 tree_05:14 0.00966420076976747
15 tree_05:14 tree_05:15 0.01314794090475331
16 tree_05:15 tree_05:16 0.013614278614709858
17 tree_05:16 tree_05:17 0.006272013559328322
18 tree_05:17 tree_05:18 0.006923952556245447
19 tree_05:18 tree_05:19 0.01356587275709918
20 tree_05:19 tree_05:20 0.013081090834699174
21 tree_05:20 tree_05:21 0.007435038426128292
22 tree_05:21 tree_05:22 0.014394821128593503
23 tree_05:22 tree_05:23 0.014114561757548837
24 tree_05:23 tree_05:24 0.009035129051427374
25 tree_05:24 tree_05:25 0.00911692020459961
26 tree_05:25 tree_05:26 0.0066246047736570595
27 tree_05:26 tree_05:27 0.010258335293555066
28 tree_05:27 tree_05:28 0.006615808452413987
29 tree_05:28 tree_05:29 0.011320794285857243
30 tree_05:29 tree_05:30 0.012201542308935883
31 tree_05:30 tree_05:31 0.01173888179780987
32 tree_05:31 tree_05:32 0.0062022918080039645
33 tree_05:32 tree_05:33 0.01216993815434919
34 tree_05:33 tree_05:34 0.013586324137266377
35 tree_05:34 tree_05:35 0.006964000758013696
36 tree_05:35 tree_05:36 0.011881401454073006
37 tree_05:36 tree_05:37 0.014311532945142943
38 tree_05:37 tree_05:38 0.007525655799200468
39 tree_05_drv:Y tree_05_ld1:A 0.0045
40 tree_05:17 tree_05:39 0.0045
41 tree_05:39 tree_05:40 0.006654928109356728
42 tree_05:40 tree_05:41 0.0100452895995552
43 tree_05:41 tree_05:42 0.012297356912161566
44 tree_05:42 tree_05:43 0.00469708948977977
45 tree_05:43 tree_05:44 0.011389206029281482
46 tree_05:44 tree_05:45 0.006354341206251044
47 tree_05:45 tree_05:46 0.011219238355782162
48 tree_05:46 tree_05:47 0.009850855399738297
49 tree_05:47 tree_05:48 0.011222959025431802
50 tree_05:48 tree_05:49 0.007769099664371206
51 tree_05:49 tree_05:50 0.00819352309094924
52 tree_05:50 tree_05:51 0.012281431210020816
53 tree_05:51 tree_05:52 0.004925634047698312
54 tree_05:52 tree_05:53 0.005658287735120137
55 tree_05:53 tree_05:54 0.012699939551865654
56 tree_05:54 tree_05:55 0.012186183599917898
57 tree_05:55 tree_05:56 0.005577813964889142
58 tree_05:56 tree_05:57 0.012705344379062683
59 tree_05:57 tree_05:58 0.006600369220936243
60 tree_05:58 tree_05:59 0.012003859315684406
61 tree_05:59 tree_05:60 0.012113096063682433
62 tree_05:60 tree_05:61 0.004516155315676666
63 tree_05:61 tree_05_ld2:A 0.004395141569929927
64 tree_05:10 tree_05:62 0.0045
65 tree_05:62 tree_05:63 0.012012571910251443
66 tree_05:63 tree_05:64 0.010838871016153015
67 tree_05:64 tree_05:65 0.007443768419515387
68 tree_05:65 tree_05:66 0.011398440386044126
69 tree_05:66 tree_05:67 0.006778256319422829
70 tree_05:67 tree_05:68 0.00711278337946358
71 tree_05:68 tree_05:69 0.005795517906951646
72 tree_05:69 tree_05:70 0.012250717067106742
73 tree_05:70 tree_05:71 0.010942001276248664
74 tree_05:71 tree_05:72 0.008078096034932553
75 tree_05:72 tree_05:73 0.006414942237307421
76 tree_05:73 tree_05:74 0.012304674538462991
77 tree_05:74 tree_05:75 0.007527442941109229
78 tree_05:75 tree_05:76 0.005965294919714655
79 tree_05:76 tree_05:77 0.0077610874180895845
80 tree_05:77 tree_05_ld3:A 0.010232677086368967
81 tree_05:13 tree_05:78 0.0045
82 tree_05:78 tree_05:79 0.0051628104741895655
83 tree_05:79 tree_05:80 0.012258199698646296
84 tree_05:80 tree_05:81 0.009957684813721127
85 tree_05:81 tree_05:82 0.004768682938193023
86 tree_05:82 tree_05:83 0.011338414884695204
87 tree_05:83 tree_05:84 0.012478391323367623
88 tree_05:84 tree_05:85 0.011341053191009655
89 tree_05:85 tree_05:86 0.004321814705080217
90 tree_05:86 tree_05:87 0.008249577662128992
91 tree_05:87 tree_05:88 0.00923371293240455
92 tree_05:88 tree_05:89 0.011767067656809084
93 tree_05:89 tree_05:90 0.00850112505795981
94 tree_05:90 tree_05:91 0.004894391058373228
95 tree_05:91 tree_05:92 0.01215303132636407
96 tree_05:92 tree_05:93 0.012307413133903674
97 tree_05:93 tree_05:94 0.008360409528702567
98 tree_05:94 tree_05_ld4:A 0.00469193390016558
99 tree_05:25 tree_05:95 0.0045
100 tree_05:95 tree_05:96 0.013946311443897902
101 tree_05:96 tree_05:97 0.0048089932668841035
102 tree_05:97 tree_05:98 0.008867859388364971
103 tree_05:98 tree_05:99 0.007429920576119603
104 tree_05:99 tree_05:100 0.005760636357465519
105 tree_05:100 tree_05:101 0.011708246893210197
106 tree_05:101 tree_05:102 0.007974152703582392
107 tree_05:102 tree_05:103 0.00510906563138499
108 tree_05:103 tree_05:104 0.00600635676755012
109 tree_05:104 tree_05:105 0.012380006105775731
110 tree_05:105 tree_05:106 0.010482914884453494
111 tree_05:106 tree_05:107 0.0067781999164772825
112 tree_05:107 tree_05:108 0.011337677423855877
113 tree_05:108 tree_05:109 0.005975814256582589
114 tree_05:109 tree_05:110 0.011121032385617884
115 tree_05:110 tree_05:111 0.010949006248240254
116 tree_05:111 tree_05:112 0.004792044577849837
117 tree_05:112 tree_05:113 0.009588487665491878
118 tree_05:113 tree_05:114 0.011624647074859377
119 tree_05:114 tree_05_ld5:A 0.011930055003764544
*END
