module hold (a0,
    a1,
    a2,
    a3,
    a4,
    a5,
    a6,
    a7,
    hi,
    lo,
    y0,
    y1,
    y2,
    y3,
    y4,
    y5,
    y6,
    y7,
    VDD,
    VSS);
 input a0;
 input a1;
 input a2;
 input a3;
 input a4;
 input a5;
 input a6;
 input a7;
 output hi;
 output lo;
 output y0;
 output y1;
 output y2;
 output y3;
 output y4;
 output y5;
 output y6;
 output y7;
 inout VDD;
 inout VSS;

 wire n1_1;
 wire n3_1;
 wire n4_1;
 wire n5_1;
 wire n5_2;
 wire n6_1;
 wire n7_1;
 wire n7_2;

 tl_tap TAP_TAPCELL_ROW_0_0 ();
 tl_tap TAP_TAPCELL_ROW_0_1 ();
 tl_tap TAP_TAPCELL_ROW_10_11 ();
 tl_tap TAP_TAPCELL_ROW_10_12 ();
 tl_tap TAP_TAPCELL_ROW_1_2 ();
 tl_tap TAP_TAPCELL_ROW_2_3 ();
 tl_tap TAP_TAPCELL_ROW_3_4 ();
 tl_tap TAP_TAPCELL_ROW_4_5 ();
 tl_tap TAP_TAPCELL_ROW_5_6 ();
 tl_tap TAP_TAPCELL_ROW_6_7 ();
 tl_tap TAP_TAPCELL_ROW_7_8 ();
 tl_tap TAP_TAPCELL_ROW_8_9 ();
 tl_tap TAP_TAPCELL_ROW_9_10 ();
 tl_buf_1 u0_0 (.A(a0),
    .X(y0));
 tl_inv_1 u1_0 (.A(a1),
    .Y(n1_1));
 tl_inv_1 u1_1 (.A(n1_1),
    .Y(y1));
 tl_buf_2 u2_0 (.A(a2),
    .X(y2));
 tl_inv_2 u3_0 (.A(a3),
    .Y(n3_1));
 tl_inv_1 u3_1 (.A(n3_1),
    .Y(y3));
 tl_buf_1 u4_0 (.A(a4),
    .X(n4_1));
 tl_buf_2 u4_1 (.A(n4_1),
    .X(y4));
 tl_inv_1 u5_0 (.A(a5),
    .Y(n5_1));
 tl_inv_2 u5_1 (.A(n5_1),
    .Y(n5_2));
 tl_inv_1 u5_2 (.A(n5_2),
    .Y(y5));
 tl_inv_4 u6_0 (.A(a6),
    .Y(n6_1));
 tl_inv_2 u6_1 (.A(n6_1),
    .Y(y6));
 tl_buf_4 u7_0 (.A(a7),
    .X(n7_1));
 tl_inv_1 u7_1 (.A(n7_1),
    .Y(n7_2));
 tl_inv_1 u7_2 (.A(n7_2),
    .Y(y7));
 tl_tiehi u_hi (.H(hi));
 tl_tielo u_lo (.L(lo));
endmodule
