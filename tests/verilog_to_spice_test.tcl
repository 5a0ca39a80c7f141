# Converter of the logic netlist on small netlists with a known answer
# usage: tclsh tests/verilog_to_spice_test.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests verilog_to_spice]
file delete -force $folder
file mkdir $folder

set passed 0
set failed 0

proc check {name condition message} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $message"
    }
}

# Writes a netlist of the logic's ports, every port bit buffered to an output, with extra lines
proc netlist {name extra} {
    set lines {
        "module dac_logic(clk, rst_n, d, unary, binary);"
        "  input clk;" "  input rst_n;" "  input [9:0] d;" "  output [62:0] unary;"
        "  output [3:0] binary;" "  wire q;" "  wire [1:0] pair;" "  wire high;"
        "  sg13g2_dfrbpq_1 flop (.CLK(clk), .D(d[0]), .RESET_B(rst_n), .Q(q));"
        "  sg13g2_inv_1 invert (.A(q), .Y(pair[0]));"
        "  assign pair[1] = pair[0];"
        "  sg13g2_a21o_1 gate (.A1(pair[1]), .A2(d[1]), .B1(high), .X(unary[0]));"
        "  sg13g2_tiehi tie (.L_HI(high));"
    }
    for {set u 1} {$u < 63} {incr u} {
        lappend lines "  sg13g2_buf_1 unary_$u (.A(d\[[expr {$u % 10}]\]), .X(unary\[$u\]));"
    }
    for {set b 0} {$b < 4} {incr b} {
        lappend lines "  sg13g2_buf_1 binary_$b (.A(d\[[expr {$b + 2}]\]), .X(binary\[$b\]));"
    }
    lappend lines {*}$extra "endmodule"
    set path [file join $::folder $name.v]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Runs the converter; returns {exit_code output text}
proc convert {verilog} {
    set spice [file rootname $verilog].spice
    file delete -force $spice
    set code [catch {exec yosys -q -p "tcl [file join $::root scripts verilog_to_spice.tcl] $verilog $spice" 2>@1} output]
    set text ""
    if {[file exists $spice]} {
        set channel [open $spice]
        set text [read $channel]
        close $channel
    }
    return [list $code $output $text]
}

# ports, kit port order, supplies and the assign
lassign [convert [netlist good {}]] code output text
check "good netlist" {$code == 0} $output
set pins "VDDD VSSD CLK RST_N D9 D8 D7 D6 D5 D4 D3 D2 D1 D0"
for {set u 0} {$u < 63} {incr u} {
    append pins " U$u"
}
append pins " B0 B1 B2 B3"
check "pin order" {[regexp -line "^\\.subckt dac_logic $pins\$" $text]} "no .subckt line with the benches' pins"
check "kit order" {[regexp -line {^X\d+ (\S+) CLK D0 RST_N VDDD VSSD sg13g2_dfrbpq_1$} $text -> q]} \
    "flop not in the kit's order Q CLK D RESET_B VDD VSS"
check "inverter" {[regexp -line "^X\\d+ (\\S+) $q VDDD VSSD sg13g2_inv_1\$" $text -> inverted]} \
    "inverter not on the flop's output"
check "assign joins nets" {[regexp -line "^X\\d+ U0 $inverted D1 (\\S+) VDDD VSSD sg13g2_a21o_1\$" $text -> high]} \
    "the AO21 gate does not see the inverter's net through the assign"
check "tie cell" {[regexp -line "^X\\d+ $high VDDD VSSD sg13g2_tiehi\$" $text]} "tie cell not on B1"
check "no jumper" {![regexp -line {^V} $text]} "a voltage source is left in the netlist"
check "instances" {[regexp -all -line {^X} $text] == 70} "[regexp -all -line {^X} $text] instances, expected 70"

# failures
lassign [convert [netlist open_pin {"  sg13g2_inv_1 dangling (.A(q));"}]] code output
check "open pin" {$code != 0 && [string match "*pin Y of * (sg13g2_inv_1) is open*" $output]} $output
lassign [convert [netlist unknown_cell {"  no_such_cell odd (.A(q));"}]] code output
check "unknown cell" {$code != 0} "a cell that is not in the kit was accepted"
lassign [convert [netlist shorted_ports {"  assign binary[0] = unary[5];"}]] code output
check "shorted ports" {$code != 0} "two output ports joined by an assign were accepted"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
