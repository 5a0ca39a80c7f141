# dac_core layout: eight bias cells, the 8x8 unary matrix with its dummy ring and the binary block.
# Run from the project root with Magic and the kit's magicrc; writes build/core/dac_core.gds.

source scripts/measure.tcl

# Magic names a cell after the path it is saved to, so work inside the output folder.
file mkdir build/core
cd build/core

# Magic's load reads a saved cell and paint only adds to it, so start from no saved cells.
file delete {*}[glob -nocomplain *.mag]
drc off
snap internal

# helpers

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A 0.26 cut area with 0.4 pads meets the via enclosure and the metal area rules on its own.
proc via {cut lower upper x y} {
    pad $lower $x $y 0.2
    pad $upper $x $y 0.2
    pad $cut $x $y 0.13
}

proc via1 {x y} { via via1 m1 m2 $x $y }
proc via2 {x y} { via via2 m2 m3 $x $y }
proc via3 {x y} { via via3 m3 m4 $x $y }
proc via4 {x y} { via via4 m4 m5 $x $y }

proc hwire {layer x1 x2 y} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

# Unit strips are 0.8 um wide on a 1.02 um pitch, with gates of 8 um across them.
set pitch 1.02

proc strip_contact {x y0 k} {
    global pitch
    set y [expr {$y0 + $k * $pitch + 0.32}]
    rect pdc [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$y + 0.16}]
}

# unary cell
# Strips 0-7 hold MS1 (right gate) and MS2 (left gate), strips 8-15 hold MS3 under the left gate.
# Contacted columns, left to right: mid2, mid1 (src above strip 7), VDDA.
proc draw_unary {dummy} {
    global pitch
    rect nwell -0.6 -1.4 18.05 17.4

    for {set k 0} {$k < 16} {incr k} {
        set y [expr {$k * $pitch}]
        if {$k < 8} {
            rect pdiff 0 $y 17.45 [expr {$y + 0.8}]
            foreach x {0.225 8.725 17.225} { strip_contact $x 0 $k }
        } else {
            rect pdiff 0 $y 8.9 [expr {$y + 0.8}]
            foreach x {0.225 8.725} { strip_contact $x 0 $k }
        }
    }
    rect poly 0.45 -0.85 8.45 [expr {15 * $pitch + 0.98}]
    rect poly 9.0 -0.85 17.0 [expr {7 * $pitch + 0.98}]
    rect pc 0.6 -0.62 8.3 -0.46
    rect pc 9.15 -0.62 16.85 -0.46

    set low 0.27
    set high7 [expr {7 * $pitch + 0.53}]
    set low8 [expr {8 * $pitch + 0.27}]
    set high15 [expr {15 * $pitch + 0.53}]
    rect m1 0.125 $low 0.325 $high15
    rect m1 8.625 $low 8.825 $high7
    rect m1 8.625 $low8 8.825 $high15
    rect m1 17.125 $low 17.325 16.81
    if {$dummy} {
        rect m1 0.125 -0.74 17.425 -0.34
    } else {
        rect m1 0.55 -0.74 16.9 -0.34
    }

    # well tie
    rect nsd 0 16.5 17.45 16.86
    rect nsc 0.2 16.6 17.25 16.76
    rect m1 0.15 16.55 17.3 16.81

    # cascode and switch pair on one tail diffusion
    rect pdiff 9.25 9.0 10.95 13.8
    rect pdiff 10.95 13.3 12.6 13.8
    rect pdiff 10.95 9.0 12.6 9.5
    rect poly 9.7 8.82 10.2 14.6
    rect poly 11.15 12.18 12.15 13.98
    rect poly 11.15 8.82 12.15 10.63
    rect pdc 9.395 9.07 9.555 13.73
    rect pdc 12.295 13.37 12.455 13.73
    rect pdc 12.295 9.07 12.455 9.43
    rect pc 9.87 14.3 10.03 14.46
    rect pc 11.57 12.25 11.73 12.41
    rect pc 11.57 10.4 11.73 10.56
    rect m1 8.625 9.02 9.605 13.78
    rect m1 12.275 13.32 12.475 13.78
    rect m1 12.275 9.02 12.475 9.48
    pad m1 9.95 14.38 0.15
    pad m1 11.65 12.33 0.15
    pad m1 11.65 10.48 0.15

    if {$dummy} {
        # every terminal to VDDA, so that each device is a shorted dummy
        rect m1 0.125 -0.74 0.325 0.3
        rect m1 8.625 -0.74 8.825 0.3
        rect m1 17.125 -0.74 17.325 0.3
        rect m1 0.125 15.8 0.325 16.81
        rect m1 8.625 15.8 8.825 16.81
        rect m1 13.0 9.02 13.2 16.81
        rect m1 12.275 13.2 13.2 13.4
        rect m1 12.275 9.4 13.2 9.6
        rect m1 11.5 12.18 13.2 12.48
        rect m1 11.5 10.33 13.2 10.63
        rect m1 9.8 14.23 13.2 14.53
        rect pdc 10.495 9.07 10.655 13.73
        rect m1 10.475 9.02 10.675 14.53
    } else {
        via1 4.45 -0.54
        via1 12.375 13.3
        via1 12.375 9.5
        via1 11.65 12.33
        via1 11.65 10.48
        via1 9.95 14.38
    }
    via1 17.225 4.0
}

