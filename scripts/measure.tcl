# Measurement procs shared by the benches, the stimulus generator and the tests

namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Physical column of each logical unary column, in switching order
    variable column_order {0 1 4 5 6 7 2 3}
    variable unary_cells 63
}

# ngspice wrdata files

# Reads a file written by wrdata after "set wr_singlescale" and "set wr_vecnames".
# Returns a dict of column name to list of values, the scale first.
proc measure::read_wrdata {path} {
    variable number_pattern
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    set text [read $f]
    close $f

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "$path: no data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "$path: header has fewer than two columns"
    }
    if {[llength [lsort -unique $names]] != $width} {
        error "$path: repeated column name in header"
    }
    foreach name $names {
        if {[regexp $number_pattern $name]} {
            error "$path: header line is missing (first line is numeric)"
        }
    }

    set columns [lrepeat $width {}]
    set row_number 1
    set previous {}
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: line $row_number has [llength $fields] fields, header has $width"
        }
        for {set i 0} {$i < $width} {incr i} {
            set field [lindex $fields $i]
            if {![regexp $number_pattern $field]} {
                error "$path: line $row_number: \"$field\" is not a number"
            }
            lset columns $i end+1 [expr {double($field)}]
        }
        set scale [lindex $fields 0]
        if {$previous ne "" && $scale <= $previous} {
            error "$path: line $row_number: scale does not increase ($scale after $previous)"
        }
        set previous $scale
    }

    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

proc measure::column {data name} {
    if {![dict exists $data $name]} {
        error "no column \"$name\" (have [dict keys $data])"
    }
    return [dict get $data $name]
}

proc measure::scale {data} {
    return [lindex [dict values $data] 0]
}

# Reads a .codes file from scripts/stimulus.tcl into a list of {time code group}
proc measure::read_codes {path} {
    variable number_pattern
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set updates {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields t code group
        if {[llength $fields] > 3 || ![regexp $number_pattern $t] || ![regexp {^[0-9]+$} $code]
                || $code < 0 || $code > 1023} {
            error "$path: line $line_number is not \"time code \[group\]\": $line"
        }
        lappend updates [list $t $code $group]
    }
    if {[llength $updates] == 0} {
        error "$path: no updates"
    }
    return $updates
}

# Waveform access

