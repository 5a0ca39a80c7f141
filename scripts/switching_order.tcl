# Switching order of the 63 unary cells, searched by simulated annealing
# usage: tclsh scripts/switching_order.tcl ?-seed N? ?-iterations N? ?-table FILE? ?-include FILE?
#        tclsh scripts/switching_order.tcl -figures FILE

source [file join [file dirname [info script]] measure.tcl]

namespace eval order {
    variable seed 7
    variable iterations 100000
    variable start_temperature 0.3
    variable end_temperature 0.002

    # figures that the search aims below: gradients in LSB, group sensitivity in LSB per sigma
    variable targets {x 0.05 y 0.05 centre 0.05 step 0.08 group 50.0}
    variable kick_run 32

    # the column-by-column order that the array had first
    variable first_columns {0 1 4 5 6 7 2 3}
}

# Positions {row column} in switching order of the first, column-filled order
proc order::first_order {} {
    variable first_columns
    set positions {}
    foreach column $first_columns {
        for {set row 0} {$row < 8} {incr row} {
            if {$row == 7 && $column == 3} {
                continue
            }
            lappend positions [list $row $column]
        }
    }
    return $positions
}

# Unary positions of the matrix, row by row
proc order::slots {} {
    set positions {}
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            if {$row != 7 || $column != 3} {
                lappend positions [list $row $column]
            }
        }
    }
    return $positions
}

# Figures of merit

# Relative error of a cell at a position for each systematic case. Each pattern has its mean
# over the 63 unary cells taken out, because a common error is a gain error that the trim
# takes out, and the binary cells are ideal.
#   x       0.1 % from the centre of column 0 to that of column 7
#   y       the same along the rows
#   centre  0.1 % at the corner cells' centres, quadratic in the distance from the middle
#   step    0.2 % between the left and right halves
proc order::patterns {} {
    set cases {x y centre step}
    set raw [dict create]
    foreach position [slots] {
        lassign $position row column
        set dx [expr {$column - 3.5}]
        set dy [expr {$row - 3.5}]
        dict lappend raw x [expr {1e-3 * $dx / 7.0}]
        dict lappend raw y [expr {1e-3 * $dy / 7.0}]
        dict lappend raw centre [expr {1e-3 * ($dx * $dx + $dy * $dy) / 24.5}]
        dict lappend raw step [expr {$column < 4 ? -1e-3 : 1e-3}]
    }
    set patterns [dict create]
    foreach case $cases {
        set values [dict get $raw $case]
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        set errors [dict create]
        foreach position [slots] value $values {
            dict set errors $position [expr {$value - $mean}]
        }
        dict set patterns $case $errors
    }
    return $patterns
}

# Largest |INL| in LSB with an endpoint fit over the 1024 codes, each unary cell 16 LSB and the
# binary part ideal. The errors sum to zero, so the fitted line is the ideal one and the INL
# is 16 LSB times the running sum at every code from 16 m to 16 m + 15.
proc order::gradient_inl {positions errors} {
    set sum 0.0
    set worst 0.0
    foreach position $positions {
        set sum [expr {$sum + [dict get $errors $position]}]
        set worst [expr {max($worst, abs($sum))}]
    }
    return [expr {16.0 * $worst}]
}

# Worst code's INL standard deviation in LSB, for an independent relative error of one sigma
# in each of the eight bias groups, endpoint fit over the 1024 codes. At code c with n_g cells
# of group g on, group g adds (16 n_g - 16 N_g c / 1023) sigma_g. Within a run of 16 codes
# the variance is convex in c, so the first and last code of each run are enough.
proc order::group_sensitivity {positions} {
    set totals [dict create]
    foreach group [measure::groups] {
        dict set totals $group 0
    }
    foreach position $positions {
        dict incr totals [measure::group_of {*}$position]
    }
    set counts [dict map {group total} $totals {expr {0}}]
    set worst 0.0
    set cells [llength $positions]
    for {set m 0} {$m <= $cells} {incr m} {
        foreach code [list [expr {16 * $m}] [expr {16 * $m + 15}]] {
            if {$code > 1023} {
                continue
            }
            set variance 0.0
            dict for {group total} $totals {
                set inl [expr {16.0 * [dict get $counts $group] - 16.0 * $total * $code / 1023.0}]
                set variance [expr {$variance + $inl * $inl}]
            }
            set worst [expr {max($worst, $variance)}]
        }
        if {$m < $cells} {
            dict incr counts [measure::group_of {*}[lindex $positions $m]]
        }
    }
    return [expr {sqrt($worst)}]
}

# Longest run of consecutive cells in switching order that holds none of a group's cells
proc order::longest_runs {positions} {
    set runs [dict create]
    foreach group [measure::groups] {
        set run 0
        set longest 0
        foreach position $positions {
            if {[measure::group_of {*}$position] eq $group} {
                set run 0
            } else {
                incr run
                set longest [expr {max($longest, $run)}]
            }
        }
        dict set runs $group $longest
    }
    return $runs
}

