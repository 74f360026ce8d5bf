# kirtrim_reg port timing

# Turn the worst path of each port into datasheet terms, at every corner: setup and hold
# before and after the SCK rise at the SCK pin, and clock to output at the output pin.
# Read the figures at once, because the next search frees the path.
proc port_path { corner delay from to } {
  set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 {*}$from {*}$to]
  if { [llength $paths] != 1 } {
    error "no $delay path at $corner for $from $to"
  }
  set path_end [lindex $paths 0]
  set points [get_property $path_end points]
  set start [get_property [lindex $points 0] arrival]
  set end [get_property [lindex $points end] arrival]
  set slack [get_property $path_end slack]
  set required [expr { $delay == "max" ? $end + $slack : $end - $slack }]
  return [list [expr { $end - $start }] $required $end]
}

set period [get_property [get_clocks SCK] period]
set report [open $::env(REPORTS_DIR)/6_ports.rpt w]
puts $report "# port corner figure ns"

foreach corner {slow fast} {
  foreach port {SDI LOAD RST_N} {
    lassign [port_path $corner max [list -from [get_ports $port]] {}] delay required
    set setup [expr { $delay - ($required - $period) }]
    lassign [port_path $corner min [list -from [get_ports $port]] {}] delay required
    set hold [expr { $required - $delay }]
    if { $port == "RST_N" } {
      puts $report [format "%s %s recovery %.3f" $port $corner $setup]
      puts $report [format "%s %s removal %.3f" $port $corner $hold]
    } else {
      puts $report [format "%s %s setup %.3f" $port $corner $setup]
      puts $report [format "%s %s hold %.3f" $port $corner $hold]
    }
  }
  foreach port {SDO D[*]} {
    set late [lindex [port_path $corner max {} [list -to [get_ports $port]]] 2]
    set early [lindex [port_path $corner min {} [list -to [get_ports $port]]] 2]
    set name [string map {{[*]} {}} $port]
    puts $report [format "%s %s clock_to_output_max %.3f" $name $corner $late]
    puts $report [format "%s %s clock_to_output_min %.3f" $name $corner $early]
  }
}
close $report
