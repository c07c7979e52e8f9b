// trim-lag cells: behavioural models written by trimlag/verilog.py from
// tl_typ_1p20V_27C.lib. Specify delays = Liberty cell_rise/cell_fall at input
// transition 0.04 ns and load 0.005 pF (table points nearest 0.04 ns, 0.005 pF),
// in ns rounded to 3 decimals. Do not edit.
`timescale 1ns/1ps

`celldefine
module tl_buf_1 (X, A);
  output X;
  input A;
  assign X = A;
  specify
    (A => X) = (0.074, 0.077);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_buf_2 (X, A);
  output X;
  input A;
  assign X = A;
  specify
    (A => X) = (0.075, 0.078);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_buf_4 (X, A);
  output X;
  input A;
  assign X = A;
  specify
    (A => X) = (0.092, 0.082);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_dly2_1 (X, A);
  output X;
  input A;
  assign X = A;
  specify
    (A => X) = (0.134, 0.155);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_dly4_1 (X, A);
  output X;
  input A;
  assign X = A;
  specify
    (A => X) = (0.921, 1.056);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_dly6_1 (X, A);
  output X;
  input A;
  assign X = A;
  specify
    (A => X) = (1.736, 1.934);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_fill_1 ();
  specify
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_fill_2 ();
  specify
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_fill_4 ();
  specify
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_hold1_1 (X, A);
  output X;
  input A;
  assign X = A;
  specify
    (A => X) = (1.399, 1.313);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_hold2_1 (X, A);
  output X;
  input A;
  assign X = A;
  specify
    (A => X) = (2.802, 2.393);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_inv_1 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
  specify
    (A => Y) = (0.046, 0.047);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_inv_2 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
  specify
    (A => Y) = (0.032, 0.033);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_inv_4 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
  specify
    (A => Y) = (0.027, 0.029);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_pdly2_1 (X, A, S0, S1);
  output X;
  input A;
  input S0;
  input S1;
  assign X = A;
  specify
    if (!S1 && !S0) (A => X) = (0.724, 0.705);
    if (!S1 && S0) (A => X) = (0.874, 0.861);
    if (S1 && !S0) (A => X) = (1.026, 1.013);
    if (S1 && S0) (A => X) = (1.171, 1.159);
    ifnone (A => X) = (1.171, 1.159);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_pdly3_1 (X, A, S0, S1, S2);
  output X;
  input A;
  input S0;
  input S1;
  input S2;
  assign X = A;
  specify
    if (!S2 && !S1 && !S0) (A => X) = (0.877, 0.863);
    if (!S2 && !S1 && S0) (A => X) = (1.031, 1.026);
    if (!S2 && S1 && !S0) (A => X) = (1.178, 1.179);
    if (!S2 && S1 && S0) (A => X) = (1.291, 1.293);
    if (S2 && !S1 && !S0) (A => X) = (1.456, 1.453);
    if (S2 && !S1 && S0) (A => X) = (1.643, 1.634);
    if (S2 && S1 && !S0) (A => X) = (1.792, 1.779);
    if (S2 && S1 && S0) (A => X) = (1.944, 1.924);
    ifnone (A => X) = (1.944, 1.924);
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_tap ();
  specify
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_tiehi (H);
  output H;
  assign H = 1'b1;
  specify
  endspecify
endmodule
`endcelldefine

`celldefine
module tl_tielo (L);
  output L;
  assign L = 1'b0;
  specify
  endspecify
endmodule
`endcelldefine
