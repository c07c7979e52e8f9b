// Structural netlist for the STA check: four tl_inv_1 in a chain, in -> out.
module inv_chain (in, out);
  input in;
  output out;
  wire n1, n2, n3;
  tl_inv_1 u1 (.A(in), .Y(n1));
  tl_inv_1 u2 (.A(n1), .Y(n2));
  tl_inv_1 u3 (.A(n2), .Y(n3));
  tl_inv_1 u4 (.A(n3), .Y(out));
endmodule
