// Probe for the second review, case 3: one sg13g2_dfrbp_1 holding Q = 1, RESET_B from a port
// (port_reset) and tied 1'b1 (tied_reset). Read by sta/tied_reset_probe.tcl.
module port_reset (clk, d, rst_n, q);
  input clk, d, rst_n;
  output q;
  sg13g2_dfrbp_1 u0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N());
endmodule

module tied_reset (clk, d, q);
  input clk, d;
  output q;
  sg13g2_dfrbp_1 u0 (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(q), .Q_N());
endmodule
