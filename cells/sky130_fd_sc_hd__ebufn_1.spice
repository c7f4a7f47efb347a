* sky130_fd_sc_hd__ebufn_1, our netlist: the kit cell's topology, sizes and ports, standard-threshold PMOS
.subckt sky130_fd_sc_hd__ebufn_1 A TE_B VGND VNB VPB VPWR Z
X0 VGND TE_B enable VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VGND enable nstack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 nstack abar Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VPWR TE_B pstack VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 pstack abar Z VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 abar A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
X6 VPWR TE_B enable VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
X7 abar A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
