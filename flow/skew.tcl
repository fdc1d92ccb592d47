# Arrivals of CLKI and CLKQ from the clk edge, each corner and edge, read by flow/figures.py
# The final report sources this after its own STA, with the extracted parasitics and both
# corners loaded and the clocks propagated, so the arrivals include the clock tree and wires.
# Each path's points are written too, so that a cell between the flip-flop and the port shows.

set skew_report $::env(REPORTS_DIR)/6_skew.rpt
set skew_file [open $skew_report w]

foreach scene {slow fast} {
  foreach edge {rise fall} {
    foreach port {clki clkq} {
      set ends [find_timing_paths -${edge}_to [get_ports $port] -path_delay max -scenes $scene]
      if {[llength $ends] != 1} {
        close $skew_file
        error "skew: [llength $ends] paths to the $edge of $port at $scene, one expected"
      }
      set points [get_property [lindex $ends 0] points]
      set names {}
      foreach point $points {
        lappend names [get_full_name [get_property $point pin]]
      }
      puts $skew_file "path $scene $edge $port [join $names { }]"
      puts $skew_file "arrival $scene $edge $port [get_property [lindex $points end] arrival]"
    }
  }
}

close $skew_file
