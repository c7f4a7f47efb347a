* sky130_fd_sc_hd__nor2_1, our netlist: the kit cell's topology, sizes and ports, standard-threshold PMOS
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
X0 pstack A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y B pstack VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
