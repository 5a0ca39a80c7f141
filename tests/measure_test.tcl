# Known-answer tests of the measurement library, the stimulus generator and the post-scripts
# usage: tclsh tests/measure_test.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts measure.tcl]
source [file join $root scripts stimulus.tcl]

set passed 0
set failed 0

proc pass {name} {
    incr ::passed
}

proc fail {name message} {
    incr ::failed
    puts "FAIL $name: $message"
}

# Runs script in the caller and compares with expected within tolerance (numbers) or exactly
proc check {name script expected {tolerance {}}} {
    if {[catch {uplevel 1 $script} result]} {
        fail $name "error: $result"
        return
    }
    if {$tolerance ne ""} {
        if {![string is double -strict $result] || abs($result - $expected) > $tolerance} {
            fail $name "got $result, expected $expected +/- $tolerance"
            return
        }
    } elseif {$result ne $expected} {
        fail $name "got \"$result\", expected \"$expected\""
        return
    }
    pass $name
}

proc check_error {name script {pattern *}} {
    if {![catch {uplevel 1 $script} result]} {
        fail $name "no error (returned \"$result\")"
    } elseif {![string match -nocase $pattern $result]} {
        fail $name "error \"$result\" does not match \"$pattern\""
    } else {
        pass $name
    }
}

# Runs a script with tclsh in a folder; returns {exit_code output}
proc run_script {folder script args} {
    set here [pwd]
    cd $folder
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    cd $here
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $output -> value]} {
        return $value
    }
    error "no \"$name\" in: $output"
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Writes a wrdata-style file from a header and rows
proc write_dat {path names rows} {
    set lines [list [join $names "  "]]
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.12e $value]
        }
        lappend lines [join $fields "  "]
    }
    write_file $path "[join $lines \n]\n"
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# wrdata reader

check read_names {dict keys [measure::read_wrdata $cases/wrdata_good.dat]} {time vdiff vc_g00}
check read_scale {measure::scale [measure::read_wrdata $cases/wrdata_good.dat]} {0.0 1e-9 3e-9 7e-9}
check read_column {lindex [measure::column [measure::read_wrdata $cases/wrdata_good.dat] vc_g00] 2} 0.75 1e-15
check read_negative {lindex [measure::column [measure::read_wrdata $cases/wrdata_good.dat] vdiff] 2} -4e-3 1e-18
check_error read_missing_column {measure::column [measure::read_wrdata $cases/wrdata_good.dat] vc_g31} *vc_g31*
check_error read_missing_file {measure::read_wrdata $cases/no_such.dat} {*no such file*}
check_error read_width {measure::read_wrdata $cases/wrdata_width.dat} *fields*
check_error read_text {measure::read_wrdata $cases/wrdata_text.dat} {*not a number*}
check_error read_order {measure::read_wrdata $cases/wrdata_order.dat} {*does not increase*}
check_error read_empty {measure::read_wrdata $cases/wrdata_empty.dat} {*no data rows*}
check_error read_no_header {measure::read_wrdata $cases/wrdata_noheader.dat} *header*

# Interpolation

set times {0 1 3 7}
set values {0 10 -10 -2}
check interpolate_rise {measure::value_at $times $values 0.25} 2.5 1e-12
check interpolate_fall {measure::value_at $times $values 2.5} -5.0 1e-12
check interpolate_sample {measure::value_at $times $values 3} -10.0 1e-12
check interpolate_last {measure::value_at $times $values 7} -2.0 1e-12
check_error interpolate_after {measure::value_at $times $values 7.01} *outside*
check_error interpolate_before {measure::value_at $times $values -0.01} *outside*

# Settling: 1 V step into 20 ns, 1 mV LSB, enters +/-0.5 mV at 20 ns * ln(2000) = 152.018 ns

