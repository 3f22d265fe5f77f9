# OpenSTA 3.1 probe, second review case 3: leakage of one sg13g2_dfrbp_1 in state
# !CLK & D & RESET_B & Q, with RESET_B from a port and tied 1'b1.
#   sta -no_init -exit sta/tied_reset_probe.tcl        (from the project's root, after make)
# Prints, in W:
#   leakage_port       RESET_B from a port at duty 1
#   leakage_tied       RESET_B tied 1'b1, no annotation
#   leakage_tied_case  tied, with set_case_analysis 1 on u0/RESET_B
#   leakage_tied_pins  tied, with set_power_activity -pins u0/RESET_B -duty 1
# No clock is created: with one, OpenSTA refuses activity on the clock port (its Warning 310).
set lib build/lib/culm_typ_1p20V_25C.lib

proc leakage {} {
  # the Leakage column of report_power's Total row
  with_output_to_variable text { report_power -digits 6 }
  foreach line [split $text "\n"] {
    if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> int sw leak tot]} { return $leak }
  }
  error "no Total row in report_power"
}

proc setup {top} {
  # link_design frees the Verilog it read, so each design reads it again
  read_verilog designs/tied_reset_probe.v
  link_design $top
  set_power_activity -input_port clk -duty 0 -density 0
  set_power_activity -input_port d -duty 1 -density 0
  set_power_activity -pins u0/Q -duty 1 -density 0
}

read_liberty $lib

setup port_reset
set_power_activity -input_port rst_n -duty 1 -density 0
puts "leakage_port = [leakage]"

setup tied_reset
puts "leakage_tied = [leakage]"
set_case_analysis 1 [get_pins u0/RESET_B]
puts "leakage_tied_case = [leakage]"
unset_case_analysis [get_pins u0/RESET_B]
set_power_activity -pins u0/RESET_B -duty 1 -density 0
puts "leakage_tied_pins = [leakage]"
