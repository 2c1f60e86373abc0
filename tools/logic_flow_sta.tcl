# One routed logic part timed at one Liberty corner, for tools/logic_flow_report.py

proc fail { message } {
  puts stderr "logic_flow_sta: $message"
  exit 1
}

foreach name {PART_RESULTS PART_SDC CORNER CORNER_LIBERTY STA_REPORT STA_PATHS} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    fail "$name is not set"
  }
}
set results $::env(PART_RESULTS)
foreach file [list $results/6_final.odb $results/6_final.spef $::env(PART_SDC) $::env(CORNER_LIBERTY)] {
  if { ![file readable $file] } {
    fail "missing $file"
  }
}

# design, one corner and the extracted parasitics
if { [catch {
  read_db $results/6_final.odb
  read_liberty $::env(CORNER_LIBERTY)
  read_sdc $::env(PART_SDC)
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef
} message] } {
  fail "loading the design: $message"
}

# The SDC sets the same derate for the flow's repairs. We set it again so that these figures
# never depend on the SDC keeping it.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set report [open $::env(STA_REPORT) w]
puts $report "corner = $::env(CORNER)"

# worst slack over every check, in ns
set endpoints [llength [sta::endpoints]]
if { $endpoints == 0 } {
  fail "no timing endpoints"
}
puts $report "endpoints = $endpoints"
foreach {name min_max} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack_cmd $min_max]
  # an untimed design reports an infinite slack
  if { abs($slack) > 1e-3 } {
    fail "no $min_max path was timed"
  }
  puts $report [format "%s = %.4f" $name [expr { $slack * 1e9 }]]
}

# check_setup's findings, one line each
foreach {kind flags} {
  unconstrained_endpoint {0 0 0 0 1 0 0}
  no_input_delay {1 0 0 0 0 0 0}
  no_output_delay {0 1 0 0 0 0 0}
  multiple_clock {0 0 1 0 0 0 0}
  no_clock {0 0 0 1 0 0 0}
  loop {0 0 0 0 0 1 0}
  generated_clock {0 0 0 0 0 0 1}
} {
  set count 0
  foreach finding [sta::check_timing_cmd {*}$flags] {
    foreach object [lrange $finding 1 end] {
      puts $report "$kind = $object"
      incr count
    }
  }
  puts $report "${kind}_count = $count"
}

# Drivers without parasitics, except the clock tree's dummy loads, whose outputs drive nothing
with_output_to_variable annotation {
  report_parasitic_annotation -report_unannotated
}
set unannotated 0
foreach line [split $annotation "\n"] {
  set pin_name [string trim $line]
  if { $pin_name == "" || [string match "Found *" $pin_name] } {
    continue
  }
  set pin [get_pins -quiet $pin_name]
  if { $pin == "" } {
    set pin [get_ports -quiet $pin_name]
  }
  if { $pin != "" } {
    set net [get_nets -quiet -of_objects $pin]
    if { $net == "" || $net == "NULL" } {
      continue
    }
    set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
      [get_ports -quiet -of_objects $net -filter "direction == output"]]
    if { [llength $loads] == 0 } {
      continue
    }
  }
  puts $report "unannotated_driver = $pin_name"
  incr unannotated
}
puts $report "unannotated_driver_count = $unannotated"

puts $report "antenna_violations = [check_antennas]"
close $report

# worst paths, for reading
with_output_to_variable paths {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
}
set path_file [open $::env(STA_PATHS) w]
puts $path_file $paths
close $path_file
