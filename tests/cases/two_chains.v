// Two tl_inv_1 chains of unequal length: in1 -> four inverters -> out1, in2 -> one -> out2.
module two_chains (in1, in2, out1, out2);
  input in1, in2;
  output out1, out2;
  wire n1, n2, n3;
  tl_inv_1 u1 (.A(in1), .Y(n1));
  tl_inv_1 u2 (.A(n1), .Y(n2));
  tl_inv_1 u3 (.A(n2), .Y(n3));
  tl_inv_1 u4 (.A(n3), .Y(out1));
  tl_inv_1 u5 (.A(in2), .Y(out2));
endmodule
