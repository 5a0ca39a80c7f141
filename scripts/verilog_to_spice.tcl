#!/usr/bin/env tclsh
# Mapped dac_logic netlist to a SPICE subcircuit of sg13g2_stdcell instances

set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set cell_library $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# subcircuit pins after the supplies: Verilog port, SPICE name or prefix, bit order
set pin_map {
    clk    CLK   scalar
    rst_n  RST_N scalar
    d      D     down
    unary  U     up
    binary B     up
}
# cell supply pin and the net it goes to
set supply_pins {VDD VDDD VSS VSSD}

proc fail {message} {
    puts stderr "verilog_to_spice: $message"
    exit 1
}

# cell port order from the kit's subcircuits
proc read_cell_library {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read cell library $path"
    }
    set text [read $channel]
    close $channel

    # join continuation lines
    regsub -all {\n\+} $text " " text

    set cells [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set ports [lsearch -all -inline -not -regexp $ports {=}]
            dict set cells $name $ports
        }
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt found in $path"
    }
    return $cells
}

# tokens as {kind text line}
proc tokenize {text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]

    while {$position < $length} {
        set rest [string range $text $position end]

        if {[regexp {^\s+} $rest match]} {
            incr line [regexp -all {\n} $match]
        } elseif {[regexp {^//[^\n]*} $rest match]} {
        } elseif {[regexp {^/\*.*?\*/} $rest match]} {
            incr line [regexp -all {\n} $match]
        } elseif {[regexp {^\(\*.*?\*\)} $rest match]} {
            # attributes carry no connectivity
            incr line [regexp -all {\n} $match]
        } elseif {[regexp {^\\(\S+)} $rest match name]} {
            lappend tokens [list id $name $line]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest match]} {
            lappend tokens [list id $match $line]
        } elseif {[regexp {^[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+} $rest match]} {
            lappend tokens [list constant $match $line]
        } elseif {[regexp {^[0-9]+} $rest match]} {
            lappend tokens [list number $match $line]
        } elseif {[regexp {^[()\[\]{}:;,.=]} $rest match]} {
            lappend tokens [list punct $match $line]
        } else {
            fail "line $line: cannot parse '[lindex [split [string range $rest 0 40] "\n"] 0]'"
        }
        incr position [string length $match]
    }
    return $tokens
}

# token stream
proc peek {} {
    global tokens index
    if {$index >= [llength $tokens]} {
        return {eof {} 0}
    }
    return [lindex $tokens $index]
}

proc next_token {} {
    global index
    set token [peek]
    incr index
    return $token
}

proc expect {text} {
    set token [next_token]
    if {[lindex $token 1] ne $text || [lindex $token 0] eq "id"} {
        fail "line [lindex $token 2]: expected '$text', found '[lindex $token 1]'"
    }
}

proc expect_kind {kind} {
    set token [next_token]
    if {[lindex $token 0] ne $kind} {
        fail "line [lindex $token 2]: expected $kind, found '[lindex $token 1]'"
    }
    return [lindex $token 1]
}

proc at {text} {
    set token [peek]
    expr {[lindex $token 0] eq "punct" && [lindex $token 1] eq $text}
}

# bits of a declared net, most significant first
proc net_bits {name line} {
    global nets
    if {![dict exists $nets $name]} {
        fail "line $line: net '$name' is not declared"
    }
    lassign [dict get $nets $name] msb lsb
    if {$msb eq ""} {
        return [list [list $name]]
    }
    return [range_bits $name $msb $lsb]
}

proc range_bits {name first last} {
    set bits {}
    set step [expr {$first >= $last ? -1 : 1}]
    for {set i $first} {$i != $last + $step} {incr i $step} {
        lappend bits [list $name $i]
    }
    return $bits
}

proc check_bit {name bit line} {
    global nets
    lassign [dict get $nets $name] msb lsb
    if {$msb eq "" || $bit < min($msb, $lsb) || $bit > max($msb, $lsb)} {
        fail "line $line: bit $bit of '$name' is out of range"
    }
}

proc constant_bits {text line} {
    if {![regexp {^([0-9]*)'[sS]?([bB])([01_]+)$} $text -> width base digits]} {
        fail "line $line: constant $text is not plain binary (write_verilog -nohex -nodec)"
    }
    set digits [string map {_ ""} $digits]
    if {$width ne "" && $width != [string length $digits]} {
        fail "line $line: constant $text has a width other than its digits"
    }
    set bits {}
    foreach digit [split $digits ""] {
        lappend bits [list #constant $digit]
    }
    return $bits
}

# expression: net, bit, part select, constant or concatenation
proc parse_expression {} {
    set token [next_token]
    lassign $token kind text line

    if {$kind eq "constant"} {
        return [constant_bits $text $line]
    }
    if {$kind eq "punct" && $text eq "\{"} {
        set bits {}
        while 1 {
            lappend bits {*}[parse_expression]
            if {[at ","]} {
                next_token
                continue
            }
            expect "\}"
            return $bits
        }
    }
    if {$kind ne "id"} {
        fail "line $line: unexpected '$text' in an expression"
    }

    global nets
    if {![at "\["]} {
        return [net_bits $text $line]
    }
    next_token
    set first [expect_kind number]
    if {[at ":"]} {
        next_token
        set last [expect_kind number]
        expect "\]"
        check_bit $text $first $line
        check_bit $text $last $line
        return [range_bits $text $first $last]
    }
    expect "\]"
    check_bit $text $first $line
    return [list [list $text $first]]
}

# declarations: input, output, inout, wire
proc parse_declaration {kind} {
    global nets ports
    set msb ""
    set lsb ""
    if {[at "\["]} {
        next_token
        set msb [expect_kind number]
        expect ":"
        set lsb [expect_kind number]
        expect "\]"
    }
    while 1 {
        set token [next_token]
        lassign $token token_kind name line
        if {$token_kind ne "id"} {
            fail "line $line: expected a net name, found '$name'"
        }
        if {[dict exists $nets $name] && [dict get $nets $name] ne [list $msb $lsb]} {
            fail "line $line: '$name' is declared twice with different widths"
        }
        dict set nets $name [list $msb $lsb]
        if {$kind ne "wire"} {
            dict set ports $name $kind
        }
        if {[at ","]} {
            next_token
            continue
        }
        expect ";"
        return
    }
}

# union of nets joined by assign
proc find {bit} {
    global parent
    while {[dict exists $parent $bit] && [dict get $parent $bit] ne $bit} {
        set bit [dict get $parent $bit]
    }
    return $bit
}

proc join_bits {a b line} {
    global parent
    foreach bit [list $a $b] {
        if {[lindex $bit 0] eq "#constant"} {
            fail "line $line: assign with a constant, map constants to tie cells first"
        }
    }
    set root_a [find $a]
    set root_b [find $b]
    if {$root_a ne $root_b} {
        dict set parent $root_a $root_b
    }
}

# instance: CELL NAME ( .PIN(expr), ... );
proc parse_instance {cell name line} {
    global instances
    expect "("
    set connections [dict create]
    if {![at ")"]} {
        while 1 {
            if {![at "."]} {
                set token [peek]
                fail "line [lindex $token 2]: instance $name uses positional connections"
            }
            next_token
            set pin [expect_kind id]
            expect "("
            if {[at ")"]} {
                fail "line $line: pin $pin of instance $name ($cell) is left open"
            }
            set bits [parse_expression]
            expect ")"
            if {[llength $bits] != 1} {
                fail "line $line: pin $pin of instance $name ($cell) gets [llength $bits] bits"
            }
            if {[dict exists $connections $pin]} {
                fail "line $line: pin $pin of instance $name is connected twice"
            }
            dict set connections $pin [lindex $bits 0]
            if {![at ","]} {
                break
            }
            next_token
        }
    }
    expect ")"
    expect ";"
    lappend instances [list $cell $name $connections $line]
}

proc parse_module {} {
    global module_name port_order
    set token [next_token]
    if {[lindex $token 1] ne "module"} {
        fail "line [lindex $token 2]: expected module, found '[lindex $token 1]'"
    }
    set module_name [expect_kind id]
    expect "("
    set port_order {}
    while {![at ")"]} {
        lappend port_order [expect_kind id]
        if {[at ","]} {
            next_token
        }
    }
    expect ")"
    expect ";"

    while 1 {
        set token [next_token]
        lassign $token kind text line
        if {$kind ne "id"} {
            fail "line $line: unparsed statement starting with '$text'"
        }
        switch -- $text {
            endmodule {
                return
            }
            input - output - inout - wire {
                parse_declaration $text
            }
            assign {
                set left [parse_expression]
                expect "="
                set right [parse_expression]
                expect ";"
                if {[llength $left] != [llength $right]} {
                    fail "line $line: assign of [llength $right] bits to [llength $left] bits"
                }
                foreach a $left b $right {
                    join_bits $a $b $line
                }
            }
            default {
                set name [expect_kind id]
                parse_instance $text $name $line
            }
        }
    }
}

proc bit_name {bit} {
    if {[llength $bit] == 2} {
        return "[lindex $bit 0]\[[lindex $bit 1]\]"
    }
    return [lindex $bit 0]
}

# SPICE node names, unique without regard to case
proc legal_name {text} {
    regsub -all {[^A-Za-z0-9_]} $text _ text
    if {![regexp {^[A-Za-z]} $text]} {
        set text n$text
    }
    return $text
}

proc claim_name {text} {
    global used_names
    set name $text
    set suffix 1
    while {[dict exists $used_names [string tolower $name]]} {
        set name ${text}_$suffix
        incr suffix
    }
    dict set used_names [string tolower $name] 1
    return $name
}

# arguments
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh verilog_to_spice.tcl NETLIST.v OUTPUT.spice"
    exit 2
}
lassign $argv verilog_path spice_path

set cells [read_cell_library $cell_library]

if {[catch {open $verilog_path} channel]} {
    fail "cannot read $verilog_path"
}
set tokens [tokenize [read $channel]]
close $channel

# parse
set index 0
set nets [dict create]
set ports [dict create]
set parent [dict create]
set instances {}
parse_module
if {[lindex [peek] 0] ne "eof"} {
    fail "line [lindex [peek] 2]: more than one module, the netlist must be flattened"
}

# subcircuit pins
set used_names [dict create]
set node_of [dict create]
set pin_line {}
foreach name $supply_pins {
    dict set used_names [string tolower $name] 1
}
dict set used_names 0 1
dict set used_names gnd 1

set mapped_ports [lmap {port spice order} $pin_map {set port}]
if {[lsort $mapped_ports] ne [lsort $port_order]} {
    fail "module ports '$port_order' differ from the pin map '$mapped_ports'"
}
foreach {port spice order} $pin_map {
    if {![dict exists $ports $port]} {
        fail "port $port has no input or output declaration"
    }
    lassign [dict get $nets $port] msb lsb
    if {($order eq "scalar") != ($msb eq "")} {
        fail "port $port is [expr {$msb eq "" ? "a scalar" : "a bus"}], the pin map says $order"
    }
    if {$order eq "scalar"} {
        set bits [list [list $port]]
        set names [list $spice]
    } else {
        set bits [net_bits $port 0]
        if {($order eq "up") == ($msb > $lsb)} {
            set bits [lreverse $bits]
        }
        set names {}
        foreach bit $bits {
            lappend names $spice[lindex $bit 1]
        }
    }
    foreach bit $bits name $names {
        set root [find $bit]
        if {[dict exists $node_of $root]} {
            fail "ports [dict get $node_of $root] and $name are shorted in the netlist"
        }
        dict set node_of $root [claim_name $name]
        lappend pin_line $name
    }
}

# instances
set lines {}
set connected [dict create]
foreach instance $instances {
    lassign $instance cell name connections line
    if {![dict exists $cells $cell]} {
        fail "line $line: cell $cell of instance $name is not in $cell_library"
    }
    set nodes {}
    foreach pin [dict get $cells $cell] {
        if {[dict exists $connections $pin]} {
            set bit [dict get $connections $pin]
            dict unset connections $pin
            if {[lindex $bit 0] eq "#constant"} {
                fail "line $line: pin $pin of instance $name ($cell) is tied to a constant, map it to a tie cell"
            }
            set root [find $bit]
            if {![dict exists $node_of $root]} {
                set text [lindex $root 0]
                if {[llength $root] == 2} {
                    append text _[lindex $root 1]
                }
                dict set node_of $root [claim_name [legal_name $text]]
            }
            lappend nodes [dict get $node_of $root]
            dict set connected $root 1
        } elseif {[dict exists $supply_pins $pin]} {
            lappend nodes [dict get $supply_pins $pin]
        } else {
            fail "line $line: pin $pin of instance $name ($cell) is not connected"
        }
    }
    if {[dict size $connections] > 0} {
        fail "line $line: instance $name ($cell) has no pin [join [dict keys $connections] {, }]"
    }
    regsub -all {[^A-Za-z0-9_]} $name _ instance_name
    lappend lines "[claim_name X$instance_name] [join $nodes] $cell"
}

# every pin must reach a cell
foreach {port spice order} $pin_map {
    foreach bit [net_bits $port 0] {
        if {![dict exists $connected [find $bit]]} {
            fail "port bit [bit_name $bit] reaches no cell"
        }
    }
}

# write
set temporary $spice_path.partial
if {[catch {open $temporary w} channel]} {
    fail "cannot write $temporary"
}
puts $channel "* Generated by scripts/verilog_to_spice.tcl from [file tail $verilog_path], do not edit"
puts $channel "* Cells from sg13g2_stdcell.spice, [llength $instances] instances"
puts $channel ""
puts $channel ".subckt $module_name [join [dict values $supply_pins]] [join $pin_line]"
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends $module_name"
close $channel
file rename -force $temporary $spice_path
