module ramtof_ctrl (ARM,
    CK0,
    REF);
 output ARM;
 input CK0;
 input REF;

 wire _001_;
 wire net1;

 sky130_fd_sc_hd__dfxtp_1 \count_a[0]$_SDFF_PN0_  (.CLK(clknet_0_CK0),
    .D(_001_),
    .Q(net1));
 sky130_fd_sc_hd__dfrtp_2 \stop_toggle$_DFF_PP0_  (.CLK(SCKL),
    .D(_001_),
    .RESET_B(net1),
    .Q(ARM));
 sky130_fd_sc_hd__dlxtn_1 \code_open$_DLATCH_N_  (.D(_001_),
    .GATE_N(REF),
    .Q(net1));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_CK0 (.A(CK0),
    .X(clknet_0_CK0));
endmodule
