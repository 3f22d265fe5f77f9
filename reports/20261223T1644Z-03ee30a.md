# Design check, run 20261223T1644Z-03ee30a

Written by `culm design` (culm.design) in run 20261223T1644Z-03ee30a. OpenSTA's report_power on the mapped shift register against an ngspice transient of its flattened transistor netlist, in each vector's held state. A total passes within 10 % of the ngspice value.

## typ_1p20V_25C

| design | vector | OpenSTA (pW) | ngspice (pW) | error | pins annotated | transient | ngspice run |
|---|---|---|---|---|---|---|---|
| shift_register | ones | 7274.93 | 7272.28 | +0.04 % | 12 | 10 ms | 20261223T1644Z-03ee30a |
| shift_register | alternating | 7245.18 | 7242.89 | +0.03 % | 24 | 10 ms | 20261223T1644Z-03ee30a |
| shift_register | clock_high | 7008.38 | 7006.13 | +0.03 % | 17 | 10 ms | 20261223T1644Z-03ee30a |
| shift_register | cleared | 5844.09 | 5842.43 | +0.03 % | 24 | 10 ms | 20261223T1644Z-03ee30a |
| shift_register_tied | ones | 6644.63 | 7272.28 | -8.63 % | 12 | 10 ms | 20261223T1644Z-03ee30a |
| shift_register_tied | alternating | 6599.64 | 7242.89 | -8.88 % | 24 | 10 ms | 20261223T1644Z-03ee30a |
| shift_register_tied | clock_high | 6549.07 | 6954.68 | -5.83 % | 20 | 10 ms | 20261223T1644Z-03ee30a |
| shift_register_tied | cleared | 6439.16 | 7059.60 | -8.79 % | 24 | 10 ms | 20261223T1644Z-03ee30a |

### shift_register, vector ones, at typ_1p20V_25C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `!CLK & GATE & !SCE` | 362.99 | 362.99 | 345.61 | 362.83 | +0.04 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 586.32 | 551.73 | 586.10 | +0.04 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 586.32 | 540.27 | 586.10 | +0.04 % |
| la_reg | sg13g2_dlhq_1 | `D & !GATE & Q` | 328.78 | 328.78 | 328.67 | 328.67 | +0.03 % |
| lb_reg | sg13g2_dllrq_1 | `D & !GATE_N & RESET_B` | 414.43 | 414.43 | 371.75 | 414.28 | +0.04 % |
| s0_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 586.32 | 551.73 | 586.10 | +0.04 % |
| s1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 586.32 | 551.73 | 586.10 | +0.04 % |
| s2_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 586.32 | 551.73 | 586.11 | +0.04 % |
| s5_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 610.78 | 588.49 | 610.58 | +0.03 % |
| s6_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 586.32 | 551.96 | 586.10 | +0.04 % |
| u_s3 | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 586.32 | 540.27 | 586.11 | +0.04 % |
| u_s4 | sg13g2_dfrbp_2 | `!CLK & !D & RESET_B & Q` | 722.11 | 722.11 | 688.33 | 721.88 | +0.03 % |
| u_s7 | sg13g2_sdfbbp_1 | `!CLK & D & RESET_B & SCD & !SCE & SET_B & Q` | 731.60 | 731.60 | 673.43 | 731.29 | +0.04 % |

