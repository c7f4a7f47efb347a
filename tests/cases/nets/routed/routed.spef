// written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef
// routed: 8 nets of our cells, routed in met1 and met2
*SPEF "ieee 1481-1999"
*DESIGN "routed"
*DATE "none"
*VENDOR "arwire"
*PROGRAM "arwire cases"
*VERSION "0.1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 u_core/_0007_
*2 in1
*3 in2
*4 net12
*5 _0031_
*6 u_core/_0009_
*7 out1
*8 out2
*9 u_core/_101_
*10 u_core/_102_
*11 u_core/_103_
*12 u_core/_104_
*13 _120_
*14 _121_

*PORTS
in1 I
in2 I
out1 O
out2 O

*D_NET *1 0.0450724
*CONN
*I *9:Y O *D sky130_fd_sc_hd__inv_4
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*I *11:B I *D sky130_fd_sc_hd__nor2_1
*I *12:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *1:1 0.000622437
2 *1:2 0.00137574
3 *1:3 0.00111632
4 *1:4 0.000641436
5 *1:5 0.00112152
6 *1:6 0.00131925
7 *1:7 0.000979341
8 *1:8 0.00117494
9 *1:9 0.00158452
10 *1:10 0.00176072
11 *1:11 0.00144846
12 *1:12 0.000982546
13 *1:13 0.000947922
14 *1:14 0.00117053
15 *1:15 0.00108545
16 *1:16 0.000950645
17 *1:17 0.00130188
18 *1:18 0.00170347
19 *1:19 0.00179615
20 *1:20 0.00160176
21 *1:21 0.0012876
22 *1:22 0.00108858
23 *1:23 0.00130891
24 *1:24 0.0013532
25 *1:25 0.000522321
26 *1:26 0.000496439
27 *1:27 0.000991124
28 *1:28 0.00079433
29 *1:29 0.000719024
30 *1:30 0.000832467
31 *10:A 0.000413088
32 *1:31 0.000568307
33 *1:32 0.000946308
34 *1:33 0.000938863
35 *1:34 0.000931229
36 *1:35 0.000621532
37 *11:B 0.000251165
38 *1:36 0.000366092
39 *1:37 0.000781218
40 *1:38 0.000690624
41 *1:39 0.000761706
42 *1:40 0.00074643
43 *12:A1 0.000260222
44 *1:3 *5:2 0.00034156
45 *1:4 *5:3 0.000603524
46 *1:5 *5:4 0.000261964
47 *1:40 *4:4 0.000238963
48 *12:A1 *12:B1 0.000238963
49 *1:35 *5:5 0.000156333
50 *11:B *11:A 0.000156333
51 *1:12 in2 0.000359466
52 *1:13 *3:1 0.000359466
*RES
1 *9:Y *1:1 4.5
2 *1:1 *1:2 14.2701
3 *1:2 *1:3 17.2703
4 *1:3 *1:4 16.1532
5 *1:4 *1:5 12.3889
6 *1:5 *1:6 19.3289
7 *1:6 *1:7 10.9164
8 *1:7 *1:8 11.5361
9 *1:8 *1:9 15.4008
10 *1:9 *1:10 20.926
11 *1:10 *1:11 19.4403
12 *1:11 *1:12 13.7671
13 *1:12 *1:13 17
14 *1:13 *1:14 12.9733
15 *1:14 *1:15 13.8623
16 *1:15 *1:16 11.023
17 *1:16 *1:17 10.7716
18 *1:17 *1:18 19.0754
19 *1:18 *1:19 19.9787
20 *1:19 *1:20 21.2
21 *1:20 *1:21 15.5222
22 *1:21 *1:22 13.9974
23 *1:22 *1:23 10.9595
24 *1:23 *1:24 19.0487
25 *1:24 *1:25 11.9748
26 *1:9 *1:26 4.5
27 *1:26 *1:27 10.461
28 *1:27 *1:28 10.4241
29 *1:28 *1:29 6.31414
30 *1:29 *1:30 8.83721
31 *1:30 *10:A 8.70464
32 *1:17 *1:31 4.5
33 *1:31 *1:32 11.9754
34 *1:32 *1:33 7.96527
35 *1:33 *1:34 11.8186
36 *1:34 *1:35 7.80442
37 *1:35 *11:B 8.58686
38 *1:25 *1:36 4.5
39 *1:36 *1:37 7.71433
40 *1:37 *1:38 8.74759
41 *1:38 *1:39 5.80532
42 *1:39 *1:40 10.2454
43 *1:40 *12:A1 10.5189
*END

