// One clock gate
module clock_gate_when (clk, gate, sce, gclk);
  input clk, gate, sce;
  output gclk;
  sg13g2_slgcp_1 u0 (.CLK(clk), .GATE(gate), .SCE(sce), .GCLK(gclk));
endmodule