# Figures of an order given as positions in switching order
proc order::figures {positions} {
    check_positions $positions
    set figures [dict create]
    dict for {case errors} [patterns] {
        dict set figures $case [gradient_inl $positions $errors]
    }
    dict set figures group [group_sensitivity $positions]
    dict set figures runs [longest_runs $positions]
    return $figures
}

proc order::check_positions {positions} {
    if {[llength $positions] != 63} {
        error "an order has 63 cells, not [llength $positions]"
    }
    if {[lsort [slots]] ne [lsort $positions]} {
        error "the order does not hold every unary position exactly once"
    }
}

# Groups in the left and in the right half that keep a run of the kick length
proc order::kick_groups {runs} {
    variable kick_run
    set left {}
    set right {}
    dict for {group run} $runs {
        if {$run >= $kick_run} {
            if {[string index $group end] eq "0"} {
                lappend left $group
            } else {
                lappend right $group
            }
        }
    }
    return [list $left $right]
}

# Search

# The search works on integer cell indices into the slot list, with the patterns, groups and
# group totals in arrays, and keeps the running sums that the cost needs in one loop.
proc order::cost {sequence} {
    variable error_x
    variable error_y
    variable error_centre
    variable error_step
    variable group_index
    variable group_weight
    variable kick_run
    variable scale

    set sx 0.0
    set sy 0.0
    set sc 0.0
    set ss 0.0
    set wx 0.0
    set wy 0.0
    set wc 0.0
    set ws 0.0
    set squares 0
    set cross 0.0
    set weights_squared $scale(weights_squared)
    set worst_variance 0.0
    set count {0 0 0 0 0 0 0 0}
    set last {-1 -1 -1 -1 -1 -1 -1 -1}
    set gap {0 0 0 0 0 0 0 0}
    set m 0
    foreach cell $sequence {
        # group variance at codes 16 m and 16 m + 15, before cell m turns on
        foreach code [list [expr {16 * $m}] [expr {16 * $m + 15}]] {
            set variance [expr {256.0 * $squares - 32.0 * $code * $cross + $code * $code * $weights_squared}]
            if {$variance > $worst_variance} {
                set worst_variance $variance
            }
        }

        set g $group_index($cell)
        set n [lindex $count $g]
        set squares [expr {$squares + 2 * $n + 1}]
        set cross [expr {$cross + $group_weight($g)}]
        lset count $g [expr {$n + 1}]
        set run [expr {$m - [lindex $last $g] - 1}]
        if {$run > [lindex $gap $g]} {
            lset gap $g $run
        }
        lset last $g $m

        set sx [expr {$sx + $error_x($cell)}]
        set sy [expr {$sy + $error_y($cell)}]
        set sc [expr {$sc + $error_centre($cell)}]
        set ss [expr {$ss + $error_step($cell)}]
        set wx [expr {max($wx, abs($sx))}]
        set wy [expr {max($wy, abs($sy))}]
        set wc [expr {max($wc, abs($sc))}]
        set ws [expr {max($ws, abs($ss))}]
        incr m
    }
    foreach code {1008 1023} {
        set variance [expr {256.0 * $squares - 32.0 * $code * $cross + $code * $code * $weights_squared}]
        set worst_variance [expr {max($worst_variance, $variance)}]
    }

    # runs that reach the last cell
    set left 0
    set right 0
    for {set g 0} {$g < 8} {incr g} {
        set run [expr {max([lindex $gap $g], $m - [lindex $last $g] - 1)}]
        if {$g % 2 == 0} {
            set left [expr {max($left, $run)}]
        } else {
            set right [expr {max($right, $run)}]
        }
    }
    set shortfall [expr {max(0, $kick_run - $left) + max(0, $kick_run - $right)}]

    set figures [list [expr {16.0 * $wx / $scale(x)}] [expr {16.0 * $wy / $scale(y)}] \
        [expr {16.0 * $wc / $scale(centre)}] [expr {16.0 * $ws / $scale(step)}] \
        [expr {sqrt(max(0.0, $worst_variance)) / $scale(group)}]]
    set cost [expr {[tcl::mathfunc::max {*}$figures] + 0.25 * [tcl::mathop::+ {*}$figures] / 5.0
        + 0.1 * $shortfall}]
    return [list $cost [expr {$shortfall == 0}]]
}

proc order::prepare {} {
    variable error_x
    variable error_y
    variable error_centre
    variable error_step
    variable group_index
    variable group_weight
    variable scale
    variable targets

    set patterns [patterns]
    set groups [measure::groups]
    set totals [lrepeat 8 0]
    set index 0
    foreach position [slots] {
        foreach case {x y centre step} {
            set error_${case}($index) [dict get $patterns $case $position]
        }
        set g [lsearch -exact $groups [measure::group_of {*}$position]]
        set group_index($index) $g
        lset totals $g [expr {[lindex $totals $g] + 1}]
        incr index
    }
    set weights_squared 0.0
    for {set g 0} {$g < 8} {incr g} {
        set group_weight($g) [expr {16.0 * [lindex $totals $g] / 1023.0}]
        set weights_squared [expr {$weights_squared + $group_weight($g) ** 2}]
    }
    set scale(weights_squared) $weights_squared
    dict for {name value} $targets {
        set scale($name) $value
    }
}

