# The model's update averages against the transistors' over the power bench's sine
# usage: tclsh scripts/model_check.tcl POWER_RUN MODEL_RUN
#   POWER_RUN holds power.dat of the power bench, MODEL_RUN model_params.txt and model_static.dat
#   of the model bench, both at the same corner without mismatch
source [file join [file dirname [info script]] measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set period 500e-9

if {[catch {
    lassign $argv power_run model_run
    if {$model_run eq ""} {
        error "usage: tclsh scripts/model_check.tcl POWER_RUN MODEL_RUN"
    }
    set codes_file [file join $root build stim power.codes]
    set updates [measure::read_codes $codes_file]

    # transistors: the mean of each listed update, latch opening to latch opening
    set data [measure::read_wrdata [file join $power_run power.dat]]
    set times [measure::scale $data]
    set vdiff [measure::column $data vdiff]
    set clock [measure::column $data clock]
    set transistor [measure::update_means $times $vdiff $clock $updates $period]

    # model: the same codes after the same warm-up
    set listed [file join $model_run model_listed.dat]
    measure::model_testbench $root $model_run model_check \
        +model_params=[file join $model_run model_params.txt] +codes=$codes_file +listed=$listed
    set model {}
    foreach line [split [string trim [measure::read_text $listed]] \n] {
        lappend model [lindex $line 1]
    }
    if {[llength $model] != [llength $transistor]} {
        error "[llength $model] model updates against [llength $transistor] transistor updates"
    }

    # LSB of the transistors' own static transfer at this corner
    set static [measure::read_wrdata [file join $model_run model_static.dat]]
    set vp [measure::column $static vp]
    set vn [measure::column $static vn]
    set lsb [expr {(([lindex $vp 1023] - [lindex $vn 1023]) - ([lindex $vp 0] - [lindex $vn 0])) / 1023.0}]

    set gap 0.0
    set worst_code {}
    foreach update $updates ours $model theirs $transistor {
        set difference [expr {abs($ours - $theirs) / $lsb}]
        if {$difference > $gap} {
            set gap $difference
            set worst_code [lindex $update 1]
        }
    }
} message]} {
    puts stderr "model_check: $message"
    exit 1
}
puts "update_gap_lsb = [format %.4g $gap]"
puts "worst_code = $worst_code"
puts "updates = [llength $updates]"
