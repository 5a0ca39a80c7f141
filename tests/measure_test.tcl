# Known-answer tests of the measurement library, the stimulus generator and the post-scripts
# usage: tclsh tests/measure_test.tcl ?-verbose?

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts measure.tcl]
source [file join $root scripts stimulus.tcl]

source [file join $root tests harness.tcl]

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

# positions typed in from the wiring table
check position_first {measure::cell_position 0} {5 7}
check position_middle {measure::cell_position 17} {1 2}
check position_late {measure::cell_position 48} {2 7}
check position_last {measure::cell_position 62} {3 3}
check cell_at_corner {measure::cell_at 0 0} 37
check cell_at_binary {measure::cell_at 7 3} -1
check_error position_binary {measure::cell_position 63} {*no unary cell*}
check group_binary {measure::group_of 7 3} g30
check group_corner {measure::group_of 0 7} g01
check group_middle {measure::group_of 5 4} g21
check on_zero {measure::unary_on 15} {}
check on_some {measure::unary_on 47} {0 1}
check on_full {llength [measure::unary_on 1023]} 63
check switched_down {measure::unary_switched 800 192} [lrange [measure::unary_on 800] 12 end]

# Group 10 sits at cells 1 3 7 40 43 49 52 62 and group 01 at 8 14 15 21 22 55 58 60, so each
# keeps a run of exactly 32 cells (8 to 39 and 23 to 54). No other group has one.
check kick_steps {measure::kick_steps} {{g01 368 880} {g10 128 640}}
check kick_step_up {measure::is_kick_step 128 640 g10} 1
check kick_step_down {measure::is_kick_step 640 128 g10} 1
check kick_step_inside {measure::is_kick_step 128 640 g01} 0
check kick_step_small {measure::is_kick_step 256 272 g10} 0
check kick_step_32 {measure::is_kick_step 880 368 g01} 1
check kick_step_31 {measure::is_kick_step 384 880 g01} 0

# Kick steps on made-up cascode records: 0.5 V with 20 ns wide bumps, one update every 500 ns
# from 1 us, the record ending one update after the last

