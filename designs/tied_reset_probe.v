// Tied RESET_B probe designs

// place one sg13g2_dfrbp_1 with RESET_B from a port
module port_reset (clk, d, rst_n, q);
  input clk, d, rst_n;
  output q;
  sg13g2_dfrbp_1 u0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N());
endmodule

// place one sg13g2_dfrbp_1 with RESET_B tied 1'b1
module tied_reset (clk, d, q);
  input clk, d;
  output q;
  sg13g2_dfrbp_1 u0 (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(q), .Q_N());
endmodule
