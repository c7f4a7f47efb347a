// written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef
// path path_three: inv_1 on tree_03, nor2_1 on short_3, a21oi_1 on ladder_050, then nand2_1
*SPEF "IEEE 1481-1998"
*DESIGN "path_three"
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
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET tree_03 49.026554032
*CONN
*I u1:Y O
*I u2:A I
*I load1_1:A I
*I load1_2:A I
*CAP
1 u1:Y 0.36900734244212663
2 tree_03:1 0.8690613813404091
3 tree_03:2 0.903872185709564
4 tree_03:3 0.689629645594055
5 tree_03:4 0.7603857914215448
6 tree_03:5 1.0763676171320966
7 tree_03:6 0.9338082365306382
8 tree_03:7 0.6847899315629644
9 tree_03:8 0.5598714635002446
10 tree_03:9 0.38649343379821627
11 tree_03:10 0.325179196268939
12 tree_03:11 0.3692290186027102
13 tree_03:12 0.5353898755842068
14 tree_03:13 0.48727786330871786
15 tree_03:14 0.49743056078821357
16 tree_03:15 0.6112962985099648
17 tree_03:16 0.6138954198738005
18 tree_03:17 0.8489515291733909
19 tree_03:18 0.5242566469032468
20 tree_03:19 0.15858183607813608
21 tree_03:20 0.32800836897908503
22 tree_03:21 0.48011678114404344
23 tree_03:22 0.4944956960478175
24 tree_03:23 0.3520367759726879
25 tree_03:24 0.4283711341743134
26 tree_03:25 0.3950927127377478
27 tree_03:26 0.34459154958584803
28 tree_03:27 0.3926161432009976
29 tree_03:28 0.40558399995660116
30 tree_03:29 0.4578496657418755
31 tree_03:30 0.4783453208707056
32 tree_03:31 0.4419151870953826
33 tree_03:32 0.4945450319077645
34 tree_03:33 0.5805347477273439
35 tree_03:34 0.5904339103515825
36 tree_03:35 0.5073241682790749
37 tree_03:36 0.46398103456931256
38 tree_03:37 0.4607378766796904
39 tree_03:38 0.36450767465142997
40 tree_03:39 0.41167158534301956
41 u2:A 0.24561375890553935
42 tree_03:40 0.5601485512466563
43 tree_03:41 1.0654131838360856
44 tree_03:42 0.8094372070595839
45 tree_03:43 0.5862272126886601
46 tree_03:44 0.7746664564384451
47 tree_03:45 0.9594561939229382
48 tree_03:46 0.9950783497564104
49 tree_03:47 0.7786224495523152
50 load1_1:A 0.2503884754989034
51 tree_03:48 0.18621231515015446
52 tree_03:49 0.38925551541188474
53 tree_03:50 0.5626610262171794
54 tree_03:51 0.7102128969921002
55 tree_03:52 0.49115411452187135
56 tree_03:53 0.3368466485706316
57 tree_03:54 0.4899476057385357
58 tree_03:55 0.42255987128020833
59 tree_03:56 0.25794385837225925
60 load1_2:A 0.12904398774517525
61 tree_03:6 tree_03_agg1:1 0.3123913042321056
62 tree_03:7 tree_03_agg1:2 0.6443156981513152
63 tree_03:8 tree_03_agg1:3 0.5267804858883067
64 tree_03:9 tree_03_agg1:4 0.36364989488123023
65 tree_03:10 tree_03_agg1:5 0.3059596106941891
66 tree_03:11 tree_03_agg1:6 0.34740588600031996
67 tree_03:12 tree_03_agg1:7 0.5037458723770181
68 tree_03:13 tree_03_agg1:8 0.45847750123144143
69 tree_03:14 tree_03_agg1:9 0.46803012761087714
70 tree_03:15 tree_03_agg1:10 0.575165876713168
71 tree_03:16 tree_03_agg1:11 0.2721074561749781
72 tree_03:19 tree_03_agg2:1 0.14562642247410099
73 tree_03:20 tree_03_agg2:2 0.30121157944251287
74 tree_03:21 tree_03_agg2:3 0.44089342724811353
75 tree_03:22 tree_03_agg2:4 0.45409765030594484
76 tree_03:23 tree_03_agg2:5 0.3232769750437212
77 tree_03:24 tree_03_agg2:6 0.3933751639137384
78 tree_03:25 tree_03_agg2:7 0.3628154379120501
79 tree_03:26 tree_03_agg2:8 0.3164399897367089
80 tree_03:27 tree_03_agg2:9 0.3605411928246899
81 tree_03:28 tree_03_agg2:10 0.3724496347571232
82 tree_03:29 tree_03_agg2:11 0.42044543373870596
83 tree_03:30 tree_03_agg2:12 0.43926668720939893
84 tree_03:31 tree_03_agg2:13 0.4058127294097223
85 tree_03:32 tree_03_agg2:14 0.4541429556508787
86 tree_03:33 tree_03_agg2:15 0.53310770340547
87 tree_03:34 tree_03_agg2:16 0.5421981495379447
88 tree_03:35 tree_03_agg2:17 0.465878094794719
89 tree_03:36 tree_03_agg2:18 0.4260758976637732
90 tree_03:37 tree_03_agg2:19 0.4230976909998548
91 tree_03:38 tree_03_agg2:20 0.3347290581103304
92 tree_03:39 tree_03_agg2:21 0.37803989214885203
93 u2:A tree_03_agg2:22 0.22554823367164575
94 tree_03:48 tree_03_agg2:23 0.17099961727379417
95 tree_03:49 tree_03_agg2:24 0.35745511301694677
96 tree_03:50 tree_03_agg2:25 0.5166941835207516
97 tree_03:51 tree_03_agg2:26 0.6521917386110163
98 tree_03:52 tree_03_agg2:27 0.4510290607684311
99 tree_03:53 tree_03_agg2:28 0.30932781185332076
100 tree_03:54 tree_03_agg2:29 0.449921118256565
101 tree_03:55 tree_03_agg2:30 0.3880386547254601
102 tree_03:56 tree_03_agg2:31 0.23687102018045827
103 load1_2:A tree_03_agg2:32 0.11850168179325622
*RES
1 u1:Y tree_03:1 8.459909395369133
2 tree_03:1 tree_03:2 11.464302671785832
3 tree_03:2 tree_03:3 9.257986336044528
4 tree_03:3 tree_03:4 6.552550872984695
5 tree_03:4 tree_03:5 10.880150759398703
6 tree_03:5 tree_03:6 13.796790508985534
7 tree_03:6 tree_03:7 14.773739100616766
8 tree_03:7 tree_03:8 15.697506077983752
9 tree_03:8 tree_03:9 9.215215103357439
10 tree_03:9 tree_03:10 7.982666521895111
11 tree_03:10 tree_03:11 6.486902260863825
12 tree_03:11 tree_03:12 9.942760960407922
13 tree_03:12 tree_03:13 13.88059772687846
14 tree_03:13 tree_03:14 7.801910380528353
15 tree_03:14 tree_03:15 14.332364494850323
16 tree_03:15 tree_03:16 12.868618653593375
17 tree_03:16 tree_03:17 7.443996281933807
18 tree_03:17 tree_03:18 12.019174749665273
19 tree_03:16 tree_03:19 4.5
20 tree_03:19 tree_03:20 6.410313382539158
21 tree_03:20 tree_03:21 6.848685814666913
22 tree_03:21 tree_03:22 12.558953190299894
23 tree_03:22 tree_03:23 7.429921048875195
24 tree_03:23 tree_03:24 6.800372356554677
25 tree_03:24 tree_03:25 10.515565470890323
26 tree_03:25 tree_03:26 5.455167158025602
27 tree_03:26 tree_03:27 8.474169747442462
28 tree_03:27 tree_03:28 7.396453138536721
29 tree_03:28 tree_03:29 8.998366135623627
30 tree_03:29 tree_03:30 9.509174904890738
31 tree_03:30 tree_03:31 9.826856810252414
32 tree_03:31 tree_03:32 8.036568836989108
33 tree_03:32 tree_03:33 11.954299693153207
34 tree_03:33 tree_03:34 11.512509333777109
35 tree_03:34 tree_03:35 12.3544510359263
36 tree_03:35 tree_03:36 8.152985286115847
37 tree_03:36 tree_03:37 10.602402523106864
38 tree_03:37 tree_03:38 8.021887936408731
39 tree_03:38 tree_03:39 6.7125134467673515
40 tree_03:39 u2:A 9.92838274915773
41 tree_03:14 tree_03:40 4.5
42 tree_03:40 tree_03:41 11.803518324436881
43 tree_03:41 tree_03:42 10.646997722632772
44 tree_03:42 tree_03:43 6.40956144322625
45 tree_03:43 tree_03:44 5.9434896034186915
46 tree_03:44 tree_03:45 10.38037608104576
47 tree_03:45 tree_03:46 9.837401401836676
48 tree_03:46 tree_03:47 11.131010476512019
49 tree_03:47 load1_1:A 5.2762163754623534
50 tree_03:11 tree_03:48 4.5
51 tree_03:48 tree_03:49 7.5272132377915435
52 tree_03:49 tree_03:50 8.207563842494807
53 tree_03:50 tree_03:51 14.536740268198244
54 tree_03:51 tree_03:52 14.172015732061302
55 tree_03:52 tree_03:53 5.681782603691504
56 tree_03:53 tree_03:54 7.934484130235472
57 tree_03:54 tree_03:55 11.87054380664166
58 tree_03:55 tree_03:56 5.210486813138144
59 tree_03:56 load1_2:A 5.2163124228901845
*END

