# Measurement procs shared by the benches, the stimulus generator and the tests

namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable unary_cells 63

    # Wiring table of the switching order, read at the first use
    variable order_table [file normalize [file join [file dirname [info script]] .. spice switching_order.txt]]
    variable positions {}
}

# File named by an environment variable, as signoff gives a command bench
proc measure::environment_file {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    set path [file normalize $::env($name)]
    if {![file isfile $path]} {
        error "$name: no such file $path"
    }
    return $path
}

# Whole text of a file
proc measure::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# ngspice wrdata files

# Reads a file written by wrdata after "set wr_singlescale" and "set wr_vecnames".
# Returns a dict of column name to list of values, the scale first.
proc measure::read_wrdata {path} {
    variable number_pattern
    set text [read_text $path]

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

# Reads a .codes file from scripts/stimulus.tcl into a list of {time code groups}
proc measure::read_codes {path} {
    variable number_pattern
    set text [read_text $path]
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
    return [lindex [window_means $times $values [list [list $t_start [lindex $times end]]]] 0]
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

# INL of each code in LSB, endpoint line
proc measure::inl_profile {values} {
    if {[llength $values] != 1024} {
        error "inl_profile: need 1024 values, got [llength $values]"
    }
    set v0 [lindex $values 0]
    set lsb [expr {([lindex $values 1023] - $v0) / 1023.0}]
    if {$lsb <= 0} {
        error "inl_profile: full scale is not positive"
    }
    set profile {}
    set k 0
    foreach v $values {
        lappend profile [expr {($v - $v0) / $lsb - $k}]
        incr k
    }
    return $profile
}

# Returns {inl dnl}, each the largest magnitude in LSB, endpoint line
proc measure::inl_dnl {values} {
    set profile [inl_profile $values]
    set inl 0.0
    set dnl 0.0
    set previous {}
    foreach error $profile {
        set inl [expr {max($inl, abs($error))}]
        if {$previous ne ""} {
            set dnl [expr {max($dnl, abs($error - $previous))}]
        }
        set previous $error
    }
    return [list $inl $dnl]
}

# Matrix switching order

# Reads a wiring table of scripts/switching_order.tcl. Returns the positions {row column} of
# the unary cells 0 to 62 in switching order.
proc measure::read_order {path} {
    variable unary_cells
    set text [read_text $path]
    set lines [split $text \n]
    if {![string match "# generated by scripts/switching_order.tcl*" [lindex $lines 0]]} {
        error "$path: first line does not say the table is generated by scripts/switching_order.tcl"
    }
    set positions [lrepeat $unary_cells {}]
    set taken [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^\s*([0-9]+)\s+([0-7])\s+([0-7])\s*$} $line -> u row column]
                || $u >= $unary_cells} {
            error "$path: line $line_number is not \"unary row column\": $line"
        }
        if {$row == 7 && $column == 3} {
            error "$path: line $line_number puts unary cell $u on the binary block's slot"
        }
        if {[lindex $positions $u] ne ""} {
            error "$path: line $line_number places unary cell $u a second time"
        }
        if {[dict exists $taken "$row $column"]} {
            error "$path: line $line_number gives row $row, column $column a second cell"
        }
        dict set taken "$row $column" $u
        lset positions $u [list $row $column]
    }
    set missing [lsearch -all -exact $positions {}]
    if {[llength $missing] > 0} {
        error "$path: no position for unary cell [join $missing {, }]"
    }
    return $positions
}

# Position {row column} of logical unary cell u
proc measure::cell_position {u} {
    variable positions
    variable order_table
    variable unary_cells
    if {![string is integer -strict $u] || $u < 0 || $u >= $unary_cells} {
        error "cell_position: no unary cell $u"
    }
    if {[llength $positions] == 0} {
        set positions [read_order $order_table]
    }
    return [lindex $positions $u]
}

