# Full-scale trim search through one interactive ngspice session
# usage: tclsh benches/trim.tcl [CIRCUIT]   (default benches/trim_circuit.sp)
source [file join [file dirname [info script]] .. scripts measure.tcl]

set target 491.04e-3
set untrimmed_code 16

# Full scale at one trim code, from a sweep from code 0 to code 1023. KLU solves most of them
# fastest, but some samples fail with it where Sparse holds, and Sparse stalls at ss, -40 C,
# 1.08 V with low sheet resistance where KLU holds, so a failure with KLU moves the search onto
# Sparse.
proc full_scale {trim_code} {
    global session solver
    if {[catch {full_scale_sweep $trim_code} value] && $solver eq "klu"} {
        puts stderr "trim: KLU failed at trim code $trim_code ($value), going on with Sparse"
        measure::session_kill session
        set solver sparse
        open_session
        set value [full_scale_sweep $trim_code]
    } elseif {![string is double -strict $value]} {
        error $value
    }
    return $value
}

proc open_session {} {
    global session solver folder level
    set session [measure::session_open trim_$solver.sp $folder]
    set level [measure::session_value session "@vlevel_probe\[dc\]"]
}

proc full_scale_sweep {trim_code} {
    global session level measured
    if {[dict exists $measured $trim_code]} {
        return [dict get $measured $trim_code]
    }
    for {set b 0} {$b < 5} {incr b} {
        set value [expr {($trim_code >> $b) & 1 ? $level : 0}]
        measure::session_command session "alter vtrim$b dc = $value"
    }
    if {[catch {measure::full_scale_span session} span]} {
        error "trim code $trim_code: $span"
    }
    dict set measured $trim_code $span
    return $span
}

if {[catch {
    set circuit [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "benches/trim_circuit.sp"}]]
    if {![file isfile $circuit]} {
        error "no such file $circuit"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set or is not a folder"
    }
    set folder $::env(SIGNOFF_DIR)

    # The trim sources take a number in alter, so the value of vddd is read from a probe source.
    foreach solver {klu sparse} {
        set f [open [file join $folder trim_$solver.sp] w]
        puts $f "* full-scale trim search"
        puts $f ".include [measure::environment_file SIGNOFF_HEADER]"
        puts $f ".include [measure::environment_file SIGNOFF_NETLIST]"
        puts $f ".include $circuit"
        puts $f ""
        puts $f "vlevel_probe level_probe 0 {vddd}"
        puts $f "rlevel_probe level_probe 0 1meg"
        if {$solver eq "klu"} {
            puts $f ".options klu"
        }
        puts $f ".end"
        close $f
    }

    set measured [dict create]
    set solver klu
    open_session

    lassign [measure::trim_search full_scale $target] trim_code trimmed
    set untrimmed [full_scale $untrimmed_code]
    measure::session_close session
} message]} {
    if {[info exists session]} {
        measure::session_kill session
    }
    puts stderr "trim: $message"
    exit 1
}

puts "fs_error_pct = [format %.6g [expr {100 * ($trimmed - $target) / $target}]]"
puts "fs_error_untrimmed_pct = [format %.6g [expr {100 * ($untrimmed - $target) / $target}]]"
puts "trim_code = $trim_code"
