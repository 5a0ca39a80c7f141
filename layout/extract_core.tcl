# Flat capacitance extraction of build/core/dac_core.gds, with the internal nets named as in the schematic

file mkdir build/core/extract
cd build/core/extract
crashbackups stop
drc off
snap internal

# Internal nets of the leaf cells, as {name x y layer} in the cell's own um. The points follow the
# draw procedures in dac_core.tcl, and the check at the end catches a label that no longer lands
# on a net of its own.
set cell_nets {
    unary {
        mid2 0.225 1.0 m1
        mid1 8.725 1.0 m1
        src 8.725 12.0 m1
        tail 10.6 11.5 pdiff
    }
    bias {
        mid1 8.725 1.0 m1
        mid2 17.275 1.0 m1
        src 25.775 1.0 m1
    }
}

# binary units from the bottom up, by bit as the top level wires their switches
set unit_bits {0 1 1 2 2 2 2 3 3 3 3 3 3 3 3}
set unit_pitch 6.12
set unit_nets {
    s1 0.225 0.8 m1
    s2 8.725 1.82 m1
    s3 0.225 2.84 m1
    s4 8.725 3.86 m1
    s5 0.225 4.88 m1
    src 9.525 5.0 m1
    tail 10.525 3.5 m1
}

proc put_label {name x y layer} {
    box values $x $y $x $y
    label $name c $layer
}

# lower left corner of every cell, so that instances of cells with other outlines line up
proc cell_corner {cell} {
    load $cell
    select top cell
    lassign [box values] x y
    return [list $x $y]
}

proc rank {value values} {
    lsearch -exact [lsort -real -unique $values] $value
}

if {[catch {
    gds read ../dac_core.gds
    set expected {}

    foreach {cell nets} $cell_nets {
        load $cell
        foreach {name x y layer} $nets {
            put_label $name $x $y $layer
        }
    }
    load binary
    set count {0 0 0 0}
    for {set unit 0} {$unit < [llength $unit_bits]} {incr unit} {
        set bit [lindex $unit_bits $unit]
        set index [lindex $count $bit]
        lset count $bit [expr {$index + 1}]
        foreach {name x y layer} $unit_nets {
            put_label xb${bit}u${index}_$name $x [expr {$unit * $unit_pitch + $y}] $layer
            lappend expected xarray.xb${bit}u${index}_$name
        }
    }

    # instance origins in the top cell, by cell
    set corners [dict create]
    foreach cell {unary dummy bias binary} {
        dict set corners $cell [cell_corner $cell]
    }
    load dac_core
    select top cell
    set origins [dict create]
    foreach use [instance list children] {
        set cell [instance list celldef $use]
        if {![dict exists $corners $cell]} continue
        select cell $use
        lassign [box values] x y
        lassign [dict get $corners $cell] dx dy
        dict lappend origins $cell [list $use [format %.3f [expr {$x - $dx}]] [format %.3f [expr {$y - $dy}]]]
    }

    # Slots are ranked among the unary and dummy cells together, ring included, so slot (0, 0)
    # is the second column from the left and the second row from the top.
    set slot_x {}
    set slot_y {}
    foreach cell {unary dummy} {
        foreach place [dict get $origins $cell] {
            lappend slot_x [lindex $place 1]
            lappend slot_y [lindex $place 2]
        }
    }
    set names {}
    foreach place [dict get $origins unary] {
        lassign $place use x y
        set row [expr {[llength [lsort -real -unique $slot_y]] - 2 - [rank $y $slot_y]}]
        set column [expr {[rank $x $slot_x] - 1}]
        lappend names $use xarray_xr${row}c${column}
        foreach {name x y layer} [dict get $cell_nets unary] {
            lappend expected xarray_xr${row}c${column}.$name
        }
    }
    set bias_x {}
    set bias_y {}
    foreach place [dict get $origins bias] {
        lappend bias_x [lindex $place 1]
        lappend bias_y [lindex $place 2]
    }
    foreach place [dict get $origins bias] {
        lassign $place use x y
        set group [expr {[llength [lsort -real -unique $bias_y]] - 1 - [rank $y $bias_y]}][rank $x $bias_x]
        lappend names $use xbias$group
        foreach {name x y layer} [dict get $cell_nets bias] {
            lappend expected xbias$group.$name
        }
    }
    lappend names [lindex [dict get $origins binary] 0 0] xarray
    if {[llength [lsort -unique [lmap {use name} $names {set name}]]] != 72} {
        error "expected 72 named instances (63 unary, 8 bias, 1 binary), found [expr {[llength $names] / 2}]"
    }
    foreach {use name} $names {
        select cell $use
        identify $name
    }

    select top cell
    expand
    flatten dac_core_flat
    load dac_core_flat

    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract all

    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice merge none
    ext2spice cthresh 0
    ext2spice -o dac_core_flat.spice

    # every internal label must name a net of its own
    set channel [open dac_core_flat.spice]
    set text [read $channel]
    close $channel
    set nodes [dict create]
    foreach word [regexp -all -inline {\S+} $text] {
        dict set nodes $word 1
    }
    set lost {}
    foreach name $expected {
        if {![dict exists $nodes $name]} {
            lappend lost $name
        }
    }
    if {[llength $lost]} {
        error "[llength $lost] of [llength $expected] internal labels name no net, first [lrange $lost 0 4]"
    }
    puts "extract_core: [llength $expected] internal nets named"
} problem]} {
    puts "extract_core failed: $problem"
} else {
    puts "extract_core done"
}
quit -noprompt
