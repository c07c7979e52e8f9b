// Netlist for the STA check of a programmable delay: one tl_pdly2_1, a -> x, select s1 s0.
module pdly2_one (a, s0, s1, x);
  input a, s0, s1;
  output x;
  tl_pdly2_1 u1 (.A(a), .S0(s0), .S1(s1), .X(x));
endmodule