### shift_register, vector alternating, at typ_1p20V_25C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `!CLK & GATE & !SCE` | 362.99 | 362.99 | 345.61 | 362.83 | +0.04 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 610.78 | 588.49 | 610.58 | +0.03 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 593.05 | 593.05 | 547.48 | 592.90 | +0.03 % |
| la_reg | sg13g2_dlhq_1 | `!D & !GATE & !Q` | 332.59 | 332.59 | 332.49 | 332.49 | +0.03 % |
| lb_reg | sg13g2_dllrq_1 | `!D & !GATE_N & RESET_B` | 374.05 | 374.05 | 349.70 | 373.97 | +0.02 % |
| s0_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 610.78 | 588.49 | 610.58 | +0.03 % |
| s1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 593.05 | 593.05 | 547.48 | 592.90 | +0.03 % |
| s2_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 610.78 | 588.49 | 610.58 | +0.03 % |
| s5_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & !Q` | 482.05 | 482.05 | 448.75 | 481.89 | +0.03 % |
| s6_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 610.78 | 588.73 | 610.58 | +0.03 % |
| u_s3 | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 593.05 | 593.05 | 558.94 | 592.90 | +0.03 % |
| u_s4 | sg13g2_dfrbp_2 | `!CLK & D & RESET_B & Q` | 697.65 | 697.65 | 651.56 | 697.40 | +0.04 % |
| u_s7 | sg13g2_sdfbbp_1 | `!CLK & D & RESET_B & !SCD & !SCE & SET_B & !Q` | 773.57 | 773.57 | 708.20 | 773.26 | +0.04 % |

### shift_register, vector clock_high, at typ_1p20V_25C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `CLK & !GATE & SCE & !GCLK` | 445.71 | 445.71 | 383.48 | 445.67 | +0.01 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 610.78 | 588.49 | 610.58 | +0.03 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 586.32 | 540.27 | 586.11 | +0.04 % |
| la_reg | sg13g2_dlhq_1 | `D & GATE` | 347.38 | 347.38 | 322.13 | 347.26 | +0.03 % |
| lb_reg | sg13g2_dllrq_1 | `D & GATE_N & RESET_B & !Q` | 416.88 | 416.88 | 350.13 | 416.77 | +0.03 % |
| s0_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & !Q` | 486.48 | 486.48 | 427.66 | 486.23 | +0.05 % |
| s1_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & !Q` | 486.48 | 486.48 | 427.66 | 486.23 | +0.05 % |
| s2_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & Q` | 594.40 | 594.40 | 546.31 | 594.25 | +0.03 % |
| s5_reg | sg13g2_dfrbp_1 | `CLK & D & RESET_B & !Q` | 561.78 | 561.78 | 491.09 | 561.54 | +0.04 % |
| s6_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & !Q` | 486.48 | 486.48 | 427.66 | 486.23 | +0.05 % |
| u_s3 | sg13g2_dfrbp_1 | `CLK & D & RESET_B & Q` | 604.92 | 604.92 | 533.49 | 604.76 | +0.03 % |
| u_s4 | sg13g2_dfrbp_2 | `CLK & !D & RESET_B & !Q` | 601.01 | 601.01 | 553.61 | 600.72 | +0.05 % |
| u_s7 | sg13g2_sdfbbp_1 | `CLK & !D & RESET_B & SCD & SCE & SET_B & Q` | 779.76 | 779.76 | 684.55 | 779.77 | -0.00 % |

### shift_register, vector cleared, at typ_1p20V_25C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `!CLK & !GATE & !SCE` | 379.20 | 379.20 | 379.06 | 379.06 | +0.04 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & D & !RESET_B` | 453.43 | 453.43 | 453.32 | 453.32 | +0.02 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & !D & !RESET_B` | 454.41 | 454.41 | 454.29 | 454.29 | +0.03 % |
| la_reg | sg13g2_dlhq_1 | `D & !GATE & Q` | 328.78 | 328.78 | 328.67 | 328.67 | +0.03 % |
| lb_reg | sg13g2_dllrq_1 | `D & !GATE_N & !RESET_B` | 350.85 | 350.85 | 333.50 | 350.72 | +0.04 % |
| s0_reg | sg13g2_dfrbp_1 | `!CLK & D & !RESET_B` | 453.43 | 453.43 | 453.32 | 453.32 | +0.03 % |
| s1_reg | sg13g2_dfrbp_1 | `!CLK & !D & !RESET_B` | 454.41 | 454.41 | 454.29 | 454.29 | +0.03 % |
| s2_reg | sg13g2_dfrbp_1 | `!CLK & !D & !RESET_B` | 454.41 | 454.41 | 454.29 | 454.29 | +0.03 % |
| s5_reg | sg13g2_dfrbp_1 | `!CLK & D & !RESET_B` | 453.43 | 453.43 | 453.32 | 453.32 | +0.02 % |
| s6_reg | sg13g2_dfrbp_1 | `!CLK & !D & !RESET_B` | 454.41 | 454.41 | 454.29 | 454.29 | +0.03 % |
| u_s3 | sg13g2_dfrbp_1 | `!CLK & !D & !RESET_B` | 454.41 | 454.41 | 454.29 | 454.29 | +0.03 % |
| u_s4 | sg13g2_dfrbp_2 | `!CLK & D & !RESET_B` | 567.96 | 567.96 | 567.81 | 567.81 | +0.03 % |
| u_s7 | sg13g2_sdfbbp_1 | `!CLK & !D & !RESET_B & !SCD & !SCE & !SET_B` | 584.94 | 584.94 | 601.96 | 584.74 | +0.03 % |

### shift_register_tied, vector ones, at typ_1p20V_25C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `!CLK & GATE & !SCE` | 362.99 | 347.64 | 345.61 | 362.83 | -4.19 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 519.88 | 551.73 | 586.11 | -11.30 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 519.88 | 540.27 | 586.11 | -11.30 % |
| la_reg | sg13g2_dlhq_1 | `D & !GATE & Q` | 328.78 | 328.78 | 328.67 | 328.67 | +0.03 % |
| lb_reg | sg13g2_dllrq_1 | `D & !GATE_N & RESET_B` | 414.43 | 414.43 | 371.75 | 414.28 | +0.04 % |
| s0_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 519.88 | 551.73 | 586.10 | -11.30 % |
| s1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 519.88 | 551.73 | 586.10 | -11.30 % |
| s2_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 519.88 | 551.73 | 586.10 | -11.30 % |
| s5_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 532.59 | 588.49 | 610.58 | -12.77 % |
| s6_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 519.88 | 551.96 | 586.10 | -11.30 % |
| u_s3 | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 519.88 | 540.27 | 586.11 | -11.30 % |
| u_s4 | sg13g2_dfrbp_2 | `!CLK & !D & RESET_B & Q` | 722.11 | 645.53 | 688.33 | 721.88 | -10.58 % |
| u_s7 | sg13g2_sdfbbp_1 | `!CLK & D & RESET_B & SCD & !SCE & SET_B & Q` | 731.60 | 736.52 | 673.43 | 731.29 | +0.71 % |

### shift_register_tied, vector alternating, at typ_1p20V_25C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `!CLK & GATE & !SCE` | 362.99 | 347.64 | 345.61 | 362.83 | -4.19 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 532.59 | 588.49 | 610.58 | -12.77 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 593.05 | 523.24 | 547.48 | 592.90 | -11.75 % |
| la_reg | sg13g2_dlhq_1 | `!D & !GATE & !Q` | 332.59 | 332.59 | 332.49 | 332.49 | +0.03 % |
| lb_reg | sg13g2_dllrq_1 | `!D & !GATE_N & RESET_B` | 374.05 | 374.05 | 349.70 | 373.97 | +0.02 % |
| s0_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 532.59 | 588.49 | 610.58 | -12.77 % |
| s1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 593.05 | 523.24 | 547.48 | 592.90 | -11.75 % |
| s2_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 532.59 | 588.49 | 610.58 | -12.77 % |
| s5_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & !Q` | 482.05 | 468.23 | 448.75 | 481.89 | -2.83 % |
| s6_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 532.59 | 588.73 | 610.58 | -12.77 % |
| u_s3 | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 593.05 | 523.24 | 558.94 | 592.90 | -11.75 % |
| u_s4 | sg13g2_dfrbp_2 | `!CLK & D & RESET_B & Q` | 697.65 | 632.81 | 651.56 | 697.40 | -9.26 % |
| u_s7 | sg13g2_sdfbbp_1 | `!CLK & D & RESET_B & !SCD & !SCE & SET_B & !Q` | 773.57 | 744.21 | 708.20 | 773.26 | -3.76 % |

