# Run one bench deck at a corner that the signoff configuration does not define
# usage: tclsh scripts/run_bench.tcl BENCH PROCESS TEMP VDD [POST]

lassign $argv bench process temp vdd post
if {$vdd eq ""} {
    puts stderr "usage: tclsh scripts/run_bench.tcl BENCH PROCESS TEMP VDD \[POST\]"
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
set dir [file join build run "$bench-$process-$temp-$vdd"]
file delete -force $dir
file mkdir $dir

# header, as signoff writes one
set body [read [open [file join $root benches $bench.sp] r]]
set lines [split $body \n]
set out [open [file join $dir run.sp] w]
puts $out "[lindex $lines 0] ($process, $temp C, $vdd V)"
puts $out ".lib $models/cornerMOSlv.lib mos_$process"
puts $out ".lib $models/cornerRES.lib res_$passive"
puts $out ".lib $models/cornerCAP.lib cap_$passive"
puts $out ".lib $models/cornerHBT.lib hbt_$hbt"
puts $out ".lib $models/cornerDIO.lib dio_tt"
puts $out ".temp $temp"
puts $out ".param vdd=$vdd vddd=$vdd"
foreach cell [glob [file join $root build cells *.spice]] {
    puts $out ".include $cell"
}
puts $out ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
puts $out [join [lrange $lines 1 end] \n]
close $out

set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
foreach model {psp103 r3_cmc mosvar} {
    puts $init "osdi [file join $kit libs.tech ngspice osdi $model.osdi]"
}
puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
close $init

cd $dir
if {[catch {exec ngspice -b run.sp >@ stdout 2>@ stderr} message]} {
    puts stderr "ngspice failed on $bench: $message"
    exit 1
}
cd $root
if {$post ne ""} {
    set env(SIGNOFF_DIR) [file normalize $dir]
    if {[catch {exec tclsh $post >@ stdout 2>@ stderr} message]} {
        puts stderr "post-script failed on $bench: $message"
        exit 1
    }
}
