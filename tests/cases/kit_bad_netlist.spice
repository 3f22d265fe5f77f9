* Netlist with a bad device width, made for the tests
.subckt kit_bad_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=4x20n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
.ends
