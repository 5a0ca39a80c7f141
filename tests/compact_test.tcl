# Known-answer tests of the compact extracted netlist
# usage: tclsh tests/compact_test.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set script [file join $root scripts compact_netlist.tcl]
source $script

source [file join $root tests harness.tcl]
source [file join $root scripts measure.tcl]

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs the script, and returns {exit_code output} with stderr included
proc run {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {!$code} {
        return [list 0 $output]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    set error_code [dict get $options -errorcode]
    if {[lindex $error_code 0] eq "CHILDSTATUS"} {
        return [list [lindex $error_code 2] $output]
    }
    return [list -1 $output]
}

# Runs the script on an extraction given as text, against the test schematic
proc compact_text {name text args} {
    set input [file join $::scratch $name.spice]
    spill $input $text
    return [run {*}$args pair [file join $::cases compact_schematic.spice] $input [file join $::scratch $name.out.spice]]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] compact_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# Numbers

check number_pico {compact::number 0.36p} 3.6e-13 1e-24
check number_unit {compact::number 2.5uF} 2.5e-6 1e-17
check number_meg {compact::number 1.5Meg} 1.5e6 1e-6
check number_milli {compact::number 3m} 3e-3 1e-15
check number_plain {compact::number 1e-15} 1e-15 1e-27
check_error number_text {compact::number abc} {*not a number*}
check_error number_scale {compact::number 1x} {*unknown scale*}
check format_femto {compact::format_value 3e-16} 0.3f
check format_pico {compact::format_value 2.16e-12} 2.16p
check format_micro {compact::format_value 1.35e-6} 1.35u
check format_zero {compact::format_value 0} 0
check net_flat {compact::net_name xarray_xr0c0.mid1} xarray_xr0c0_mid1
check net_magic {compact::net_name a_100_n20#} a_100_n20

# A reversed device with m=2 counts twice, its areas on the other ends.
lassign [compact::merge {
    {X0 {d g s b} nch {as 1p ad 2p ps 1u pd 2u w 1u l 1u}}
    {X1 {s g d b} nch {as 2p ad 1p ps 2u pd 1u w 1u l 1u m 2}}
}] merged shorted
check merge_count {lindex $merged 0 4} 3.0 1e-12
check merge_source_area {dict get [lindex $merged 0 3] as} 3e-12 1e-24
check merge_drain_perimeter {dict get [lindex $merged 0 3] pd} 6e-6 1e-18
check merge_shorted {set shorted} 0

# The schematic flattened

lassign [compact::read_schematic [measure::read_text $cases/compact_schematic.spice] pair] ports wanted
check schematic_ports {set ports} {VDD OUT IN}
check schematic_devices {lmap device $wanted {lindex $device 0}} {xleft_XM1 xleft_XM2 xright_XM1 xright_XM2 XC}
check schematic_nets {lindex $wanted 1 1} {OUT IN xleft_mid VDD}
check_error schematic_missing {compact::read_schematic [measure::read_text $cases/compact_schematic.spice] nokit} {*no .subckt nokit*}

# The known case: parallel fingers in both orientations, shorted dummies, capacitors in both orders

set expected [measure::read_text $cases/compact_expected.spice]
set output_path [file join $scratch known.out.spice]
lassign [run -param pre_layout=0 pair $cases/compact_schematic.spice $cases/compact_extracted.spice $output_path] status output
check known_exit {set status} 0
check known_summary {set output} "compact_netlist: pair, 10 devices to 6 (2 shorted, 4 named as in the schematic),\
    3 capacitors of 2 fF"
if {$status == 0} {
    set netlist [measure::read_text $output_path]
    check known_output {set netlist} $expected
    set lines [split $netlist \n]
    # two 1 um fingers in the kit's form, areas summed over both
    check merged_fingers {lsearch -inline $lines xleft_XM1*} \
        "xleft_XM1 xleft_mid IN VDD VDD sg13_lv_pmos ad=300f pd=2.6u as=800f ps=5.6u w=2u l=1u pre_layout=0 ng=2"
    check no_multiplier {lsearch -all -inline $lines "* sg13_lv_pmos * m=*"} {}
    check reversed_device {lsearch -inline $lines xleft_XM2*} \
        "xleft_XM2 OUT IN xleft_mid VDD sg13_lv_pmos ad=350f pd=2.5u as=250f ps=1.5u w=1u l=1u pre_layout=0"
    check narrow_apart {llength [lsearch -all $lines "* xright_mid VDD sg13_lv_pmos *"]} 2
    check no_dummy {lsearch -all $lines "* VDD VDD VDD VDD *"} {}
    check capacitor_sum {lsearch -inline $lines "C* IN OUT *"} "C1 IN OUT 1.5f"
    check capacitor_floating {lsearch -inline $lines Rfloat*} "Rfloat1 a_100_n20 0 1e15"
    check mim_untouched {lsearch -inline $lines XC*} "XC OUT VDD cap_cmim l=5u w=5u"
}

# The same extraction with its elements in the opposite order must give the same netlist.
set text [measure::read_text $cases/compact_extracted.spice]
set elements [lsearch -all -inline -regexp [split $text \n] {^[XC]}]
set header [lsearch -all -inline -not -regexp [split $text \n] {^[XC]|^\.ends}]
lassign [compact_text reversed [join [list {*}$header {*}[lreverse $elements] .ends ""] \n] -param pre_layout=0] status
check reversed_exit {set status} 0
if {$status == 0} {
    check reversed_output {measure::read_text [file join $scratch reversed.out.spice]} $expected
}

# Garbled and unfit inputs must fail.

lassign [run pair $cases/compact_schematic.spice $cases/compact_garbled.spice [file join $scratch garbled.out.spice]] status output
check garbled_exit {set status} 1
check garbled_message {string match "*no .ends*" $output} 1
check garbled_no_output {file exists [file join $scratch garbled.out.spice]} 0

foreach {name from to pattern} {
    bad_value {w=0.5u} {w=0.5x} {*unknown scale*}
    no_model {X9 OUT vdd cap_cmim l=5u w=5u} {X9 l=5u w=5u} {*two nodes and a model*}
    bad_parameter {l=1u} {l=1u =} {*is not a parameter*}
    other_element {C5 IN xright.mid 0} {M5 IN xright.mid vdd vdd pmos} {*no device or capacitor*}
    second_cell {.ends} ".ends\n.subckt other\n.ends" {*second subcircuit*}
    name_clash {C2 xleft.mid vdd 0.2f} {C2 xleft_mid vdd 0.2f} {*would both be named xleft_mid*}
    lost_port { OUT } { OUT2 } {*port OUT is on no net*}
    half_finger {as=0.25p ps=1.5u w=1u l=1u} {as=0.25p ps=1.5u w=1u l=1u m=1.5} {*can't be written as fingers*}
} {
    set text [string map [list $from $to] [measure::read_text $cases/compact_extracted.spice]]
    lassign [compact_text $name $text] status output
    check ${name}_exit {set status} 1
    check ${name}_message {string match $pattern $output} 1
}

lassign [run pair $cases/compact_schematic.spice] status
check usage_exit {set status} 2
lassign [run -param pre_layout pair a b c] status
check usage_param {set status} 2
lassign [run pair $cases/compact_schematic.spice [file join $scratch none.spice] [file join $scratch none.out.spice]] status
check missing_input {set status} 1

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