# Logical unary cell at a position, or -1 at the binary block's slot
proc measure::cell_at {row column} {
    variable unary_cells
    for {set u 0} {$u < $unary_cells} {incr u} {
        if {[cell_position $u] eq [list $row $column]} {
            return $u
        }
    }
    return -1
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

# Largest move of the watched groups' cascode nodes over the kick steps among the updates.
# cascodes maps each group to its VC samples at times; updates is a list of {edge code groups},
# the groups joined by commas.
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
        if {$n + 1 < $count} {
            set window_end [lindex $updates $n+1 0]
        } else {
            set window_end $record_end
        }
        foreach watched [split $group ,] {
            if {$previous_code eq "" || ![is_kick_step $previous_code $code $watched]} {
                continue
            }
            if {![dict exists $cascodes $watched]} {
                error "kick_peak: no cascode record for group $watched"
            }
            set move [peak_deviation $times [dict get $cascodes $watched] $edge $window_end]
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

    foreach line $lines {
        if {[session_problem $line]} {
            error "ngspice: \"$command\": $line"
        }
    }
    return $lines
}

# True if a line of ngspice's answer reports a failure. The deck title is printed on loading and
# may hold any word. The first Newton attempt of an operating point may warn of a singular
# matrix, and a gmin stepping may fail and hand over to the next method. An operating point that
# really fails ends in a failed source stepping or an error.
proc measure::session_problem {line} {
    if {[string match "Circuit: *" $line]} {
        return 0
    }
    if {[regexp {^Warning: (singular matrix|Dynamic gmin stepping failed|True gmin stepping failed)} $line]} {
        return 0
    }
    return [regexp -nocase {error|abort|fail|no such|not available|singular|too small|iteration limit} $line]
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

# Full scale of the static circuit in an open session: one operating point at code 0, then three
# points make-before-break to code 1023, each from the one before, which costs about half of a
# second operating point. The session's plots are destroyed afterwards.
proc measure::full_scale_span {session_name} {
    upvar 1 $session_name session
    session_command session "dc vcode 0 1.1 0.3333333333333333"
    session_command session "let full_scale_vdiff = v(outp) - v(outn)"
    session_command session "let full_scale_points = length(full_scale_vdiff)"
    session_command session "let full_scale = full_scale_vdiff\[3\] - full_scale_vdiff\[0\]"
    set points [session_value session full_scale_points]
    if {$points != 4} {
        error "the sweep from code 0 to 1023 gave $points points, expected 4"
    }
    set span [session_value session full_scale]
    session_command session "destroy all"
    return $span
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

# Spectrum and model fitting

# Compiles the model's testbench into folder/NAME.vvp and runs it with the plusargs given.
# Returns the simulator's output, which must end in the testbench's own done line.
proc measure::model_testbench {root folder name args} {
    set sources {}
    foreach source {benches/model_tb.sv model/dac_analog_model.sv model/hunt_octal_model.sv rtl/dac_logic.sv} {
        lappend sources [file join $root $source]
    }
    set binary [file join $folder $name.vvp]
    set include [file join $root model]
    if {[catch {exec iverilog -g2012 -I $include -o $binary {*}$sources} message]} {
        error "iverilog: $message"
    }
    if {[catch {exec vvp -n $binary {*}$args} output] || ![string match "*model_tb: done*" $output]} {
        error "vvp: $output"
    }
    return $output
}

# Discrete Fourier transform of a real record whose length is a power of two.
# Returns the power of each bin from 0 to N/2.
proc measure::power_spectrum {values} {
    set n [llength $values]
    if {$n < 8 || ($n & ($n - 1)) != 0} {
        error "power_spectrum: length $n is not a power of two of at least 8"
    }
    set bits [expr {int(round(log($n) / log(2)))}]

    # bit-reversed order
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set k 0} {$k < $n} {incr k} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($k >> $b) & 1)}]
        }
        lset re $reversed [expr {double([lindex $values $k])}]
    }

    # radix-2 butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos(-2 * $pi * $j / $size)}]
            set wi [expr {sin(-2 * $pi * $j / $size)}]
            for {set start $j} {$start < $n} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ar [lindex $re $start]
                set ai [lindex $im $start]
                lset re $start [expr {$ar + $tr}]
                lset im $start [expr {$ai + $ti}]
                lset re $other [expr {$ar - $tr}]
                lset im $other [expr {$ai - $ti}]
            }
        }
    }

    set power {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lappend power [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
    }
    return $power
}

# SFDR in dB from the power spectrum of a coherent record: the signal bin against the largest
# other bin, DC excluded
proc measure::spectrum_sfdr_db {power signal_bin} {
    set last [expr {[llength $power] - 1}]
    if {$signal_bin < 1 || $signal_bin >= $last} {
        error "spectrum_sfdr_db: signal bin $signal_bin is outside 1 to [expr {$last - 1}]"
    }
    set signal [lindex $power $signal_bin]
    set spur 0.0
    for {set k 1} {$k <= $last} {incr k} {
        if {$k != $signal_bin && [lindex $power $k] > $spur} {
            set spur [lindex $power $k]
        }
    }
    if {$signal <= 0 || $spur <= 0} {
        error "spectrum_sfdr_db: no signal or no spur power"
    }
    return [expr {10 * log10($signal / $spur)}]
}

