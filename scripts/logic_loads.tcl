# Routed dac_logic's wire loads as one capacitor per net of the synthesised netlist
# usage: tclsh scripts/logic_loads.tcl ROUTED.spef LOGIC.spice OUTPUT.spice

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# the logic's SPICE pins from its Verilog ports
set port_names {clk CLK rst_n RST_N d D unary U binary B}
set output_pins {X Y Q Q_N L_HI L_LO}
set supply_pins {VDD VSS}

proc fail {message} {
    puts stderr "logic_loads: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc value_of {table args} {
    set keys [lrange $args 0 end-1]
    return [expr {[dict exists $table {*}$keys] ? [dict get $table {*}$keys] : [lindex $args end]}]
}

proc find {net} {
    global parent
    while {[dict exists $parent $net]} {
        set net [dict get $parent $net]
    }
    return $net
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/logic_loads.tcl ROUTED.spef LOGIC.spice OUTPUT.spice"
    exit 2
}
lassign $argv spef_path logic_path output_path

# routed nets: wire capacitance and connections
set spef [read_text $spef_path]
if {![regexp -line {^\*C_UNIT 1 PF$} $spef] || ![regexp {"PIN_CAP NONE"} $spef]} {
    fail "$spef_path is not in pF or holds pin capacitance"
}
set names [dict create]
foreach {match key name} [regexp -all -inline -line {^(\*\d+) (\S+)$} $spef] {
    dict set names $key [string map {\\ ""} $name]
}
proc spef_name {token} {
    global names
    return [expr {[dict exists $names $token] ? [dict get $names $token] : [string map {\\ ""} $token]}]
}
set wire [dict create]
set connections [dict create]
set net ""
foreach line [split $spef \n] {
    if {[regexp {^\*D_NET (\S+) (\S+)} $line -> token value]} {
        set net [spef_name $token]
        dict set wire $net [expr {$value * 1e3}]
        dict set connections $net {}
    } elseif {$net ne "" && [regexp {^\*P (\S+) ([IOB])} $line -> token direction]} {
        dict lappend connections $net [list port [spef_name $token] $direction]
    } elseif {$net ne "" && [regexp {^\*I (\S+):(\w+) ([IOB]).*\*D (\S+)} $line -> token pin direction cell]} {
        dict lappend connections $net [list [spef_name $token] $pin $direction $cell]
    } elseif {[string match {\*END*} $line]} {
        set net ""
    }
}
if {[dict size $wire] == 0} {
    fail "no *D_NET in $spef_path"
}

# buffer input capacitance from the typical Liberty
set library [read_text $liberty]
proc input_capacitance {cell} {
    global library cache
    if {![info exists cache($cell)]} {
        set start [string first "cell ($cell)" $library]
        set end [string first "\n  cell (" $library [expr {$start + 1}]]
        if {$start < 0
            || ![regexp {pin \(A\).*?\n\s+capacitance : ([0-9.eE+-]+);} [string range $library $start $end] -> value]} {
            fail "no input capacitance of $cell in the Liberty"
        }
        set cache($cell) [expr {$value * 1e3}]
    }
    return $cache($cell)
}

# Every buffer is the flow's own (synthesis maps none), so a net and the nets that its buffers
# drive make one net of the synthesised design. Its load is their wire and the buffers' inputs.
set parent [dict create]
set buffers 0
set extra [dict create]
dict for {net pins} $connections {
    foreach pin $pins {
        lassign $pin instance name direction cell
        if {[regexp {^sg13g2_(buf|dlygate|clkbuf)} $cell] && $name eq "A"} {
            incr buffers
            dict set extra $net [expr {[value_of $extra $net 0.0] + [input_capacitance $cell]}]
            dict set buffer_input $instance $net
        }
    }
}
dict for {net pins} $connections {
    foreach pin $pins {
        lassign $pin instance name direction cell
        if {[regexp {^sg13g2_(buf|dlygate|clkbuf)} $cell] && $name eq "X"} {
            if {![dict exists $buffer_input $instance]} {
                fail "buffer $instance has no input net"
            }
            set a [find [dict get $buffer_input $instance]]
            set b [find $net]
            if {$a ne $b} {
                dict set parent $b $a
            }
        }
    }
}