proc bumped_record {t_end bumps} {
    set times {}
    set values {}
    for {set i 0} {$i <= round($t_end / 5e-9)} {incr i} {
        set t [expr {$i * 5e-9}]
        set v 0.5
        foreach {centre height} $bumps {
            set distance [expr {abs($t - $centre)}]
            if {$distance < 10e-9} {
                set v [expr {$v + $height * (1 - $distance / 10e-9)}]
            }
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

proc kick_on {group codes bumps} {
    set updates {}
    foreach code $codes {
        lappend updates [list [expr {1e-6 + 500e-9 * [llength $updates]}] $code $group]
    }
    lassign [bumped_record [expr {1e-6 + 500e-9 * [llength $codes]}] $bumps] times values
    return [measure::kick_peak $times [dict create $group $values] $updates]
}

# rise at 1.5 us and fall at 2 us, or the reverse
check kick_fall_larger_last {kick_on g10 {128 640 128 128} {1.52e-6 1e-3 2.02e-6 2e-3}} 2e-3 1e-9
check kick_fall_larger_first {kick_on g10 {640 128 640 640} {1.52e-6 2e-3 2.02e-6 1e-3}} 2e-3 1e-9
check kick_negative_rise_first {kick_on g10 {128 640 128 128} {1.52e-6 -2e-3 2.02e-6 1e-3}} 2e-3 1e-9
check kick_negative_rise_last {kick_on g10 {640 128 640 640} {1.52e-6 1e-3 2.02e-6 -2e-3}} 2e-3 1e-9
check kick_negative_fall_last {kick_on g10 {128 640 128 128} {1.52e-6 1e-3 2.02e-6 -2e-3}} 2e-3 1e-9
check kick_negative_fall_first {kick_on g10 {640 128 640 640} {1.52e-6 -2e-3 2.02e-6 1e-3}} 2e-3 1e-9

# the window closes at the next capturing edge, even when that update holds the code
check kick_window_next_edge {kick_on g10 {128 640 640 128 128} {1.95e-6 1e-3 2.2e-6 3e-3 2.52e-6 0.5e-3}} 1e-3 1e-9
check kick_window_record_end {kick_on g10 {128 128 640} {2.45e-6 -1.2e-3}} 1.2e-3 1e-9

# steps through the watched group, or of fewer than 32 cells, do not count
check kick_inside_group {kick_on g01 {368 880 128 640} {1.52e-6 1e-3 2.02e-6 2e-3 2.52e-6 3e-3}} 1e-3 1e-9
check kick_small_step {kick_on g10 {128 640 256 272} {1.52e-6 1e-3 2.02e-6 0.5e-3 2.52e-6 3e-3}} 1e-3 1e-9

# Updates can name two groups, each read on its own record at its own steps. The rise of g10
# is no step of g01, and the bridge from 640 to 368 is a step of neither.
set two_groups {{1e-6 128 g10,g01} {1.5e-6 640 g10,g01} {2e-6 368 g10,g01} {2.5e-6 880 g10,g01}}
proc kick_two_groups {bumped_group bump_time} {
    lassign [bumped_record 3e-6 {}] times flat
    lassign [bumped_record 3e-6 [list $bump_time 3e-3]] times bumped
    set cascodes [dict create g10 $flat g01 $flat]
    dict set cascodes $bumped_group $bumped
    return [measure::kick_peak $times $cascodes $::two_groups]
}
check kick_second_group {kick_two_groups g01 2.52e-6} 3e-3 1e-9
check kick_first_group {kick_two_groups g10 1.52e-6} 3e-3 1e-9
check kick_other_group {kick_two_groups g01 1.52e-6} 0.0 1e-9
check kick_bridge {kick_two_groups g10 2.02e-6} 0.0 1e-9
check_error kick_two_groups_one_record {
    lassign [bumped_record 3e-6 {}] times flat
    measure::kick_peak $times [dict create g10 $flat] $two_groups
} {*no cascode record for group g01*}
check_error kick_no_step {kick_on g10 {128 144 128} {}} {*no kick step*}
check_error kick_no_group {kick_on {} {128 640} {}} {*names no group*}
check_error kick_no_record {
    lassign [bumped_record 3e-6 {}] times values
    measure::kick_peak $times [dict create g01 $values] {{1e-6 128 g10} {1.5e-6 640 g10}}
} {*group g10*}
check_error kick_time_order {
    lassign [bumped_record 3e-6 {}] times values
    measure::kick_peak $times [dict create g10 $values] {{1.5e-6 128 g10} {1e-6 640 g10}}
} {*does not follow*}
check_error kick_past_record {measure::kick_peak {0 1e-6} {g10 {0.5 0.5}} {{0.5e-6 128 g10} {1.5e-6 640 g10}}} *outside*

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
foreach bench {sim sim_full settle kick power} {
    check stimulus_$bench {stimulus::write $bench $stim; file exists $stim/$bench.spice} 1
}
set codes [measure::read_codes $stim/settle.codes]
check settle_codes {lmap update $codes {lindex $update 1}} {512}
check settle_first_edge {lindex $codes 0 0} 1.5e-6 1e-15
check settle_last_edge {lindex $codes end 0} 1.5e-6 1e-15
check settle_header {
    set f [open $stim/settle.codes]
    set line [gets $f]
    close $f
    string match "#*generated by scripts/stimulus.tcl*" $line
} 1

proc edges_spaced {codes} {
    set previous {}
    foreach update $codes {
        set edge [lindex $update 0]
        if {$previous ne "" && abs($edge - $previous - 500e-9) > 1e-12} {
            return "$edge after $previous"
        }
        set previous $edge
    }
    return ok
}

set codes [measure::read_codes $stim/sim.codes]
set sim_codes [lmap update $codes {lindex $update 1}]
check sim_first_edge {lindex $codes 0 0} 1.0e-6 1e-15
check sim_spacing {edges_spaced $codes} ok
set ramp {}
for {set code 494} {$code <= 514} {incr code} {
    lappend ramp $code
}
check sim_ramp {expr {[string first " $ramp " " $sim_codes "] >= 0}} 1
check sim_tail {lrange $sim_codes end-3 end} {0 1023 511 512}
check sim_ends {list [expr {0 in $sim_codes}] [expr {1023 in $sim_codes}]} {1 1}

# the long run walks every multiple of 16 before the same ramp and tail
set codes [measure::read_codes $stim/sim_full.codes]
set full_codes [lmap update $codes {lindex $update 1}]
check sim_full_spacing {edges_spaced $codes} ok
set walk {}
for {set code 0} {$code < 1024} {incr code 16} {
    lappend walk $code
}
check sim_full_walk {lrange $full_codes 0 63} $walk
set ramp {}
for {set code 496} {$code <= 527} {incr code} {
    lappend ramp $code
}
check sim_full_ramp {expr {[string first " $ramp " " $full_codes "] >= 0}} 1
check sim_full_tail {lrange $full_codes end-3 end} {0 1023 511 512}

# every watched group's step both ways, nothing else counted, each update naming a group. The
# shortest walk is g10's rise and fall, a bridge to g01's low code, then g01's rise and fall.
set codes [measure::read_codes $stim/kick.codes]
check kick_first_edge {lindex $codes 0 0} 1.0e-6 1e-15
check kick_first_step {lindex $codes 1 0} 1.5e-6 1e-15
check kick_spacing {edges_spaced $codes} ok
check kick_watched {lsearch -all -exact [lmap update $codes {lindex $update 2}] {}} {}
check kick_count {llength $codes} 6
check kick_codes {lmap update $codes {lindex $update 1}} {128 640 128 368 880 368}
# the kick deck records the cascode node of exactly the groups with kick steps
check kick_deck_records {
    regexp -line {^wrdata kick.dat (.*)$} [measure::read_text [file join $root benches kick.sp]] -> written
    set groups [lmap step [measure::kick_steps] {lindex $step 0}]
    expr {[lsort $written] eq [lsort [concat [lmap group $groups {string cat vc_ $group}] [lmap group $groups {string cat vdda_ $group}]]]}
} 1
check kick_step_list {
    set found {}
    set previous {}
    foreach update $codes {
        lassign $update edge code groups
        foreach group [split $groups ,] {
            if {$previous ne "" && [measure::is_kick_step $previous $code $group]} {
                lappend found [list $group [expr {$code > $previous ? "rise" : "fall"}]]
            }
        }
        set previous $code
    }
    lsort -unique $found
} [lsort [concat {*}[lmap step [measure::kick_steps] {
    set group [lindex $step 0]
    list [list $group fall] [list $group rise]
}]]]

set codes [measure::read_codes $stim/power.codes]
check power_count {llength $codes} 32
check power_codes {lmap update [lrange $codes 0 4] {lindex $update 1}} {512 611 316 796 150}

# 15 cycles over the 32 updates: the codes sum to 32 times mid-scale within rounding
check power_coherent {
    set sum 0
    foreach update $codes {
        incr sum [lindex $update 1]
    }
    expr {abs($sum - 32 * 511.5) < 16}
} 1

check stimulus_tstop {
    set f [open $stim/settle.spice]
    set text [read $f]
    close $f
    regexp -line {^\.param tstop=(\S+)$} $text -> tstop
    set tstop
} 2000.0n
check stimulus_listed_start {
    set f [open $stim/power.spice]
    set text [read $f]
    close $f
    regexp -line {^\.csparam listed_start=(\S+)$} $text -> start
    set start
} 2500.0n

# settle step guard: breakpoints 1 ns apart through the settling band
proc guard_times {path} {
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp {vguard step_guard 0 pwl\(([^)]*)\)} $text -> body]} {
        error "no step guard in $path"
    }
    set times {}
    foreach {t v} [string map {+ " " n e-9} $body] {
        lappend times $t
    }
    return $times
}
# largest distance between breakpoints across [from, to], counting the window's own ends
proc largest_gap {times from to} {
    set inside [list $from]
    foreach t $times {
        if {$t > $from && $t < $to} {
            lappend inside $t
        }
    }
    lappend inside $to
    set worst 0
    foreach a [lrange $inside 0 end-1] b [lrange $inside 1 end] {
        set worst [expr {max($worst, $b - $a)}]
    }
    return $worst
}
set settle_guard [guard_times $stim/settle.spice]
check guard_increasing {
    set ok 1
    foreach a [lrange $settle_guard 0 end-1] b [lrange $settle_guard 1 end] {
        if {$b <= $a} {
            set ok 0
        }
    }
    set ok
} 1
check settle_guard_band {largest_gap $settle_guard 1.5e-6 1.95e-6} 1e-9 1e-13
check settle_guard_after {expr {[lindex $settle_guard end] < 1.96e-6}} 1
set sim_guard [guard_times $stim/sim.spice]
check sim_guard_edge {largest_gap $sim_guard 12.0e-6 12.03e-6} 1e-9 1e-13
check sim_guard_between {largest_gap $sim_guard 12.04e-6 12.49e-6} 0.45e-6 1e-13
check stimulus_names {
    set f [open $stim/sim.spice]
    set names [regexp -all -inline -line {^v\w+ stim_\w+ 0 pwl\(} [read $f]]
    close $f
    llength $names
} 12
check stimulus_bad_bench {lindex [run_script $root [file join $root scripts stimulus.tcl] bogus $scratch] 0} 1

# the settle sources in ngspice: third clock rise is the first listed edge, D9 rises 125 ns earlier
set deck [file join $scratch stimulus_check.sp]
write_file $deck "* stimulus check
.param vddd=1.2
.include [file join $stim settle.spice]
rclock stim_clk 0 1meg
rdata stim_d9 0 1meg
rreset stim_rst_n 0 1meg
.tran 0.5n {tstop}
.meas tran clock_edge when v(stim_clk)=0.6 rise=3
.meas tran data_edge when v(stim_d9)=0.6 rise=1
.meas tran reset_edge when v(stim_rst_n)=0.6 rise=1
.end
"
set log [exec ngspice -b $deck 2>@1]
foreach {name expected} {clock_edge 1.5e-6 data_edge 1.375e-6 reset_edge 100e-9} {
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
    set v [expr {$t <= 1.5e-6 ? 0.0 : 10e-3 * (1 - exp(-($t - 1.5e-6) / 30e-9))}]
    lappend rows [list $t $v]
}
write_dat $scratch/settle.dat {time vdiff} $rows
check settle_post {figure [lindex [run_post settle] 1] t_settle_ns} [expr {30 * log(10 / 0.24)}] 0.01

# sim: a staircase, 1 mV LSB, +0.3 LSB at code 496 and -0.2 LSB at code 32
set updates [lrepeat 1 512]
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

# kick: counted bumps of 1 mV on g10's rise and -1.5 mV on g01's fall. The larger ones on g01
# during g10's rise, on g10 during g01's rise and on g10 at the bridge must not count.
set codes [measure::read_codes $stim/kick.codes]
set previous {}
foreach update $codes {
    lassign $update edge code groups
    set watched [split $groups ,]
    if {"g10" in $watched && $previous == 128 && $code == 640} {
        set g10_rise $edge
    }
    if {$previous == 128 && $code == 368} {
        set bridge $edge
    }
    if {"g01" in $watched && $previous == 368 && $code == 880} {
        set g01_rise $edge
    }
    if {"g01" in $watched && $previous == 880 && $code == 368} {
        set g01_fall $edge
    }
    set previous $code
}
set bumps [list vc_g10 $g10_rise 1.0e-3 vc_g01 $g10_rise 3.0e-3 vc_g01 $g01_fall -1.5e-3 \
    vc_g10 $g01_rise 5.0e-3 vc_g10 $bridge 4.0e-3]
# the moves against VDDA are the same bumps at half their height
set columns {vc_g01 vc_g10 vdda_g01 vdda_g10}
set rows {}
set record_end [expr {[lindex $codes end 0] + 500e-9}]
for {set i 0} {$i <= round($record_end / 5e-9)} {incr i} {
    set t [expr {$i * 5e-9}]
    set row [list $t]
    foreach column $columns {
        set v 0.5
        set scale [expr {[string match vdda_* $column] ? 0.5 : 1.0}]
        foreach {name edge height} $bumps {
            set distance [expr {abs($t - $edge - 20e-9)}]
            if {$name eq [string map {vdda_ vc_} $column] && $distance < 10e-9} {
                set v [expr {$v + $scale * $height * (1 - $distance / 10e-9)}]
            }
        }
        lappend row $v
    }
    lappend rows $row
}
write_dat $scratch/kick.dat [list time {*}$columns] $rows
check kick_post {figure [lindex [run_post kick] 1] dv_casc_mv} 1.5 1e-6
check kick_post_vdda {figure [lindex [run_post kick] 1] dv_casc_vdda_mv} 0.75 1e-6
write_dat $scratch/kick.dat {time vc_g10} [lmap row $rows {list [lindex $row 0] [lindex $row 2]}]
check kick_post_no_column {lindex [run_post kick] 0} 1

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

# ngspice's answers: warnings on the way to an operating point pass, failures do not
check session_gmin_dynamic {measure::session_problem "Warning: Dynamic gmin stepping failed"} 0
check session_gmin_true {measure::session_problem "Warning: True gmin stepping failed"} 0
check session_singular {measure::session_problem "Warning: singular matrix:  check node vdda"} 0
check session_title {measure::session_problem "Circuit: * a failed deck"} 0
check session_source {measure::session_problem "Warning: source stepping failed"} 1
check session_op_error {measure::session_problem "Error: The operating point could not be simulated successfully."} 1
check session_too_small {measure::session_problem "doAnalyses: TRAN:  Timestep too small"} 1
check session_gmin_inside {measure::session_problem "Note: gmin stepping failed, aborting"} 1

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
    measure::session_command session "alter vcode dc = 1"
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

# Spectrum: a full-scale sine at bin 1945 of 4096 with known spurs
proc tone {n bins amplitudes} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set k 0} {$k < $n} {incr k} {
        set v 0.0
        foreach bin $bins amplitude $amplitudes {
            set v [expr {$v + $amplitude * sin(2 * $pi * $bin * $k / $n)}]
        }
        lappend values $v
    }
    return $values
}
check sfdr_third {measure::spectrum_sfdr_db [measure::power_spectrum [tone 4096 {1945 1739} {1 1e-3}]] 1945} 60.0 0.01
check sfdr_larger_second {measure::spectrum_sfdr_db [measure::power_spectrum [tone 4096 {1945 100 900} {1 1e-3 2e-3}]] 1945} 53.979 0.01
check sfdr_larger_first {measure::spectrum_sfdr_db [measure::power_spectrum [tone 4096 {1945 100 900} {1 2e-3 1e-3}]] 1945} 53.979 0.01
check sfdr_dc_left_out {measure::spectrum_sfdr_db [measure::power_spectrum [lmap v [tone 4096 {1945 7} {1 1e-2}] {expr {$v + 0.5}}]] 1945} 40.0 0.01
check spectrum_constant {lrange [measure::power_spectrum {1 1 1 1 1 1 1 1}] 0 1} {64.0 0.0}
check_error spectrum_length {measure::power_spectrum [lrepeat 12 0.0]} {*power of two*}
check_error sfdr_bin_outside {measure::spectrum_sfdr_db [measure::power_spectrum [tone 64 {3} {1}]] 32} {*outside*}
check_error sfdr_garbled {measure::spectrum_sfdr_db [measure::power_spectrum [lreplace [tone 64 {3 5} {1 0.1}] 4 4 x]] 3} *
check_error sfdr_no_spur {measure::spectrum_sfdr_db [measure::power_spectrum [tone 64 {3} {0}]] 3} {*no signal*}

