Culm case, a node joined only through capacitors

*** sources
VVDD VDD 0 dc 1.2
R1 VDD 0 1k

*** floating node
C1 VDD nf 1p
C2 nf 0 1p

*** control
.control
op
let r_vdd = -i(VVDD)
print r_vdd
quit
.endc
.end
