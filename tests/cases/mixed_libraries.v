// Kit inverter driving a Culm flip-flop
module mixed_libraries (a, clk, reset_b, q, q_n);
  input a, clk, reset_b;
  output q, q_n;
  wire d;

  sg13g2_inv_1 u0 (.A(a), .Y(d));
  sg13g2_dfrbp_1 u1 (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q), .Q_N(q_n));
endmodule
