# Peak move of each watched cascode node over the two updates after a kick step
source [file join [file dirname [info script]] .. scripts measure.tcl]

if {[catch {
    set folder $::env(SIGNOFF_DIR)
    set data [measure::read_wrdata [file join $folder kick.dat]]
    set times [measure::scale $data]
    set record_end [lindex $times end]

    set worst 0.0
    set steps 0
    set previous_code {}
    foreach update [measure::read_codes build/stim/kick.codes] {
        lassign $update edge code group
        if {$group eq ""} {
            error "kick.codes: update at $edge names no group"
        }

        # The move from one group's codes to the next switches cells inside the newly
        # watched group, so only steps that leave that group alone are counted.
        if {$previous_code ne "" && $code != $previous_code} {
            set inside 0
            foreach u [measure::unary_switched $previous_code $code] {
                if {[measure::cell_group $u] eq $group} {
                    incr inside
                }
            }
            if {$inside == 0} {
                set window_end [expr {$edge + 1e-6}]
                if {$window_end > $record_end && $window_end - $record_end < 1e-12} {
                    set window_end $record_end
                }
                set cascode [measure::column $data vc_$group]
                set move [measure::peak_deviation $times $cascode $edge $window_end]
                set worst [expr {max($worst, $move)}]
                incr steps
            }
        }
        set previous_code $code
    }
    if {$steps == 0} {
        error "kick.codes holds no kick step"
    }
} message]} {
    puts stderr "kick_post: $message"
    exit 1
}
puts "dv_casc_mv = [format %.6g [expr {$worst * 1e3}]]"
