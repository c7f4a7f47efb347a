// written by arwire cases --seed 1
// short short_3; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "short_3"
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

*D_NET short_3 0.00309478769442849
*CONN
*I short_3_drv:Y O
*I short_3_ld1:A I
*I short_3_ld2:A I
*CAP
1 short_3_drv:Y 9.948034022995658e-05
2 short_3:1 0.001547393847214245
3 short_3_ld1:A 0.0010358124966244676
4 short_3_ld2:A 0.0004121010103598207
*RES
1 short_3_drv:Y short_3:1 2.096261815213464
2 short_3:1 short_3_ld1:A 21.826766769952613
3 short_3:1 short_3_ld2:A 8.683842556542062
*END