proc exponential {edge tau amplitude start t_end {step 0.1e-9}} {
    set times {}
    set values {}
    set n [expr {round($t_end / $step)}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        if {$t <= $edge} {
            lappend values $start
        } else {
            lappend values [expr {$start + $amplitude * (1 - exp(-($t - $edge) / $tau))}]
        }
    }
    return [list $times $values]
}

lassign [exponential 300e-9 20e-9 1.0 0.0 1300e-9] times values
set known [expr {20e-9 * log(2000)}]
check settle_rise {measure::settling_time $times $values 300e-9 1e-3} $known 0.05e-9
check settle_early_edge {measure::settling_time $times $values 250e-9 1e-3} [expr {$known + 50e-9}] 0.05e-9
check settle_late_edge {measure::settling_time $times $values 320e-9 1e-3} [expr {$known - 20e-9}] 0.05e-9
check settle_wide_band {measure::settling_time $times $values 300e-9 2e-3} [expr {20e-9 * log(1000)}] 0.05e-9

lassign [exponential 300e-9 20e-9 -1.0 1.0 1300e-9] times values
check settle_fall {measure::settling_time $times $values 300e-9 1e-3} $known 0.05e-9

# a 2 LSB glitch peaking at 800 ns leaves the band last at 807.5 ns
lassign [exponential 300e-9 20e-9 1.0 0.0 1300e-9] times values
set glitched {}
foreach t $times v $values {
    set distance [expr {abs($t - 800e-9)}]
    lappend glitched [expr {$distance < 10e-9 ? $v + 2e-3 * (1 - $distance / 10e-9) : $v}]
}
check settle_last_exit {measure::settling_time $times $glitched 300e-9 1e-3} 507.5e-9 0.05e-9
check settle_inside {measure::settling_time $times $values 1000e-9 1e-3} 0.0 1e-15
check_error settle_short {measure::settling_time $times $values 1150e-9 1e-3} {*200 ns*}

set rising {}
foreach t $times v $values {
    lappend rising [expr {$v + $t * 1e5}]
}
check_error settle_never {measure::settling_time $times $rising 300e-9 1e-3} {*end of the record*}

# Endpoint error, 1 mV LSB

proc pairs_with {extra} {
    return [list {0 0.0001} {0 -0.0001} {1023 1.023} {700 0.700} {*}$extra]
}
check max_error_high_first {measure::max_error [pairs_with {{512 0.5121} {100 0.0997}}]} 0.3 1e-9
check max_error_high_last {measure::max_error [pairs_with {{512 0.5124} {100 0.0998}}]} 0.4 1e-9
check max_error_ends {measure::max_error {{0 0.0} {1023 1.023} {1023 1.023} {5 0.005}}} 0.0 1e-9
check_error max_error_no_top {measure::max_error {{0 0.0} {512 0.5}}} *1023*
check_error max_error_no_bottom {measure::max_error {{1023 1.0} {512 0.5}}} {*code 0*}
check_error max_error_negative {measure::max_error {{0 1.0} {1023 0.0}}} {*not positive*}

# INL and DNL on a 2 LSB bow with a 0.25 LSB bump at code 800

set transfer {}
for {set k 0} {$k < 1024} {incr k} {
    set v [expr {1e-3 * ($k + 2 * sin(acos(-1) * $k / 1023))}]
    if {$k == 800} {
        set v [expr {$v + 0.25e-3}]
    }
    lappend transfer $v
}
check inl {lindex [measure::inl_dnl $transfer] 0} 1.9999976 1e-6
check dnl {lindex [measure::inl_dnl $transfer] 1} 0.2547631 1e-6
check_error inl_dnl_short {measure::inl_dnl [lrange $transfer 0 end-1]} *1024*
check_error inl_dnl_reversed {measure::inl_dnl [lreverse $transfer]} {*not positive*}

# Switching order

