// v2spice test input: a toggle flop with an enable, written as Yosys writes gate netlists.
module tff(CK, EN, RN, Q, QB);
  input CK;
  wire CK;
  input EN;
  wire EN;
  input RN;
  wire RN;
  output Q;
  wire Q;
  output QB;
  wire QB;
  wire _0_;
  wire [1:0] s;
  wire \odd.name ;
  sky130_fd_sc_hd__xor2_1 _1_ (
    .A(EN),
    .B(s[0]),
    .X(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(CK),
    .D(_0_),
    .Q(s[0]),
    .RESET_B(RN)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(s[0]),
    .B(1'b1),
    .Y(\odd.name )
  );
  sky130_fd_sc_hd__inv_1 _4_ (.A(\odd.name ), .Y(s[1]));
  sky130_fd_sc_hd__conb_1 _5_ (
    .LO(QB)
  );
  assign Q = s[1];
endmodule
