# Delay of one path from each timed edge at its start, with the library's own tables, the latest
# (delay max) or the earliest (delay min), after an SDC where sdc names one. Each pin of the path
# prints its largest slew.
read_liberty $liberty
read_verilog $verilog
link_design $top

set_input_transition $slew [get_ports $from]
set_load $load [get_ports $to]
foreach {net pf} $net_loads {
  set_load $pf [get_nets $net]
}

# OpenSTA ends an unclocked path at a clock pin, so a start that clocks a rising_edge arc becomes a
# clock. It is propagated, because an ideal clock reaches the pin with zero slew instead of the port's.
# Its first edge rises at 0, and the arrival is then the delay from the port.
set origin [get_ports $from]
if {$clocked} {
  create_clock -name start -period 100 [get_ports $from]
  set_propagated_clock [get_clocks start]
  set origin [get_clocks start]
}

if {$sdc ne ""} {
  read_sdc $sdc
}

foreach edge $edges {
  set ends [find_timing_paths -${edge}_from $origin -to [get_ports $to] -unconstrained -path_delay $delay]
  if {[llength $ends] != 1} {
    error "expected one path from $from ($edge) to $to, found [llength $ends]"
  }
  set arrival ""
  foreach point [get_property [lindex $ends 0] points] {
    set arrival [get_property $point arrival]
    set pin [get_property $point pin]
    puts "justa stage $edge [get_full_name $pin] $arrival"
    puts "justa slew $edge [get_full_name $pin] [get_property $pin slew_max]"
  }
  puts "justa path $edge $arrival"
}
