// ebufn_1 alone with its ports, and a chain of inv_1, ebufn_1 (enabled) and inv_1 with no wires, for OpenSTA.
module buffer (a, te_b, z);
  input a, te_b;
  output z;

  sky130_fd_sc_hd__ebufn_1 u1 (.A(a), .TE_B(te_b), .Z(z));
endmodule

module chain (in, out);
  input in;
  output out;
  wire n1, z;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__ebufn_1 u2 (.A(n1), .TE_B(1'b0), .Z(z));
  sky130_fd_sc_hd__inv_1 u3 (.A(z), .Y(out));
endmodule