### shift_register_tied, vector clock_high, at typ_1p20V_25C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `CLK & !GATE & !SCE & !GCLK` | 394.48 | 420.09 | 349.08 | 394.32 | +6.54 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 532.59 | 588.49 | 610.58 | -12.77 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 519.88 | 540.27 | 586.11 | -11.30 % |
| la_reg | sg13g2_dlhq_1 | `D & GATE` | 347.38 | 347.38 | 322.13 | 347.26 | +0.03 % |
| lb_reg | sg13g2_dllrq_1 | `D & GATE_N & RESET_B & !Q` | 416.88 | 416.88 | 350.13 | 416.77 | +0.03 % |
| s0_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & !Q` | 486.48 | 470.11 | 427.66 | 486.23 | -3.32 % |
| s1_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & !Q` | 486.48 | 470.11 | 427.66 | 486.23 | -3.32 % |
| s2_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & Q` | 594.40 | 524.07 | 546.31 | 594.25 | -11.81 % |
| s5_reg | sg13g2_dfrbp_1 | `CLK & D & RESET_B & !Q` | 561.78 | 507.27 | 491.09 | 561.54 | -9.66 % |
| s6_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & !Q` | 486.48 | 470.11 | 427.66 | 486.23 | -3.32 % |
| u_s3 | sg13g2_dfrbp_1 | `CLK & D & RESET_B & Q` | 604.92 | 528.84 | 533.49 | 604.76 | -12.55 % |
| u_s4 | sg13g2_dfrbp_2 | `CLK & !D & RESET_B & !Q` | 601.01 | 584.64 | 553.61 | 600.72 | -2.68 % |
| u_s7 | sg13g2_sdfbbp_1 | `CLK & !D & RESET_B & SCD & !SCE & SET_B & Q` | 779.86 | 757.11 | 708.09 | 779.68 | -2.89 % |

