# Clock, reset and code sources for the transient benches
# usage: tclsh scripts/stimulus.tcl BENCH OUTDIR

source [file join [file dirname [info script]] measure.tcl]

namespace eval stimulus {
    variable period 500e-9
    variable edge 1e-9
    variable reset_release 100e-9
    # Updates ahead of the first listed one. Reset loads 512, so sim and power start at their
    # lead-in code, while settle and kick first step to theirs and let it settle for an update.
    variable warmup {sim 1 sim_full 4 settle 2 kick 2 power 4}

    # 15 cycles in 32 updates: 937.5 kHz, coherent, and no window needed
    variable power_cycles 15
    variable power_updates 32

    # settle: time points no further apart than this from the step's edge on
    variable guard_step 1e-9
    variable guard_span 450e-9

    # benches whose every capturing edge is guarded, and the guard's span after the edge
    variable edge_guarded {sim}
    variable edge_guard_span 30e-9
}

# Updates as a list of {code group listed}, the group being the watched one or empty
proc stimulus::sequence {bench} {
    variable warmup
    variable power_cycles
    variable power_updates
    set updates {}
    if {[dict exists $warmup $bench]} {
        set lead_in [dict get $warmup $bench]
    }
    switch -- $bench {
        sim {
            lappend updates {*}[lrepeat $lead_in {512 {} 0}]
            for {set code 494} {$code <= 514} {incr code} {
                lappend updates [list $code {} 1]
            }
            foreach code {0 1023 511 512} {
                lappend updates [list $code {} 1]
            }
        }
        sim_full {
            lappend updates {*}[lrepeat $lead_in {512 {} 0}]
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
            lappend updates {*}[lrepeat $lead_in {511 {} 0}]
            lappend updates {512 {} 1}
        }
        kick {
            set walk [kick_walk]
            lappend updates {*}[lrepeat [expr {$lead_in - 1}] [list [lindex $walk 0 0] {} 0]]
            foreach step $walk {
                lappend updates [list {*}$step 1]
            }
        }
        power {
            lappend updates {*}[lrepeat $lead_in {512 {} 0}]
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

# Shortest walk over multiples of 16 in which every group that has kick steps sees one each
# way. A step that is no kick step bridges two groups' runs; it names the groups of the next
# kick step, as the start does, and the kick figure passes over it. Returns a list of
# {code groups}.
proc stimulus::kick_walk {} {
    set groups [lmap step [measure::kick_steps] {lindex $step 0}]
    if {[llength $groups] == 0} {
        error "no kick steps in the switching order"
    }
    set codes {}
    for {set m 0} {$m < $measure::unary_cells} {incr m} {
        lappend codes [expr {16 * $m}]
    }

    # steps between the codes, each with its watched groups and the bits of what it covers
    set moves [dict create]
    foreach from $codes {
        set list {}
        foreach to $codes {
            if {$from == $to} {
                continue
            }
            set watched {}
            set bits 0
            set index 0
            foreach group $groups {
                if {[measure::is_kick_step $from $to $group]} {
                    lappend watched $group
                    set bits [expr {$bits | (1 << (2 * $index + ($to > $from)))}]
                }
                incr index
            }
            lappend list [list $to $bits [join $watched ,]]
        }
        dict set moves $from $list
    }

    # breadth-first over {code covered} from every start at once, lowest code first, and at
    # each depth kick steps before bridges
    set complete [expr {(1 << (2 * [llength $groups])) - 1}]
    set parent [dict create]
    set frontier {}
    foreach code $codes {
        dict set parent [list $code 0] {}
        lappend frontier [list $code 0]
    }
    set goal {}
    while {[llength $frontier] > 0 && $goal eq ""} {
        set next {}
        foreach bridges {0 1} {
            foreach state $frontier {
                lassign $state code covered
                foreach move [dict get $moves $code] {
                    lassign $move to bits watched
                    if {($bits == 0) != $bridges} {
                        continue
                    }
                    set reached [list $to [expr {$covered | $bits}]]
                    if {[dict exists $parent $reached]} {
                        continue
                    }
                    dict set parent $reached [list $state $watched]
                    lappend next $reached
                    if {[lindex $reached 1] == $complete && $goal eq ""} {
                        set goal $reached
                    }
                }
            }
        }
        set frontier $next
    }
    if {$goal eq ""} {
        error "no walk of kick steps watches [join $groups {, }] both ways"
    }

    set walk {}
    set state $goal
    set named ""
    while {[dict get $parent $state] ne ""} {
        lassign [dict get $parent $state] previous watched
        if {$watched ne ""} {
            set named $watched
        }
        set walk [linsert $walk 0 [list [lindex $state 0] $named]]
        set state $previous
    }
    return [linsert $walk 0 [list [lindex $state 0] $named]]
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
    variable edge_guarded
    variable edge_guard_span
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
    set guard_times {}
    if {$bench eq "settle"} {
        set steps [expr {round($guard_span / $guard_step)}]
        for {set n 0} {$n <= $steps} {incr n} {
            lappend guard_times [expr {$first_listed + $n * $guard_step}]
        }
    }

    # The latch clock's delay stage ramps slowly into an inverter some 10 ns after each
    # capturing edge, and one long step across that switching ends the run at the slow corner.
    if {$bench in $edge_guarded} {
        set steps [expr {round($edge_guard_span / $guard_step)}]
        for {set k 1} {$k < $count} {incr k} {
            for {set n 1} {$n <= $steps} {incr n} {
                lappend guard_times [expr {[capture_time $k] + $n * $guard_step}]
            }
        }
    }
    if {[llength $guard_times] > 0} {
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