# binary block
# Fifteen units of 40 nA stacked upward, each six series strips under one shared gate column.
# The chain snakes from VDDA at the right end of strip 0 to src at the right end of strip 5.
set unit_pitch 6.12

proc draw_binary {} {
    global pitch unit_pitch
    set units 15
    set top [expr {($units - 1) * $unit_pitch + 5 * $pitch + 0.8}]
    rect nwell -0.6 -0.8 17.3 [expr {$top + 1.4}]

    for {set u 0} {$u < $units} {incr u} {
        set y0 [expr {$u * $unit_pitch}]
        for {set k 0} {$k < 6} {incr k} {
            set y [expr {$y0 + $k * $pitch}]
            rect pdiff 0 $y 8.9 [expr {$y + 0.8}]
            strip_contact 0.225 $y0 $k
            strip_contact 8.725 $y0 $k
        }
        foreach {x k1 k2} {0.125 0 1  0.125 2 3  0.125 4 5  8.625 1 2  8.625 3 4} {
            rect m1 $x [expr {$y0 + $k1 * $pitch + 0.27}] [expr {$x + 0.2}] [expr {$y0 + $k2 * $pitch + 0.53}]
        }

        # VDDA end of strip 0 and src end of strip 5
        rect m1 8.625 [expr {$y0 + 0.27}] 16.81 [expr {$y0 + 0.53}]
        rect m1 8.625 [expr {$y0 + 5.37}] 9.625 [expr {$y0 + 5.63}]
        rect m1 9.425 [expr {$y0 + 4.62}] 9.625 [expr {$y0 + 5.63}]

        # cascode and SWP switch on one strip, SWN switch below
        # The switches narrow to 0.15 um under their gates only, since a contact needs 0.3 um.
        foreach {x1 bottom} {9.3 4.6  10.375 2.2} {
            set y [expr {$y0 + $bottom}]
            rect pdiff $x1 $y 10.7 [expr {$y + 0.3}]
            rect pdiff 10.7 $y 15.675 [expr {$y + 0.15}]
            rect pdiff 15.675 $y 16.05 [expr {$y + 0.3}]
        }
        rect poly 10.8 [expr {$y0 + 4.42}] 15.6 [expr {$y0 + 5.08}]
        rect poly 13.05 [expr {$y0 + 5.08}] 13.35 [expr {$y0 + 5.55}]
        rect poly 10.8 [expr {$y0 + 2.02}] 15.6 [expr {$y0 + 2.68}]
        rect poly 13.05 [expr {$y0 + 1.57}] 13.35 [expr {$y0 + 2.02}]
        rect pc 13.12 [expr {$y0 + 5.32}] 13.28 [expr {$y0 + 5.48}]
        rect pc 13.12 [expr {$y0 + 1.64}] 13.28 [expr {$y0 + 1.8}]
        foreach {x y} {9.525 4.67  10.525 4.67  15.825 4.67  10.525 2.27  15.825 2.27} {
            rect pdc [expr {$x - 0.08}] [expr {$y0 + $y}] [expr {$x + 0.08}] [expr {$y0 + $y + 0.16}]
        }
        rect m1 10.425 [expr {$y0 + 2.22}] 10.625 [expr {$y0 + 4.88}]
        via1 13.2 [expr {$y0 + 5.4}]
        via1 13.2 [expr {$y0 + 1.72}]
        via1 15.825 [expr {$y0 + 4.75}]
        via1 15.825 [expr {$y0 + 2.35}]
        via1 16.68 [expr {$y0 + 3.5}]
    }

    # shared gate columns: VG over the strips, VC over the cascodes
    set polytop [expr {$top + 0.92}]
    rect poly 0.45 -0.18 8.45 $polytop
    rect poly 9.75 4.42 10.25 $polytop
    set pcy [expr {$top + 0.52}]
    rect pc 0.6 $pcy 8.3 [expr {$pcy + 0.16}]
    rect pc 9.92 $pcy 10.08 [expr {$pcy + 0.16}]
    rect m1 0.55 [expr {$pcy - 0.07}] 8.35 [expr {$pcy + 0.23}]
    via1 4.45 [expr {$pcy + 0.08}]
    via1 10.0 [expr {$pcy + 0.08}]

    # well tie down the right edge
    rect nsd 16.5 -0.3 16.86 [expr {$top + 0.3}]
    rect nsc 16.6 -0.2 16.76 [expr {$top + 0.2}]
    rect m1 16.55 -0.25 16.81 [expr {$top + 0.25}]
}

