# Tied RESET_B leakage probe
set lib build/lib/culm_typ_1p20V_25C.lib

proc leakage {} {
  # read the Leakage column of report_power's Total row
  with_output_to_variable text { report_power -digits 6 }
  foreach line [split $text "\n"] {
    if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> int sw leak tot]} { return $leak }
  }
  error "no Total row in report_power"
}

proc setup {top} {
  # read the Verilog again for each design, since link_design frees what it read
  read_verilog designs/tied_reset_probe.v
  link_design $top

  # hold one sg13g2_dfrbp_1 in state !CLK & D & RESET_B & Q
  # Create no clock, since with one OpenSTA refuses activity on the clock port (its Warning 310).
  set_power_activity -input_port clk -duty 0 -density 0
  set_power_activity -input_port d -duty 1 -density 0
  set_power_activity -pins u0/Q -duty 1 -density 0
}

puts "probe: reading $lib"
read_liberty $lib

# print leakage in W with RESET_B from a port at duty 1
setup port_reset
set_power_activity -input_port rst_n -duty 1 -density 0
puts "leakage_port = [leakage]"

# print leakage with RESET_B tied 1'b1, no annotation
setup tied_reset
puts "leakage_tied = [leakage]"

# print leakage tied, with set_case_analysis 1 on u0/RESET_B
set_case_analysis 1 [get_pins u0/RESET_B]
puts "leakage_tied_case = [leakage]"

# print leakage tied, with set_power_activity -pins u0/RESET_B -duty 1
unset_case_analysis [get_pins u0/RESET_B]
set_power_activity -pins u0/RESET_B -duty 1 -density 0
puts "leakage_tied_pins = [leakage]"
