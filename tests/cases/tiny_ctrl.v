module ramtof_ctrl(REF, CK0, D, Q, R);
  input REF;
  input CK0;
  input D;
  output Q;
  output R;
  wire n1;
  sky130_fd_sc_hd__dfxtp_1 a (
    .CLK(REF),
    .D(D),
    .Q(n1)
  );
  sky130_fd_sc_hd__dfxtp_1 b (
    .CLK(REF),
    .D(n1),
    .Q(Q)
  );
  sky130_fd_sc_hd__dfxtp_1 c (
    .CLK(CK0),
    .D(REF),
    .Q(R)
  );
endmodule
