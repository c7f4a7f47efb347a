// written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef
module path_wires (in, out);
  input in;
  output out;
  wire tree_12;
  wire ladder_100;

  sky130_fd_sc_hd__inv_4 u1 (.A(in), .Y(tree_12));
  sky130_fd_sc_hd__inv_4 u2 (.A(tree_12), .Y(ladder_100));
  sky130_fd_sc_hd__nand2_1 u3 (.A(ladder_100), .B(1'b1), .Y(out));
  sky130_fd_sc_hd__nand2_1 load1_1 (.A(tree_12), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_2 (.A(tree_12), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_3 (.A(tree_12), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_4 (.A(tree_12), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_5 (.A(tree_12), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_6 (.A(tree_12), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_7 (.A(tree_12), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_8 (.A(tree_12), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_9 (.A(tree_12), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_10 (.A(tree_12), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_11 (.A(tree_12), .B(1'b1), .Y());
endmodule
