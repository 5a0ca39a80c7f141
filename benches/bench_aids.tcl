# Full scale of the static circuit with each solver aid of the transient benches, against none
# usage: tclsh benches/bench_aids.tcl   (through scripts/run_bench.tcl or signoff)
source [file join [file dirname [info script]] .. scripts measure.tcl]

# The plain static options first, then each aid on its own and all of them together. Every
# figure a transient bench prints must not move by more than 0.01 % with any of them.
set variants {
    plain  {klu reltol=1e-5}
    reltol {klu reltol=1e-4}
    gear   {klu method=gear reltol=1e-4 trtol=3 rshunt=1e13}
    shunt  {klu reltol=1e-5 rshunt=1e13}
    old_shunt {klu reltol=1e-5 rshunt=1e10}
}

proc full_scale {folder name options} {
    set deck [file join $folder aids_$name.sp]
    set f [open $deck w]
    puts $f "* full scale with .options $options"
    puts $f ".include [measure::environment_file SIGNOFF_HEADER]"
    puts $f ".include [measure::environment_file SIGNOFF_NETLIST]"
    puts $f ".include [file normalize benches/trim_circuit.sp]"
    puts $f ".options $options"
    puts $f ".end"
    close $f

    set session [measure::session_open [file tail $deck] $folder]
    if {[catch {measure::full_scale_span session} span]} {
        measure::session_kill session
        error "$name: $span"
    }
    measure::session_close session
    return $span
}

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set or is not a folder"
    }
    set spans [dict create]
    foreach {name options} $variants {
        dict set spans $name [full_scale $::env(SIGNOFF_DIR) $name $options]
    }
} message]} {
    puts stderr "bench_aids: $message"
    exit 1
}

set plain [dict get $spans plain]
puts "full_scale_v = [format %.6g $plain]"
foreach name [lrange [dict keys $spans] 1 end] {
    puts "${name}_change_pct = [format %.4f [expr {100 * ([dict get $spans $name] / $plain - 1)}]]"
}
