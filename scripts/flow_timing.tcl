# Routed dac_logic at one Liberty corner, run by scripts/flow.tcl inside openroad

proc stop {message} {
  puts "timing error: $message"
  exit 1
}

foreach name {TIMING_DESIGN TIMING_SPEF TIMING_LIBERTY TIMING_SDC TIMING_REPORT} {
  if {![info exists ::env($name)]} {
    stop "$name is not set"
  }
}
foreach name {TIMING_DESIGN TIMING_SPEF TIMING_LIBERTY TIMING_SDC} {
  if {![file readable $::env($name)]} {
    stop "cannot read $::env($name)"
  }
}

# design, constraints and parasitics
read_db $::env(TIMING_DESIGN)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every driver annotated
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
if {![regexp {Found 0 unannotated drivers} $annotation]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  stop "parasitics do not cover every net: $annotation"
}

# no unconstrained endpoint, missing delay or loop
if {![check_setup -verbose]} {
  stop "check_setup found unconstrained or unclocked paths"
}

# worst paths for the record
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $::env(TIMING_REPORT)

# OpenSTA returns seconds, and a huge value where no path is timed
foreach {check type} {setup max hold min} {
  set slack [sta::worst_slack_cmd $type]
  if {![string is double -strict $slack] || abs($slack) > 1e-6} {
    stop "no $check path was timed (worst slack $slack)"
  }
  puts [format "corner slack %s %.4f" $check [expr {$slack * 1e9}]]
}
