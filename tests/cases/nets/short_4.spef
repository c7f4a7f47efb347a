// written by arwire cases --seed 1
// short short_4; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; via 4.5 ohm; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "short_4"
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

*D_NET short_4 4.807920568505966
*CONN
*I short_4_drv:Y O
*I short_4_ld1:A I
*I short_4_ld2:A I
*CAP
1 short_4_drv:Y 0.24193747301389898
2 short_4:1 0.6105353340225669
3 short_4_ld1:A 0.36859786100866787
4 short_4:2 0.9240193717301542
5 short_4_ld2:A 0.9240193717301542
6 short_4:2 short_4_agg1:1 0.8694055785002621
7 short_4_ld2:A short_4_agg1:2 0.8694055785002621
*RES
1 short_4_drv:Y short_4:1 0.00509813582438424
2 short_4:1 short_4_ld1:A 0.007767138908207647
3 short_4:1 short_4:2 0.0045
4 short_4:2 short_4_ld2:A 0.04111628913921478
*END
