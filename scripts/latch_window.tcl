# Latch window for flow/dac_logic.sdc: t_open and t_close of benches/latch_window.sp at three corners
# usage: tclsh scripts/latch_window.tcl   (writes build/latch_window.txt)

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "latch_window: $message"
    exit 1
}

set corners {
    tt   tt 27  1.2
    slow ss -40 1.08
    fast ff 85  1.32
}

set rows {}
set opens {}
set closes {}
foreach {corner process temp vdd} $corners {
    if {[catch {exec tclsh scripts/run_bench.tcl latch_window $process $temp $vdd 2>@1} output]} {
        puts stderr $output
        fail "the bench failed at $corner"
    }
    foreach name {t_open t_close t_pin_rise t_pin_fall} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            fail "no $name at $corner"
        }
        set $name [expr {$value * 1e9}]
    }
    set log [open build/run/latch_window-$process-$temp-$vdd/run.log w]
    puts $log $output
    close $log
    set cost {}
    foreach {label pattern} {s {Total analysis time \(seconds\)} iterations {Total iterations} points {Accepted timepoints}} {
        if {[regexp -line "^$pattern = (\\S+)" $output -> value]} {
            lappend cost "$value $label"
        }
    }
    lappend opens $t_open
    lappend closes $t_close
    lappend rows [format "%-5s %-3s %4s C %5s V   t_open %6.2f ns   t_close %6.2f ns   pin buffer %4.2f ns rising, %4.2f ns falling   %s" \
        $corner $process $temp $vdd $t_open $t_close $t_pin_rise $t_pin_fall [join $cost {, }]]
}

lappend rows "" [format "latch_open_min %.2f\nlatch_close_max %.2f" \
    [tcl::mathfunc::min {*}$opens] [tcl::mathfunc::max {*}$closes]]
file mkdir build
set channel [open build/latch_window.txt w]
puts $channel [join $rows \n]
close $channel
puts [join $rows \n]
