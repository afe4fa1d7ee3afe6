// Hand-written routed-like netlist for the routed figures tests
module ramtof_ctrl (ARM,
    CK0,
    CK8,
    PD,
    READY,
    REF,
    SCKL,
    CODE,
    SQ);
 output ARM;
 input CK0;
 input CK8;
 input PD;
 output READY;
 input REF;
 input SCKL;
 output [1:0] CODE;
 input [1:0] SQ;

 wire one;
 wire down_n;
 wire ready_q;
 wire stop_q;
 wire stop_d;
 wire \count_a[0] ;
 wire \count_a[1] ;
 wire \count_b[0] ;
 wire \count_b[1] ;
 wire \captured_a[0] ;
 wire \captured_a[1] ;
 wire \captured_b[0] ;
 wire \captured_b[1] ;
 wire na0;
 wire na1;
 wire nb0;
 wire nb1;
 wire code0;
 wire code1;
 wire code_q0;
 wire code_q1;
 wire arm_d;

 sky130_fd_sc_hd__conb_1 tie (.HI(one));
 sky130_fd_sc_hd__inv_1 _01_ (.A(PD),
    .Y(down_n));
 sky130_fd_sc_hd__dfrtp_1 \ready$_DFF_PP0_  (.CLK(REF),
    .D(one),
    .RESET_B(down_n),
    .Q(ready_q));
 sky130_fd_sc_hd__inv_1 _02_ (.A(stop_q),
    .Y(stop_d));
 sky130_fd_sc_hd__dfrtp_1 \stop_toggle$_DFF_PP0_  (.CLK(SCKL),
    .D(stop_d),
    .RESET_B(down_n),
    .Q(stop_q));
 sky130_fd_sc_hd__inv_1 _03_ (.A(\count_a[0] ),
    .Y(na0));
 sky130_fd_sc_hd__xor2_1 _04_ (.A(\count_a[0] ),
    .B(\count_a[1] ),
    .X(na1));
 sky130_fd_sc_hd__dfxtp_1 _05_ (.CLK(CK0),
    .D(na0),
    .Q(\count_a[0] ));
 sky130_fd_sc_hd__dfxtp_1 _06_ (.CLK(CK0),
    .D(na1),
    .Q(\count_a[1] ));
 sky130_fd_sc_hd__inv_1 _07_ (.A(\count_b[0] ),
    .Y(nb0));
 sky130_fd_sc_hd__xor2_1 _08_ (.A(\count_b[0] ),
    .B(\count_b[1] ),
    .X(nb1));
 sky130_fd_sc_hd__dfxtp_1 \count_b[0]$_DFF_P_  (.CLK(CK8),
    .D(nb0),
    .Q(\count_b[0] ));
 sky130_fd_sc_hd__dfxtp_1 \count_b[1]$_DFF_P_  (.CLK(CK8),
    .D(nb1),
    .Q(\count_b[1] ));
 sky130_fd_sc_hd__dfxtp_1 _09_ (.CLK(SCKL),
    .D(\count_a[0] ),
    .Q(\captured_a[0] ));
 sky130_fd_sc_hd__dfxtp_1 _10_ (.CLK(SCKL),
    .D(\count_a[1] ),
    .Q(\captured_a[1] ));
 sky130_fd_sc_hd__dfxtp_1 _11_ (.CLK(SCKL),
    .D(\count_b[0] ),
    .Q(\captured_b[0] ));
 sky130_fd_sc_hd__dfxtp_1 _12_ (.CLK(SCKL),
    .D(\count_b[1] ),
    .Q(\captured_b[1] ));
 sky130_fd_sc_hd__xor3_1 _13_ (.A(\captured_a[0] ),
    .B(\captured_b[0] ),
    .C(SQ[0]),
    .X(code0));
 sky130_fd_sc_hd__xor3_1 _14_ (.A(\captured_a[1] ),
    .B(\captured_b[1] ),
    .C(SQ[1]),
    .X(code1));
 sky130_fd_sc_hd__dfxtp_1 _15_ (.CLK(REF),
    .D(code0),
    .Q(code_q0));
 sky130_fd_sc_hd__dfxtp_1 _16_ (.CLK(REF),
    .D(code1),
    .Q(code_q1));
 sky130_fd_sc_hd__and2_1 _17_ (.A(ready_q),
    .B(stop_q),
    .X(arm_d));
 sky130_fd_sc_hd__buf_1 output1 (.A(arm_d),
    .X(ARM));
 sky130_fd_sc_hd__buf_1 output2 (.A(ready_q),
    .X(READY));
 sky130_fd_sc_hd__buf_1 output3 (.A(code_q0),
    .X(CODE[0]));
 sky130_fd_sc_hd__buf_1 output4 (.A(code_q1),
    .X(CODE[1]));
endmodule
