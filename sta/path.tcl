# Delay of one path from each timed edge at its start, with the library's own tables
read_liberty $liberty
read_verilog $verilog
link_design $top

set_input_transition $slew [get_ports $from]
set_load $load [get_ports $to]

# OpenSTA ends an unclocked path at a clock pin, so a start that clocks a rising_edge arc becomes a
# clock. It is propagated, because an ideal clock reaches the pin with zero slew instead of the port's.
# Its first edge rises at 0, and the arrival is then the delay from the port.
set origin [get_ports $from]
if {$clocked} {
  create_clock -name start -period 100 [get_ports $from]
  set_propagated_clock [get_clocks start]
  set origin [get_clocks start]
}

foreach edge $edges {
  set ends [find_timing_paths -${edge}_from $origin -to [get_ports $to] -unconstrained -path_delay max]
  if {[llength $ends] != 1} {
    error "expected one path from $from ($edge) to $to, found [llength $ends]"
  }
  set arrival ""
  foreach point [get_property [lindex $ends 0] points] {
    set arrival [get_property $point arrival]
    puts "justa stage $edge [get_full_name [get_property $point pin]] $arrival"
  }
  puts "justa path $edge $arrival"
}
