// Positive-level latch
module level_latch (g, d, q);
  input g, d;
  output reg q;
  always @* if (g) q = d;
endmodule