# bias cell
# MS1-MS3 are 40 strips crossed by three gates (VDDA, mid1, mid2, src columns).
# MD and the five MC fingers sit above the strips; CC and CC2, both on VC, cover the cell on Metal5 and TopMetal1.
proc draw_bias {} {
    global pitch
    rect nwell -1.3 -2.0 27.0 47.4

    for {set k 0} {$k < 40} {incr k} {
        set y [expr {$k * $pitch}]
        rect pdiff 0 $y 26.0 [expr {$y + 0.8}]
        foreach x {0.225 8.725 17.275 25.775} { strip_contact $x 0 $k }
    }
    set polytop [expr {39 * $pitch + 0.98}]
    rect poly 0.45 -0.85 8.45 $polytop
    rect poly 9.0 -0.85 17.0 $polytop
    rect poly 17.55 -0.85 25.55 $polytop
    rect pc 0.6 -0.62 8.3 -0.46
    rect pc 9.15 -0.62 16.85 -0.46
    rect pc 17.7 -0.62 25.4 -0.46
    rect m1 0.55 -0.74 25.45 -0.34

    set high [expr {39 * $pitch + 0.53}]
    rect m1 0.125 0.27 0.325 41.2
    rect m1 8.625 0.27 8.825 $high
    rect m1 17.175 0.27 17.375 $high
    rect m1 25.675 0.27 25.875 41.2

    # well tie on three sides
    rect nsd -0.75 -1.5 -0.39 40.9
    rect nsd -0.75 -1.5 26.75 -1.14
    rect nsd 26.39 -1.5 26.75 40.9
    rect nsc -0.65 -1.4 -0.49 40.8
    rect nsc -0.65 -1.4 26.65 -1.24
    rect nsc 26.49 -1.4 26.65 40.8
    rect m1 -0.7 -1.45 -0.44 41.2
    rect m1 -0.7 -1.45 26.7 -1.19
    rect m1 26.44 -1.45 26.7 40.85
    rect m1 -0.7 40.9 11.2 41.2

    # MD, diode on VC
    rect pdiff 0.4 41.4 11.3 42.14
    rect poly 0.85 41.22 10.85 42.63
    rect pc 1.0 42.4 10.7 42.56
    rect pdc 0.545 41.62 0.705 41.78
    rect pdc 10.995 41.62 11.155 41.78
    rect m1 0.95 42.33 10.75 42.63
    rect m1 0.525 41.57 0.725 42.63
    rect m1 0.525 42.33 1.0 42.63
    rect m1 10.975 40.9 11.175 41.83

    # MC, five fingers, drains on VG
    rect pdiff 20.4 41.4 26.0 46.2
    foreach x {20.85 21.9 22.95 24.0 25.05} {
        rect poly $x 41.22 [expr {$x + 0.5}] 46.38
    }
    rect poly 20.85 46.38 25.55 46.92
    rect pc 21.0 46.57 25.4 46.73
    rect m1 20.95 46.5 25.45 46.8
    foreach {x net} {20.625 d 21.625 s 22.675 d 23.725 s 24.775 d 25.775 s} {
        rect pdc [expr {$x - 0.08}] 41.47 [expr {$x + 0.08}] 46.13
        if {$net eq "d"} {
            rect m1 [expr {$x - 0.1}] 41.42 [expr {$x + 0.1}] 46.18
            via1 $x 44.0
        } else {
            rect m1 [expr {$x - 0.1}] 40.9 [expr {$x + 0.1}] 46.18
        }
    }
    rect m1 21.525 40.9 25.875 41.2

    # VG: gate bar and MC drains to the port at (26.8, 40)
    via1 25.2 -0.54
    hwire m2 25.2 26.8 -0.54
    vwire m2 26.8 -0.54 44.0
    hwire m2 20.625 26.8 44.0

    # VC: MD gate to MC gates, then down to the port at (26.8, 10)
    via1 10.5 42.48
    via1 21.15 46.65
    hwire m2 10.5 19.5 42.48
    vwire m2 19.5 42.48 46.65
    hwire m2 19.5 21.15 46.65
    via2 19.5 46.65
    vwire m3 19.5 10.0 46.65
    hwire m3 19.5 26.8 10.0

    # decoupling, bottom plates on VDDA
    place cap_cc 13.0 11.2
    place cap_cc2 11.0 35.0
    rect m5 -0.85 -1.4 0.5 45.6
    foreach y {2.0 18.0 30.0} {
        via1 -0.57 $y
        via2 -0.57 $y
        via3 -0.57 $y
        via4 -0.57 $y
    }

    # both top plates joined on TopMetal1 and out to the VC port through a TopVia1 island
    rect m6 24.0 9.18 27.45 40.82
    rect m6 20.5 39.18 27.45 40.82
    rect m5 26.2 9.3 27.45 10.7
    rect via5 26.5 9.69 27.12 10.31
    via4 26.8 10.0
    via3 26.8 10.0

    # VG port
    via3 26.8 40.0
    via2 26.8 40.0
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

# The kit's generator draws about the cell origin, so each capacitor is a cell of its own.
proc draw_cap {size} {
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size doports 0]]
}

