# Unary cell, group and binary bit spreads from the static transfer of all 1024 codes
# usage: tclsh scripts/spreads.tcl [LINEARITY_DAT]   (default $SIGNOFF_DIR/linearity.dat)
source [file join [file dirname [info script]] measure.tcl]

namespace eval spreads {
    variable codes 1024
    variable bits 4
}

# Output at every code, from a wrdata file with the columns code and vdiff
proc spreads::read_transfer {path} {
    variable codes
    set data [measure::read_wrdata $path]
    set code_column [measure::column $data code]
    set values [measure::column $data vdiff]
    if {[llength $code_column] != $codes} {
        error "$path: [llength $code_column] rows, expected the $codes codes"
    }
    for {set k 0} {$k < $codes} {incr k} {
        if {abs([lindex $code_column $k] - $k) > 1e-6} {
            error "$path: code [format %g [lindex $code_column $k]] in row [expr {$k + 1}], expected $k"
        }
    }
    return $values
}

proc spreads::check_transfer {values} {
    variable codes
    if {[llength $values] != $codes} {
        error "need $codes output values, got [llength $values]"
    }
}

# Output step of each unary cell. At multiples of 16 every binary bit is off, so the step from
# code 16 j to 16 (j + 1) is cell j alone.
proc spreads::unary_steps {values} {
    check_transfer $values
    set steps {}
    for {set j 0} {$j < $measure::unary_cells} {incr j} {
        lappend steps [expr {[lindex $values [expr {16 * ($j + 1)}]] - [lindex $values [expr {16 * $j}]]}]
    }
    return $steps
}

proc spreads::bit_steps {values} {
    variable bits
    check_transfer $values
    set steps {}
    for {set b 0} {$b < $bits} {incr b} {
        lappend steps [expr {[lindex $values [expr {1 << $b}]] - [lindex $values 0]}]
    }
    return $steps
}

proc spreads::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Sample standard deviation, n - 1 in the denominator
proc spreads::sigma {values} {
    set n [llength $values]
    if {$n < 2} {
        error "sigma needs two values or more, got $n"
    }
    set centre [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre) ** 2}]
    }
    return [expr {sqrt($sum / ($n - 1))}]
}

# Index of the value of largest magnitude, the first one on a tie
proc spreads::largest {values} {
    if {[llength $values] == 0} {
        error "largest of no values"
    }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {abs([lindex $values $i]) > abs([lindex $values $best])} {
            set best $i
        }
    }
    return $best
}

# Cells of each group, by logical index
proc spreads::group_members {} {
    set members [dict create]
    foreach group [measure::groups] {
        dict set members $group {}
    }
    for {set j 0} {$j < $measure::unary_cells} {incr j} {
        dict lappend members [measure::cell_group $j] $j
    }
    return $members
}

proc spreads::group_means {steps} {
    set means [dict create]
    dict for {group cells} [group_members] {
        dict set means $group [mean [lmap j $cells {lindex $steps $j}]]
    }
    return $means
}

# Each cell's step less the mean of its own group
proc spreads::within_group {steps} {
    if {[llength $steps] != $measure::unary_cells} {
        error "need $measure::unary_cells unary steps, got [llength $steps]"
    }
    set means [group_means $steps]
    set deviations {}
    for {set j 0} {$j < $measure::unary_cells} {incr j} {
        lappend deviations [expr {[lindex $steps $j] - [dict get $means [measure::cell_group $j]]}]
    }
    return $deviations
}

# Pooled one-sigma spread of the cells about their group means. Each group spends one degree of
# freedom on its own mean, so the sum of squares is divided by 63 - 8.
proc spreads::within_group_sigma {steps} {
    set sum 0.0
    foreach deviation [within_group $steps] {
        set sum [expr {$sum + $deviation ** 2}]
    }
    set freedom [expr {$measure::unary_cells - [dict size [group_members]]}]
    return [expr {sqrt($sum / $freedom)}]
}

# Figures as a list of name and value, percentages of the mean unary step
proc spreads::report {values} {
    set steps [unary_steps $values]
    set unit [mean $steps]
    if {$unit <= 0} {
        error "the mean unary step is not positive ($unit)"
    }
    set lsb [expr {([lindex $values end] - [lindex $values 0]) / 1023.0}]
    set figures [list unary_mean_lsb [expr {$unit / $lsb}]]

    lappend figures unary_sigma_pct [expr {100 * [within_group_sigma $steps] / $unit}]
    set deviations [within_group $steps]
    set worst [largest $deviations]
    lappend figures unary_worst_pct [expr {100 * [lindex $deviations $worst] / $unit}]
    lappend figures unary_worst_cell $worst

    set means [group_means $steps]
    lappend figures group_sigma_pct [expr {100 * [sigma [dict values $means]] / $unit}]
    dict for {group value} $means {
        lappend figures group_${group}_pct [expr {100 * ($value / $unit - 1)}]
    }

    set errors {}
    set b 0
    foreach step [bit_steps $values] {
        set bit_error [expr {100 * ($step / ($unit * (1 << $b) / 16.0) - 1)}]
        lappend figures bit${b}_error_pct $bit_error
        lappend errors $bit_error
        incr b
    }
    lappend figures bit_worst_error_pct [lindex $errors [largest $errors]]
    return $figures
}

proc spreads::format_report {figures} {
    set lines {}
    foreach {name value} $figures {
        if {[string is integer -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines "$name = [format %.6g $value]"
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] > 1} {
            error "usage: tclsh scripts/spreads.tcl \[LINEARITY_DAT\]"
        } elseif {[llength $argv] == 1} {
            set path [lindex $argv 0]
        } elseif {[info exists env(SIGNOFF_DIR)]} {
            set path [file join $env(SIGNOFF_DIR) linearity.dat]
        } else {
            error "give the linearity.dat file, or set SIGNOFF_DIR"
        }
        set output [spreads::format_report [spreads::report [spreads::read_transfer $path]]]
    } message]} {
        puts stderr "spreads: $message"
        exit 1
    }
    puts $output
}
