# One reference point at the former maximum step of 0.1 ms, from build/ref/sg13g2_sdfbbp_1/ss.json
# of run 20261224T0853Z-89316c7. Of every point of the six cells at five process corners, this one
# moved most when the step went to 1 ms.
cell = "sg13g2_sdfbbp_1"
process = "ss"
when = "CLK & !D & RESET_B & !SCD & SCE & !SET_B"
vdd = 1.125
temp = -55.0
max_step = 1e-4
power = 4.0150062352e-11
