# Wiring check of the hand-written levels against the matrix switching order
# usage: tclsh scripts/trace_wiring.tcl ?-spice DIR? ?-build DIR? ?-list?

source [file join [file dirname [info script]] measure.tcl]

namespace eval wiring {
    variable top hunt_octal
    variable name_pattern {^[a-z0-9_.#:<>\[\]!-]+$}
}

# Netlist reading

# Lines of a SPICE file as {line_number text}, continuations joined and comments dropped
proc wiring::logical_lines {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    set text [read $f]
    close $f

    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        if {[regexp {[^\t\r\x20-\x7e]} $raw]} {
            error "$path:$number: unreadable characters"
        }
        regsub {\s[;$].*$} $raw {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path:$number: continuation with no line to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Subcircuits of a file: name -> {file line ports instances}, each instance a dict of
# name, nodes, subckt and line. Other elements are only checked for two nodes.
proc wiring::read_subckts {path} {
    variable name_pattern
    set subckts [dict create]
    set current ""
    foreach entry [logical_lines $path] {
        lassign $entry number line
        set where "$path:$number"
        set tokens [regexp -all -inline {\S+} [string tolower $line]]
        set head [lindex $tokens 0]

        if {$head eq ".subckt"} {
            if {$current ne ""} {
                error "$where: .subckt inside .subckt $current"
            }
            set current [lindex $tokens 1]
            if {$current eq "" || ![regexp $name_pattern $current]} {
                error "$where: .subckt without a usable name"
            }
            if {[dict exists $subckts $current]} {
                error "$where: $current is defined twice"
            }
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {$token eq "params:" || [string match *=* $token]} {
                    break
                }
                if {![regexp $name_pattern $token]} {
                    error "$where: \"$token\" is not a port name"
                }
                lappend ports $token
            }
            if {[llength [lsort -unique $ports]] != [llength $ports]} {
                error "$where: $current lists a port twice"
            }
            dict set subckts $current [dict create file $path line $number ports $ports instances {}]
            set names [dict create]
            continue
        }
        if {$head eq ".ends"} {
            if {$current eq ""} {
                error "$where: .ends outside any .subckt"
            }
            if {[llength $tokens] > 1 && [lindex $tokens 1] ne $current} {
                error "$where: .ends [lindex $tokens 1] closes .subckt $current"
            }
            set current ""
            continue
        }
        if {[string index $head 0] eq "."} {
            continue
        }

        if {$current eq ""} {
            error "$where: \"$head\" outside any .subckt"
        }
        if {![regexp {^[a-z]} $head] || ![regexp $name_pattern $head]} {
            error "$where: \"$head\" is not an element name"
        }
        if {[dict exists $names $head]} {
            error "$where: $head appears twice in $current"
        }
        dict set names $head 1
        if {[string index $head 0] eq "x"} {
            set words {}
            foreach token [lrange $tokens 1 end] {
                if {$token eq "params:" || [string match *=* $token]} {
                    break
                }
                lappend words $token
            }
        } else {
            set words [lrange $tokens 1 2]
        }
        foreach word $words {
            if {![regexp $name_pattern $word]} {
                error "$where: \"$word\" is not a node name"
            }
        }
        if {[llength $words] < 2} {
            error "$where: $head has too few nodes"
        }
        if {[string index $head 0] eq "x"} {
            set instances [dict get $subckts $current instances]
            lappend instances [dict create name $head nodes [lrange $words 0 end-1] \
                subckt [lindex $words end] line $number]
            dict set subckts $current instances $instances
        }
    }
    if {$current ne ""} {
        error "$path: .subckt $current has no .ends"
    }
    return $subckts
}

# Reads the hand-written levels from the top down, each from spice_dir/<name>.spice, and the
# port order of every leaf block from its generated netlist under build_dir.
# Returns {levels leaves}: level name -> definition, leaf name -> ports.
proc wiring::load {spice_dir build_dir} {
    variable top
    set levels [dict create]
    set leaves [dict create]
    set wanted [list $top]
    while {[llength $wanted] > 0} {
        set wanted [lassign $wanted name]
        if {[dict exists $levels $name] || [dict exists $leaves $name]} {
            continue
        }

        set level [file join $spice_dir $name.spice]
        if {[file exists $level]} {
            set definitions [read_subckts $level]
            if {![dict exists $definitions $name]} {
                error "$level: no .subckt $name"
            }
            dict for {defined definition} $definitions {
                if {[dict exists $levels $defined]} {
                    error "$level: $defined is also defined in [dict get $levels $defined file]"
                }
                dict set levels $defined $definition
                foreach instance [dict get $definition instances] {
                    lappend wanted [dict get $instance subckt]
                }
            }
            continue
        }

        set found 0
        foreach folder {cells logic} {
            set netlist [file join $build_dir $folder $name.spice]
            if {[file exists $netlist]} {
                set definitions [read_subckts $netlist]
                if {![dict exists $definitions $name]} {
                    error "$netlist: no .subckt $name"
                }
                dict set leaves $name [dict get $definitions $name ports]
                set found 1
                break
            }
        }
        if {!$found} {
            error "no netlist of $name in $spice_dir, $build_dir/cells or $build_dir/logic\
                (the generated ones come from make netlists)"
        }
    }
    return [list $levels $leaves]
}

# Flattening

# Expands a level into a list of leaf instances, each a dict of path, type and pins (port ->
# flat net). A net is named by the highest level that it reaches, with its path.
proc wiring::flatten {levels leaves name path nets} {
    set definition [dict get $levels $name]
    set found {}
    foreach instance [dict get $definition instances] {
        set subckt [dict get $instance subckt]
        set instance_path [string trimleft "$path.[dict get $instance name]" .]
        set where "[dict get $definition file]:[dict get $instance line]"

        set flat {}
        foreach node [dict get $instance nodes] {
            if {[dict exists $nets $node]} {
                lappend flat [dict get $nets $node]
            } elseif {$node in {0 gnd}} {
                lappend flat 0
            } else {
                lappend flat [string trimleft "$path.$node" .]
            }
        }

        if {[dict exists $levels $subckt]} {
            set ports [dict get $levels $subckt ports]
        } else {
            set ports [dict get $leaves $subckt]
        }
        if {[llength $flat] != [llength $ports]} {
            error "$where: [dict get $instance name] has [llength $flat] nodes,\
                $subckt has [llength $ports] ports"
        }
        set pins [dict create]
        foreach port $ports net $flat {
            dict set pins $port $net
        }

        if {[dict exists $levels $subckt]} {
            lappend found {*}[flatten $levels $leaves $subckt $instance_path $pins]
        } else {
            lappend found [dict create path $instance_path type $subckt pins $pins]
        }
    }
    return $found
}

proc wiring::local_name {path} {
    return [lindex [split $path .] end]
}

# Checks

proc wiring::mismatch {text} {
    variable mismatches
    lappend mismatches $text
}

# Leaf indices of a type with the given port on a net
proc wiring::on_net {net type port} {
    variable flat
    variable by_net
    set found {}
    if {[dict exists $by_net $net]} {
        foreach pin [dict get $by_net $net] {
            lassign $pin index pin_port
            if {$pin_port eq $port && [dict get [lindex $flat $index] type] eq $type} {
                lappend found $index
            }
        }
    }
    return $found
}

proc wiring::leaf {index} {
    variable flat
    return [lindex $flat $index]
}

proc wiring::pin {index port} {
    return [dict get [leaf $index] pins $port]
}

proc wiring::names {indices} {
    return [join [lmap index $indices {local_name [dict get [leaf $index] path]}] ", "]
}

# Cells with either switch port on the latch's SWP net, each checked against both latch outputs
proc wiring::latch_cells {label latch} {
    set swp [pin $latch swp]
    set swn [pin $latch swn]
    set cells {}
    foreach type {cell_unary cell_binary} {
        foreach port {swp swn} {
            lappend cells {*}[on_net $swp $type $port]
        }
    }
    foreach cell $cells {
        set nets [list [pin $cell swp] [pin $cell swn]]
        if {$nets eq [list $swn $swp]} {
            mismatch "$label: [names $cell] has SWP and SWN exchanged against [names $latch]"
        } elseif {$nets ne [list $swp $swn]} {
            mismatch "$label: [names $cell] takes SWP from [lindex $nets 0] and SWN from\
                [lindex $nets 1], [names $latch] drives $swp and $swn"
        }
    }
    return $cells
}

# Bias group of a cell from its VG and VC nets and the bias cell on them, or "?" with a reason
proc wiring::cell_group {cell} {
    set vg [pin $cell vg]
    set vc [pin $cell vc]
    if {![regexp {^vg([0-3][01])$} [local_name $vg] -> group]
            || ![regexp {^vc([0-3][01])$} [local_name $vc] -> vc_group] || $group ne $vc_group} {
        return [list ? "VG on $vg but VC on $vc"]
    }
    set on_vg [on_net $vg bias_cell vg]
    set on_vc [on_net $vc bias_cell vc]
    if {[llength $on_vg] != 1 || $on_vg ne $on_vc || [names $on_vg] ne "xbias$group"} {
        return [list ? "VG on $vg and VC on $vc, not both from xbias$group"]
    }
    return [list $group ""]
}

proc wiring::check_outputs {label cell} {
    set outp [pin $cell outp]
    set outn [pin $cell outn]
    if {$outp ne "outp" || $outn ne "outn"} {
        mismatch "$label: [names $cell] has OUTP on $outp and OUTN on $outn"
    }
}

# Units of one binary bit share their switch nets
proc wiring::same_bit {first second} {
    foreach index [list $first $second] {
        if {[dict get [leaf $index] type] ne "cell_binary"
                || ![regexp {^xb([0-9]+)u[0-9]+$} [names $index] -> bit($index)]} {
            return 0
        }
    }
    return [expr {$bit($first) == $bit($second)}]
}

# Traces every logic output to its cells. Returns the trace as a list of lines.
proc wiring::check {levels leaves} {
    variable flat
    variable by_net
    variable mismatches {}
    variable top

    set ports [dict get $levels $top ports]
    set nets [dict create]
    foreach port $ports {
        dict set nets $port $port
    }
    set required {
        retime_latch {d swp swn}
        cell_unary {vg vc swp swn outp outn}
        cell_binary {vg vc swp swn outp outn}
        bias_cell {vg vc}
    }
    dict for {type needed} $required {
        if {![dict exists $leaves $type]} {
            error "no instance of $type below $top"
        }
        foreach port $needed {
            if {$port ni [dict get $leaves $type]} {
                error "$type has no port [string toupper $port] (its ports: [dict get $leaves $type])"
            }
        }
    }
    set flat [flatten $levels $leaves $top "" $nets]
    set by_net [dict create]
    set index 0
    foreach leaf $flat {
        dict for {port net} [dict get $leaf pins] {
            dict lappend by_net $net [list $index $port]
        }
        incr index
    }

    set logic {}
    set index 0
    foreach leaf $flat {
        if {[dict get $leaf type] eq "dac_logic"} {
            lappend logic $index
        }
        incr index
    }
    if {[llength $logic] != 1} {
        mismatch "$top holds [llength $logic] instances of dac_logic, expected one"
        return {}
    }

    set trace {}
    set reached [dict create]
    set outputs {}
    for {set k 0} {$k < 63} {incr k} {
        lappend outputs u$k cell_unary
    }
    for {set b 0} {$b < 4} {incr b} {
        lappend outputs b$b cell_binary
    }
    foreach {label type} $outputs {
        if {![dict exists [leaf $logic] pins $label]} {
            mismatch "$label: dac_logic has no such port"
            continue
        }
        if {$type eq "cell_unary"} {
            set k [string range $label 1 end]
            lassign [measure::cell_position $k] row column
            set expected_count 1
            set name_pattern "^xr${row}c${column}\$"
        } else {
            set b [string range $label 1 end]
            lassign {7 3} row column
            set expected_count [expr {1 << $b}]
            set name_pattern "^xb${b}u\[0-9\]+\$"
        }
        set expected_group [string range [measure::group_of $row $column] 1 end]

        set latches [on_net [pin $logic $label] retime_latch d]
        if {[llength $latches] == 0} {
            mismatch "$label: drives no retiming latch"
            continue
        }
        if {[llength $latches] > 1} {
            mismatch "$label: drives [llength $latches] retiming latches ([names $latches])"
        }

        foreach latch $latches {
            set cells [latch_cells $label $latch]
            if {[llength $cells] == 0} {
                mismatch "$label: [names $latch] switches no cell"
            } elseif {[llength $cells] != $expected_count} {
                mismatch "$label: [names $latch] switches [llength $cells] cells ([names $cells]),\
                    expected $expected_count"
            }
            foreach cell $cells {
                dict lappend reached $cell $label
                set cell_name [names $cell]
                lassign [cell_group $cell] group problem
                if {$problem ne ""} {
                    append group " ($problem)"
                }
                check_outputs $label $cell

                if {$type eq "cell_unary" && [regexp {^xr([0-7])c([0-7])$} $cell_name -> cell_row cell_column]} {
                    set found "row $cell_row, column $cell_column, group $group"
                } elseif {[dict get [leaf $cell] type] eq $type && [regexp $name_pattern $cell_name]} {
                    set found "row $row, column $column, group $group"
                } else {
                    set found "[dict get [leaf $cell] type] with no position, group $group"
                }
                set expected "row $row, column $column, group $expected_group"
                if {$found ne $expected} {
                    mismatch "$label: [names $latch] -> $cell_name at $found; expected $expected"
                }
                lappend trace "$label  [names $latch]  $cell_name  $found"
            }
        }
    }

    # own switch nets, and no cell left out
    set shared [dict create]
    set index 0
    foreach leaf $flat {
        set type [dict get $leaf type]
        if {$type ni {cell_unary cell_binary}} {
            incr index
            continue
        }
        if {![dict exists $reached $index]} {
            mismatch "[names $index]: $type reached from no logic output"
        } elseif {[llength [lsort -unique [dict get $reached $index]]] > 1} {
            mismatch "[names $index]: reached from\
                [join [lsort -unique [dict get $reached $index]] { and }]"
        }
        if {[pin $index swp] eq [pin $index swn]} {
            mismatch "[names $index]: SWP and SWN on the same net [pin $index swp]"
        }
        foreach port {swp swn} {
            set net [pin $index $port]
            foreach other_type {cell_unary cell_binary} {
                foreach other_port {swp swn} {
                    foreach other [on_net $net $other_type $other_port] {
                        if {$other > $index && !($port eq $other_port && [same_bit $index $other])} {
                            dict lappend shared [list $index $other] $net
                        }
                    }
                }
            }
        }
        incr index
    }
    dict for {pair nets} $shared {
        mismatch "[names [lindex $pair 0]] and [names [lindex $pair 1]] share the switch nets\
            [join [lsort -unique $nets] {, }]"
    }
    return $trace
}

proc wiring::main {arguments} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set spice_dir [file join $root spice]
    set build_dir [file join $root build]
    set list 0
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -spice {set arguments [lassign $arguments spice_dir]}
            -build {set arguments [lassign $arguments build_dir]}
            -list {set list 1}
            default {
                puts stderr "usage: tclsh scripts/trace_wiring.tcl ?-spice DIR? ?-build DIR? ?-list?"
                return 2
            }
        }
    }
    if {$spice_dir eq "" || $build_dir eq ""} {
        puts stderr "usage: tclsh scripts/trace_wiring.tcl ?-spice DIR? ?-build DIR? ?-list?"
        return 2
    }

    if {[catch {
        lassign [load $spice_dir $build_dir] levels leaves
        set trace [check $levels $leaves]
    } message]} {
        puts stderr "trace_wiring: $message"
        return 2
    }
    variable mismatches
    if {$list} {
        puts [join $trace \n]
    }
    foreach line $mismatches {
        puts "MISMATCH $line"
    }
    set count [llength $mismatches]
    puts "[llength $trace] paths traced from dac_logic to the cells,\
        $count [expr {$count == 1 ? "mismatch" : "mismatches"}]"
    return [expr {[llength $mismatches] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [wiring::main $argv]
}
