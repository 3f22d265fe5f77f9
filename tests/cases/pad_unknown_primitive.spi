* Pad netlist whose diode names a model that is no primitive, made for the tests
.subckt case_pad iovss iovdd pad
Xesd iovss pad dmystery l=1.0um w=2.0um
Xclamp pad iovdd dpantenna l=1.0um w=2.0um
.ends case_pad
