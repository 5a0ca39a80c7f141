# Self-checking bench and reset test of the dac_logic netlist in Icarus
# usage: tclsh scripts/logic_bench.tcl [-netlist FILE] [-model FILE]   (or DAC_MODEL=FILE)

set root [file dirname [file dirname [file normalize [info script]]]]
set usage "usage: tclsh scripts/logic_bench.tcl \[-netlist FILE\] \[-model FILE\]"

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

proc existing {path} {
    if {![file isfile $path]} {
        fail "no such file $path"
    }
    return [file normalize $path]
}

# kit warnings that every compile prints
proc noise {line} {
    return [expr {[string match {*sorry: ifnone with an edge-sensitive path*} $line]
                  || [string match {*Timing checks are not supported*} $line]}]
}

# the last lines of a log, where an error is
proc show_log {path} {
    set f [open $path]
    set lines {}
    foreach line [split [read $f] \n] {
        if {$line ne "" && ![noise $line]} {
            lappend lines $line
        }
    }
    close $f
    foreach line [lrange $lines end-19 end] {
        puts stderr "  $line"
    }
}

# Compile one testbench with the netlist and the kit's cell models, run it, return its output
proc simulate {top sources {options {}}} {
    global folder
    set image [file join $folder $top.vvp]
    set compile_log [file join $folder $top.compile.log]
    set log [file join $folder $top.log]

    if {[catch {exec iverilog -g2012 -gspecify {*}$options -s $top -o $image {*}$sources >& $compile_log} message]} {
        puts stderr "logic bench: $top did not compile ($message)"
        show_log $compile_log
        exit 1
    }

    # Icarus before 13 compiles the kit's flops but leaves their timing-check copies of clock,
    # data and reset undriven, so every output would read unknown.
    set f [open $compile_log]
    set text [read $f]
    close $f
    if {[regexp {delayed signal "(\w+)" will not be driven} $text -> signal]} {
        fail "$top: iverilog leaves the cells' $signal undriven (Icarus 13 or later is needed)"
    }

    if {[catch {exec vvp -n $image >& $log} message]} {
        puts stderr "logic bench: $top stopped with an error ($message)"
        show_log $log
        exit 1
    }

    set f [open $log]
    set output [read $f]
    close $f
    return $output
}

# Every named count must appear once as "name = whole number", and the end line must follow.
proc counts {top output names finish} {
    set result [dict create]
    set finished 0
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq $finish} {
            set finished 1
            continue
        }
        if {[regexp {^(mismatch|unknown) at } $line]} {
            puts stderr "$top: $line"
            continue
        }
        set name [lindex [split $line " =:"] 0]
        if {$name ni $names} {
            continue
        }
        if {![regexp {^(\w+) = (\d+)$} $line -> name value]} {
            fail "$top: can't read \"$line\""
        }
        if {[dict exists $result $name]} {
            fail "$top: $name printed twice"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            fail "$top: no $name line"
        }
    }
    if {!$finished} {
        fail "$top: no \"$finish\" line, the run did not reach its end"
    }
    return $result
}

set netlist [file join $root build logic dac_logic.v]
if {[info exists env(DAC_MODEL)] && $env(DAC_MODEL) ne ""} {
    set model $env(DAC_MODEL)
} else {
    set model [file join $root model dac_analog_model.sv]
}
while {[llength $argv] > 0} {
    set option [lindex $argv 0]
    if {[llength $argv] < 2 || $option ni {-netlist -model}} {
        puts stderr $usage
        exit 2
    }
    set [string range $option 1 end] [lindex $argv 1]
    set argv [lrange $argv 2 end]
}

set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
set cell_models [file join $kit libs.ref sg13g2_stdcell verilog]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic_bench]
}
file mkdir $folder

set netlist [existing $netlist]
set model [existing $model]
set cells [list [existing [file join $cell_models sg13g2_stdcell.v]] \
               [existing [file join $cell_models sg13g2_udp.v]]]
set logic_bench [existing [file join $root benches logic_tb.sv]]
set reset_bench [existing [file join $root benches reset_tb.sv]]

# self-checking bench around the model
set output [simulate logic_tb [list $logic_bench $model $netlist {*}$cells] [list -I [file dirname $model] -I [file dirname $logic_bench]]]
set logic [counts logic_tb $output {checks mismatches output_checks output_errors} "logic bench finished"]
if {[dict get $logic checks] == 0 || [dict get $logic output_checks] == 0} {
    fail "logic_tb made no check of the levels or of the model's output"
}
set largest "no largest output error printed"
regexp -line {^largest output error .*$} $output largest
puts stderr "logic_tb: [dict get $logic checks] level checks, [dict get $logic output_checks] output checks, $largest"

# reset test, which must see the unknown outputs before reset to be able to see one after it
set output [simulate reset_tb [list $reset_bench $netlist {*}$cells] [list -I [file dirname $reset_bench]]]
set reset [counts reset_tb $output {unknown_before_reset mismatches unknown_outputs} "reset test finished"]
if {[dict get $reset unknown_before_reset] == 0} {
    fail "reset_tb saw no unknown output before reset, so it could not see one after it"
}

puts "mismatches = [expr {[dict get $logic mismatches] + [dict get $logic output_errors] + [dict get $reset mismatches]}]"
puts "unknown_outputs = [dict get $reset unknown_outputs]"
