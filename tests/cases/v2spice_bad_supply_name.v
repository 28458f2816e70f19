module bad(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  wire vss;
  sky130_fd_sc_hd__inv_1 _1_ (.A(A), .Y(vss));
  sky130_fd_sc_hd__inv_1 _2_ (.A(vss), .Y(Y));
endmodule
