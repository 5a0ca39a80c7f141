# Clock, reset and code sources for the transient benches
# usage: tclsh scripts/stimulus.tcl BENCH OUTDIR

source [file join [file dirname [info script]] measure.tcl]

namespace eval stimulus {
    variable period 500e-9
    variable edge 1e-9
    variable reset_release 100e-9
    variable warmup 4

    # 5 cycles in 11 updates: 909 kHz, coherent, and no window needed
    variable power_cycles 5
    variable power_updates 11

    # settle: time points no further apart than this from the step's edge on
    variable guard_step 1e-9
    variable guard_span 450e-9
}

# Updates as a list of {code group listed}, the group being the watched one or empty
proc stimulus::sequence {bench} {
    variable warmup
    variable power_cycles
    variable power_updates
    set updates {}
    switch -- $bench {
        sim {
            lappend updates {*}[lrepeat $warmup {512 {} 0}]
            for {set code 494} {$code <= 514} {incr code} {
                lappend updates [list $code {} 1]
            }
            foreach code {0 1023 511 512} {
                lappend updates [list $code {} 1]
            }
        }
        sim_full {
            lappend updates {*}[lrepeat $warmup {512 {} 0}]
            for {set code 0} {$code < 1024} {incr code 16} {
                lappend updates [list $code {} 1]
            }
            lappend updates {1023 {} 1}
            for {set code 496} {$code <= 527} {incr code} {
                lappend updates [list $code {} 1]
            }
            foreach code {0 1023 511 512} {
                lappend updates [list $code {} 1]
            }
        }
        settle {
            # the step to 512 and its whole update, whose last 100 ns give the settled level
            lappend updates {*}[lrepeat $warmup {511 {} 0}]
            lappend updates {512 {} 1}
        }
        kick {
            set steps [measure::kick_steps]
            if {[llength $steps] == 0} {
                error "no kick steps in the switching order"
            }
            lappend updates {*}[lrepeat [expr {$warmup - 1}] [list [lindex $steps 0 1] {} 0]]

            # Each group's rise is held one update, and the way down to the next group's low
            # code is the fall of both groups, so four groups take eight updates.
            set codes {}
            foreach step $steps {
                lappend codes [lindex $step 1] [lindex $step 2]
            }
            set previous {}
            set directions [dict create]
            foreach code $codes {
                set watched {}
                foreach step $steps {
                    set group [lindex $step 0]
                    if {$previous eq ""} {
                        set watched [list $group]
                        break
                    }
                    if {[measure::is_kick_step $previous $code $group]} {
                        lappend watched $group
                        dict lappend directions $group [expr {$code > $previous ? "rise" : "fall"}]
                    }
                }
                if {[llength $watched] == 0} {
                    error "the kick sequence steps from $previous to $code, which no group watches"
                }
                lappend updates [list $code [join $watched ,] 1]
                set previous $code
            }

            # every group needs a rise and a fall
            foreach step $steps {
                set group [lindex $step 0]
                set seen [expr {[dict exists $directions $group] ? [dict get $directions $group] : {}}]
                if {"rise" ni $seen || "fall" ni $seen} {
                    error "the kick sequence has no rise or no fall outside group $group"
                }
            }
        }
        power {
            lappend updates {*}[lrepeat $warmup {512 {} 0}]
            set pi [expr {acos(-1)}]
            for {set n 0} {$n < $power_updates} {incr n} {
                set code [expr {round(511.5 + 511.5 * sin(2 * $pi * $power_cycles * $n / double($power_updates)))}]
                lappend updates [list $code {} 1]
            }
        }
        default {
            error "unknown bench \"$bench\" (sim, sim_full, settle, kick or power)"
        }
    }
    return $updates
}

# Capturing edge of update k
proc stimulus::capture_time {k} {
    variable period
    return [expr {$period * ($k + 1)}]
}

proc stimulus::format_time {t} {
    return [format %.1fn [expr {$t * 1e9}]]
}

# PWL breakpoints from {time level} changes, each edge centred on its time. The edge carries
# three inner points, because a breakpoint caps the step: a buffer that switches inside one long
# step through a 1 ns edge fails its Newton attempt and ends the run.
proc stimulus::pwl {name node initial changes} {
    variable edge
    set points [list 0 $initial]
    set level $initial
    foreach change $changes {
        lassign $change t new_level
        if {$new_level eq $level} {
            continue
        }
        foreach fraction {0 0.25 0.5 0.75 1} {
            set low [expr {$level eq "0" ? 0 : 1}]
            set high_end [expr {$new_level eq "0" ? 0 : 1}]
            set share [expr {(1 - $fraction) * $low + $fraction * $high_end}]
            set value [expr {$share == 0 ? 0 : $share == 1 ? "{vddd}" : "{$share*vddd}"}]
            lappend points [format %.3fn [expr {($t + ($fraction - 0.5) * $edge) * 1e9}]] $value
        }
        set level $new_level
    }

    return [pwl_source $name $node $points]
}

