Culm case, a deck line that does not parse

*** sources
VVDD VDD 0 dc 1.2
R1 VDD 0

*** control
.control
op
let r_vdd = -i(VVDD)
print r_vdd
quit
.endc
.end
