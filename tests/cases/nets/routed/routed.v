// written by arwire cases --seed 1
module routed_core (in1, in2, net12, _0031_, out1);
  input in1;
  input in2;
  output net12;
  input _0031_;
  output out1;
  wire _0007_;
  wire _0009_;
  sky130_fd_sc_hd__inv_4 _101_ (.A(in1), .Y(_0007_));
  sky130_fd_sc_hd__nand2_1 _102_ (.A(_0007_), .B(in2), .Y(net12));
  sky130_fd_sc_hd__nor2_1 _103_ (.A(_0031_), .B(_0007_), .Y(_0009_));
  sky130_fd_sc_hd__a21oi_1 _104_ (.A1(_0007_), .A2(_0009_), .B1(net12), .Y(out1));
endmodule

module routed (in1, in2, out1, out2);
  input in1;
  input in2;
  output out1;
  output out2;
  wire net12;
  wire _0031_;
  routed_core u_core (.in1(in1), .in2(in2), .net12(net12), ._0031_(_0031_), .out1(out1));
  sky130_fd_sc_hd__inv_1 _120_ (.A(in2), .Y(_0031_));
  sky130_fd_sc_hd__nand2_1 _121_ (.A(net12), .B(_0031_), .Y(out2));
endmodule