# Held output: a spur near DC keeps its size while the tone at 0.475 of the rate drops 3.5 dB
check sfdr_held {measure::spectrum_sfdr_db [measure::held_spectrum [measure::power_spectrum [tone 4096 {1945 7} {1 1e-3}]]] 1945} 56.50 0.01
check held_amplitude {measure::bin_amplitude [tone 32 {15} {1}] 15 1} 0.675791 1e-5
check average_amplitude {measure::bin_amplitude [tone 32 {15 2} {1 0.25}] 2} 0.25 1e-9
check folded_second {measure::folded_bin 15 2 32} 2
check folded_third {measure::folded_bin 15 3 32} 13

# Update means and latch openings
check window_mean_ramp {measure::window_means {0 10} {0 10} {{2 4}}} 3.0 1e-12
check window_means_two {measure::window_means {0 1 2 3} {0 4 4 0} {{0 1} {1 2}}} {2.0 4.0}
check_error window_empty {measure::window_means {0 10} {0 10} {{4 4}}} {*empty*}
check crossings_rising_only {measure::rising_crossings {0 1 2 3 4} {0 1 0 1 0} 0.5} {0.5 2.5}
check crossings_none {measure::rising_crossings {0 1 2} {1 0.8 0.9} 0.5} {}

# Least squares
check fit_exact {measure::least_squares {{1 0} {0 1} {1 1}} {2 -3 -1}} {2.0 -3.0}
check fit_residual {measure::least_squares {{1} {1}} {1 3}} {2.0}
check_error fit_short {measure::least_squares {{1 2}} {1}} {*equations*}
check_error fit_singular {measure::least_squares {{1 2} {2 4} {3 6}} {1 2 3}} {*do not fix*}
check condition_orthogonal {measure::condition_number {{1 0} {0 1}}} 1.0 1e-9
check condition_skewed {measure::condition_number {{1 0} {0 1} {1 1}}} 1.7320508 1e-6
check_error condition_zero_column {measure::condition_number {{1 0} {2 0}}} {*column 1 is zero*}

