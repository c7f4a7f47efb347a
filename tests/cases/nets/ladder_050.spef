// written by arwire cases --seed 1
// ladder ladder_050; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "ladder_050"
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

*D_NET ladder_050 0.042371488000000006
*CONN
*I ladder_050_drv:Y O
*I ladder_050_ld1:A I
*CAP
1 ladder_050_drv:Y 0.00033793618333485186
2 ladder_050:1 0.0007222837167608961
3 ladder_050:2 0.0009370222863545229
4 ladder_050:3 0.0009311415951221826
5 ladder_050:4 0.0006062242304989723
6 ladder_050:5 0.0003422354832290939
7 ladder_050:6 0.0003864851345918482
8 ladder_050:7 0.000497279745175234
9 ladder_050:8 0.000405320976531823
10 ladder_050:9 0.00045963184699006067
11 ladder_050:10 0.00045387345477114493
12 ladder_050:11 0.00038119488558422776
13 ladder_050:12 0.0003444893717929638
14 ladder_050:13 0.00033355606106548567
15 ladder_050:14 0.0003486185062288606
16 ladder_050:15 0.0003180655789150887
17 ladder_050:16 0.00043674261110789194
18 ladder_050:17 0.0004406692401344967
19 ladder_050:18 0.00038312766985045964
20 ladder_050:19 0.00024003213814004082
21 ladder_050:20 5.216149004380989e-05
22 ladder_050:21 4.7624168183366786e-05
23 ladder_050:22 4.017096172522568e-05
24 ladder_050:23 3.223080742491508e-05
25 ladder_050:24 2.548414180968435e-05
26 ladder_050:25 0.00033067934580548484
27 ladder_050:26 0.0005394501769121062
28 ladder_050:27 0.0003541228145634174
29 ladder_050:28 0.0003774327538407517
30 ladder_050:29 0.0005208273551424627
31 ladder_050:30 0.0005185518388984029
32 ladder_050:31 0.0005490646099395385
33 ladder_050:32 0.00042463697454154647
34 ladder_050:33 0.00034028888775802405
35 ladder_050:34 0.00043137134373990617
36 ladder_050:35 0.0003301993054318048
37 ladder_050:36 0.0003696908613507469
38 ladder_050:37 0.0005411789841171828
39 ladder_050:38 0.000530679177118803
40 ladder_050:39 0.00040210150495943747
41 ladder_050:40 0.0004556865490331691
42 ladder_050:41 0.0005098049537008493
43 ladder_050:42 0.00043841494387542745
44 ladder_050:43 0.0004912608620102456
45 ladder_050:44 0.00041249859193563757
46 ladder_050:45 0.00042694975307421825
47 ladder_050:46 0.0007789131186999131
48 ladder_050:47 0.001028331788265151
49 ladder_050:48 0.0008236670127285815
50 ladder_050:49 0.000830022206164524
51 ladder_050_ld1:A 0.0005421272763403784
52 ladder_050:4 ladder_050_agg1:1 0.00020915064720652293
53 ladder_050:5 ladder_050_agg1:2 0.0003142764032684791
54 ladder_050:6 ladder_050_agg1:3 0.00035491105968971695
55 ladder_050:7 ladder_050_agg1:4 0.00045665425530210614
56 ladder_050:8 ladder_050_agg1:5 0.0003722080991479727
57 ladder_050:9 ladder_050_agg1:6 0.0004220820188974612
58 ladder_050:10 ladder_050_agg1:7 0.0004167940610910562
59 ladder_050:11 ladder_050_agg1:8 0.0003500529999268237
60 ladder_050:12 ladder_050_agg1:9 0.00031634615940404266
61 ladder_050:13 ladder_050_agg1:10 0.00030630605035740597
62 ladder_050:14 ladder_050_agg1:11 0.00032013796236638186
63 ladder_050:15 ladder_050_agg1:12 0.0002920810700333684
64 ladder_050:16 ladder_050_agg1:13 0.00040106272931726185
65 ladder_050:17 ladder_050_agg1:14 0.00040466857063975513
66 ladder_050:18 ladder_050_agg1:15 0.0003518278845231081
67 ladder_050:19 ladder_050_agg1:16 0.0004913810740887929
68 ladder_050:19 ladder_050_agg2:1 0.0002950638397681292
69 ladder_050:20 ladder_050_agg1:17 0.0005863256410148573
70 ladder_050:20 ladder_050_agg2:2 0.0005863256410148573
71 ladder_050:21 ladder_050_agg1:18 0.0005353234908446719
72 ladder_050:21 ladder_050_agg2:3 0.0005353234908446719
73 ladder_050:22 ladder_050_agg1:19 0.00045154509320849726
74 ladder_050:22 ladder_050_agg2:4 0.00045154509320849726
75 ladder_050:23 ladder_050_agg1:20 0.00036229311716302074
76 ladder_050:23 ladder_050_agg2:5 0.00036229311716302074
77 ladder_050:24 ladder_050_agg1:21 0.00028645665163566197
78 ladder_050:24 ladder_050_agg2:6 0.00028645665163566197
79 ladder_050:25 ladder_050_agg1:22 0.0001316469380831947
80 ladder_050:25 ladder_050_agg2:7 0.00042455633257569824
81 ladder_050:26 ladder_050_agg2:8 0.0004953795548692214
82 ladder_050:27 ladder_050_agg2:9 0.0003251925937843264
83 ladder_050:28 ladder_050_agg2:10 0.00034659821720877824
84 ladder_050:29 ladder_050_agg2:11 0.000478278132803773
85 ladder_050:30 ladder_050_agg2:12 0.00047618851587096834
86 ladder_050:31 ladder_050_agg2:13 0.0005042085325158919
87 ladder_050:32 ladder_050_agg2:14 0.0003899460681123812
88 ladder_050:33 ladder_050_agg2:15 0.0003124888357798764
89 ladder_050:34 ladder_050_agg2:16 0.000396130270024974
90 ladder_050:35 ladder_050_agg2:17 0.0003032235263676353
91 ladder_050:36 ladder_050_agg2:18 0.000339488802067797
92 ladder_050:37 ladder_050_agg2:19 0.0004969671264010501
93 ladder_050:38 ladder_050_agg2:20 0.00048732510580362686
94 ladder_050:39 ladder_050_agg2:21 0.0003692516437370733
95 ladder_050:40 ladder_050_agg2:22 0.000418459033811241
96 ladder_050:41 ladder_050_agg2:23 0.0004681562113485021
97 ladder_050:42 ladder_050_agg2:24 0.00040259844011583277
98 ladder_050:43 ladder_050_agg2:25 0.00045112708747328275
99 ladder_050:44 ladder_050_agg2:26 0.00037879933607019823
100 ladder_050:45 ladder_050_agg2:27 0.0003920699031745628
101 ladder_050:46 ladder_050_agg2:28 0.0002629596439234583
*RES
1 ladder_050_drv:Y ladder_050:1 7.121032311171216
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
50 ladder_050:49 ladder_050_ld1:A 11.423771830203249
*END
