# OpenROAD, at the end of ORFS's final report (POST_FINAL_REPORT_TCL), with the routed design, its
# extracted parasitics and propagated clocks loaded: the figures that tools/flow_bench reads, one a
# line, into $REPORTS_DIR/6_cam_figures.rpt.
#   setup_slack CORNER NS, hold_slack CORNER NS     worst slack of each corner, derates included
#   clk_to_out CORNER PORT NS                         latest edge at each output after the CLK edge that launches it
#   unrouted_nets N                                   signal nets of two or more pins without a wire

set figures [open $::env(REPORTS_DIR)/6_cam_figures.rpt w]

foreach corner $::env(CORNERS) {
  puts $figures [format "setup_slack %s %.4f" $corner [worst_slack -max -scene $corner]]
  puts $figures [format "hold_slack %s %.4f" $corner [worst_slack -min -scene $corner]]
}

# The latest arrival at each output, counted from the clock edge that launched it: the rising edge
# for the registers, either edge for the word lines, which are the gated clock itself.
set clock [get_clocks CLK]
set waveform [$clock waveform]
set edges [list rise [sta::time_sta_ui [lindex $waveform 0]] fall [sta::time_sta_ui [lindex $waveform 1]]]
foreach port [get_ports -filter "direction == output"] {
  set latest ""
  foreach {edge time} $edges {
    foreach to {-rise_to -fall_to} {
      set path [find_timing_paths -${edge}_from $clock $to $port -path_delay max -scenes slow]
      if { [llength $path] == 0 } {
        continue
      }
      set delay [expr { [get_property [lindex [get_property $path points] end] arrival] - $time }]
      if { $latest == "" || $delay > $latest } {
        set latest $delay
      }
    }
  }
  if { $latest == "" } {
    error "no timed path from CLK to [get_full_name $port]"
  }
  puts $figures [format "clk_to_out slow %s %.4f" [get_full_name $port] $latest]
}

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $figures "unrouted_nets $unrouted"
close $figures
