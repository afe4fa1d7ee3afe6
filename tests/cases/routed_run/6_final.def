VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ramtof_ctrl ;
UNITS DISTANCE MICRONS 1000 ;

COMPONENTS 32 ;
    - tie sky130_fd_sc_hd__conb_1 + PLACED ( 0 0 ) N ;
    - _01_ sky130_fd_sc_hd__inv_1 + PLACED ( 460 0 ) N ;
    - ready$_DFF_PP0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 920 0 ) N ;
    - _02_ sky130_fd_sc_hd__inv_1 + PLACED ( 1380 0 ) N ;
    - stop_toggle$_DFF_PP0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 1840 0 ) N ;
    - _03_ sky130_fd_sc_hd__inv_1 + PLACED ( 2300 0 ) N ;
    - _04_ sky130_fd_sc_hd__xor2_1 + PLACED ( 2760 0 ) N ;
    - _05_ sky130_fd_sc_hd__dfxtp_1 + PLACED ( 3220 0 ) N ;
    - _06_ sky130_fd_sc_hd__dfxtp_1 + PLACED ( 3680 0 ) N ;
    - _07_ sky130_fd_sc_hd__inv_1 + PLACED ( 4140 0 ) N ;
    - _08_ sky130_fd_sc_hd__xor2_1 + PLACED ( 4600 0 ) N ;
    - count_b\[0\]$_DFF_P_ sky130_fd_sc_hd__dfxtp_1 + PLACED ( 5060 0 ) N ;
    - count_b\[1\]$_DFF_P_ sky130_fd_sc_hd__dfxtp_1 + PLACED ( 5520 0 ) N ;
    - _09_ sky130_fd_sc_hd__dfxtp_1 + PLACED ( 5980 0 ) N ;
    - _10_ sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6440 0 ) N ;
    - _11_ sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6900 0 ) N ;
    - _12_ sky130_fd_sc_hd__dfxtp_1 + PLACED ( 7360 0 ) N ;
    - _13_ sky130_fd_sc_hd__xor3_1 + PLACED ( 7820 0 ) N ;
    - _14_ sky130_fd_sc_hd__xor3_1 + PLACED ( 8280 0 ) N ;
    - _15_ sky130_fd_sc_hd__dfxtp_1 + PLACED ( 8740 0 ) N ;
    - _16_ sky130_fd_sc_hd__dfxtp_1 + PLACED ( 9200 0 ) N ;
    - _17_ sky130_fd_sc_hd__and2_1 + PLACED ( 9660 0 ) N ;
    - output1 sky130_fd_sc_hd__buf_1 + PLACED ( 10120 0 ) N ;
    - output2 sky130_fd_sc_hd__buf_1 + PLACED ( 10580 0 ) N ;
    - output3 sky130_fd_sc_hd__buf_1 + PLACED ( 11040 0 ) N ;
    - output4 sky130_fd_sc_hd__buf_1 + PLACED ( 11500 0 ) N ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 11960 0 ) N ;
    - TAP_TAPCELL_ROW_0_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 12420 0 ) N ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + PLACED ( 12880 0 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_2 + PLACED ( 13340 0 ) N ;
    - FILLER_0_2 sky130_fd_sc_hd__fill_8 + PLACED ( 13800 0 ) N ;
    - DECAP_0 sky130_fd_sc_hd__decap_4 + PLACED ( 14260 0 ) N ;
END COMPONENTS
END DESIGN