# INL against INL: a bump of 0.3 LSB at code 100, in either record
set straight {}
for {set k 0} {$k < 1024} {incr k} {
    lappend straight [expr {1e-3 * $k - 0.5}]
}
set bumped [lreplace $straight 100 100 [expr {[lindex $straight 100] + 0.3e-3}]]
check inl_gap_same {measure::inl_gap $straight $straight} 0.0 1e-9
check inl_gap_first {measure::inl_gap $bumped $straight} 0.3 1e-6
check inl_gap_second {measure::inl_gap $straight $bumped} 0.3 1e-6
check inl_profile_sign {lindex [measure::inl_profile $bumped] 100} 0.3 1e-6
check_error inl_gap_short {measure::inl_gap [lrange $straight 1 end] $straight} {*1024*}
check_error inl_profile_falling {measure::inl_profile [lreverse $straight]} {*not positive*}

# Files named by the environment
set ::env(MEASURE_TEST_FILE) [file join $cases wrdata_good.dat]
check environment_file {file tail [measure::environment_file MEASURE_TEST_FILE]} wrdata_good.dat
set ::env(MEASURE_TEST_FILE) [file join $cases none.dat]
check_error environment_missing_file {measure::environment_file MEASURE_TEST_FILE} {*no such file*}
unset ::env(MEASURE_TEST_FILE)
check_error environment_unset {measure::environment_file MEASURE_TEST_FILE} {*not set*}

# Whole files, and the model's testbench in Icarus
check read_text {string length [measure::read_text [file join $cases wrdata_good.dat]]} \
    [file size [file join $cases wrdata_good.dat]]
check_error read_text_missing {measure::read_text [file join $cases none.dat]} {*no such file*}
check model_testbench_sweep {
    measure::model_testbench $root $scratch model_test +sine=$scratch/sine.dat +samples=64 \
        +cycles=3 +sweep=$scratch/sweep.dat
    llength [split [string trim [measure::read_text $scratch/sweep.dat]] \n]
} 1024
check_error model_testbench_no_parameters {
    measure::model_testbench $root $scratch model_test +model_params=$scratch/none.txt +sine=$scratch/sine.dat
} {*vvp*cannot open*}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