check position_first {measure::cell_position 0} {0 0}
check position_third_column {measure::cell_position 17} {1 4}
check position_seventh_column {measure::cell_position 48} {0 2}
check position_last {measure::cell_position 62} {6 3}
check_error position_binary {measure::cell_position 63} {*no unary cell*}
check group_binary {measure::group_of 7 3} g30
check group_corner {measure::group_of 0 7} g01
check group_middle {measure::group_of 5 4} g21
check on_zero {measure::unary_on 15} {}
check on_some {measure::unary_on 47} {0 1}
check on_full {llength [measure::unary_on 1023]} 63
check switched_down {measure::unary_switched 800 192} [lrange [measure::unary_on 800] 12 end]
check kick_steps {measure::kick_steps} {{g00 160 768} {g10 192 800} {g20 224 832} {g30 256 864}}

# Trim search on a made-up table: full scale 0.9 + 0.01 * code

set calls {}
proc table_measure {code} {
    lappend ::calls $code
    return [expr {0.9 + 0.01 * $code}]
}
proc search {target} {
    set ::calls {}
    set result [measure::trim_search table_measure $target]
    if {[llength $::calls] > 7} {
        error "[llength $::calls] measurements: $::calls"
    }
    return [lindex $result 0]
}
check trim_round_down {search 1.0433} 14
check trim_round_up {search 1.0467} 15
check trim_odd_round_down {search 1.0332} 13
check trim_odd_round_up {search 1.0368} 14
check trim_exact {search 1.04} 14
check trim_below_range {search 0.85} 0
check trim_above_range {search 1.5} 31
check trim_top_neighbour {search 1.2049} 30
check trim_value {lindex [measure::trim_search table_measure 1.0467] 1} 1.05 1e-12
check trim_calls_most {search 0.85; llength $calls} 6
check trim_calls_odd {search 1.0332; llength $calls} 5
check_error trim_bad_value {measure::trim_search {apply {{code} {return oops}}} 1.0} *oops*

# Stimulus generator

set stim [file join $scratch build stim]
foreach bench {sim settle kick power} {
    check stimulus_$bench {stimulus::write $bench $stim; file exists $stim/$bench.spice} 1
}
set codes [measure::read_codes $stim/settle.codes]
check settle_codes {lmap update $codes {lindex $update 1}} {512 512 512 512}
check settle_first_edge {lindex $codes 0 0} 2.5e-6 1e-15
check settle_last_edge {lindex $codes end 0} 4.0e-6 1e-15
check settle_header {
    set f [open $stim/settle.codes]
    set line [gets $f]
    close $f
    string match "#*generated by scripts/stimulus.tcl*" $line
} 1

set codes [measure::read_codes $stim/sim.codes]
check sim_count {llength $codes} 101
check sim_first {lrange [lindex $codes 0] 0 1} {2.500000e-06 0}
check sim_full_scale {lindex $codes 64 1} 1023
check sim_middle {lindex $codes 65 1} 496
check sim_last {lrange [lindex $codes end] 0 1} {5.250000e-05 512}
check sim_tail {lmap update [lrange $codes end-3 end] {lindex $update 1}} {0 1023 511 512}

set codes [measure::read_codes $stim/kick.codes]
check kick_count {llength $codes} 24
check kick_first {lindex $codes 0} {2.500000e-06 160 g00}
check kick_up {lindex $codes 2} {3.500000e-06 768 g00}
check kick_down {lindex $codes 4} {4.500000e-06 160 g00}
check kick_last {lindex $codes end} {1.400000e-05 256 g30}

set codes [measure::read_codes $stim/power.codes]
check power_count {llength $codes} 40
check power_codes {lmap update [lrange $codes 0 4] {lindex $update 1}} {512 592 353 744 211}

