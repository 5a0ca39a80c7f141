# Settled error of the ramp and step updates from the endpoint line
source [file join [file dirname [info script]] .. scripts measure.tcl]

if {[catch {
    set folder $::env(SIGNOFF_DIR)
    set data [measure::read_wrdata [file join $folder sim.dat]]
    set times [measure::scale $data]
    set vdiff [measure::column $data vdiff]

    # sample each update 400 ns after its capturing edge
    set pairs {}
    set codes [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/stim/sim.codes"}]
    foreach update [measure::read_codes $codes] {
        lassign $update edge code
        lappend pairs [list $code [measure::value_at $times $vdiff [expr {$edge + 400e-9}]]]
    }
    set error_lsb [measure::max_error $pairs]
} message]} {
    puts stderr "sim_post: $message"
    exit 1
}
puts "max_error_lsb = [format %.6g $error_lsb]"
