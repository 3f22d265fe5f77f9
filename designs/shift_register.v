// Shift register for the design check
module shift_register #(parameter TIED_PINS = 0) (
  input  clk,       // clock of every stage
  input  rst_n,     // asynchronous clear, active low
  input  set_n,     // asynchronous preset of the scan stage, active low
  input  din,       // serial data in
  input  en,        // enable of the gated stages
  input  scan_en,   // scan enable of the scan stage and test enable of the clock gate
  input  scan_in,   // scan data in
  output dout,      // last stage of the chain
  output gated_out, // last gated stage
  output latch_out  // second latch of the pair
);
  // Tie clear and scan enable, as a synthesis without them leaves the pins
  wire reset_n = TIED_PINS ? 1'b1 : rst_n;
  wire scan_enable = TIED_PINS ? 1'b0 : scan_en;

  // stages 0 to 2, mapped by dfflibmap
  reg s0, s1, s2;
  always @(posedge clk or negedge reset_n)
    if (!reset_n) {s0, s1, s2} <= 3'b000;
    else {s0, s1, s2} <= {din, s0, s1};

  // stages 3 and 4, each taking the one before through Q_N
  wire s3_n, s4_n;
  sg13g2_dfrbp_1 u_s3 (.CLK(clk), .D(s2), .RESET_B(reset_n), .Q(), .Q_N(s3_n));
  sg13g2_dfrbp_2 u_s4 (.CLK(clk), .D(s3_n), .RESET_B(reset_n), .Q(), .Q_N(s4_n));

  // stages 5 and 6, mapped by dfflibmap
  reg s5, s6;
  always @(posedge clk or negedge reset_n)
    if (!reset_n) {s5, s6} <= 2'b00;
    else {s5, s6} <= {s4_n, s5};

  // stage 7, the scan flip-flop with set and reset
  sg13g2_sdfbbp_1 u_s7 (.CLK(clk), .D(s6), .RESET_B(reset_n), .SET_B(set_n), .SCE(scan_enable),
                        .SCD(scan_in), .Q(dout), .Q_N());

  // Keep the latch pair, open while the clock is high and low in turn, behind stage 7. The
  // second latch keeps its clear on rst_n in both forms, since without a clear dfflibmap maps it
  // to sg13g2_dlhq_1 behind an inverter, and the library holds no inverter.
  reg la, lb;
  always @* if (clk) la = dout;
  always @* if (!rst_n) lb = 1'b0; else if (!clk) lb = la;
  assign latch_out = lb;

  // Gate two stages on en, which clockgate maps to an integrated clock gate. They take din, not
  // an ungated stage, since the gated clock rises after the clock.
  reg g0, g1;
  always @(posedge clk or negedge reset_n)
    if (!reset_n) {g0, g1} <= 2'b00;
    else if (en) {g0, g1} <= {din, g0};
  assign gated_out = g1;
endmodule
