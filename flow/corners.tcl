# After the final report, in the flow's own session (spef read, its constraints in force):
# worst slack at each corner, and the derate that its timer applies, measured on the worst
# paths by timing them once more without it.
set rpt [open $::env(REPORTS_DIR)/corners.rpt w]

proc path_of { delay scene } {
  return [lindex [find_timing_paths -path_delay $delay -scenes $scene \
    -group_path_count 1 -sort_by_slack] 0]
}

# arrival span of a path, launching edge to endpoint (an input delay is not derated)
proc span_of { pe } {
  set pts [get_property $pe points]
  return [expr {[get_property [lindex $pts end] arrival] - [get_property [lindex $pts 0] arrival]}]
}

# a path end lasts only until the next search: take its figures at once
proc measure { delay scene } {
  set pe [path_of $delay $scene]
  return [list [get_property $pe slack] [span_of $pe] \
    [get_full_name [get_property $pe startpoint]] [get_full_name [get_property $pe endpoint]]]
}

proc span_between { delay scene from to } {
  set pe [lindex [find_timing_paths -path_delay $delay -scenes $scene \
    -from [get_pins -quiet $from] -to [get_pins -quiet $to]] 0]
  return [span_of $pe]
}

set found {}
foreach scene {slow fast} {
  foreach {delay name} {max setup min hold} {
    lassign [measure $delay $scene] slack span from to
    puts $rpt "${name}_slack_${scene}_ps = [format %.2f $slack]"
    puts $rpt "${name}_path_${scene} = $from -> $to"
    dict set found $delay $scene [list $span $from $to]
  }
}

# late on the slow corner's setup path, early on the fast corner's hold path
lassign [dict get $found max slow] late_span late_from late_to
lassign [dict get $found min fast] early_span early_from early_to
unset_timing_derate
set late [expr {$late_span / [span_between max slow $late_from $late_to]}]
set early [expr {$early_span / [span_between min fast $early_from $early_to]}]
puts $rpt "derate_late = [format %.4f $late]"
puts $rpt "derate_early = [format %.4f $early]"
# the derate back as the flow had it, for the images that follow
set_timing_derate -late $late
set_timing_derate -early $early
close $rpt
