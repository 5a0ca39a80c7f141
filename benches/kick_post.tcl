# Peak move of the watched cascode node over each kick step, up to the next update
source [file join [file dirname [info script]] .. scripts measure.tcl]

if {[catch {
    set data [measure::read_wrdata [file join $::env(SIGNOFF_DIR) kick.dat]]
    set updates [measure::read_codes build/stim/kick.codes]

    set cascodes [dict create]
    foreach update $updates {
        foreach group [split [lindex $update 2] ,] {
            if {![dict exists $cascodes $group]} {
                dict set cascodes $group [measure::column $data vc_$group]
            }
        }
    }
    set worst [measure::kick_peak [measure::scale $data] $cascodes $updates]
} message]} {
    puts stderr "kick_post: $message"
    exit 1
}
puts "dv_casc_mv = [format %.6g [expr {$worst * 1e3}]]"