# groups: port nets, constants and the rest
set groups [dict create]
dict for {net pins} $connections {
    set group [find $net]
    dict set groups $group load [expr {[value_of $groups $group load 0.0] + [dict get $wire $net] + [value_of $extra $net 0.0]}]
    foreach pin $pins {
        lassign $pin instance name direction cell
        if {$instance eq "port"} {
            dict lappend groups $group ports $name
        } elseif {$direction eq "O" && [regexp {^sg13g2_tie} $cell]} {
            dict set groups $group constant 1
        } elseif {$direction eq "I" && ![regexp {^sg13g2_(buf|dlygate|clkbuf)} $cell]} {
            dict set groups $group sinks [expr {[value_of $groups $group sinks 0] + 1}]
        }
    }
}
set port_load [dict create]
set internal_load 0.0
set internal_sinks 0
set internal_groups 0
set constant_load 0.0
dict for {group fields} $groups {
    set load [dict get $fields load]
    if {[dict exists $fields ports]} {
        if {[llength [dict get $fields ports]] != 1} {
            fail "ports [dict get $fields ports] share one routed net"
        }
        set port [lindex [dict get $fields ports] 0]
        if {![regexp {^(\w+)(?:\[(\d+)\])?$} $port -> base bit] || ![dict exists $port_names $base]} {
            fail "unknown port $port"
        }
        dict set port_load [dict get $port_names $base]$bit $load
    } elseif {[dict exists $fields constant]} {
        set constant_load [expr {$constant_load + $load}]
    } else {
        set internal_load [expr {$internal_load + $load}]
        incr internal_sinks [value_of $fields sinks 0]
        incr internal_groups
    }
}
if {$internal_sinks == 0} {
    fail "no internal net with a sink in $spef_path"
}
set per_sink [expr {$internal_load / $internal_sinks}]

# The routed design is synthesised by the flow itself, so its internal nets do not match the
# benches' netlist. Each internal net gets the routed internal nets' mean load per sink pin.
regsub -all {\n\+} [read_text $logic_path] " " logic
if {![regexp -line {^\.subckt (\S+) (.*)$} $logic -> module pins]} {
    fail "no .subckt in $logic_path"
}
set cell_ports [dict create]
regsub -all {\n\+} [read_text $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice] " " kit
foreach {match cell ports} [regexp -all -inline -line {^\.subckt (\S+) ([^=\n]*)$} $kit] {
    dict set cell_ports $cell [lrange $ports 0 end]
}
set sinks [dict create]
set constant [dict create]
foreach line [split $logic \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {![string match X* [lindex $fields 0]]} {
        continue
    }
    set cell [lindex $fields end]
    if {![dict exists $cell_ports $cell]} {
        fail "$cell is not a kit cell"
    }
    foreach pin [lrange [dict get $cell_ports $cell] 0 end] net [lrange $fields 1 end-1] {
        if {$pin in $supply_pins} {
            continue
        }
        if {$pin in $output_pins} {
            if {[string match sg13g2_tie* $cell]} {
                dict set constant $net 1
            }
            dict incr sinks $net 0
        } else {
            dict incr sinks $net
        }
    }
}

# nodes as the fixture names them: the logic sits in xdut as xlogic
regsub -all {\n\+} [read_text $root/spice/hunt_octal.spice] " " top
regsub -all {\n\+} [read_text $root/benches/fixture.sp] " " fixture
if {![regexp -line {^\.subckt hunt_octal (.*)$} $top -> top_pins]
    || ![regexp -line {^xlogic (.*) dac_logic$} $top -> logic_nets]
    || ![regexp -line {^xdut (.*) hunt_octal$} $fixture -> fixture_nets]} {
    fail "no hunt_octal, xlogic or xdut line to place the loads"
}
set node [dict create]
foreach pin $pins net $logic_nets {
    set index [lsearch -exact -nocase $top_pins $net]
    dict set node $pin [expr {$index < 0 ? "xdut.[string tolower $net]" : [lindex $fixture_nets $index]}]
}

set lines {}
set total 0.0
set skipped 0
dict for {net count} $sinks {
    if {[dict exists $node $net]} {
        if {![dict exists $port_load $net]} {
            fail "port $net has no routed net"
        }
        set load [dict get $port_load $net]
        set where [dict get $node $net]
    } elseif {[dict exists $constant $net]} {
        incr skipped
        continue
    } else {
        set load [expr {$count * $per_sink}]
        set where xdut.xlogic.$net
    }
    regsub -all {[^A-Za-z0-9_]} $net _ name
    lappend lines [format "cload_%s %s 0 %.3ff" $name $where $load]
    set total [expr {$total + $load}]
}
foreach net [dict keys $port_load] {
    if {![dict exists $sinks $net]} {
        fail "routed port $net is not a net of $logic_path"
    }
}

set summary [format "%d nets, %.1f fF in all. Routed: %d buffers, %.1f fF on ports,\
%.1f fF on %d internal nets with %d sinks (%.2f fF a sink), %.1f fF on constants." \
    [llength $lines] $total $buffers [tcl::mathop::+ {*}[dict values $port_load]] \
    $internal_load $internal_groups $internal_sinks $per_sink $constant_load]
set channel [open $output_path.partial w]
puts $channel "* Generated by scripts/logic_loads.tcl from [file tail $spef_path], do not edit"
puts $channel "* $summary $skipped constant nets left out."
puts $channel ""
puts $channel [join $lines \n]
close $channel
file rename -force $output_path.partial $output_path
puts $summary