proc measure::value_at {times values t} {
    set n [llength $times]
    if {$n == 0 || $n != [llength $values]} {
        error "value_at: empty record or length mismatch"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} {
        error "value_at: time $t is outside the record ($first to $last)"
    }
    if {$n == 1} {
        return [lindex $values 0]
    }

    # binary search for times(lo) <= t <= times(hi)
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set t0 [lindex $times $lo]
    set t1 [lindex $times $hi]
    set v0 [lindex $values $lo]
    set v1 [lindex $values $hi]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Time-weighted mean of the record between t_start and its end
proc measure::tail_mean {times values t_start} {
    set t_end [lindex $times end]
    if {$t_start >= $t_end} {
        error "tail_mean: empty window"
    }
    set t_prev $t_start
    set v_prev [value_at $times $values $t_start]
    set area 0.0
    foreach t $times v $values {
        if {$t <= $t_start} {
            continue
        }
        set area [expr {$area + 0.5 * ($v + $v_prev) * ($t - $t_prev)}]
        set t_prev $t
        set v_prev $v
    }
    return [expr {$area / ($t_end - $t_start)}]
}

# Largest |v - v(t_start)| over t_start .. t_end
proc measure::peak_deviation {times values t_start t_end} {
    set reference [value_at $times $values $t_start]
    set peak [expr {abs([value_at $times $values $t_end] - $reference)}]
    foreach t $times v $values {
        if {$t > $t_start && $t < $t_end} {
            set deviation [expr {abs($v - $reference)}]
            if {$deviation > $peak} {
                set peak $deviation
            }
        }
    }
    return $peak
}

# Settling time in seconds from the edge to the last exit from +/-0.5 LSB of the final value
proc measure::settling_time {times values edge lsb} {
    if {$lsb <= 0} {
        error "settling_time: LSB must be positive"
    }
    set t_end [lindex $times end]
    if {$edge < [lindex $times 0] || $t_end - $edge < 200e-9} {
        error "settling_time: the record after the edge is shorter than 200 ns"
    }
    set final [tail_mean $times $values [expr {$t_end - 100e-9}]]
    set band [expr {0.5 * $lsb}]

    # points from the edge on, the edge itself interpolated
    set ts [list $edge]
    set vs [list [value_at $times $values $edge]]
    foreach t $times v $values {
        if {$t > $edge} {
            lappend ts $t
            lappend vs $v
        }
    }

    set last_out -1
    for {set i 0} {$i < [llength $ts]} {incr i} {
        if {abs([lindex $vs $i] - $final) > $band} {
            set last_out $i
        }
    }
    if {$last_out < 0} {
        return 0.0
    }
    if {$last_out == [llength $ts] - 1} {
        error "settling_time: the output is outside the band at the end of the record"
    }

    set t0 [lindex $ts $last_out]
    set v0 [lindex $vs $last_out]
    set t1 [lindex $ts $last_out+1]
    set v1 [lindex $vs $last_out+1]
    if {$v0 > $final} {
        set bound [expr {$final + $band}]
    } else {
        set bound [expr {$final - $band}]
    }
    set crossing [expr {$t0 + ($bound - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
    return [expr {$crossing - $edge}]
}

# Static accuracy

# Largest distance from the endpoint line in LSB, from a list of {code value} pairs.
# Codes 0 and 1023 may appear more than once; their means set the line.
proc measure::max_error {pairs} {
    set sums [dict create]
    foreach pair $pairs {
        lassign $pair code value
        dict lappend sums $code $value
    }
    foreach end {0 1023} {
        if {![dict exists $sums $end]} {
            error "max_error: no value at code $end"
        }
        set samples [dict get $sums $end]
        set mean($end) [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
    }
    set lsb [expr {($mean(1023) - $mean(0)) / 1023.0}]
    if {$lsb <= 0} {
        error "max_error: full scale is not positive"
    }

    set worst 0.0
    foreach pair $pairs {
        lassign $pair code value
        set deviation [expr {abs($value - $mean(0) - $code * $lsb) / $lsb}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# Returns {inl dnl}, each the largest magnitude in LSB, endpoint line
proc measure::inl_dnl {values} {
    if {[llength $values] != 1024} {
        error "inl_dnl: need 1024 values, got [llength $values]"
    }
    set v0 [lindex $values 0]
    set lsb [expr {([lindex $values 1023] - $v0) / 1023.0}]
    if {$lsb <= 0} {
        error "inl_dnl: full scale is not positive"
    }

    set inl 0.0
    set dnl 0.0
    for {set k 0} {$k < 1024} {incr k} {
        set v [lindex $values $k]
        set inl_k [expr {abs(($v - $v0) / $lsb - $k)}]
        if {$inl_k > $inl} {
            set inl $inl_k
        }
        if {$k > 0} {
            set dnl_k [expr {abs(($v - [lindex $values $k-1]) / $lsb - 1.0)}]
            if {$dnl_k > $dnl} {
                set dnl $dnl_k
            }
        }
    }
    return [list $inl $dnl]
}

# Matrix switching order

# Position {row column} of logical unary cell u
proc measure::cell_position {u} {
    variable column_order
    variable unary_cells
    if {![string is integer -strict $u] || $u < 0 || $u >= $unary_cells} {
        error "cell_position: no unary cell $u"
    }
    return [list [expr {$u % 8}] [lindex $column_order [expr {$u / 8}]]]
}

proc measure::group_of {row column} {
    if {$row < 0 || $row > 7 || $column < 0 || $column > 7} {
        error "group_of: no position ($row, $column)"
    }
    return "g[expr {$row / 2}][expr {$column / 4}]"
}

proc measure::cell_group {u} {
    return [group_of {*}[cell_position $u]]
}

proc measure::groups {} {
    set names {}
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 2} {incr j} {
            lappend names "g$i$j"
        }
    }
    return $names
}

proc measure::unary_on {code} {
    variable unary_cells
    if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
        error "unary_on: code $code out of range"
    }
    set cells {}
    for {set u 0} {$u < $unary_cells && $u < ($code >> 4)} {incr u} {
        lappend cells $u
    }
    return $cells
}

# Unary cells that change state between two codes
proc measure::unary_switched {code_a code_b} {
    set on_a [unary_on $code_a]
    set on_b [unary_on $code_b]
    set longer [expr {[llength $on_a] > [llength $on_b] ? $on_a : $on_b}]
    return [lrange $longer [expr {min([llength $on_a], [llength $on_b])}] end]
}

# For each group, the widest step between multiples of 16 that switches 32 or more unary
# cells outside the group and none inside. Returns a list of {group low_code high_code}.
proc measure::kick_steps {} {
    variable unary_cells
    set steps {}
    foreach group [groups] {
        set best {}
        set best_width 0

        # a step from 16*m1 to 16*m2 switches cells m1 .. m2-1
        for {set m1 0} {$m1 < $unary_cells} {incr m1} {
            set m2 $m1
            while {$m2 < $unary_cells && [cell_group $m2] ne $group} {
                incr m2
            }
            set width [expr {$m2 - $m1}]
            if {$width >= 32 && $width > $best_width} {
                set best_width $width
                set best [list $group [expr {16 * $m1}] [expr {16 * $m2}]]
            }
        }
        if {$best ne {}} {
            lappend steps $best
        }
    }
    return $steps
}

# True if going from code_a to code_b switches 32 or more unary cells, none of them in group
proc measure::is_kick_step {code_a code_b group} {
    set switched [unary_switched $code_a $code_b]
    if {[llength $switched] < 32} {
        return 0
    }
    foreach u $switched {
        if {[cell_group $u] eq $group} {
            return 0
        }
    }
    return 1
}

# Largest move of the watched group's cascode node over the kick steps among the updates.
# cascodes maps each group to its VC samples at times; updates is a list of {edge code group}.
proc measure::kick_peak {times cascodes updates} {
    set record_end [lindex $times end]
    set worst 0.0
    set steps 0
    set previous_code {}
    set previous_edge {}
    set count [llength $updates]
    for {set n 0} {$n < $count} {incr n} {
        lassign [lindex $updates $n] edge code group
        if {$group eq ""} {
            error "kick_peak: update at $edge names no group"
        }
        if {$previous_edge ne "" && $edge <= $previous_edge} {
            error "kick_peak: update at $edge does not follow the one at $previous_edge"
        }

        # The next update may switch cells inside the watched group, so the window of a step
        # closes at the next capturing edge.
        if {$previous_code ne "" && [is_kick_step $previous_code $code $group]} {
            if {![dict exists $cascodes $group]} {
                error "kick_peak: no cascode record for group $group"
            }
            if {$n + 1 < $count} {
                set window_end [lindex $updates $n+1 0]
            } else {
                set window_end $record_end
            }
            set move [peak_deviation $times [dict get $cascodes $group] $edge $window_end]
            set worst [expr {max($worst, $move)}]
            incr steps
        }
        set previous_code $code
        set previous_edge $edge
    }
    if {$steps == 0} {
        error "kick_peak: no kick step among the updates"
    }
    return $worst
}

# Trim search

# Successive approximation over the five trim bits against a target full scale.
# measure_command is a command prefix called with a trim code 0..31; full scale rises with it.
# Returns {code value} of the code whose full scale is nearest the target.
proc measure::trim_search {measure_command target} {
    set cache [dict create]
    set search_code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$search_code | (1 << $bit)}]
        if {[trim_measure $measure_command cache $trial] <= $target} {
            set search_code $trial
        }
    }

    set best $search_code
    set best_value [trim_measure $measure_command cache $search_code]
    if {$search_code < 31} {
        set neighbour [expr {$search_code + 1}]
        set neighbour_value [trim_measure $measure_command cache $neighbour]
        if {abs($neighbour_value - $target) < abs($best_value - $target)} {
            set best $neighbour
            set best_value $neighbour_value
        }
    }
    return [list $best $best_value]
}

proc measure::trim_measure {measure_command cache_name code} {
    variable number_pattern
    upvar 1 $cache_name cache
    if {![dict exists $cache $code]} {
        set value [{*}$measure_command $code]
        if {![regexp $number_pattern $value]} {
            error "trim_search: measurement at trim code $code returned \"$value\""
        }
        dict set cache $code $value
    }
    return [dict get $cache $code]
}

# ngspice session in pipe mode

# Opens one interactive ngspice session on a deck, in the given folder.
# Returns a session handle for the procs below.
proc measure::session_open {deck {folder .} {timeout_s 600}} {
    set here [pwd]
    cd $folder
    try {
        set chan [open [list |ngspice -p $deck 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $chan -buffering line -blocking 1 -translation lf
    set session [dict create chan $chan marker 0 timeout_ms [expr {int($timeout_s * 1000)}]]
    session_command session "set noaskquit"
    return $session
}

# Runs one command and returns its output lines. Fails on any error text, a timeout or a
# session that has ended.
proc measure::session_command {session_name command} {
    upvar 1 $session_name session
    set chan [dict get $session chan]
    dict incr session marker
    set marker "@@end-of-command-[dict get $session marker]"

    if {[catch {
        puts $chan $command
        puts $chan "echo $marker"
        flush $chan
    } message]} {
        error "ngspice session ended (while sending \"$command\"): $message"
    }

    set lines {}
    set deadline [expr {[clock milliseconds] + [dict get $session timeout_ms]}]
    while 1 {
        set line [session_read_line $chan $deadline $command]
        regsub {^(ngspice \d+ -> )+} $line {} line
        if {$line eq $marker} {
            break
        }
        if {$line ne $command && $line ne "echo $marker"} {
            lappend lines $line
        }
    }

    # the deck title is printed on loading and may hold any word
    foreach line $lines {
        if {[string match "Circuit: *" $line]} {
            continue
        }

        # The first Newton attempt of an operating point may warn of a singular matrix before
        # gmin stepping solves it. An operating point that really fails is reported as an error.
        if {[string match "Warning: singular matrix*" $line]} {
            continue
        }
        if {[regexp -nocase {error|abort|fail|no such|not available|singular|too small|iteration limit} $line]} {
            error "ngspice: \"$command\": $line"
        }
    }
    return $lines
}

# Blocking reads cannot time out in Tcl, so the line is collected with fileevent and a timer
proc measure::session_read_line {chan deadline command} {
    variable session_event
    fconfigure $chan -blocking 0
    set line ""
    while 1 {
        set status [gets $chan line]
        if {$status >= 0} {
            break
        }
        if {[eof $chan]} {
            fconfigure $chan -blocking 1
            error "ngspice session ended during \"$command\""
        }
        set wait_ms [expr {$deadline - [clock milliseconds]}]
        if {$wait_ms <= 0} {
            fconfigure $chan -blocking 1
            error "ngspice gave no answer in time to \"$command\""
        }
        set session_event ""
        set timer [after $wait_ms [list set [namespace current]::session_event timeout]]
        fileevent $chan readable [list set [namespace current]::session_event readable]
        vwait [namespace current]::session_event
        fileevent $chan readable {}
        after cancel $timer
    }
    fconfigure $chan -blocking 1
    return $line
}

# Value of one expression, as printed by "print"
proc measure::session_value {session_name expression} {
    variable number_pattern
    upvar 1 $session_name session
    set lines [session_command session "print $expression"]
    foreach line $lines {
        if {[regexp {^\s*\S+\s*=\s*(\S+)\s*$} $line -> value] && [regexp $number_pattern $value]} {
            return [expr {double($value)}]
        }
    }
    error "ngspice: no value for \"$expression\" (got: [join $lines { | }])"
}

proc measure::session_close {session_name} {
    upvar 1 $session_name session
    set chan [dict get $session chan]
    catch {
        puts $chan "quit"
        flush $chan
    }
    catch {
        fconfigure $chan -blocking 1
        read $chan
    }
    if {[catch {close $chan} message]} {
        error "ngspice session did not end cleanly: $message"
    }
}

# Ends a session that may be busy or stuck
proc measure::session_kill {session_name} {
    upvar 1 $session_name session
    set chan [dict get $session chan]
    foreach process [pid $chan] {
        catch {exec kill $process}
    }
    catch {close $chan}
}
