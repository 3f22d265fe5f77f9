Culm test case: a deck with a line that does not parse
*
* tests/test_reference.py: run_deck must raise NgspiceError on this deck.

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
