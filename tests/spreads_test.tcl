# Known-answer tests of the spreads report
# usage: tclsh tests/spreads_test.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts spreads.tcl]

source [file join $root tests harness.tcl]

proc write_transfer {path values} {
    set f [open $path w]
    puts $f "code vdiff"
    set k 0
    foreach value $values {
        puts $f [format "%d %.12e" $k $value]
        incr k
    }
    close $f
}

# The report of a transfer, or an empty one after counting the failure
proc report_of {name values} {
    if {[catch {spreads::report $values} report]} {
        fail $name "error: $report"
        return {}
    }
    pass $name
    return $report
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spreads_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# Made-up array, 10 mV a unary cell. The groups of the logical cells are typed in here from the
# wiring table's rows and columns, not taken from the measurement code.

set cell_groups {
    g21 g10 g00 g10 g31 g11 g20 g10 g01 g30 g21 g20 g21 g11 g01 g01 g20 g00 g31 g00 g30 g01 g01
    g30 g11 g20 g00 g11 g31 g31 g00 g30 g21 g21 g30 g11 g20 g00 g31 g20 g10 g31 g21 g10 g21 g30
    g11 g00 g11 g10 g20 g11 g10 g31 g20 g01 g30 g31 g01 g21 g01 g00 g10
}
proc group_of_cell {j} {
    return [lindex $::cell_groups $j]
}

# Group offsets and each group's within-group pattern, both in % of the cell, and the bit
# errors in %. Every pattern sums to zero, so each group's mean carries its offset exactly.
proc made_up_transfer {offsets patterns bit_errors} {
    set unit 10e-3
    set used [dict create]
    set cells {}
    for {set j 0} {$j < 63} {incr j} {
        set group [group_of_cell $j]
        dict incr used $group
        set position [dict get $used $group]
        set pattern [expr {[dict exists $patterns $group] ? [dict get $patterns $group] : {}}]
        set within [expr {$position <= [llength $pattern] ? [lindex $pattern $position-1] : 0}]
        lappend cells [expr {$unit * (1 + ([dict get $offsets $group] + $within) / 100.0)}]
    }
    set bits {}
    for {set b 0} {$b < 4} {incr b} {
        lappend bits [expr {$unit * (1 << $b) / 16.0 * (1 + [lindex $bit_errors $b] / 100.0)}]
    }

    set values {}
    for {set code 0} {$code < 1024} {incr code} {
        set v -0.25
        for {set j 0} {$j < ($code >> 4)} {incr j} {
            set v [expr {$v + [lindex $cells $j]}]
        }
        for {set b 0} {$b < 4} {incr b} {
            if {($code >> $b) & 1} {
                set v [expr {$v + [lindex $bits $b]}]
            }
        }
        lappend values $v
    }
    return $values
}

# The offsets sum to zero and g30, the group of seven, has none, so the mean cell is 10 mV.
set offsets {g00 0.4 g01 -0.1 g10 -0.3 g11 0.2 g20 0 g21 0.1 g30 0 g31 -0.3}

# the largest cell error is g21's third cell, logical cell 12, and negative
set patterns {
    g00 {0.1 -0.1} g01 {0.2 -0.2} g10 {0.15 -0.15} g11 {0.05 -0.05}
    g20 {0.25 -0.25} g21 {0.1 0.3 -0.4} g30 {0.3 -0.3} g31 {0.1 -0.1}
}
set transfer [made_up_transfer $offsets $patterns {3 -2 1 -0.5}]
set report [report_of report_late $transfer]

# sums of squares: cells 2 (0.01 + 0.04 + 0.0225 + 0.0025 + 0.0625 + 0.09 + 0.01) + 0.26 = 0.735
# over 63 - 8, groups 0.40 over 8 - 1
check cell_first {lindex [spreads::unary_steps $transfer] 0} 0.01002 1e-12
check cell_second {lindex [spreads::unary_steps $transfer] 1} 0.0099850 1e-12
check cell_12 {lindex [spreads::unary_steps $transfer] 12} 0.00997 1e-12
check bit_steps {lindex [spreads::bit_steps $transfer] 3} [expr {5e-3 * 0.995}] 1e-12
check mean_lsb {dict get $report unary_mean_lsb} [expr {1023 / (63 + 14.99 / 16)}] 1e-9
check unary_sigma {dict get $report unary_sigma_pct} [expr {sqrt(0.735 / 55)}] 1e-9
check unary_worst {dict get $report unary_worst_pct} -0.4 1e-9
check unary_worst_cell {dict get $report unary_worst_cell} 12
check group_sigma {dict get $report group_sigma_pct} [expr {sqrt(0.40 / 7)}] 1e-9
foreach {group offset} $offsets {
    check group_$group {dict get $report group_${group}_pct} $offset 1e-9
}
check bit0 {dict get $report bit0_error_pct} 3 1e-9
check bit1 {dict get $report bit1_error_pct} -2 1e-9
check bit2 {dict get $report bit2_error_pct} 1 1e-9
check bit3 {dict get $report bit3_error_pct} -0.5 1e-9
check bit_worst_first {dict get $report bit_worst_error_pct} 3 1e-9
set names {
    unary_mean_lsb unary_sigma_pct unary_worst_pct unary_worst_cell group_sigma_pct
    group_g00_pct group_g01_pct group_g10_pct group_g11_pct group_g20_pct group_g21_pct
    group_g30_pct group_g31_pct bit0_error_pct bit1_error_pct bit2_error_pct bit3_error_pct
    bit_worst_error_pct
}
check names {lmap {name value} $report {set name}} [list {*}$names]

# the largest cell error g00's first cell, logical cell 2, and positive, the largest bit error last
set patterns {
    g00 {0.45 -0.15 -0.3} g01 {0.2 -0.2} g10 {0.15 -0.15} g11 {0.05 -0.05}
    g20 {0.25 -0.25} g21 {0.1 -0.1} g30 {0.3 -0.3} g31 {0.4 -0.4}
}
set report [report_of report_early [made_up_transfer $offsets $patterns {0.5 -1 2 -3.5}]]
check unary_worst_early {dict get $report unary_worst_pct} 0.45 1e-9
check unary_worst_cell_early {dict get $report unary_worst_cell} 2
check bit_worst_last {dict get $report bit_worst_error_pct} -3.5 1e-9

# no spread at all
set report [report_of report_flat [made_up_transfer {g00 0 g01 0 g10 0 g11 0 g20 0 g21 0 g30 0 g31 0} {} {0 0 0 0}]]
check flat_sigma {dict get $report unary_sigma_pct} 0.0 1e-9
check flat_groups {dict get $report group_sigma_pct} 0.0 1e-9
check flat_lsb {dict get $report unary_mean_lsb} 16.0 1e-9

# Helpers

check largest_last {spreads::largest {0.2 -0.5}} 1
check largest_first {spreads::largest {-0.5 0.2}} 0
check largest_tie {spreads::largest {0.3 -0.3 0.1}} 0
check sigma {spreads::sigma {1 2 3 4}} [expr {sqrt(5 / 3.0)}] 1e-12
check group_sizes {lmap {group cells} [spreads::group_members] {llength $cells}} {8 8 8 8 8 8 7 8}
check group_first {dict get [spreads::group_members] g01} {8 14 15 21 22 55 58 60}
check_error sigma_one {spreads::sigma {1}} {*two values*}
check_error mean_none {spreads::mean {}} {*no values*}
check_error largest_none {spreads::largest {}} {*no values*}
check_error within_short {spreads::within_group [lrange [spreads::unary_steps $transfer] 0 61]} *63*

# Missing and garbled inputs

set good [file join $scratch linearity.dat]
write_transfer $good $transfer
check read_good {lindex [spreads::read_transfer $good] 1023} [lindex $transfer 1023] 1e-12
check_error read_missing {spreads::read_transfer [file join $scratch none.dat]} {*no such file*}
check_error read_text {spreads::read_transfer $cases/spreads_text.dat} {*not a number*}
check_error read_short {spreads::read_transfer $cases/spreads_short.dat} {*expected the 1024 codes*}
check_error read_column {spreads::read_transfer $cases/spreads_column.dat} {*no column "vdiff"*}

set shifted [file join $scratch shifted.dat]
set f [open $shifted w]
puts $f "code vdiff"
for {set k 1} {$k <= 1024} {incr k} {
    puts $f "$k [lindex $transfer $k-1]"
}
close $f
check_error read_shifted {spreads::read_transfer $shifted} {*code 1 in row 1, expected 0*}
check_error report_short {spreads::report [lrange $transfer 0 end-1]} *1024*
check_error report_falling {spreads::report [lreverse $transfer]} {*not positive*}

# The script, as make mc runs it

set script [file join $root scripts spreads.tcl]
lassign [run_script $scratch $script $good] status output
check script_exit {set status} 0
if {$status == 0} {
    check script_worst {figure $output unary_worst_pct} -0.4 1e-5
    check script_cell {figure $output unary_worst_cell} 12
    check script_bit {figure $output bit1_error_pct} -2 1e-5
}
set env(SIGNOFF_DIR) $scratch
check script_run_folder {figure [lindex [run_script $scratch $script] 1] bit0_error_pct} 3 1e-5
unset env(SIGNOFF_DIR)
check script_no_input {lindex [run_script $scratch $script] 0} 1
check script_missing {lindex [run_script $scratch $script [file join $scratch none.dat]] 0} 1
check script_garbled {lindex [run_script $scratch $script $cases/spreads_text.dat] 0} 1

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
