// written by arwire cases --seed 1
// short short_5; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; via 4.5 ohm; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "short_5"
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

*D_NET short_5 5.852103689257954
*CONN
*I short_5_drv:Y O
*I short_5_ld1:A I
*CAP
1 short_5_drv:Y 0.1800837940258093
2 short_5:1 0.1800837940258093
3 short_5:2 0.08098131860104683
4 short_5:3 0.08098131860104683
5 short_5:4 0.08667799414570984
6 short_5_ld1:A 0.08667799414570984
7 short_5:2 short_5_agg1:1 1.2891543689282057
8 short_5:2 short_5_agg2:1 1.2891543689282057
9 short_5:3 short_5_agg1:2 1.2891543689282057
10 short_5:3 short_5_agg2:2 1.2891543689282057
*RES
1 short_5_drv:Y short_5:1 3.7947475861305198
2 short_5:1 short_5:2 4.5
3 short_5:2 short_5:3 60.967222995473435
4 short_5:3 short_5:4 4.5
5 short_5:4 short_5_ld1:A 1.826489223166452
*END
