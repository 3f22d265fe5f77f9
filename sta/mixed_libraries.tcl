# Kit and Culm libraries together

proc flip_flop_power {} {
  # read instance u1's row of report_power
  with_output_to_variable text { report_power -instances [get_cells u1] -digits 6 }
  foreach line [split $text "\n"] {
    if {[regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u1$} $line -> int sw leak tot]} {
      return [list $int $leak]
    }
  }
  error "no row of instance u1 in report_power"
}

# read the libraries in the given order
foreach name {CULM_LIBS CULM_NETLIST CULM_HOLD} {
  if {![info exists env($name)]} { error "environment variable $name is not set" }
}
if {$env(CULM_HOLD) ne "state" && $env(CULM_HOLD) ne "clock"} {
  error "CULM_HOLD is $env(CULM_HOLD), not state or clock"
}
foreach lib $env(CULM_LIBS) {
  puts "mixed_libraries: reading $lib"
  read_liberty $lib
}
read_verilog $env(CULM_NETLIST)
link_design mixed_libraries

# Hold the state !CLK & D & RESET_B & Q by activities alone, since a case analysis on CLK lets
# OpenSTA weigh states with D or Q at 0 however they are annotated. Set D and not only A, since
# with Culm's library alone the inverter is a black box. Create no clock, since with one OpenSTA
# refuses activity on the clock port (its Warning 310).
if {$env(CULM_HOLD) eq "state"} {
  set_power_activity -input_port clk -duty 0 -density 0
  set_power_activity -input_port reset_b -duty 1 -density 0
  set_power_activity -input_port a -duty 0 -density 0
  set_power_activity -pins u1/D -duty 1 -density 0
  set_power_activity -pins u1/Q -duty 1 -density 0
}

# hold only CLK at 0 and RESET_B at 1 by case analysis
if {$env(CULM_HOLD) eq "clock"} {
  set_case_analysis 0 clk
  set_case_analysis 1 reset_b
}

# print the flip-flop's internal and leakage power in W
lassign [flip_flop_power] internal leakage
puts "internal = $internal"
puts "leakage = $leakage"