### shift_register_tied, vector cleared, at typ_1p20V_25C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `!CLK & !GATE & !SCE` | 379.20 | 359.74 | 379.06 | 379.06 | -5.10 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 593.05 | 523.24 | 547.48 | 592.90 | -11.75 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 532.59 | 577.03 | 610.58 | -12.77 % |
| la_reg | sg13g2_dlhq_1 | `D & !GATE & Q` | 328.78 | 328.78 | 328.67 | 328.67 | +0.03 % |
| lb_reg | sg13g2_dllrq_1 | `D & !GATE_N & !RESET_B` | 350.85 | 350.85 | 333.50 | 350.72 | +0.04 % |
| s0_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 593.05 | 523.24 | 547.48 | 592.90 | -11.75 % |
| s1_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 610.78 | 532.59 | 588.49 | 610.58 | -12.77 % |
| s2_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 593.05 | 523.24 | 547.48 | 592.90 | -11.75 % |
| s5_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 586.32 | 519.88 | 551.73 | 586.10 | -11.30 % |
| s6_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 593.05 | 523.24 | 547.48 | 592.90 | -11.75 % |
| u_s3 | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & !Q` | 482.05 | 468.23 | 460.21 | 481.89 | -2.83 % |
| u_s4 | sg13g2_dfrbp_2 | `!CLK & D & RESET_B & !Q` | 707.58 | 637.77 | 673.43 | 707.39 | -9.84 % |
| u_s7 | sg13g2_sdfbbp_1 | `!CLK & !D & RESET_B & !SCD & !SCE & !SET_B` | 633.20 | 615.75 | 638.51 | 632.98 | -2.72 % |

## slow_1p35V_125C

| design | vector | OpenSTA (pW) | ngspice (pW) | error | pins annotated | transient | ngspice run |
|---|---|---|---|---|---|---|---|
| shift_register | ones | 56853.15 | 56790.72 | +0.11 % | 12 | 10 ms | 20261223T1644Z-03ee30a |
| shift_register | alternating | 57371.31 | 57313.70 | +0.10 % | 24 | 10 ms | 20261223T1644Z-03ee30a |
| shift_register | clock_high | 55071.36 | 55019.57 | +0.09 % | 17 | 10 ms | 20261223T1645Z-03ee30a |
| shift_register | cleared | 45152.93 | 45113.71 | +0.09 % | 24 | 10 ms | 20261223T1645Z-03ee30a |
| shift_register_tied | ones | 52538.38 | 56790.72 | -7.49 % | 12 | 10 ms | 20261223T1645Z-03ee30a |
| shift_register_tied | alternating | 52286.51 | 57313.70 | -8.77 % | 24 | 10 ms | 20261223T1645Z-03ee30a |
| shift_register_tied | clock_high | 50473.12 | 52952.52 | -4.68 % | 20 | 10 ms | 20261223T1645Z-03ee30a |
| shift_register_tied | cleared | 50280.38 | 54552.83 | -7.83 % | 24 | 10 ms | 20261223T1645Z-03ee30a |

### shift_register, vector ones, at slow_1p35V_125C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `!CLK & GATE & !SCE` | 2898.96 | 2898.96 | 2878.31 | 2896.21 | +0.10 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4600.25 | 4558.41 | 4595.08 | +0.11 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4600.25 | 4546.19 | 4595.08 | +0.11 % |
| la_reg | sg13g2_dlhq_1 | `D & !GATE & Q` | 2445.59 | 2445.59 | 2442.81 | 2442.81 | +0.11 % |
| lb_reg | sg13g2_dllrq_1 | `D & !GATE_N & RESET_B` | 3097.16 | 3097.16 | 3049.65 | 3093.47 | +0.12 % |
| s0_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4600.25 | 4558.41 | 4595.07 | +0.11 % |
| s1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4600.25 | 4558.41 | 4595.08 | +0.11 % |
| s2_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4600.25 | 4558.41 | 4595.08 | +0.11 % |
| s5_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4971.76 | 4941.89 | 4965.66 | +0.12 % |
| s6_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4600.25 | 4558.60 | 4595.08 | +0.11 % |
| u_s3 | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4600.25 | 4546.18 | 4595.08 | +0.11 % |
| u_s4 | sg13g2_dfrbp_2 | `!CLK & !D & RESET_B & Q` | 5849.92 | 5849.92 | 5806.89 | 5842.88 | +0.12 % |
| u_s7 | sg13g2_sdfbbp_1 | `!CLK & D & RESET_B & SCD & !SCE & SET_B & Q` | 5388.03 | 5388.03 | 5323.06 | 5384.16 | +0.07 % |

### shift_register, vector alternating, at slow_1p35V_125C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `!CLK & GATE & !SCE` | 2898.96 | 2898.96 | 2878.31 | 2896.21 | +0.10 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4971.76 | 4941.89 | 4965.66 | +0.12 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 4717.05 | 4717.05 | 4664.42 | 4712.97 | +0.09 % |
| la_reg | sg13g2_dlhq_1 | `!D & !GATE & !Q` | 2571.09 | 2571.09 | 2569.38 | 2569.38 | +0.07 % |
| lb_reg | sg13g2_dllrq_1 | `!D & !GATE_N & RESET_B` | 2921.52 | 2921.52 | 2894.99 | 2920.07 | +0.05 % |
| s0_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4971.76 | 4941.89 | 4965.66 | +0.12 % |
| s1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 4717.05 | 4717.05 | 4664.41 | 4712.97 | +0.09 % |
| s2_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4971.76 | 4941.89 | 4965.66 | +0.12 % |
| s5_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & !Q` | 3761.73 | 3761.73 | 3723.15 | 3758.81 | +0.08 % |
| s6_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4971.76 | 4942.08 | 4965.66 | +0.12 % |
| u_s3 | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 4717.05 | 4717.05 | 4676.64 | 4712.97 | +0.09 % |
| u_s4 | sg13g2_dfrbp_2 | `!CLK & D & RESET_B & Q` | 5478.42 | 5478.42 | 5423.37 | 5472.26 | +0.11 % |
| u_s7 | sg13g2_sdfbbp_1 | `!CLK & D & RESET_B & !SCD & !SCE & SET_B & !Q` | 5701.42 | 5701.42 | 5627.49 | 5695.44 | +0.10 % |

