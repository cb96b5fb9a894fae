module c17 (N1, N2, N3, N6, N7, N22, N23);
  input N1, N2, N3, N6, N7;
  output N22, N23;
  wire N10, N11, N16, N19;
  sky130_fd_sc_hd__nand2_1 g1 (.A(N1), .B(N3), .Y(N10));
  sky130_fd_sc_hd__nand2_1 g2 (.A(N3), .B(N6), .Y(N11));
  sky130_fd_sc_hd__nand2_1 g3 (.A(N2), .B(N11), .Y(N16));
  sky130_fd_sc_hd__nand2_1 g4 (.A(N11), .B(N7), .Y(N19));
  sky130_fd_sc_hd__nand2_1 g5 (.A(N10), .B(N16), .Y(N22));
  sky130_fd_sc_hd__nand2_1 g6 (.A(N16), .B(N19), .Y(N23));
endmodule
