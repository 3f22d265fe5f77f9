# Direct runs of sg13g2_dfrbp_1 at mos_tt, 1.2 V, 25 degC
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
