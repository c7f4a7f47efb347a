// written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef
module path_four (in, out);
  input in;
  output out;
  wire tree_08;
  wire short_5;
  wire ladder_near;
  wire short_4;

  sky130_fd_sc_hd__inv_4 u1 (.A(in), .Y(tree_08));
  sky130_fd_sc_hd__inv_1 u2 (.A(tree_08), .Y(short_5));
  sky130_fd_sc_hd__nand2_1 u3 (.A(short_5), .B(1'b1), .Y(ladder_near));
  sky130_fd_sc_hd__nor2_1 u4 (.A(ladder_near), .B(1'b0), .Y(short_4));
  sky130_fd_sc_hd__nand2_1 u5 (.A(short_4), .B(1'b1), .Y(out));
  sky130_fd_sc_hd__nand2_1 load1_1 (.A(tree_08), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_2 (.A(tree_08), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_3 (.A(tree_08), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_4 (.A(tree_08), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_5 (.A(tree_08), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_6 (.A(tree_08), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load1_7 (.A(tree_08), .B(1'b1), .Y());
  sky130_fd_sc_hd__nand2_1 load4_1 (.A(short_4), .B(1'b1), .Y());
endmodule