foreach {name body} {cap_cc {draw_cap 24} cap_cc2 {draw_cap 20} unary {draw_unary 0} dummy {draw_unary 1}
                     binary draw_binary bias draw_bias} {
    load $name
    eval $body
    save $name
}

# top level
load dac_core
box values 0 0 0 0

set slot 18.0
set xring 32.8
set yring 62.0
set ytop 244.6

# cell origin of slot (r, c), rows -1 and 8 and columns -1 and 8 being the dummy ring
proc cell_x {c} { global xring slot; expr {$xring + ($c + 1) * $slot + 0.275} }
proc cell_y {r} { global yring slot; expr {$yring + (8 - $r) * $slot + 1.05} }
proc track {c t} { expr {[cell_x $c] + 0.5 + 0.85 * $t} }

# The outputs take the first two tracks and VDDA the third, so that VDDA runs between the
# outputs and the switch tracks and no switch line lies beside an output.
array set column_track {OUTP 0 OUTN 1 VDDA 2}

for {set r -1} {$r <= 8} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        if {$r == 8 && $c == 3} continue
        if {$r == 7 && $c == 3} continue
        set ring [expr {$r < 0 || $r > 7 || $c < 0 || $c > 7}]
        place [expr {$ring ? "dummy" : "unary"}] [cell_x $c] [cell_y $r]
    }
}

# The binary block fills slot (7, 3) and grows down through the ring below it.
set xbin [cell_x 3]
set ybin [expr {[cell_y 6] - 1.05 - 92.6}]
place binary $xbin $ybin

set biasx(0) 1.3
set biasx(1) 218.2
for {set i 0} {$i < 4} {incr i} {
    set biasy($i) [expr {196.6 - 48.8 * $i}]
    foreach j {0 1} { place bias $biasx($j) $biasy($i) }
}

