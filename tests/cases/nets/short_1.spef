// written by arwire cases --seed 1
// short short_1; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "short_1"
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

*D_NET short_1 0.5980920483023823
*CONN
*I short_1_drv:Y O
*I short_1_ld1:A I
*CAP
1 short_1_drv:Y 0.29904602415119114
2 short_1_ld1:A 0.29904602415119114
*RES
1 short_1_drv:Y short_1_ld1:A 6.301534152079357
*END
