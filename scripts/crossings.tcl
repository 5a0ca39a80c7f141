# Each block's shortest bench at the crossings of the supply, temperature and process ranges
# usage: tclsh scripts/crossings.tcl [JOBS]

set crossings {
    {slow_cold      ss -40 1.08 typ}
    {fast_hot_low   ff  85 1.08 typ}
    {fast_res_high  ff  85 1.32 wcs}
    {fast_low_res_high ff 85 1.08 wcs}
    {slow_res_low   ss -40 1.08 bcs}
    {sf_cold        sf -40 1.2  typ}
    {fs_hot         fs  85 1.2  typ}
}

# bench, its post-scripts, and the figures it prints
set benches {
    {headroom {} {margin_mv bias_margin_mv}}
    {trim {} {fs_error_pct fs_error_untrimmed_pct trim_code}}
    {settle benches/settle_post.tcl t_settle_ns}
}

set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : 4}]
file mkdir build/crossings

# one background run a bench and crossing, at most $jobs at once
set queue {}
foreach crossing $crossings {
    lassign $crossing name process temp vdd passive
    foreach bench $benches {
        lassign $bench bench posts figures
        lappend queue [list $name $bench $process $temp $vdd $passive $posts $figures]
    }
}

set running 0
set results [dict create]
proc finished {key log channel} {
    global running results
    if {[eof $channel]} {
        close $log
        if {[catch {close $channel} message]} {
            dict set results $key status "failed: [lindex [split $message \n] end]"
        } else {
            dict set results $key status ok
        }
        incr running -1
        return
    }
    gets $channel line
    puts $log $line
    if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
        dict set results $key $figure $value
    }
}

foreach run $queue {
    while {$running >= $jobs} {
        vwait running
    }
    lassign $run name bench process temp vdd passive posts figures
    set key "$name $bench"
    set log [open build/crossings/$name-$bench.log w]
    set channel [open "|tclsh scripts/run_bench.tcl -passive $passive $bench $process $temp $vdd $posts 2>@1" r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list finished $key $log $channel]
    incr running
}
while {$running > 0} {
    vwait running
}

# table: one line a crossing and bench
set failures 0
set out [open build/crossings/table.txt w]
foreach run $queue {
    lassign $run name bench process temp vdd passive posts figures
    set key "$name $bench"
    set status [expr {[dict exists $results $key status] ? [dict get $results $key status] : "no result"}]
    set values {}
    foreach figure $figures {
        if {[dict exists $results $key $figure]} {
            lappend values "$figure = [dict get $results $key $figure]"
        } else {
            lappend values "$figure missing"
            set status "figure missing"
        }
    }
    if {$status ne "ok"} {
        incr failures
    }
    set line [format "%-17s %-3s %4s C %5s V  res/cap %-4s %-9s %s  (%s)" $name $process $temp $vdd $passive $bench [join $values ", "] $status]
    puts $line
    puts $out $line
}
close $out
exit [expr {$failures > 0}]
