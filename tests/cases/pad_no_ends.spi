* Pad netlist whose last subcircuit has no .ends, made for the tests
.subckt case_diode anode cathode
Xd anode cathode dantenna l=1.0um w=2.0um
.ends case_diode

.subckt case_pad iovss iovdd pad
Xn iovss pad case_diode
Xp pad iovdd dpantenna l=1.0um w=2.0um