### shift_register, vector clock_high, at slow_1p35V_125C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `CLK & !GATE & SCE & !GCLK` | 3963.07 | 3963.07 | 3895.09 | 3959.44 | +0.09 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4971.76 | 4941.89 | 4965.66 | +0.12 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4600.25 | 4546.19 | 4595.08 | +0.11 % |
| la_reg | sg13g2_dlhq_1 | `D & GATE` | 2524.99 | 2524.99 | 2496.42 | 2522.20 | +0.11 % |
| lb_reg | sg13g2_dllrq_1 | `D & GATE_N & RESET_B & !Q` | 3354.22 | 3354.22 | 3281.79 | 3350.56 | +0.11 % |
| s0_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & !Q` | 3608.74 | 3608.74 | 3543.97 | 3605.66 | +0.09 % |
| s1_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & !Q` | 3608.74 | 3608.74 | 3543.97 | 3605.66 | +0.09 % |
| s2_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & Q` | 4531.82 | 4531.82 | 4477.05 | 4527.18 | +0.10 % |
| s5_reg | sg13g2_dfrbp_1 | `CLK & D & RESET_B & !Q` | 4382.58 | 4382.58 | 4304.08 | 4378.33 | +0.10 % |
| s6_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & !Q` | 3608.74 | 3608.74 | 3543.97 | 3605.66 | +0.09 % |
| u_s3 | sg13g2_dfrbp_1 | `CLK & D & RESET_B & Q` | 4766.66 | 4766.66 | 4686.73 | 4761.65 | +0.11 % |
| u_s4 | sg13g2_dfrbp_2 | `CLK & !D & RESET_B & !Q` | 4533.55 | 4533.55 | 4479.87 | 4529.33 | +0.09 % |
| u_s7 | sg13g2_sdfbbp_1 | `CLK & !D & RESET_B & SCD & SCE & SET_B & Q` | 6616.26 | 6616.26 | 6513.48 | 6613.17 | +0.05 % |