# row buses on Metal2
proc bus {r name c1 c2} {
    array set offset {VDDA 4.0 OUTP 13.3 OUTN 9.5}
    set y [expr {[cell_y $r] + $offset($name)}]
    hwire m2 [expr {[cell_x $c1] - 0.275}] [expr {[cell_x $c2] + 17.725}] $y
}

for {set r -1} {$r <= 8} {incr r} {
    if {$r == 7 || $r == 8} {
        bus $r VDDA -1 2
        bus $r VDDA 4 8
    } else {
        bus $r VDDA -1 8
    }
    if {$r >= 0 && $r <= 7} {
        set last [expr {$r == 7 ? 2 : 7}]
        bus $r OUTP 0 $last
        bus $r OUTN 0 $last
        if {$r == 7} {
            bus $r OUTP 4 7
            bus $r OUTN 4 7
        }
    }
}

# VDDA taps onto its track
for {set r -1} {$r <= 8} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        if {$c == 3 && ($r == 7 || $r == 8)} continue
        via2 [track $c $column_track(VDDA)] [expr {[cell_y $r] + 4.0}]
    }
}

# A VDDA shield on Metal2 between each row's cascode bus and its OUTP bus, tied to the VDDA
# tracks of the dummy columns, where neither output bus runs. Row 7 is split by the binary slot.
proc shield {r c1 c2} {
    global column_track
    set y [expr {[cell_y $r] + 13.81}]
    set x1 [track $c1 $column_track(VDDA)]
    set x2 [track $c2 $column_track(VDDA)]
    rect m2 [expr {$x1 - 0.1}] [expr {$y - 0.1}] [expr {$x2 + 0.1}] [expr {$y + 0.1}]
    foreach c [list $c1 $c2] {
        if {$c < 0 || $c > 7} {
            via2 [track $c $column_track(VDDA)] $y
        }
    }
}
for {set r 0} {$r <= 7} {incr r} {
    if {$r == 7} {
        shield $r -1 2
        shield $r 4 8
    } else {
        shield $r -1 8
    }
}

# Metal3 column tracks: 0 OUTP, 1 OUTN, 2 VDDA, 3-10 switch pairs, 11-18 binary bits, 19 binary VC.
# Each cell's switch pair carries the pins of its unary index in the switching order.
for {set r 0} {$r <= 7} {incr r} {
    set q [expr {$r % 4}]
    for {set c 0} {$c <= 7} {incr c} {
        if {$r == 7 && $c == 3} continue
        set x [cell_x $c]
        set y [cell_y $r]
        set k [measure::cell_at $r $c]
        via2 [track $c $column_track(OUTP)] [expr {$y + 13.3}]
        via2 [track $c $column_track(OUTN)] [expr {$y + 9.5}]
        foreach {net dy t} [list SP 12.33 [expr {3 + 2 * $q}] SN 10.48 [expr {4 + 2 * $q}]] {
            set ys [expr {$y + $dy}]
            set xt [track $c $t]
            hwire m2 [expr {$x + 11.65}] $xt $ys
            via2 $xt $ys
            if {$r < 4} {
                vwire m3 $xt $ys [expr {$ytop - 0.15}]
                pin $net$k m3 $xt [expr {$ytop - 0.15}]
            } else {
                vwire m3 $xt $ys 0.15
                pin $net$k m3 $xt 0.15
            }
        }
    }
}

# binary units: bits by unit, 1, 2, 4 and 8 units
set bits {0 1 1 2 2 2 2 3 3 3 3 3 3 3 3}
for {set u 0} {$u < 15} {incr u} {
    set y0 [expr {$ybin + $u * $unit_pitch}]
    set b [lindex $bits $u]
    foreach {dy t via_x} [list 5.4 [expr {11 + 2 * $b}] 13.2 1.72 [expr {12 + 2 * $b}] 13.2 \
                              4.75 $column_track(OUTP) 15.825 2.35 $column_track(OUTN) 15.825 \
                              3.5 $column_track(VDDA) 16.68] {
        hwire m2 [expr {$xbin + $via_x}] [track 3 $t] [expr {$y0 + $dy}]
        via2 [track 3 $t] [expr {$y0 + $dy}]
        set topmost($t) [expr {$y0 + $dy}]
    }
}
foreach b {0 1 2 3} {
    foreach {net t} [list BP [expr {11 + 2 * $b}] BN [expr {12 + 2 * $b}]] {
        vwire m3 [track 3 $t] 0.15 $topmost($t)
        pin $net$b m3 [track 3 $t] 0.15
    }
}

