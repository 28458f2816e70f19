module bad(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  wire n;
  wire N;
  sky130_fd_sc_hd__inv_1 _1_ (.A(A), .Y(n));
  sky130_fd_sc_hd__inv_1 _2_ (.A(n), .Y(N));
  sky130_fd_sc_hd__inv_1 _3_ (.A(N), .Y(Y));
endmodule