check stimulus_tstop {
    set f [open $stim/settle.spice]
    set text [read $f]
    close $f
    regexp -line {^\.param tstop=(\S+)$} $text -> tstop
    set tstop
} 4500.0n
check stimulus_names {
    set f [open $stim/sim.spice]
    set names [regexp -all -inline -line {^v\w+ stim_\w+ 0 pwl\(} [read $f]]
    close $f
    llength $names
} 12
check stimulus_bad_bench {lindex [run_script $root [file join $root scripts stimulus.tcl] bogus $scratch] 0} 1

# the settle sources in ngspice: fifth clock rise is the first listed edge, D9 rises 250 ns earlier
set deck [file join $scratch stimulus_check.sp]
write_file $deck "* stimulus check
.param vddd=1.2
.include [file join $stim settle.spice]
rclock stim_clk 0 1meg
rdata stim_d9 0 1meg
rreset stim_rst_n 0 1meg
.tran 0.5n {tstop}
.meas tran clock_edge when v(stim_clk)=0.6 rise=5
.meas tran data_edge when v(stim_d9)=0.6 rise=1
.meas tran reset_edge when v(stim_rst_n)=0.6 rise=1
.end
"
set log [exec ngspice -b $deck 2>@1]
foreach {name expected} {clock_edge 2.5e-6 data_edge 2.25e-6 reset_edge 100e-9} {
    check stimulus_ngspice_$name {figure $log $name} $expected 1e-12
}

# Post-scripts on synthetic records

proc run_post {bench} {
    set result [run_script $::scratch [file join $::root benches ${bench}_post.tcl]]
    return $result
}
set env(SIGNOFF_DIR) $scratch

# settle: 10 mV into 30 ns from the first listed edge, band 0.24 mV
set rows {}
for {set i 0} {$i <= 9000} {incr i} {
    set t [expr {$i * 0.5e-9}]
    set v [expr {$t <= 2.5e-6 ? 0.0 : 10e-3 * (1 - exp(-($t - 2.5e-6) / 30e-9))}]
    lappend rows [list $t $v]
}
write_dat $scratch/settle.dat {time vdiff} $rows
check settle_post {figure [lindex [run_post settle] 1] t_settle_ns} [expr {30 * log(10 / 0.24)}] 0.01

# sim: a staircase, 1 mV LSB, +0.3 LSB at code 496 and -0.2 LSB at code 32
set updates [lrepeat 4 512]
foreach update [measure::read_codes $stim/sim.codes] {
    lappend updates [lindex $update 1]
}
set rows [list [list 0.0 0.512]]
set level 0.512
for {set k 0} {$k < [llength $updates]} {incr k} {
    set edge [stimulus::capture_time $k]
    set code [lindex $updates $k]
    set new [expr {1e-3 * $code + ($code == 496 ? 0.3e-3 : 0) + ($code == 32 ? -0.2e-3 : 0)}]
    lappend rows [list [expr {$edge + 15e-9}] $level] [list [expr {$edge + 16e-9}] $new]
    set level $new
}
lappend rows [list [stimulus::capture_time [llength $updates]] $level]
write_dat $scratch/sim.dat {time vdiff} $rows
check sim_post {figure [lindex [run_post sim] 1] max_error_lsb} 0.3 1e-6

# kick: counted bumps of 1.5 mV and -0.8 mV; larger ones outside a counted step must not count
set bumps {
    vc_g10 5.5e-6 5.0e-3
    vc_g10 6.5e-6 1.5e-3
    vc_g00 6.5e-6 3.0e-3
    vc_g30 13.5e-6 -0.8e-3
}
set columns {vc_g00 vc_g10 vc_g20 vc_g30}
set rows {}
for {set i 0} {$i <= 2900} {incr i} {
    set t [expr {$i * 5e-9}]
    set row [list $t]
    foreach column $columns {
        set v 0.5
        foreach {name edge height} $bumps {
            set distance [expr {abs($t - $edge - 10e-9)}]
            if {$name eq $column && $distance < 10e-9} {
                set v [expr {$v + $height * (1 - $distance / 10e-9)}]
            }
        }
        lappend row $v
    }
    lappend rows $row
}
write_dat $scratch/kick.dat [list time {*}$columns] $rows
check kick_post {figure [lindex [run_post kick] 1] dv_casc_mv} 1.5 1e-6

set rows {}
for {set k 0} {$k < 1024} {incr k} {
    lappend rows [list $k [lindex $transfer $k]]
}
write_dat $scratch/linearity.dat {code vdiff} $rows
set output [lindex [run_post linearity] 1]
check linearity_inl {figure $output inl_lsb} 1.9999976 1e-5
check linearity_dnl {figure $output dnl_lsb} 0.2547631 1e-5

# garbled and missing inputs
write_dat $scratch/linearity.dat {code vdiff} [lrange $rows 0 end-1]
check linearity_short {lindex [run_post linearity] 0} 1
write_dat $scratch/settle.dat {time vout} [lrange $rows 0 10]
check settle_wrong_column {lindex [run_post settle] 0} 1
file delete $scratch/kick.dat
check kick_missing {lindex [run_post kick] 0} 1
write_file $scratch/sim.dat " time vdiff\n 0 0.1\n 1e-9 0.2 0.3\n"
check sim_garbled {lindex [run_post sim] 0} 1

# ngspice session on the stand-in trim circuit

set env(SIGNOFF_HEADER) [file join $cases trim_header.sp]
set env(SIGNOFF_NETLIST) [file join $cases trim_netlist.sp]
set trim_run [file join $scratch trim]
file mkdir $trim_run
set env(SIGNOFF_DIR) $trim_run
lassign [run_script $root [file join $root benches trim.tcl] [file join $cases trim_divider.sp]] status output
check trim_exit {set status} 0
if {$status == 0} {
    check trim_code {figure $output trim_code} 11
    check trim_error {figure $output fs_error_pct} [expr {100 * 0.4 * 11 / 62.0 - 7}] 1e-4
    check trim_untrimmed {figure $output fs_error_untrimmed_pct} [expr {100 * 0.4 * 16 / 62.0 - 7}] 1e-4
}
lassign [run_script $root [file join $root benches trim.tcl] [file join $cases trim_broken.sp]] status output
check trim_broken_exit {set status} 1
check trim_broken_message {string match "*vtrim4*" $output} 1

set deck [file join $scratch session.sp]
write_file $deck "* session check\n.include [file join $cases trim_header.sp]\n.include [file join $cases trim_netlist.sp]\n.include [file join $cases trim_divider.sp]\n.end\n"
set session [measure::session_open $deck $scratch 60]
check session_level {
    measure::session_command session "alter vcode dc = 1023"
    measure::session_command session "alter vtrim4 dc = 1.2"
    measure::session_command session "op"
    measure::session_value session "v(outp)-v(outn)"
} [expr {1023 * 0.48e-3 * (0.93 + 0.4 * 16 / 62.0) - 0.1}] 1e-9
check_error session_no_source {measure::session_command session "alter vnone dc = 1"} {*no such device*}
check_error session_no_vector {measure::session_value session "v(nowhere)"} *nowhere*
check_error session_bad_command {measure::session_command session "opp"} {*no such command*}
check session_still_alive {measure::session_value session "v(outn)"} 0.1 1e-9
exec kill [pid [dict get $session chan]]
after 200
check_error session_dead {measure::session_command session "op"} {*session ended*}
measure::session_kill session

set session [measure::session_open $deck $scratch 1]
check_error session_timeout {measure::session_command session "shell sleep 3"} {*no answer in time*}
measure::session_kill session

write_file $deck "* singular\ni1 0 floating 1m\nc1 floating 0 1p\nv1 a 0 1\nr1 a 0 1k\n.end\n"
set session [measure::session_open $deck $scratch 60]
check_error session_failed_op {measure::session_command session "op"} *ngspice*
measure::session_close session

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