# binary gate columns to group 30: VG straight up to row 6, VC over track 19
set ytopbin [expr {$ybin + 14 * $unit_pitch + 5 * $pitch + 0.8 + 0.6}]
vwire m2 [expr {$xbin + 4.45}] $ytopbin [expr {[cell_y 6] - 0.54}]
hwire m2 [expr {$xbin + 10.0}] [track 3 19] $ytopbin
via2 [track 3 19] $ytopbin
vwire m3 [track 3 19] $ytopbin [expr {[cell_y 6] + 14.38}]
via2 [track 3 19] [expr {[cell_y 6] + 14.38}]

# output and supply tracks
set ybar 1.25
for {set c -1} {$c <= 8} {incr c} {
    vwire m3 [track $c $column_track(VDDA)] $ybar [expr {[cell_y -1] + 4.0}]
    via3 [track $c $column_track(VDDA)] $ybar
}
for {set c 0} {$c <= 7} {incr c} {
    set bottom [expr {$c == 3 ? $ybin : [cell_y 7]}]
    set offset [expr {$c == 3 ? 4.75 : 13.3}]
    vwire m3 [track $c $column_track(OUTP)] [expr {$bottom + $offset}] 242.8
    set offset [expr {$c == 3 ? 2.35 : 9.5}]
    vwire m3 [track $c $column_track(OUTN)] [expr {$bottom + $offset}] 243.8
    via3 [track $c $column_track(OUTP)] 242.8
    via3 [track $c $column_track(OUTN)] 243.8
}
set xright [expr {$biasx(1) + 27.45}]
hwire m4 0.3 [track 7 $column_track(OUTP)] 242.8
hwire m4 0.3 [track 7 $column_track(OUTN)] 243.8
pin OUTP m4 0.3 242.8
pin OUTN m4 0.3 243.8

# VDDA: bottom bars on Metal4 and Metal5, Metal5 up both bias columns
rect m4 0 0.5 $xright 2.0
rect m5 0 0.5 $xright 2.0
for {set x 1.0} {$x < $xright - 1.0} {set x [expr {$x + 4.0}]} {
    pad via4 $x $ybar 0.13
}
foreach j {0 1} {
    set x [expr {$biasx($j) - 0.85}]
    rect m5 $x 0.5 [expr {$x + 1.35}] [expr {$biasy(0) + 45.6}]
}
pin VDDA m4 0.3 $ybar

# VSSA: the only substrate tie
rect psd 2.0 0.2 8.0 0.56
rect psc 2.1 0.3 7.9 0.46
rect m1 2.05 0.25 7.95 0.51
pin VSSA m1 2.05 0.38

# group bias lines in the gaps beside the ring
set linex(0) {29.4 30.3 31.2 32.1}
set linex(1) {213.5 214.4 215.3 216.2}
for {set i 0} {$i < 4} {incr i} {
    set r1 [expr {2 * $i}]
    set r2 [expr {2 * $i + 1}]
    foreach j {0 1} {
        set port_x [expr {$biasx($j) + 26.8}]
        foreach {net port_dy offset line} {VG 40.0 -0.54 0 VC 10.0 14.38 1} {
            set x [lindex $linex($j) [expr {2 * ($i % 2) + $line}]]
            set port_y [expr {$biasy($i) + $port_dy}]
            set ys {}
            foreach r [list $r1 $r2] {
                set y [expr {[cell_y $r] + $offset}]
                if {$j == 0} {
                    set last [expr {$r == 7 ? 2 : 3}]
                    hwire m2 $x [expr {[cell_x $last] + 17.0}] $y
                } else {
                    hwire m2 [cell_x 4] $x $y
                }
                via2 $x $y
                lappend ys $y
            }
            lappend ys $port_y
            vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
            hwire m4 $port_x $x $port_y
            via3 $x $port_y
            pin $net$i$j m3 $x [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
        }
    }
}

# one n-well under the whole core, clear of the substrate tie
rect nwell 0 3.0 $xright $ytop

select top cell
puts "dac_core bbox: [box values]"
save dac_core
gds write dac_core.gds
quit -noprompt
