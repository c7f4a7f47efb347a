// written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef
module path_folded (in, out);
  input in;
  output out;
  wire ladder_folded;
  wire tree_05;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(ladder_folded));
  sky130_fd_sc_hd__nand2_1 u2 (.A(ladder_folded), .B(1'b1), .Y(tree_05));
  sky130_fd_sc_hd__nand2_1 u3 (.A(tree_05), .B(1'b1), .Y(out));
  sky130_fd_sc_hd__nand2_1 load2_1 (.A(tree_05), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load2_2 (.A(tree_05), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load2_3 (.A(tree_05), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load2_4 (.A(tree_05), .B(1'b1), .Y());
endmodule
