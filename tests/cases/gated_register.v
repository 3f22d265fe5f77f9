// Gated register with reset
module gated_register (clk, rst_n, en, d, q);
  input clk, rst_n, en;
  input [3:0] d;
  output reg [3:0] q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 4'b0;
    else if (en) q <= d;
endmodule
