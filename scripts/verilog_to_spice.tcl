# Mapped or routed dac_logic netlist to a SPICE subcircuit of sg13g2_stdcell instances
# usage: yosys -q -p "tcl scripts/verilog_to_spice.tcl NETLIST.v OUTPUT.spice"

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
set supply_pins {VDD VDDD VSS VSSD}

proc fail {message} {
    puts stderr "verilog_to_spice: $message"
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

if {[llength $argv] != 2} {
    puts stderr "usage: yosys -q -p \"tcl scripts/verilog_to_spice.tcl NETLIST.v OUTPUT.spice\""
    exit 2
}
lassign $argv verilog_path spice_path
set stub_path [file rootname $spice_path].stubs.v
set raw_path [file rootname $spice_path].yosys.spice

# blackbox stubs, one per .subckt line of the kit
regsub -all {\n\+} [read_text $cell_library] " " library
set cell_ports [dict create]
set stubs {}
foreach line [split $library \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        set ports [lsearch -all -inline -not -regexp $ports {=}]
        dict set cell_ports $cell $ports
        lappend stubs "(* blackbox *)\nmodule $cell ([join $ports {, }]);\n  inout [join $ports {, }];\nendmodule"
    }
}
if {[dict size $cell_ports] == 0} {
    fail "no .subckt found in $cell_library"
}
set channel [open $stub_path w]
puts $channel [join $stubs \n]
close $channel

# Yosys writes every instance in its stub's port order and leaves the supply pins open (_NC0 ...)
yosys read_verilog -lib $stub_path
yosys read_verilog $verilog_path
yosys hierarchy -check
yosys opt_clean -purge
yosys write_spice -neg CONSTANT_0 -pos CONSTANT_1 $raw_path

# read back
set modules {}
set instances {}
set jumpers {}
foreach line [split [read_text $raw_path] \n] {
    set fields [regexp -all -inline {\S+} $line]
    switch -regexp -- [lindex $fields 0] {
        {^$} - {^\*} - {^\.ENDS$} {}
        {^\.SUBCKT$} {
            lappend modules [lindex $fields 1]
            set ports [lrange $fields 2 end]
        }
        {^X} {
            lappend instances $fields
        }
        {^V} {
            lappend jumpers [lrange $fields 1 2]
        }
        default {
            fail "unexpected line in $raw_path: $line"
        }
    }
}
if {[llength $modules] != 1} {
    fail "$verilog_path must hold one flat module, not '$modules'"
}
set module [lindex $modules 0]

# port nets in the benches' order and names (d.9 to D9)
set rename [dict create]
set pin_line [dict values $supply_pins]
foreach {port spice order} $pin_map {
    if {$order eq "scalar"} {
        set bits [expr {$port in $ports ? [list {}] : {}}]
    } else {
        set bits [lsort -integer [lmap net [lsearch -all -inline -glob $ports $port.*] {
            string range $net [string length $port.] end
        }]]
        if {$order eq "down"} {
            set bits [lreverse $bits]
        }
    }
    if {$bits eq ""} {
        fail "$module has no port $port"
    }
    foreach bit $bits {
        set net [expr {$bit eq "" ? $port : "$port.$bit"}]
        dict set rename $net $spice$bit
        lappend pin_line $spice$bit
    }
}
if {[dict size $rename] != [llength $ports]} {
    fail "ports of $module ($ports) differ from the pin map"
}

# assigns join two nets, and a port keeps its own name
set parent [dict create]
proc find {net} {
    global parent
    while {[dict exists $parent $net]} {
        set net [dict get $parent $net]
    }
    return $net
}
foreach pair $jumpers {
    lassign [lmap net $pair {find [expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}]}] source target
    if {$source eq $target} {
        continue
    }
    if {$source in $pin_line && $target in $pin_line} {
        fail "ports $source and $target of $module are shorted"
    }
    if {$target in $pin_line} {
        dict set parent $source $target
    } else {
        dict set parent $target $source
    }
}

# instances, supplies renamed
set lines {}
set reached [dict create]
foreach fields $instances {
    lassign $fields name
    set cell [lindex $fields end]
    if {![dict exists $cell_ports $cell]} {
        fail "$name is a $cell, which is not in $cell_library"
    }
    set nets {}
    foreach pin [dict get $cell_ports $cell] net [lrange $fields 1 end-1] {
        if {[dict exists $supply_pins $pin] && [string match _NC* $net]} {
            set net [dict get $supply_pins $pin]
        } elseif {[string match _NC* $net] || [string match CONSTANT_* $net]} {
            fail "pin $pin of $name ($cell) is open or tied to a constant"
        } else {
            set net [find [expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}]]
            dict set reached $net 1
        }
        lappend nets $net
    }
    lappend lines "$name [join $nets] $cell"
}
foreach pin [lrange $pin_line 2 end] {
    if {![dict exists $reached $pin]} {
        fail "port $pin of $module reaches no cell"
    }
}

set temporary $spice_path.partial
set channel [open $temporary w]
puts $channel "* Generated by scripts/verilog_to_spice.tcl from [file tail $verilog_path], do not edit"
puts $channel "* Cells from sg13g2_stdcell.spice, [llength $lines] instances"
puts $channel ""
puts $channel ".subckt $module [join $pin_line]"
puts $channel [join $lines \n]
puts $channel ".ends $module"
close $channel
file rename -force $temporary $spice_path
