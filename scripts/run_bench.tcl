# Run one bench deck at a corner that the signoff configuration does not define
# usage: tclsh scripts/run_bench.tcl [-seed N] BENCH PROCESS TEMP VDD [POST ...]

set usage "usage: tclsh scripts/run_bench.tcl \[-seed N\] BENCH PROCESS TEMP VDD \[POST ...\]"
set seed ""
if {[lindex $argv 0] eq "-seed"} {
    set seed [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![string is integer -strict $seed] || $seed < 1} {
        puts stderr "the seed must be a whole number from 1 up, not \"$seed\""
        exit 2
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

# passives follow the process corner's direction
set passive [dict get {tt typ ss wcs ff bcs sf typ fs typ} $process]
set hbt [dict get {tt typ ss wcs ff bcs sf typ fs typ} $process]
set name "$bench-$process-$temp-$vdd"
if {$seed ne ""} {
    append name "-seed$seed"
}
set dir [file join build run $name]
file delete -force $dir
file mkdir $dir

# header, as signoff writes one; a seed draws one sample from the kit's mismatch sections
set mismatch [expr {$seed ne "" ? "_mismatch" : ""}]
set body [read [open [file join $root benches $bench.sp] r]]
set lines [split $body \n]
set out [open [file join $dir run.sp] w]
puts $out "[lindex $lines 0] ($process, $temp C, $vdd V[expr {$seed ne "" ? ", seed $seed" : ""}])"
puts $out ".lib $models/cornerMOSlv.lib mos_$process$mismatch"
puts $out ".lib $models/cornerRES.lib res_$passive$mismatch"
puts $out ".lib $models/cornerCAP.lib cap_$passive$mismatch"
puts $out ".lib $models/cornerHBT.lib hbt_$hbt$mismatch"
puts $out ".lib $models/cornerDIO.lib dio_tt"
if {$seed ne ""} {
    puts $out ".option seed=$seed"
}
puts $out ".temp $temp"
puts $out ".param vdd=$vdd vddd=$vdd"
foreach cell [lsort [glob [file join $root build cells *.spice]]] {
    puts $out ".include $cell"
}
puts $out ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
puts $out [join [lrange $lines 1 end] \n]
close $out

set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
foreach model [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
    puts $init "osdi $model"
}
puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
close $init

cd $dir
if {[catch {exec ngspice -b run.sp >@ stdout 2>@ stderr} message]} {
    puts stderr "ngspice failed on $bench: $message"
    exit 1
}
cd $root
set env(SIGNOFF_DIR) [file normalize $dir]
foreach post $posts {
    if {[catch {exec tclsh $post >@ stdout 2>@ stderr} message]} {
        puts stderr "post-script $post failed on $bench: $message"
        exit 1
    }
}
