// written by arwire cases --seed 1
// short short_2; via 4.5 ohm; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "short_2"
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

*D_NET short_2 0.0014494849033577569
*CONN
*I short_2_drv:Y O
*I short_2_ld1:A I
*CAP
1 short_2:1 0.0007247424516788784
2 short_2_ld1:A 0.0007247424516788784
*RES
1 short_2_drv:Y short_2:1 0.0045
2 short_2:1 short_2_ld1:A 0.015271860990892843
*END
