# INL and DNL from the static sweep over all codes
source [file join [file dirname [info script]] .. scripts measure.tcl]

if {[catch {
    set folder $::env(SIGNOFF_DIR)
    set data [measure::read_wrdata [file join $folder linearity.dat]]
    set codes [measure::column $data code]
    set vdiff [measure::column $data vdiff]
    if {[llength $codes] != 1024} {
        error "linearity.dat: [llength $codes] rows, expected the 1024 codes"
    }
    for {set k 0} {$k < 1024} {incr k} {
        if {abs([lindex $codes $k] - $k) > 1e-6} {
            error "linearity.dat: code [lindex $codes $k] in row [expr {$k + 1}], expected $k"
        }
    }
    lassign [measure::inl_dnl $vdiff] inl dnl
} message]} {
    puts stderr "linearity_post: $message"
    exit 1
}
puts "inl_lsb = [format %.6g $inl]"
puts "dnl_lsb = [format %.6g $dnl]"
