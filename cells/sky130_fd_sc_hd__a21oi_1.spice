* sky130_fd_sc_hd__a21oi_1, our netlist: the kit cell's topology, sizes and ports, standard-threshold PMOS
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 nstack A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 pshared A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 Y B1 pshared VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VPWR A2 pshared VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 Y A1 nstack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
