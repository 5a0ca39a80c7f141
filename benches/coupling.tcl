# Output coupling of the drawn core's bias and switch nets, read from its extracted capacitors
source [file join [file dirname [info script]] .. scripts measure.tcl]

# .include lines of a netlist file, followed one level
proc included_files {path} {
    set files {}
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> file]} {
            lappend files $file
        }
    }
    return $files
}

# capacitors between two nets of dac_core, keyed by the two names in sorted order
proc core_capacitors {path} {
    set capacitors [dict create]
    set inside 0
    set found 0
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+dac_core\s} $line]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            continue
        }
        if {![regexp {^([0-9.eE+-]+)f$} $value -> femtofarads] || ![string is double -strict $femtofarads]} {
            error "$path: unreadable capacitor \"$line\""
        }
        set key [lsort [list [string toupper $a] [string toupper $b]]]
        set before [expr {[dict exists $capacitors $key] ? [dict get $capacitors $key] : 0.0}]
        dict set capacitors $key [expr {$before + $femtofarads}]
    }
    if {!$found} {
        return ""
    }
    return $capacitors
}

proc coupling {capacitors a b} {
    set key [lsort [list $a $b]]
    return [expr {[dict exists $capacitors $key] ? [dict get $capacitors $key] : 0.0}]
}

if {[catch {
    set capacitors ""
    foreach file [included_files [measure::environment_file SIGNOFF_NETLIST]] {
        set capacitors [core_capacitors $file]
        if {$capacitors ne ""} {
            set source $file
            break
        }
    }
    if {$capacitors eq ""} {
        error "no dac_core subcircuit in the files that SIGNOFF_NETLIST includes"
    }
    if {[dict size $capacitors] < 100} {
        error "$source: only [dict size $capacitors] capacitors in dac_core, so it is not the extracted core"
    }

    # the sixteen bias nets against the two outputs
    set bias_worst 0
    foreach kind {VG VC} {
        foreach group {00 01 10 11 20 21 30 31} {
            set net $kind$group
            set difference [expr {abs([coupling $capacitors $net OUTP] - [coupling $capacitors $net OUTN])}]
            if {$difference >= $bias_worst} {
                set bias_worst $difference
                set bias_net $net
            }
        }
    }

    # the 63 unary switch pairs and the four binary bits
    set pairs {}
    for {set k 0} {$k < 63} {incr k} {
        lappend pairs SP$k SN$k
    }
    for {set b 0} {$b < 4} {incr b} {
        lappend pairs BP$b BN$b
    }
    set switch_worst 0
    foreach {positive negative} $pairs {
        set to_outp [expr {[coupling $capacitors $positive OUTP] - [coupling $capacitors $negative OUTP]}]
        set to_outn [expr {[coupling $capacitors $positive OUTN] - [coupling $capacitors $negative OUTN]}]
        set difference [expr {abs($to_outp - $to_outn)}]
        if {$difference >= $switch_worst} {
            set switch_worst $difference
            set switch_pair $positive/$negative
        }
    }
} message]} {
    puts stderr "coupling: $message"
    exit 1
}
puts "worst bias net: $bias_net, worst switch pair: $switch_pair"
puts "bias_coupling_ff = [format %.4f $bias_worst]"
puts "switch_coupling_ff = [format %.4f $switch_worst]"