# PWL source toggling at each of the given times, so that each one is a breakpoint
proc stimulus::guard_source {times tstop} {
    set points [list 0 0]
    set previous 0
    set level 0
    foreach t [lsort -real -unique [lmap t $times {format %.7e $t}]] {
        if {$t <= $previous || $t >= $tstop} {
            continue
        }
        set level [expr {1 - $level}]
        lappend points [format %.3fn [expr {$t * 1e9}]] $level
        set previous $t
    }
    return [pwl_source vguard step_guard $points]
}

# A PWL voltage source to ground from a flat list of time and level, in lines of about 90
# characters
proc stimulus::pwl_source {name node points} {
    set lines [list "$name $node 0 pwl("]
    foreach {t v} $points {
        if {[string length [lindex $lines end]] > 90} {
            lappend lines "+ "
        }
        lset lines end "[lindex $lines end] $t $v"
    }
    lset lines end "[lindex $lines end] )"
    return [join $lines \n]
}

proc stimulus::write {bench outdir} {
    variable period
    variable reset_release
    variable guard_step
    variable guard_span
    set high "{vddd}"
    set updates [sequence $bench]
    set count [llength $updates]
    set tstop [capture_time $count]

    # clock high at zero, falling at 250 ns, rising at every capturing edge
    set clock_changes {}
    for {set k 0} {[capture_time $k] - $period / 2 < $tstop} {incr k} {
        lappend clock_changes [list [expr {[capture_time $k] - $period / 2}] 0]
        if {[capture_time $k] < $tstop} {
            lappend clock_changes [list [capture_time $k] $high]
        }
    }

    # Data bits change a quarter period before their capturing edge, apart from the falling
    # clock edge: a run stops more often where two events meet in one time step.
    set first_code [lindex $updates 0 0]
    set sources {}
    lappend sources [pwl vclk stim_clk $high $clock_changes]
    lappend sources [pwl vrst stim_rst_n 0 [list [list $reset_release $high]]]
    for {set b 0} {$b < 10} {incr b} {
        set changes {}
        for {set k 1} {$k < $count} {incr k} {
            set level [expr {([lindex $updates $k 0] >> $b) & 1 ? $high : 0}]
            lappend changes [list [expr {[capture_time $k] - $period / 4}] $level]
        }
        set initial [expr {($first_code >> $b) & 1 ? $high : 0}]
        lappend sources [pwl vd$b stim_d$b $initial $changes]
    }

    set first_listed {}
    for {set k 0} {$k < $count && $first_listed eq ""} {incr k} {
        if {[lindex $updates $k 2]} {
            set first_listed [capture_time $k]
        }
    }

    # The settling band is crossed once, so the step is capped there by breakpoints of a
    # source that drives only its own resistor.
    if {$bench eq "settle"} {
        set guard_times {}
        set steps [expr {round($guard_span / $guard_step)}]
        for {set n 0} {$n <= $steps} {incr n} {
            lappend guard_times [expr {$first_listed + $n * $guard_step}]
        }
        lappend sources [guard_source $guard_times $tstop] "rguard step_guard 0 1meg"
    }

    file mkdir $outdir
    set f [open [file join $outdir $bench.spice] w]
    puts $f "* $bench stimulus, generated by scripts/stimulus.tcl"
    puts $f [join $sources \n]
    puts $f ".param tstop=[format_time $tstop]"
    puts $f ".csparam tstop=[format_time $tstop]"
    puts $f ".csparam listed_start=[format_time $first_listed]"
    close $f

    set f [open [file join $outdir $bench.codes] w]
    puts $f "# $bench capture times and codes, generated by scripts/stimulus.tcl"
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $updates $k] code group listed
        if {$listed} {
            puts $f [string trimright "[format %.6e [capture_time $k]] $code $group"]
        }
    }
    close $f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/stimulus.tcl sim|sim_full|settle|kick|power OUTDIR"
        exit 2
    }
    if {[catch {stimulus::write {*}$argv} message]} {
        puts stderr "stimulus: $message"
        exit 1
    }
}