# Simulated annealing over the order: a move exchanges two cells, or moves one cell to another
# place in the order. The temperature falls geometrically over a fixed count of moves.
proc order::search {seed iterations} {
    variable start_temperature
    variable end_temperature
    prepare
    expr {srand($seed)}

    set current {}
    set slots [slots]
    foreach position [first_order] {
        lappend current [lsearch -exact $slots $position]
    }
    lassign [cost $current] current_cost feasible
    set best {}
    set best_cost Inf
    if {$feasible} {
        set best $current
        set best_cost $current_cost
    }

    set ratio [expr {pow($end_temperature / $start_temperature, 1.0 / $iterations)}]
    set temperature $start_temperature
    for {set n 0} {$n < $iterations} {incr n} {
        set i [expr {int(rand() * 63)}]
        set j [expr {int(rand() * 62)}]
        if {$j >= $i} {
            incr j
        }
        set trial $current
        if {rand() < 0.5} {
            lset trial $i [lindex $current $j]
            lset trial $j [lindex $current $i]
        } else {
            set cell [lindex $trial $i]
            set trial [linsert [lreplace $trial $i $i] $j $cell]
        }
        lassign [cost $trial] trial_cost feasible
        set delta [expr {$trial_cost - $current_cost}]
        if {$delta <= 0 || rand() < exp(-$delta / $temperature)} {
            set current $trial
            set current_cost $trial_cost
            if {$feasible && $trial_cost < $best_cost} {
                set best $trial
                set best_cost $trial_cost
            }
        }
        set temperature [expr {$temperature * $ratio}]
    }
    if {$best eq ""} {
        error "the search found no order with a kick run in both halves"
    }
    return [lmap index $best {lindex $slots $index}]
}

# Output

proc order::write_table {path positions seed iterations} {
    set f [open $path w]
    puts $f "# generated by scripts/switching_order.tcl (seed $seed, $iterations iterations), do not edit"
    puts $f "# unary row column"
    set u 0
    foreach position $positions {
        puts $f "$u [join $position { }]"
        incr u
    }
    close $f
}

proc order::write_include {path positions seed iterations} {
    set f [open $path w]
    puts $f "// generated by scripts/switching_order.tcl (seed $seed, $iterations iterations), do not edit"
    foreach {name index} {cell_row 0 cell_column 1} {
        puts $f ""
        puts $f "function automatic int $name\(int u);"
        puts $f "  case (u)"
        set u 0
        foreach position $positions {
            puts $f "    $u: return [lindex $position $index];"
            incr u
        }
        puts $f "    default: return -1;"
        puts $f "  endcase"
        puts $f "endfunction"
    }
    close $f
}

proc order::print_figures {label positions} {
    set figures [figures $positions]
    lassign [kick_groups [dict get $figures runs]] left right
    puts [format "%-6s x %.4f  y %.4f  centre %.4f  step %.4f LSB  group %.1f LSB/sigma  kick runs: left %s, right %s" \
        $label [dict get $figures x] [dict get $figures y] [dict get $figures centre] \
        [dict get $figures step] [dict get $figures group] \
        [expr {$left eq "" ? "none" : [join $left ,]}] [expr {$right eq "" ? "none" : [join $right ,]}]]
}

proc order::main {arguments} {
    variable seed
    variable iterations
    set root [file normalize [file join [file dirname [info script]] ..]]
    set table [file join $root spice switching_order.txt]
    set include [file join $root model switching_order.svh]
    set usage "usage: tclsh scripts/switching_order.tcl ?-seed N? ?-iterations N? ?-table FILE? ?-include FILE?\n       tclsh scripts/switching_order.tcl -figures FILE"

    set figures_only ""
    foreach {option value} $arguments {
        switch -- $option {
            -seed { set seed $value }
            -iterations { set iterations $value }
            -table { set table $value }
            -include { set include $value }
            -figures { set figures_only $value }
            default { error $usage }
        }
    }
    if {[llength $arguments] % 2 != 0 || ![string is integer -strict $seed]
            || ![string is integer -strict $iterations] || $iterations < 1} {
        error $usage
    }

    print_figures first [first_order]
    if {$figures_only ne ""} {
        print_figures table [measure::read_order $figures_only]
        return
    }

    set start [clock milliseconds]
    set positions [search $seed $iterations]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    print_figures new $positions
    puts "seed $seed, $iterations iterations, [format %.1f $seconds] s"
    write_table $table $positions $seed $iterations
    write_include $include $positions $seed $iterations
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {order::main $argv} message]} {
        puts stderr "switching_order: $message"
        exit 1
    }
}
