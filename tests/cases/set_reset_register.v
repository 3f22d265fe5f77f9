// Flip-flop with asynchronous active-low set and reset, set first
module set_reset_register (clk, d, reset_n, set_n, q);
  input clk, d, reset_n, set_n;
  output reg q;
  always @(posedge clk or negedge reset_n or negedge set_n)
    if (!set_n) q <= 1'b1;
    else if (!reset_n) q <= 1'b0;
    else q <= d;
endmodule