### shift_register, vector cleared, at slow_1p35V_125C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `!CLK & !GATE & !SCE` | 2660.84 | 2660.84 | 2657.83 | 2657.83 | +0.11 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & D & !RESET_B` | 3658.73 | 3658.73 | 3655.75 | 3655.75 | +0.08 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & !D & !RESET_B` | 3608.36 | 3608.36 | 3605.41 | 3605.41 | +0.08 % |
| la_reg | sg13g2_dlhq_1 | `D & !GATE & Q` | 2445.59 | 2445.59 | 2442.81 | 2442.81 | +0.11 % |
| lb_reg | sg13g2_dllrq_1 | `D & !GATE_N & !RESET_B` | 2545.13 | 2545.13 | 2524.41 | 2542.30 | +0.11 % |
| s0_reg | sg13g2_dfrbp_1 | `!CLK & D & !RESET_B` | 3658.73 | 3658.73 | 3655.74 | 3655.75 | +0.08 % |
| s1_reg | sg13g2_dfrbp_1 | `!CLK & !D & !RESET_B` | 3608.36 | 3608.36 | 3605.40 | 3605.40 | +0.08 % |
| s2_reg | sg13g2_dfrbp_1 | `!CLK & !D & !RESET_B` | 3608.36 | 3608.36 | 3605.40 | 3605.40 | +0.08 % |
| s5_reg | sg13g2_dfrbp_1 | `!CLK & D & !RESET_B` | 3658.73 | 3658.73 | 3655.74 | 3655.75 | +0.08 % |
| s6_reg | sg13g2_dfrbp_1 | `!CLK & !D & !RESET_B` | 3608.36 | 3608.36 | 3605.40 | 3605.40 | +0.08 % |
| u_s3 | sg13g2_dfrbp_1 | `!CLK & !D & !RESET_B` | 3608.36 | 3608.36 | 3605.40 | 3605.40 | +0.08 % |
| u_s4 | sg13g2_dfrbp_2 | `!CLK & D & !RESET_B` | 4583.54 | 4583.54 | 4579.42 | 4579.42 | +0.09 % |
| u_s7 | sg13g2_sdfbbp_1 | `!CLK & !D & !RESET_B & !SCD & !SCE & !SET_B` | 3899.84 | 3899.84 | 3914.98 | 3897.08 | +0.07 % |

### shift_register_tied, vector ones, at slow_1p35V_125C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `!CLK & GATE & !SCE` | 2898.96 | 2759.41 | 2878.31 | 2896.21 | -4.72 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4129.49 | 4558.41 | 4595.08 | -10.13 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4129.49 | 4546.19 | 4595.08 | -10.13 % |
| la_reg | sg13g2_dlhq_1 | `D & !GATE & Q` | 2445.59 | 2445.59 | 2442.81 | 2442.81 | +0.11 % |
| lb_reg | sg13g2_dllrq_1 | `D & !GATE_N & RESET_B` | 3097.16 | 3097.16 | 3049.65 | 3093.47 | +0.12 % |
| s0_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4129.49 | 4558.41 | 4595.07 | -10.13 % |
| s1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4129.49 | 4558.41 | 4595.08 | -10.13 % |
| s2_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4129.49 | 4558.41 | 4595.08 | -10.13 % |
| s5_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4290.06 | 4941.89 | 4965.66 | -13.61 % |
| s6_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4129.49 | 4558.60 | 4595.08 | -10.13 % |
| u_s3 | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4129.49 | 4546.18 | 4595.08 | -10.13 % |
| u_s4 | sg13g2_dfrbp_2 | `!CLK & !D & RESET_B & Q` | 5849.92 | 5191.54 | 5806.89 | 5842.88 | -11.15 % |
| u_s7 | sg13g2_sdfbbp_1 | `!CLK & D & RESET_B & SCD & !SCE & SET_B & Q` | 5388.03 | 5848.19 | 5323.06 | 5384.16 | +8.62 % |