# Mean of the record over each window {start end}, trapezoidal
# Mean of each listed update {capture ...} from the first latch opening after its capture to the
# next one at least half a period later; the last update ends with the record
proc measure::update_means {times vdiff clock updates period} {
    set high [tcl::mathfunc::max {*}$clock]
    set openings [rising_crossings $times $clock [expr {$high / 2}]]
    set windows {}
    foreach update $updates {
        set capture [lindex $update 0]
        set start {}
        set end {}
        foreach t $openings {
            if {$start eq "" && $t > $capture} {
                set start $t
            } elseif {$start ne "" && $end eq "" && $t > $capture + $period / 2} {
                set end $t
            }
        }
        if {$start eq ""} {
            error "power.dat: no latch opening after the capture at $capture s"
        }
        if {$end eq ""} {
            set end [lindex $times end]
        }
        lappend windows [list $start $end]
    }
    return [window_means $times $vdiff $windows]
}

proc measure::window_means {times values windows} {
    set means {}
    foreach window $windows {
        lassign $window t_start t_end
        if {$t_end <= $t_start} {
            error "window_means: empty window $t_start to $t_end"
        }
        set t_prev $t_start
        set v_prev [value_at $times $values $t_start]
        set area 0.0
        foreach t $times v $values {
            if {$t <= $t_start} {
                continue
            }
            if {$t >= $t_end} {
                break
            }
            set area [expr {$area + 0.5 * ($v + $v_prev) * ($t - $t_prev)}]
            set t_prev $t
            set v_prev $v
        }
        set v_end [value_at $times $values $t_end]
        set area [expr {$area + 0.5 * ($v_end + $v_prev) * ($t_end - $t_prev)}]
        lappend means [expr {$area / ($t_end - $t_start)}]
    }
    return $means
}

# Times at which the record crosses level going up, linearly interpolated
proc measure::rising_crossings {times values level} {
    set found {}
    set t_prev [lindex $times 0]
    set v_prev [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$v_prev < $level && $v >= $level} {
            lappend found [expr {$t_prev + ($level - $v_prev) * ($t - $t_prev) / ($v - $v_prev)}]
        }
        set t_prev $t
        set v_prev $v
    }
    return $found
}

# Products of every pair of columns of rows (the Gram matrix)
proc measure::gram {rows} {
    set n [llength [lindex $rows 0]]
    set products {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend products $line
    }
    return $products
}

# Least-squares solution of rows x = targets, by the normal equations and Gaussian elimination
proc measure::least_squares {rows targets} {
    set m [llength $rows]
    if {$m == 0 || $m != [llength $targets]} {
        error "least_squares: [llength $rows] rows and [llength $targets] targets"
    }
    set n [llength [lindex $rows 0]]
    if {$m < $n} {
        error "least_squares: $m equations for $n unknowns"
    }

    # normal equations, augmented
    set a {}
    set gram [gram $rows]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $gram $i]
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i] * $target}]
        }
        lappend line $sum
        lappend a $line
    }

    # elimination with partial pivoting
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $col]) > abs([lindex $a $pivot $col])} {
                set pivot $r
            }
        }
        set scale 0.0
        foreach value [lindex $a $pivot] {
            set scale [expr {max($scale, abs($value))}]
        }
        if {abs([lindex $a $pivot $col]) <= 1e-12 * $scale} {
            error "least_squares: the equations do not fix unknown $col"
        }
        set swap [lindex $a $col]
        lset a $col [lindex $a $pivot]
        lset a $pivot $swap
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $col} {
                continue
            }
            set factor [expr {[lindex $a $r $col] / [lindex $a $col $col]}]
            for {set c $col} {$c <= $n} {incr c} {
                lset a $r $c [expr {[lindex $a $r $c] - $factor * [lindex $a $col $c]}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $n} {incr i} {
        lappend solution [expr {[lindex $a $i $n] / [lindex $a $i $i]}]
    }
    return $solution
}

# Largest difference between two INL profiles at any code
proc measure::inl_gap {first second} {
    set a [inl_profile $first]
    set b [inl_profile $second]
    set gap 0.0
    foreach x $a y $b {
        set gap [expr {max($gap, abs($x - $y))}]
    }
    return $gap
}

