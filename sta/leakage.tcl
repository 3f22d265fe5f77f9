# Design leakage from report_power

# read the library, netlist, top module and vector from the environment
foreach name {CULM_LIB CULM_NETLIST CULM_TOP CULM_VECTOR} {
  if {![info exists env($name)]} { error "environment variable $name is not set" }
}
source $env(CULM_VECTOR)
foreach name {port_duty stored} {
  if {![info exists $name]} { error "$env(CULM_VECTOR) does not set $name" }
}
puts "leakage: reading $env(CULM_LIB)"
read_liberty $env(CULM_LIB)
read_verilog $env(CULM_NETLIST)
link_design $env(CULM_TOP)

# Hold each input port at its level. Create no clock, since with one OpenSTA refuses activity on
# the clock port (its Warning 310).
dict for {port duty} $port_duty {
  set_power_activity -input_port $port -duty $duty -density 0
}

# Annotate each stored output and gated-clock pin where OpenSTA's propagation gives another level.
# A pin annotated moves the levels propagated behind it, so look again, once per pin at most.
for {set round 0} {$round <= [dict size $stored]} {incr round} {
  set differ {}
  dict for {pin duty} $stored {
    set got [lindex [get_property [get_pins $pin] activity] 1]
    if {$got != $duty} { lappend differ $pin $duty $got }
  }
  if {![llength $differ]} { break }
  foreach {pin duty got} $differ {
    puts "annotate $pin duty $duty propagated $got"
    set_power_activity -pins [get_pins $pin] -duty $duty -density 0
  }
}

# print every instance pin's activity: density, duty, origin
foreach inst [get_cells *] {
  foreach pin [get_pins -of_objects $inst] {
    puts "activity [get_full_name $pin] [get_property $pin activity]"
  }
}

# print the design's power and each instance's, W
puts "report_power begin"
report_power -digits 6
puts "report_power end"
puts "report_power instances begin"
report_power -instances [get_cells *] -digits 6
puts "report_power instances end"
