# dac_logic through the kit's stock OpenROAD flow, then its violations and slack

set root    [file dirname [file dirname [file normalize [info script]]]]
set config  $root/flow/config.mk
set sdc     $root/flow/dac_logic.sdc
set work    $root/build/flow
set results $work/results/ihp-sg13g2/dac_logic/base
set logs    $work/logs/ihp-sg13g2/dac_logic/base
set reports $work/reports/ihp-sg13g2/dac_logic/base

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
  fail "FLOW_HOME does not name the OpenROAD-flow-scripts flow folder"
}
if {![info exists ::env(PDK_ROOT)]} {
  set ::env(PDK_ROOT) /opt/pdk
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# stock flow, from scratch
file delete -force $work
file mkdir $work
if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config finish >& $work/make.log} message]} {
  if {![catch {open $work/make.log} channel]} {
    set lines [split [read $channel] \n]
    close $channel
    puts stderr [join [lrange $lines end-30 end] \n]
  }
  fail "the flow stopped ($message), see $work/make.log"
}

# Integer metric from the flow's JSON log. A key written twice counts at its largest.
proc metric {file key} {
  if {[catch {open $file} channel]} {
    fail "no flow log $file"
  }
  set text [read $channel]
  close $channel
  set values [regexp -all -inline -- "\"$key\": *(-?\[0-9\]+)\[,\n\r \}\]" $text]
  if {$values eq ""} {
    fail "$key is missing from $file"
  }
  set largest ""
  foreach {match value} $values {
    if {$largest eq "" || $value > $largest} {
      set largest $value
    }
  }
  return $largest
}

# Violations of the routed design: the detailed router's DRC count, and the nets that break
# the antenna rule in the flow's check after routing.
set route_log $logs/5_2_route.json
if {![file exists $reports/5_route_drc.rpt]} {
  fail "no detailed-route DRC report in $reports"
}
set drc_errors   [metric $route_log detailedroute__route__drc_errors]
set antenna_nets [metric $route_log detailedroute__antenna__violating__nets]
set violations   [expr {$drc_errors + $antenna_nets}]

# slow and fast corners, one openroad session each
foreach file {6_final.odb 6_final.spef} {
  if {![file exists $results/$file]} {
    fail "the flow wrote no $file"
  }
}
set ::env(TIMING_DESIGN) $results/6_final.odb
set ::env(TIMING_SPEF)   $results/6_final.spef
set ::env(TIMING_SDC)    $sdc
set setup ""
set hold  ""
foreach {corner file} {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
} {
  set ::env(TIMING_LIBERTY) $liberty/$file
  set ::env(TIMING_REPORT)  $work/timing_$corner.rpt
  set status [catch {exec openroad -no_init -no_splash -exit $root/scripts/flow_timing.tcl \
    2>@1} output]
  set corner_setup ""
  set corner_hold  ""
  foreach line [split $output \n] {
    regexp {^corner slack setup (-?[0-9.]+)$} $line -> corner_setup
    regexp {^corner slack hold (-?[0-9.]+)$} $line -> corner_hold
  }
  if {$status || $corner_setup eq "" || $corner_hold eq ""} {
    puts stderr $output
    fail "timing at the $corner corner failed"
  }
  puts stderr "$corner corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
  if {$setup eq "" || $corner_setup < $setup} {
    set setup $corner_setup
  }
  if {$hold eq "" || $corner_hold < $hold} {
    set hold $corner_hold
  }
}
puts stderr "detailed-route DRC errors $drc_errors, antenna nets $antenna_nets"

# the routed netlist, with the flow's buffers and tie cells, through the logic bench
if {![file exists $results/6_final.v]} {
  fail "the flow wrote no 6_final.v"
}
if {[catch {exec env SIGNOFF_DIR=$work/logic_bench tclsh $root/scripts/logic_bench.tcl \
    -netlist $results/6_final.v 2>@1} output]} {
  puts stderr $output
  fail "the logic bench failed on the routed netlist"
}
if {![regexp -line {^mismatches = 0$} $output] || ![regexp -line {^unknown_outputs = 0$} $output]} {
  puts stderr $output
  fail "the routed netlist fails the logic bench"
}
puts stderr "routed netlist: [join [regexp -all -inline -line {^(?:mismatches|unknown_outputs) = \d+$} $output] {, }]"

puts "violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
