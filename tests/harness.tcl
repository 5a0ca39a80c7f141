# Checks and counters shared by the test scripts

set passed 0
set failed 0
set verbose [expr {[info exists argv] && "-verbose" in $argv}]


proc pass {name} {
    incr ::passed
    if {$::verbose} {
        puts "ok $name"
    }
}

proc fail {name message} {
    incr ::failed
    puts "FAIL $name: $message"
}

# Runs script in the caller and compares with expected within tolerance (numbers) or exactly
proc check {name script expected {tolerance {}}} {
    if {[catch {uplevel 1 $script} result]} {
        fail $name "error: $result"
        return
    }
    if {$tolerance ne ""} {
        if {![string is double -strict $result] || abs($result - $expected) > $tolerance} {
            fail $name "got $result, expected $expected +/- $tolerance"
            return
        }
    } elseif {$result ne $expected} {
        fail $name "got \"$result\", expected \"$expected\""
        return
    }
    pass $name
}

proc check_error {name script {pattern *}} {
    if {![catch {uplevel 1 $script} result]} {
        fail $name "no error (returned \"$result\")"
    } elseif {![string match -nocase $pattern $result]} {
        fail $name "error \"$result\" does not match \"$pattern\""
    } else {
        pass $name
    }
}

# Runs a script with tclsh in a folder; returns {exit_code output}
proc run_script {folder script args} {
    set here [pwd]
    cd $folder
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    cd $here
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $output -> value]} {
        return $value
    }
    error "no \"$name\" in: $output"
}

