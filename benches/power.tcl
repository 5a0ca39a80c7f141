# Power bench: the whole DAC through the logic on a full-scale sine, then the model on the same
# codes, whose harmonics on the held output are held to the transistors'
source [file join [file dirname [info script]] model.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# The power deck with the fixture inlined and every include made absolute, since the run is
# made in its own folder
proc power_deck {folder header netlist} {
    global root
    set body [split [measure::read_text [file join $root benches power.sp]] \n]
    set fixture [measure::read_text [file join $root benches fixture.sp]]
    set f [open [file join $folder power_run.sp] w]
    puts $f [lindex $body 0]
    puts $f ".include $header"
    puts $f ".include $netlist"
    foreach line [lrange $body 1 end] {
        if {[regexp {^\.include\s+benches/fixture\.sp\s*$} $line]} {
            foreach inner [split $fixture \n] {
                if {[regexp {^\.include\s+(\S+)\s*$} $inner -> path]} {
                    set inner ".include [file join $root $path]"
                }
                puts $f $inner
            }
        } elseif {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            puts $f ".include [file join $root $path]"
        } else {
            puts $f $line
        }
    }
    close $f
}

# Second and third harmonics of the held output, folded, and the largest update difference, in
# LSB, from the whole DAC's run in folder and the model's fit there
proc dynamic_figures {folder figures} {
    global root period
    set codes_file [file join $root build stim power.codes]
    set updates [measure::read_codes $codes_file]
    set data [measure::read_wrdata [file join $folder power.dat]]
    set transistor [measure::update_means [measure::scale $data] [measure::column $data vdiff] \
        [measure::column $data clock] $updates $period]

    set listed [file join $folder model_listed.dat]
    measure::model_testbench $root $folder model_power \
        +model_params=[file join $folder model_params.txt] +codes=$codes_file +listed=$listed
    set model {}
    foreach line [split [string trim [measure::read_text $listed]] \n] {
        lappend model [lindex $line 1]
    }
    if {[llength $model] != [llength $transistor]} {
        error "[llength $model] model updates against [llength $transistor] transistor updates"
    }

    set lsb [dict get $figures lsb]
    set count [llength $updates]
    set signal $stimulus::power_cycles
    if {$count != $stimulus::power_updates} {
        error "power.codes lists $count updates, not $stimulus::power_updates"
    }
    set result [dict create fundamental [expr {[measure::bin_amplitude $transistor $signal 1] / $lsb}]]
    set harmonic 0.0
    foreach h {2 3} {
        set bin [measure::folded_bin $signal $h $count]
        set theirs [expr {[measure::bin_amplitude $transistor $bin 1] / $lsb}]
        set ours [expr {[measure::bin_amplitude $model $bin 1] / $lsb}]
        dict set result transistor_$h $theirs
        dict set result model_$h $ours
        set harmonic [expr {max($harmonic, abs($ours - $theirs))}]
    }
    set update_gap 0.0
    foreach ours $model theirs $transistor {
        set update_gap [expr {max($update_gap, abs($ours - $theirs) / $lsb)}]
    }
    dict set result harmonic $harmonic
    dict set result update_gap $update_gap
    set f [open [file join $folder dynamic_updates.dat] w]
    puts $f "# code transistor_v model_v difference_lsb, written by benches/power.tcl"
    foreach update $updates ours $model theirs $transistor {
        puts $f [format "%d %.9e %.9e %.4f" [lindex $update 1] $theirs $ours [expr {($ours - $theirs) / $lsb}]]
    }
    close $f
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign [command_inputs] folder header netlist

        power_deck $folder $header $netlist
        set text [run_ngspice $folder power_run.sp]
        foreach name {p_uw p_vdda_uw p_vddd_uw} {
            set figure($name) [printed $text $name]
        }

        # the model from this corner's own fit, on the same codes after the same lead-in
        lassign [model_parameters $folder $header $netlist 0] parameters transistor_static figures
        set dynamic [dynamic_figures $folder $figures]
    } message]} {
        puts stderr "power: $message"
        exit 1
    }

    foreach name {p_uw p_vdda_uw p_vddd_uw} {
        puts "$name = [format %.4f $figure($name)]"
    }
    puts "dynamic_harmonic_lsb = [format %.4g [dict get $dynamic harmonic]]"
    puts "dynamic_update_lsb = [format %.4g [dict get $dynamic update_gap]]"
    puts "fundamental_held_lsb = [format %.4f [dict get $dynamic fundamental]]"
    foreach h {2 3} {
        puts "harmonic${h}_transistor_lsb = [format %.4g [dict get $dynamic transistor_$h]]"
        puts "harmonic${h}_model_lsb = [format %.4g [dict get $dynamic model_$h]]"
    }
    puts "fit_condition = [format %.4g [dict get $figures fit_condition]]"
}
