* Pad netlist whose vdd touches no device, made for the tests
.subckt case_open_rail iovdd iovss vdd vss pad p2c
Xdn iovss pad dantenna l=0.64um w=0.64um
Xdp pad iovdd dpantenna l=0.64um w=0.64um
Xn p2c pad vss vss sg13_lv_nmos w=1.0um l=0.13um
.ends case_open_rail
