# Run one bench, a deck or a command, at a corner that the signoff configuration does not define
# usage: tclsh scripts/run_bench.tcl [-seed N] [-passive typ|bcs|wcs] [-core extracted|schematic] BENCH PROCESS TEMP VDD [POST ...]

set usage "usage: tclsh scripts/run_bench.tcl \[-seed N\] \[-passive typ|bcs|wcs\] \[-core extracted|schematic\] BENCH PROCESS TEMP VDD \[POST ...\]"
set seed ""
set passive ""
set core extracted
while {[string match -* [lindex $argv 0]]} {
    set option [lindex $argv 0]
    set value [lindex $argv 1]
    set argv [lrange $argv 2 end]
    switch -- $option {
        -seed {
            if {![string is integer -strict $value] || $value < 1} {
                puts stderr "the seed must be a whole number from 1 up, not \"$value\""
                exit 2
            }
            set seed $value
        }
        -passive {
            if {$value ni {typ bcs wcs}} {
                puts stderr "unknown passive corner \"$value\" (typ, bcs or wcs)"
                exit 2
            }
            set passive $value
        }
        -core {
            if {$value ni {extracted schematic}} {
                puts stderr "unknown core netlist \"$value\" (extracted or schematic)"
                exit 2
            }
            set core $value
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
lassign $argv bench process temp vdd
set posts [lrange $argv 4 end]
if {$vdd eq ""} {
    puts stderr $usage
    exit 2
}
if {$process ni {tt ss ff sf fs}} {
    puts stderr "unknown process corner \"$process\""
    exit 2
}
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]
set root [pwd]

# passives follow the process corner's direction unless they are given
set hbt [dict get {tt typ ss wcs ff bcs sf typ fs typ} $process]
set name "$bench-$process-$temp-$vdd"
if {$passive eq ""} {
    set passive $hbt
} else {
    append name "-$passive"
}
if {$seed ne ""} {
    append name "-seed$seed"
}
if {$core eq "schematic"} {
    append name "-schematic"
}
set deck [file join $root benches $bench.sp]
set command [file join $root benches $bench.tcl]
if {![file isfile $deck] && ![file isfile $command]} {
    puts stderr "no bench $bench: neither benches/$bench.sp nor benches/$bench.tcl"
    exit 2
}
set dir [file join build run $name]
file delete -force $dir
file mkdir $dir

# header, as signoff writes one; a seed draws one sample from the kit's mismatch sections
set mismatch [expr {$seed ne "" ? "_mismatch" : ""}]
set header {}
lappend header ".lib $models/cornerMOSlv.lib mos_$process$mismatch"
lappend header ".lib $models/cornerRES.lib res_$passive$mismatch"
lappend header ".lib $models/cornerCAP.lib cap_$passive$mismatch"
lappend header ".lib $models/cornerHBT.lib hbt_$hbt$mismatch"
lappend header ".lib $models/cornerDIO.lib dio_tt"
if {$seed ne ""} {
    lappend header ".option seed=$seed"
}
lappend header ".temp $temp" ".param vdd=$vdd vddd=$vdd"
set netlist {}
foreach cell [lsort [glob [file join $root build cells *.spice]]] {
    lappend netlist ".include $cell"
}
if {$core eq "schematic"} {
    lappend netlist ".include [file join $root spice dac_core.spice]" ".include [file join $root spice source_array.spice]"
} else {
    lappend netlist ".include [file join $root build core dac_core.ext.spice]"
}
lappend netlist ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
set title "($process, $temp C, $vdd V, passives $passive[expr {$seed ne "" ? ", seed $seed" : ""}], $core core)"

if {[file isfile $deck]} {
    set f [open $deck r]
    set lines [split [read $f] \n]
    close $f
    set out [open [file join $dir run.sp] w]
    puts $out "[lindex $lines 0] $title"
    puts $out [join $header \n]
    puts $out [join $netlist \n]
    puts $out [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    close $out
} else {
    set out [open [file join $dir header.sp] w]
    puts $out "* $bench header $title\n[join $header \n]"
    close $out
    set out [open [file join $dir netlist.sp] w]
    puts $out "* $bench cells\n[join $netlist \n]"
    close $out
}

set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
foreach model [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
    puts $init "osdi $model"
}
puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
close $init

set env(SIGNOFF_DIR) [file normalize $dir]
if {[file isfile $deck]} {
    cd $dir
    if {[catch {exec ngspice -b run.sp >@ stdout 2>@ stderr} message]} {
        puts stderr "ngspice failed on $bench: $message"
        exit 1
    }
    cd $root
} else {
    set env(SIGNOFF_HEADER) [file normalize [file join $dir header.sp]]
    set env(SIGNOFF_NETLIST) [file normalize [file join $dir netlist.sp]]
    if {[catch {exec tclsh $command >@ stdout 2>@ stderr} message]} {
        puts stderr "command bench $bench failed: $message"
        exit 1
    }
}
foreach post $posts {
    if {[catch {exec tclsh $post >@ stdout 2>@ stderr} message]} {
        puts stderr "post-script $post failed on $bench: $message"
        exit 1
    }
}
