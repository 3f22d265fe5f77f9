# Test case for culm/qa: direct static power of each state of sg13g2_dfrbp_1, W, keyed by
# State.index (0..11), at mos_tt, 1.2 V, 25 degC; copied from culm reference run
# 20261222T1520Z-nocommit (build/ref/sg13g2_dfrbp_1/tt.json). The tests read this file, not build/.
# States 1 and 2 (!CLK & !D & RESET_B, IQ 0 and 1) are the pair of the q_swap fault:
# 481.8893 pW and 610.5836 pW.
unit = "W"
run = "20261222T1520Z-nocommit"
[values]
0 = 4.542938636e-10
1 = 4.8188929683e-10
2 = 6.1058360971e-10
3 = 4.5331974398e-10
4 = 5.9290393441e-10
5 = 5.8610483264e-10
6 = 4.5352932808e-10
7 = 4.8623228513e-10
8 = 5.9424965923e-10
9 = 4.5255517932e-10
10 = 5.6153511369e-10
11 = 6.0476254613e-10
