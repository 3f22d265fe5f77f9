# Made-up state values of sg13g2_dfrbp_1, for the tests
unit = "W"
[values]
0 = 3.1415926e-10
1 = 4.2718281e-10
2 = 5.0000049e-10
3 = 3.3333333e-10
4 = 4.4444444e-10
5 = 5.5555555e-10
6 = 2.9876543e-10
7 = 4.0123457e-10
8 = 6.1234567e-10
9 = 3.7777777e-10
10 = 4.8888888e-10
11 = 5.9999951e-10