*D_NET short_3 3.09478769442849
*CONN
*I u2:Y O
*I u3:A1 I
*I load2_1:A I
*CAP
1 u2:Y 0.09948034022995658
2 short_3:1 1.547393847214245
3 u3:A1 1.0358124966244675
4 load2_1:A 0.4121010103598207
*RES
1 u2:Y short_3:1 2.096261815213464
2 short_3:1 u3:A1 21.826766769952613
3 short_3:1 load2_1:A 8.683842556542062
*END

*D_NET ladder_050 42.37148800000001
*CONN
*I u3:Y O
*I u4:A I
*CAP
1 u3:Y 0.33793618333485187
2 ladder_050:1 0.7222837167608961
3 ladder_050:2 0.9370222863545229
4 ladder_050:3 0.9311415951221825
5 ladder_050:4 0.6062242304989722
6 ladder_050:5 0.3422354832290939
7 ladder_050:6 0.3864851345918482
8 ladder_050:7 0.497279745175234
9 ladder_050:8 0.405320976531823
10 ladder_050:9 0.45963184699006066
11 ladder_050:10 0.45387345477114494
12 ladder_050:11 0.38119488558422776
13 ladder_050:12 0.3444893717929638
14 ladder_050:13 0.3335560610654857
15 ladder_050:14 0.3486185062288606
16 ladder_050:15 0.3180655789150887
17 ladder_050:16 0.4367426111078919
18 ladder_050:17 0.4406692401344967
19 ladder_050:18 0.38312766985045965
20 ladder_050:19 0.24003213814004082
21 ladder_050:20 0.05216149004380989
22 ladder_050:21 0.04762416818336679
23 ladder_050:22 0.040170961725225676
24 ladder_050:23 0.03223080742491508
25 ladder_050:24 0.02548414180968435
26 ladder_050:25 0.33067934580548486
27 ladder_050:26 0.5394501769121062
28 ladder_050:27 0.3541228145634174
29 ladder_050:28 0.3774327538407517
30 ladder_050:29 0.5208273551424627
31 ladder_050:30 0.518551838898403
32 ladder_050:31 0.5490646099395384
33 ladder_050:32 0.4246369745415465
34 ladder_050:33 0.3402888877580241
35 ladder_050:34 0.43137134373990615
36 ladder_050:35 0.33019930543180476
37 ladder_050:36 0.3696908613507469
38 ladder_050:37 0.5411789841171828
39 ladder_050:38 0.530679177118803
40 ladder_050:39 0.4021015049594375
41 ladder_050:40 0.4556865490331691
42 ladder_050:41 0.5098049537008493
43 ladder_050:42 0.43841494387542745
44 ladder_050:43 0.49126086201024566
45 ladder_050:44 0.4124985919356376
46 ladder_050:45 0.42694975307421823
47 ladder_050:46 0.7789131186999131
48 ladder_050:47 1.028331788265151
49 ladder_050:48 0.8236670127285814
50 ladder_050:49 0.8300222061645239
51 u4:A 0.5421272763403784
52 ladder_050:4 ladder_050_agg1:1 0.20915064720652293
53 ladder_050:5 ladder_050_agg1:2 0.3142764032684791
54 ladder_050:6 ladder_050_agg1:3 0.3549110596897169
55 ladder_050:7 ladder_050_agg1:4 0.4566542553021061
56 ladder_050:8 ladder_050_agg1:5 0.3722080991479727
57 ladder_050:9 ladder_050_agg1:6 0.42208201889746116
58 ladder_050:10 ladder_050_agg1:7 0.4167940610910562
59 ladder_050:11 ladder_050_agg1:8 0.3500529999268237
60 ladder_050:12 ladder_050_agg1:9 0.31634615940404265
61 ladder_050:13 ladder_050_agg1:10 0.306306050357406
62 ladder_050:14 ladder_050_agg1:11 0.32013796236638187
63 ladder_050:15 ladder_050_agg1:12 0.2920810700333684
64 ladder_050:16 ladder_050_agg1:13 0.40106272931726183
65 ladder_050:17 ladder_050_agg1:14 0.40466857063975514
66 ladder_050:18 ladder_050_agg1:15 0.3518278845231081
67 ladder_050:19 ladder_050_agg1:16 0.49138107408879284
68 ladder_050:19 ladder_050_agg2:1 0.2950638397681292
69 ladder_050:20 ladder_050_agg1:17 0.5863256410148573
70 ladder_050:20 ladder_050_agg2:2 0.5863256410148573
71 ladder_050:21 ladder_050_agg1:18 0.5353234908446719
72 ladder_050:21 ladder_050_agg2:3 0.5353234908446719
73 ladder_050:22 ladder_050_agg1:19 0.4515450932084973
74 ladder_050:22 ladder_050_agg2:4 0.4515450932084973
75 ladder_050:23 ladder_050_agg1:20 0.36229311716302076
76 ladder_050:23 ladder_050_agg2:5 0.36229311716302076
77 ladder_050:24 ladder_050_agg1:21 0.286456651635662
78 ladder_050:24 ladder_050_agg2:6 0.286456651635662
79 ladder_050:25 ladder_050_agg1:22 0.1316469380831947
80 ladder_050:25 ladder_050_agg2:7 0.42455633257569825
81 ladder_050:26 ladder_050_agg2:8 0.4953795548692215
82 ladder_050:27 ladder_050_agg2:9 0.3251925937843264
83 ladder_050:28 ladder_050_agg2:10 0.34659821720877826
84 ladder_050:29 ladder_050_agg2:11 0.47827813280377296
85 ladder_050:30 ladder_050_agg2:12 0.47618851587096833
86 ladder_050:31 ladder_050_agg2:13 0.5042085325158918
87 ladder_050:32 ladder_050_agg2:14 0.3899460681123812
88 ladder_050:33 ladder_050_agg2:15 0.3124888357798764
89 ladder_050:34 ladder_050_agg2:16 0.39613027002497403
90 ladder_050:35 ladder_050_agg2:17 0.3032235263676353
91 ladder_050:36 ladder_050_agg2:18 0.33948880206779697
92 ladder_050:37 ladder_050_agg2:19 0.4969671264010501
93 ladder_050:38 ladder_050_agg2:20 0.48732510580362687
94 ladder_050:39 ladder_050_agg2:21 0.3692516437370733
95 ladder_050:40 ladder_050_agg2:22 0.418459033811241
96 ladder_050:41 ladder_050_agg2:23 0.46815621134850205
97 ladder_050:42 ladder_050_agg2:24 0.4025984401158328
98 ladder_050:43 ladder_050_agg2:25 0.45112708747328273
99 ladder_050:44 ladder_050_agg2:26 0.3787993360701982
100 ladder_050:45 ladder_050_agg2:27 0.3920699031745628
101 ladder_050:46 ladder_050_agg2:28 0.2629596439234583
*RES
1 u3:Y ladder_050:1 7.121032311171216
2 ladder_050:1 ladder_050:2 8.099017918817674
3 ladder_050:2 ladder_050:3 11.646029538282884
4 ladder_050:3 ladder_050:4 7.975099278723361
5 ladder_050:4 ladder_050:5 9.206579204355181
6 ladder_050:5 ladder_050:6 4.627519027691234
7 ladder_050:6 ladder_050:7 10.995271650592176
8 ladder_050:7 ladder_050:8 9.106141501112154
9 ladder_050:8 ladder_050:9 7.278045643786263
10 ladder_050:9 ladder_050:10 11.30153605780181
11 ladder_050:10 ladder_050:11 7.045275614029277
12 ladder_050:11 ladder_050:12 8.363668668921665
13 ladder_050:12 ladder_050:13 5.56153792951173
14 ladder_050:13 ladder_050:14 7.92171421937626
15 ladder_050:14 ladder_050:15 6.1704033342291424
16 ladder_050:15 ladder_050:16 6.68668097925967
17 ladder_050:16 ladder_050:17 10.967654939329233
18 ladder_050:17 ladder_050:18 6.8454061095773
19 ladder_050:18 ladder_050:19 8.641666622090069
20 ladder_050:19 ladder_050:20 12.9883825245066
21 ladder_050:20 ladder_050:21 12.821021011392443
22 ladder_050:21 ladder_050:22 10.743324517726574
23 ladder_050:22 ladder_050:23 9.133188992924996
24 ladder_050:23 ladder_050:24 6.81455165671549
25 ladder_050:24 ladder_050:25 5.79495200546515
26 ladder_050:25 ladder_050:26 12.893546236231046
27 ladder_050:26 ladder_050:27 8.912511593550613
28 ladder_050:27 ladder_050:28 5.402105221327348
29 ladder_050:28 ladder_050:29 9.854763363305931
30 ladder_050:29 ladder_050:30 11.198508860236643
31 ladder_050:30 ladder_050:31 9.76278074668208
32 ladder_050:31 ladder_050:32 12.431918873518176
33 ladder_050:32 ladder_050:33 4.733073965153527
34 ladder_050:33 ladder_050:34 9.022337531342412
35 ladder_050:34 ladder_050:35 8.41487700725925
36 ladder_050:35 ladder_050:36 4.932685859093912
37 ladder_050:36 ladder_050:37 10.011234166850686
38 ladder_050:37 ladder_050:38 11.864706798582601
39 ladder_050:38 ladder_050:39 9.58680312871698
40 ladder_050:39 ladder_050:40 6.667244132474966
41 ladder_050:40 ladder_050:41 11.752857789356334
42 ladder_050:41 ladder_050:42 8.854858693274783
43 ladder_050:42 ladder_050:43 8.867077509085016
44 ladder_050:43 ladder_050:44 10.991035853345508
45 ladder_050:44 ladder_050:45 5.683290220548041
46 ladder_050:45 ladder_050:46 11.575191478799546
47 ladder_050:46 ladder_050:47 10.379277952544983
48 ladder_050:47 ladder_050:48 11.289854422027258
49 ladder_050:48 ladder_050:49 6.066556937671014
50 ladder_050:49 u4:A 11.423771830203249
*END
