# Clock gate when-string check

proc leakage {} {
  # read the Leakage column of report_power's Total row
  with_output_to_variable text { report_power -digits 6 }
  foreach line [split $text "\n"] {
    if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> int sw leak tot]} { return $leak }
  }
  error "no Total row in report_power"
}

# read the library, netlist and GCLK duty from the environment
foreach name {CULM_LIB CULM_NETLIST CULM_GCLK_DUTY} {
  if {![info exists env($name)]} { error "environment variable $name is not set" }
}
set duty $env(CULM_GCLK_DUTY)
if {$duty ne "0" && $duty ne "1"} { error "CULM_GCLK_DUTY is $duty, not 0 or 1" }

puts "clock_gate_when: reading $env(CULM_LIB)"
read_liberty $env(CULM_LIB)
read_verilog $env(CULM_NETLIST)
link_design clock_gate_when

# Hold CLK high and GATE, SCE low. Create no clock, since with one OpenSTA refuses activity on
# the clock port (its Warning 310).
set_power_activity -input_port clk -duty 1 -density 0
set_power_activity -input_port gate -duty 0 -density 0
set_power_activity -input_port sce -duty 0 -density 0
set_power_activity -pins u0/GCLK -duty $duty -density 0

# print leakage in W
puts "leakage = [leakage]"
