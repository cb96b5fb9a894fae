module mux2 (a, b, s, y);
  input a, b, s;
  output y;
  wire s_n, pa, pb;
  sky130_fd_sc_hd__nor2_1 g1 (.A(s), .B(s), .Y(s_n));
  sky130_fd_sc_hd__nand2_1 g2 (.A(a), .B(s_n), .Y(pa));
  sky130_fd_sc_hd__nand2_1 g3 (.A(b), .B(s), .Y(pb));
  sky130_fd_sc_hd__nand2_1 g4 (.A(pa), .B(pb), .Y(y));
endmodule
