# Peak move of the watched cascode node over each kick step, up to the next update
source [file join [file dirname [info script]] .. scripts measure.tcl]

if {[catch {
    set data [measure::read_wrdata [file join $::env(SIGNOFF_DIR) kick.dat]]
    set updates [measure::read_codes build/stim/kick.codes]

    # each cascode against ground, and against the VDDA its group's sources hang from
    set cascodes [dict create]
    set against_vdda [dict create]
    foreach update $updates {
        foreach group [split [lindex $update 2] ,] {
            if {![dict exists $cascodes $group]} {
                dict set cascodes $group [measure::column $data vc_$group]
                dict set against_vdda $group [measure::column $data vdda_$group]
            }
        }
    }
    set worst [measure::kick_peak [measure::scale $data] $cascodes $updates]
    set worst_vdda [measure::kick_peak [measure::scale $data] $against_vdda $updates]
} message]} {
    puts stderr "kick_post: $message"
    exit 1
}
puts "dv_casc_mv = [format %.6g [expr {$worst * 1e3}]]"
puts "dv_casc_vdda_mv = [format %.6g [expr {$worst_vdda * 1e3}]]"
