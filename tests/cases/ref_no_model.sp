Culm case, a transistor model the kit lacks

*** models
.lib cornerMOSlv.lib mos_tt

*** sources
VVDD VDD 0 dc 1.2

*** cell
XN0 VDD VDD 0 0 sg13_lv_nosuch w=420n l=130n

*** control
.control
op
let r_vdd = -i(VVDD)
print r_vdd
quit
.endc
.end
