# Settling of the midscale step from 511 to 512
source [file join [file dirname [info script]] .. scripts measure.tcl]

if {[catch {
    set folder $::env(SIGNOFF_DIR)
    set data [measure::read_wrdata [file join $folder settle.dat]]
    set times [measure::scale $data]
    set vdiff [measure::column $data vdiff]
    set edge [lindex [measure::read_codes build/stim/settle.codes] 0 0]

    # neither end code is run, so the nominal LSB is used
    set lsb [expr {491.04e-3 / 1023}]
    set t_settle [measure::settling_time $times $vdiff $edge $lsb]
} message]} {
    puts stderr "settle_post: $message"
    exit 1
}
puts "t_settle_ns = [format %.6g [expr {$t_settle * 1e9}]]"
