* Culm test case: known linear capacitors on a flip-flop's input pins

* hold each input on its own capacitor and each output on a resistor
* D also drives 100 Mohm to VSS, 12 nA at 1.2 V, which the static term must take off
.subckt culm_case_linear_pins Q Q_N CLK D RESET_B VDD VSS
CCLK CLK VSS 1f
CD D VSS 3f
RD D VSS 100meg
CRESET_B RESET_B VDD 2f
RQ Q VSS 1meg
RQ_N Q_N VSS 1meg
.ends