*D_NET *2 0.00249863
*CONN
*P in1 I
*I *9:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 in1 0.00104172
2 *2:1 0.00104172
3 *2:2 0.000207589
4 *9:A 0.000207589
*RES
1 in1 *2:1 23.8827
2 *2:1 *2:2 4.5
3 *2:2 *9:A 4.37433
*END

*D_NET *3 0.00575106
*CONN
*P in2 I
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *13:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 in2 0.000872799
2 *3:1 0.00184753
3 *3:2 0.000974729
4 *3:3 0.0001684
5 *13:A 0.0001684
6 *3:4 0.000500137
7 *10:B 0.000500137
8 *1:12 in2 0.000359466
9 *3:1 *1:13 0.000359466
*RES
1 in2 *3:1 28.2511
2 *3:1 *3:2 22.3468
3 *3:2 *3:3 4.5
4 *3:3 *13:A 3.54854
5 *3:2 *3:4 4.5
6 *3:4 *10:B 10.539
*END

*D_NET *4 0.0165609
*CONN
*I *10:Y O *D sky130_fd_sc_hd__nand2_1
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *4:1 0.00150345
2 *4:2 0.00355539
3 *4:3 0.00205194
4 *4:4 0.00136497
5 *12:B1 0.00136497
6 *4:5 0.00128213
7 *4:6 0.00293046
8 *14:A 0.00164833
9 *4:4 *1:40 0.000238963
10 *12:B1 *12:A1 0.000238963
11 *4:5 *6:1 0.000190682
12 *4:6 *12:A2 0.000190682
*RES
1 *10:Y *4:1 4.5
2 *4:1 *4:2 34.4683
3 *4:2 *4:3 47.0431
4 *4:3 *4:4 4.5
5 *4:4 *12:B1 33.7983
6 *4:2 *4:5 4.5
7 *4:5 *4:6 31.0353
8 *4:6 *14:A 34.7339
*END

*D_NET *5 0.0136651
*CONN
*I *13:Y O *D sky130_fd_sc_hd__inv_1
*I *11:A I *D sky130_fd_sc_hd__nor2_1
*I *14:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *13:Y 0.000763136
2 *5:1 0.000763136
3 *5:2 0.00199772
4 *5:3 0.00441847
5 *5:4 0.00242075
6 *5:5 0.000170241
7 *11:A 0.000170241
8 *5:6 0.000720846
9 *14:B 0.000720846
10 *5:2 *1:3 0.00034156
11 *5:3 *1:4 0.000603524
12 *5:4 *1:5 0.000261964
13 *5:5 *1:35 0.000156333
14 *11:A *11:B 0.000156333
*RES
1 *13:Y *5:1 16.0809
2 *5:1 *5:2 4.5
3 *5:2 *5:3 53.6305
4 *5:3 *5:4 61.5043
5 *5:4 *5:5 4.5
6 *5:5 *11:A 6.88162
7 *5:3 *5:6 4.5
8 *5:6 *14:B 15.1897
*END

*D_NET *6 0.00131185
*CONN
*I *11:Y O *D sky130_fd_sc_hd__nor2_1
*I *12:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *11:Y 0.000257598
2 *6:1 0.000465244
3 *12:A2 0.000207646
4 *6:1 *4:5 0.000190682
5 *12:A2 *4:6 0.000190682
*RES
1 *11:Y *6:1 5.42813
2 *6:1 *12:A2 8.39363
*END

*D_NET *7 0.00837121
*CONN
*I *12:Y O *D sky130_fd_sc_hd__a21oi_1
*P out1 O
*CAP
1 *7:1 0.00150635
2 *7:2 0.00263726
3 out1 0.00113091
4 *7:1 *8:1 0.000653406
5 *7:2 *8:2 0.00154834
6 out2 out1 0.000894938
*RES
1 *12:Y *7:1 4.5
2 *7:1 *7:2 49.5149
3 *7:2 out1 46.4448
*END

*D_NET *8 0.0063879
*CONN
*I *14:Y O *D sky130_fd_sc_hd__nand2_1
*P out2 O
*CAP
1 *8:1 0.000694451
2 *8:2 0.00164561
3 out2 0.000951156
4 *8:1 *7:1 0.000653406
5 *8:2 *7:2 0.00154834
6 out1 out2 0.000894938
*RES
1 *14:Y *8:1 4.5
2 *8:1 *8:2 30.9011
3 *8:2 out2 42.3238
*END