### shift_register_tied, vector alternating, at slow_1p35V_125C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `!CLK & GATE & !SCE` | 2898.96 | 2759.41 | 2878.31 | 2896.21 | -4.72 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4290.06 | 4941.89 | 4965.66 | -13.61 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 4717.05 | 4187.89 | 4664.42 | 4712.97 | -11.14 % |
| la_reg | sg13g2_dlhq_1 | `!D & !GATE & !Q` | 2571.09 | 2571.09 | 2569.38 | 2569.38 | +0.07 % |
| lb_reg | sg13g2_dllrq_1 | `!D & !GATE_N & RESET_B` | 2921.52 | 2921.52 | 2894.99 | 2920.07 | +0.05 % |
| s0_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4290.06 | 4941.89 | 4965.66 | -13.61 % |
| s1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 4717.05 | 4187.89 | 4664.41 | 4712.97 | -11.14 % |
| s2_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4290.06 | 4941.89 | 4965.66 | -13.61 % |
| s5_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & !Q` | 3761.73 | 3685.04 | 3723.15 | 3758.81 | -1.96 % |
| s6_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4290.06 | 4942.08 | 4965.66 | -13.61 % |
| u_s3 | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 4717.05 | 4187.89 | 4676.64 | 4712.97 | -11.14 % |
| u_s4 | sg13g2_dfrbp_2 | `!CLK & D & RESET_B & Q` | 5478.42 | 5030.98 | 5423.37 | 5472.26 | -8.06 % |
| u_s7 | sg13g2_sdfbbp_1 | `!CLK & D & RESET_B & !SCD & !SCE & SET_B & !Q` | 5701.42 | 5594.57 | 5627.49 | 5695.44 | -1.77 % |

### shift_register_tied, vector clock_high, at slow_1p35V_125C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `CLK & !GATE & !SCE & !GCLK` | 2835.65 | 3399.36 | 2785.89 | 2832.60 | +20.01 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4290.06 | 4941.89 | 4965.66 | -13.61 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4129.49 | 4546.19 | 4595.08 | -10.13 % |
| la_reg | sg13g2_dlhq_1 | `D & GATE` | 2524.99 | 2524.99 | 2496.42 | 2522.20 | +0.11 % |
| lb_reg | sg13g2_dllrq_1 | `D & GATE_N & RESET_B & !Q` | 3354.22 | 3354.22 | 3281.79 | 3350.56 | +0.11 % |
| s0_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & !Q` | 3608.74 | 3508.31 | 3543.97 | 3605.66 | -2.70 % |
| s1_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & !Q` | 3608.74 | 3508.31 | 3543.97 | 3605.66 | -2.70 % |
| s2_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & Q` | 4531.82 | 3969.85 | 4477.05 | 4527.18 | -12.31 % |
| s5_reg | sg13g2_dfrbp_1 | `CLK & D & RESET_B & !Q` | 4382.58 | 3920.42 | 4304.08 | 4378.33 | -10.46 % |
| s6_reg | sg13g2_dfrbp_1 | `CLK & !D & RESET_B & !Q` | 3608.74 | 3508.31 | 3543.97 | 3605.66 | -2.70 % |
| u_s3 | sg13g2_dfrbp_1 | `CLK & D & RESET_B & Q` | 4766.66 | 4112.46 | 4686.73 | 4761.65 | -13.63 % |
| u_s4 | sg13g2_dfrbp_2 | `CLK & !D & RESET_B & !Q` | 4533.55 | 4433.12 | 4479.87 | 4529.33 | -2.12 % |
| u_s7 | sg13g2_sdfbbp_1 | `CLK & !D & RESET_B & SCD & !SCE & SET_B & Q` | 5676.53 | 5814.21 | 5598.25 | 5672.96 | +2.49 % |

### shift_register_tied, vector cleared, at slow_1p35V_125C

| instance | cell | state | library (pW) | OpenSTA (pW) | ngspice VDD (pW) | ngspice (pW) | OpenSTA against ngspice |
|---|---|---|---|---|---|---|---|
| clock_gate_0 | sg13g2_slgcp_1 | `!CLK & !GATE & !SCE` | 2660.84 | 2854.33 | 2657.83 | 2657.83 | +7.39 % |
| g0_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 4717.05 | 4187.89 | 4664.42 | 4712.97 | -11.14 % |
| g1_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4290.06 | 4929.67 | 4965.66 | -13.61 % |
| la_reg | sg13g2_dlhq_1 | `D & !GATE & Q` | 2445.59 | 2445.59 | 2442.81 | 2442.81 | +0.11 % |
| lb_reg | sg13g2_dllrq_1 | `D & !GATE_N & !RESET_B` | 2545.13 | 2545.13 | 2524.41 | 2542.30 | +0.11 % |
| s0_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 4717.05 | 4187.89 | 4664.41 | 4712.97 | -11.14 % |
| s1_reg | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & Q` | 4971.75 | 4290.06 | 4941.89 | 4965.66 | -13.61 % |
| s2_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 4717.05 | 4187.89 | 4664.41 | 4712.97 | -11.14 % |
| s5_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & Q` | 4600.25 | 4129.49 | 4558.41 | 4595.08 | -10.13 % |
| s6_reg | sg13g2_dfrbp_1 | `!CLK & D & RESET_B & !Q` | 4717.05 | 4187.89 | 4664.41 | 4712.97 | -11.14 % |
| u_s3 | sg13g2_dfrbp_1 | `!CLK & !D & RESET_B & !Q` | 3761.73 | 3685.04 | 3735.37 | 3758.81 | -1.96 % |
| u_s4 | sg13g2_dfrbp_2 | `!CLK & D & RESET_B & !Q` | 5641.86 | 5112.70 | 5600.32 | 5636.65 | -9.30 % |
| u_s7 | sg13g2_sdfbbp_1 | `!CLK & !D & RESET_B & !SCD & !SCE & !SET_B` | 4139.50 | 4176.41 | 4141.64 | 4136.16 | +0.97 % |