# Power spectrum of the held output: each bin k of an N-point record weighted by the zero-order
# hold's (sin x / x)^2, x = pi k / N
proc measure::held_spectrum {power} {
    set n [expr {2 * ([llength $power] - 1)}]
    set pi [expr {acos(-1)}]
    set held {}
    set k 0
    foreach p $power {
        set x [expr {$pi * $k / double($n)}]
        set gain [expr {$k == 0 ? 1.0 : sin($x) / $x}]
        lappend held [expr {$p * $gain * $gain}]
        incr k
    }
    return $held
}

# Amplitude of bin k of a record, as a sine's peak (2 |X_k| / N), with the hold's gain when
# held is set
proc measure::bin_amplitude {values k {held 0}} {
    set n [llength $values]
    set pi [expr {acos(-1)}]
    set re 0.0
    set im 0.0
    set index 0
    foreach v $values {
        set phase [expr {-2 * $pi * $k * $index / double($n)}]
        set re [expr {$re + $v * cos($phase)}]
        set im [expr {$im + $v * sin($phase)}]
        incr index
    }
    set amplitude [expr {2 * hypot($re, $im) / $n}]
    if {$held && $k % $n != 0} {
        set x [expr {$pi * $k / double($n)}]
        set amplitude [expr {$amplitude * abs(sin($x) / $x)}]
    }
    return $amplitude
}

# Bin of harmonic h of bin k in an N-point record, folded into 0 to N/2
proc measure::folded_bin {k h n} {
    set bin [expr {($h * $k) % $n}]
    return [expr {$bin > $n / 2 ? $n - $bin : $bin}]
}

# Eigenvalues of a symmetric matrix (a list of rows), by cyclic Jacobi rotations
proc measure::symmetric_eigenvalues {matrix} {
    set n [llength $matrix]
    set a $matrix
    for {set sweep 0} {$sweep < 100} {incr sweep} {
        set off 0.0
        set scale 0.0
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set value [lindex $a $i $j]
                set scale [expr {$scale + $value * $value}]
                if {$i != $j} {
                    set off [expr {$off + $value * $value}]
                }
            }
        }
        if {$off <= 1e-24 * $scale} {
            break
        }
        for {set p 0} {$p < $n - 1} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $n} {incr q} {
                set apq [lindex $a $p $q]
                if {$apq == 0.0} {
                    continue
                }
                set app [lindex $a $p $p]
                set aqq [lindex $a $q $q]
                set theta [expr {0.5 * ($aqq - $app) / $apq}]
                set t [expr {($theta >= 0 ? 1.0 : -1.0) / (abs($theta) + sqrt($theta * $theta + 1))}]
                set c [expr {1.0 / sqrt($t * $t + 1)}]
                set s [expr {$t * $c}]
                for {set k 0} {$k < $n} {incr k} {
                    set akp [lindex $a $k $p]
                    set akq [lindex $a $k $q]
                    lset a $k $p [expr {$c * $akp - $s * $akq}]
                    lset a $k $q [expr {$s * $akp + $c * $akq}]
                }
                for {set k 0} {$k < $n} {incr k} {
                    set apk [lindex $a $p $k]
                    set aqk [lindex $a $q $k]
                    lset a $p $k [expr {$c * $apk - $s * $aqk}]
                    lset a $q $k [expr {$s * $apk + $c * $aqk}]
                }
            }
        }
    }
    set values {}
    for {set i 0} {$i < $n} {incr i} {
        lappend values [lindex $a $i $i]
    }
    return [lsort -real $values]
}

# Condition number of rows x, its columns scaled to unit length
proc measure::condition_number {rows} {
    set n [llength [lindex $rows 0]]
    set products [gram $rows]
    set norms {}
    for {set j 0} {$j < $n} {incr j} {
        set sum [lindex $products $j $j]
        if {$sum <= 0} {
            error "condition_number: column $j is zero"
        }
        lappend norms [expr {sqrt($sum)}]
    }
    set scaled {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j < $n} {incr j} {
            lappend line [expr {[lindex $products $i $j] / ([lindex $norms $i] * [lindex $norms $j])}]
        }
        lappend scaled $line
    }
    set values [symmetric_eigenvalues $scaled]
    set smallest [lindex $values 0]
    if {$smallest <= 0} {
        return Inf
    }
    return [expr {sqrt([lindex $values end] / $smallest)}]
}
