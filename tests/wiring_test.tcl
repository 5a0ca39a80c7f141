# Wiring trace on the project's levels and on broken copies of them
# usage: tclsh tests/wiring_test.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set trace_script [file join $root scripts trace_wiring.tcl]

set passed 0
set failed 0

# Runs the trace; returns {exit_code output}, stderr included
proc trace {args} {
    set code [catch {exec [info nameofexecutable] $::trace_script {*}$args 2>@1} output options]
    if {!$code} {
        return [list 0 $output]
    }
    set error_code [dict get $options -errorcode]
    regsub {\n?child process exited abnormally$} $output {} output
    if {[lindex $error_code 0] eq "CHILDSTATUS"} {
        return [list [lindex $error_code 2] $output]
    }
    return [list -1 $output]
}

# Runs script in the caller, which returns a trace result, and checks its exit code and output
proc expect {name script status pattern} {
    if {[catch {uplevel 1 $script} result]} {
        incr ::failed
        puts "FAIL $name: $result"
        return
    }
    lassign $result got output
    if {$got != $status || ![string match $pattern $output]} {
        incr ::failed
        puts "FAIL $name: exit $got, expected $status and output matching \"$pattern\":"
        puts $output
        return
    }
    incr ::passed
}

# Copy of spice/ in its own scratch folder; returns the copy
proc levels_copy {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy [file join $::root spice] $folder
    return [file join $folder spice]
}

proc patched {patch} {
    set spice [levels_copy [file rootname [file tail $patch]]]
    exec patch --batch --silent -p1 -d [file dirname $spice] -i $patch
    return $spice
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wiring_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# project as it stands

expect project {trace} 0 {*78 paths traced*, 0 mismatches}

# wiring faults

expect miswired_cell5 {trace -spice [patched $cases/miswired_cell5.patch]} 1 \
    {*u5: drives no retiming latch*u6: xlatch5 -> xr2c5 at row 2, column 5, group 11; expected row 5, column 2, group 20*}
expect swapped_switch {trace -spice [patched $cases/wiring_swapped_switch.patch]} 1 \
    {*u51: xr2c4 has SWP and SWN exchanged*1 mismatch}
expect wrong_group {trace -spice [patched $cases/wiring_wrong_group.patch]} 1 \
    {*u24: xlatch24 -> xr3c5 at row 3, column 5, group 01; expected row 3, column 5, group 11*}
expect outputs_swapped {trace -spice [patched $cases/wiring_outputs_swapped.patch]} 1 \
    {*u21: xr0c6 has OUTP on outn and OUTN on outp*}
expect shared_switch {trace -spice [patched $cases/wiring_shared_switch.patch]} 1 \
    {*u30: xlatch30 switches no cell*xr0c0 and xr0c1 share the switch nets*}
expect binary_unit {trace -spice [patched $cases/wiring_binary_unit.patch]} 1 \
    {*b3: xlatchb3 switches 7 cells*expected 8*}
expect core_bias {trace -spice [patched $cases/wiring_core_bias.patch]} 1 \
    {*u37: xlatch37 -> xr0c0 at row 0, column 0, group ? (VG on xanalog.vg01 but VC on xanalog.vc00)*}

# files the trace cannot read

expect short_instance {trace -spice [patched $cases/wiring_short_instance.patch]} 2 \
    {*dac_analog.spice:*xlatch9 has 5 nodes, retime_latch has 6 ports*}
expect garbled_array {
    set spice [levels_copy garbled]
    file copy -force $cases/wiring_garbled_array.spice $spice/source_array.spice
    trace -spice $spice
} 2 {*source_array.spice*has no .ends*}
expect missing_level {
    set spice [levels_copy missing]
    file delete $spice/dac_core.spice
    trace -spice $spice
} 2 {*no netlist of dac_core*}
expect missing_leaves {
    file mkdir $scratch/empty_build
    trace -build $scratch/empty_build
} 2 {*no netlist of *make netlists*}
expect bad_option {trace -verbose} 2 {usage:*}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