## Verdict

```
pass shift_register/typ_1p20V_25C/ones: OpenSTA 7274.9340 pW, ngspice 7272.2761 pW, error +0.04 % (limit 10 %), 12 pin(s) annotated
pass shift_register/typ_1p20V_25C/alternating: OpenSTA 7245.1750 pW, ngspice 7242.8892 pW, error +0.03 % (limit 10 %), 24 pin(s) annotated
pass shift_register/typ_1p20V_25C/clock_high: OpenSTA 7008.3760 pW, ngspice 7006.1317 pW, error +0.03 % (limit 10 %), 17 pin(s) annotated
pass shift_register/typ_1p20V_25C/cleared: OpenSTA 5844.0920 pW, ngspice 5842.4284 pW, error +0.03 % (limit 10 %), 24 pin(s) annotated
pass shift_register/slow_1p35V_125C/ones: OpenSTA 56853.1500 pW, ngspice 56790.7228 pW, error +0.11 % (limit 10 %), 12 pin(s) annotated
pass shift_register/slow_1p35V_125C/alternating: OpenSTA 57371.3100 pW, ngspice 57313.7001 pW, error +0.10 % (limit 10 %), 24 pin(s) annotated
pass shift_register/slow_1p35V_125C/clock_high: OpenSTA 55071.3600 pW, ngspice 55019.5662 pW, error +0.09 % (limit 10 %), 17 pin(s) annotated
pass shift_register/slow_1p35V_125C/cleared: OpenSTA 45152.9300 pW, ngspice 45113.7074 pW, error +0.09 % (limit 10 %), 24 pin(s) annotated
pass shift_register_tied/typ_1p20V_25C/ones: OpenSTA 6644.6270 pW, ngspice 7272.2761 pW, error -8.63 % (limit 10 %), 12 pin(s) annotated, 12 tied pin(s) at duty 0.5
pass shift_register_tied/typ_1p20V_25C/alternating: OpenSTA 6599.6370 pW, ngspice 7242.8894 pW, error -8.88 % (limit 10 %), 24 pin(s) annotated, 12 tied pin(s) at duty 0.5
pass shift_register_tied/typ_1p20V_25C/clock_high: OpenSTA 6549.0700 pW, ngspice 6954.6832 pW, error -5.83 % (limit 10 %), 20 pin(s) annotated, 12 tied pin(s) at duty 0.5
pass shift_register_tied/typ_1p20V_25C/cleared: OpenSTA 6439.1590 pW, ngspice 7059.6016 pW, error -8.79 % (limit 10 %), 24 pin(s) annotated, 12 tied pin(s) at duty 0.5
pass figure:tied-pins/typ_1p20V_25C: worst -8.88 % on vector alternating
pass shift_register_tied/slow_1p35V_125C/ones: OpenSTA 52538.3800 pW, ngspice 56790.7224 pW, error -7.49 % (limit 10 %), 12 pin(s) annotated, 12 tied pin(s) at duty 0.5
pass shift_register_tied/slow_1p35V_125C/alternating: OpenSTA 52286.5100 pW, ngspice 57313.7007 pW, error -8.77 % (limit 10 %), 24 pin(s) annotated, 12 tied pin(s) at duty 0.5
pass shift_register_tied/slow_1p35V_125C/clock_high: OpenSTA 50473.1200 pW, ngspice 52952.5245 pW, error -4.68 % (limit 10 %), 20 pin(s) annotated, 12 tied pin(s) at duty 0.5
pass shift_register_tied/slow_1p35V_125C/cleared: OpenSTA 50280.3800 pW, ngspice 54552.8270 pW, error -7.83 % (limit 10 %), 24 pin(s) annotated, 12 tied pin(s) at duty 0.5
pass figure:tied-pins/slow_1p35V_125C: worst -8.77 % on vector alternating
culm design: PASS
```
