// written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef
module path_three (in, out);
  input in;
  output out;
  wire tree_03;
  wire short_3;
  wire ladder_050;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(tree_03));
  sky130_fd_sc_hd__nor2_1 u2 (.A(tree_03), .B(1'b0), .Y(short_3));
  sky130_fd_sc_hd__a21oi_1 u3 (.A1(short_3), .A2(1'b1), .B1(1'b0), .Y(ladder_050));
  sky130_fd_sc_hd__nand2_1 u4 (.A(ladder_050), .B(1'b1), .Y(out));
  sky130_fd_sc_hd__nand2_1 load1_1 (.A(tree_03), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_2 (.A(tree_03), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load2_1 (.A(short_3), .B(1'b1), .Y());
endmodule
