# Magic's flat extraction made compact for simulation, with parallel transistors merged into fingers and shorted ones dropped
# usage: tclsh scripts/compact_netlist.tcl ?-param KEY=VALUE ...? CELL SCHEMATIC EXTRACTED OUTPUT

namespace eval compact {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable areas {as ad ps pd}
}

proc compact::number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa unit]} {
        error "\"$text\" is not a number"
    }
    set unit [string tolower $unit]
    if {$unit eq ""} {
        return [expr {double($mantissa)}]
    }
    # a unit may follow the scale, as in 2.5uF
    foreach {suffix scale} $suffixes {
        if {[string match $suffix* $unit]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "\"$text\" has an unknown scale \"$unit\""
}

proc compact::format_value {value} {
    if {$value == 0} {
        return 0
    }
    foreach {scale suffix} {1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p} {
        if {abs($value) >= $scale * 0.9999995} {
            return [format %.6g [expr {$value / $scale}]]$suffix
        }
    }
    return [format %.6g [expr {$value / 1e-15}]]f
}

# SPICE cards with continuations joined and comments removed, as {line_number text}
proc compact::cards {text} {
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s*\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "line $number: a continuation with nothing before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
        } else {
            lappend cards [list $number $line]
        }
    }
    return $cards
}

# An instance line as {name nodes model params}, params being the words from the first key=value on
proc compact::instance {number line} {
    set words [regexp -all -inline {\S+} $line]
    set split [lsearch -glob $words *=*]
    if {$split < 0} {
        set split [llength $words]
    }
    set nodes [lrange $words 1 $split-2]
    set model [lindex $words $split-1]
    if {[llength $nodes] < 2 || $split < 3} {
        error "line $number: an instance needs two nodes and a model: $line"
    }
    return [list [lindex $words 0] $nodes $model [lrange $words $split end]]
}

# Node names as ngspice and the sign-off benches take them: the label xarray_xr0c0.mid1 that
# Magic gives after flattening becomes xarray_xr0c0_mid1, as signoff names the schematic's
# xarray/xr0c0/mid1 once it is flat.
proc compact::net_name {name} {
    regsub {#$} $name {} name
    regsub -all {[^A-Za-z0-9_!\[\]]} $name _ name
    return $name
}

# Two nets must not end up with one name.
proc compact::plain_names {nodes} {
    variable spelling
    lmap node $nodes {
        set name [net_name $node]
        if {[dict exists $spelling $name] && [dict get $spelling $name] ne $node} {
            error "the nets [dict get $spelling $name] and $node would both be named $name"
        }
        dict set spelling $name $node
        set name
    }
}

# schematic

# The cell's ports and its devices, flattened, as {name nodes model}. Names are the instance
# path joined with _, for nets and devices alike.
proc compact::read_schematic {text cell} {
    set parts [dict create]
    set part ""
    foreach card [cards $text] {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set part [string tolower [lindex $words 1]]
            dict set parts $part ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
            dict set parts $part instances {}
        } elseif {$first eq ".ends"} {
            set part ""
        } elseif {$part ne "" && [string index $first 0] eq "x"} {
            dict with parts $part {
                lappend instances [lrange [instance $number $line] 0 2]
            }
        }
    }
    if {![dict exists $parts [string tolower $cell]]} {
        error "the schematic has no .subckt $cell"
    }
    set ports [dict get $parts [string tolower $cell] ports]
    set binding [dict create]
    foreach port $ports {
        dict set binding [string tolower $port] $port
    }
    return [list $ports [flatten $parts [string tolower $cell] "" $binding]]
}

proc compact::flatten {parts part prefix binding} {
    set devices {}
    foreach instance [dict get $parts $part instances] {
        lassign $instance name nodes model
        set nodes [lmap node $nodes {
            if {[dict exists $binding [string tolower $node]]} {
                dict get $binding [string tolower $node]
            } elseif {$node in {0 gnd}} {
                set node
            } else {
                set node $prefix$node
            }
        }]
        set child [string tolower $model]
        if {![dict exists $parts $child]} {
            lappend devices [list $prefix$name $nodes $model]
            continue
        }
        set ports [dict get $parts $child ports]
        if {[llength $ports] != [llength $nodes]} {
            error "$prefix$name has [llength $nodes] nodes, and $model has [llength $ports] ports"
        }
        set inner [dict create]
        foreach port $ports node $nodes {
            dict set inner [string tolower $port] $node
        }
        lappend devices {*}[flatten $parts $child $prefix${name}_ $inner]
    }
    return $devices
}

# extraction

# The one subcircuit of an extraction, as a dict with devices {name nodes model params}
# and capacitors {name a b farads}
proc compact::read_extraction {text} {
    variable spelling [dict create]
    set devices {}
    set capacitors {}
    set inside 0
    set found 0
    foreach card [cards $text] {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$found} {
                error "line $number: a second subcircuit, but the extraction must be flat"
            }
            set inside 1
            set found 1
            continue
        } elseif {$first eq ".ends"} {
            if {!$inside} {
                error "line $number: .ends outside a subcircuit"
            }
            set inside 0
            continue
        } elseif {$first eq ".end"} {
            break
        }
        if {!$inside} {
            error "line $number: \"[lindex $words 0]\" outside the subcircuit"
        }
        switch -- [string index $first 0] {
            x {
                lassign [instance $number $line] name nodes model words
                set params [dict create]
                foreach word $words {
                    if {![regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
                        error "line $number: \"$word\" is not a parameter"
                    }
                    if {[catch {number $value} message]} {
                        error "line $number: $key: $message"
                    }
                    dict set params [string tolower $key] $value
                }
                lappend devices [list $name [plain_names $nodes] $model $params]
            }
            c {
                if {[llength $words] != 4} {
                    error "line $number: a capacitor needs two nodes and a value: $line"
                }
                if {[catch {number [lindex $words 3]} farads]} {
                    error "line $number: $farads"
                }
                lappend capacitors [list [lindex $words 0] {*}[plain_names [lrange $words 1 2]] $farads]
            }
            default {
                error "line $number: \"[lindex $words 0]\" is no device or capacitor that this script takes"
            }
        }
    }
    if {!$found} {
        error "no .subckt in the extraction"
    }
    if {$inside} {
        error "the subcircuit has no .ends"
    }
    return [dict create devices $devices capacitors $capacitors]
}

# A transistor is a device with drain and source areas, and its drain and source may be exchanged.
proc compact::is_transistor {params} {
    expr {[dict exists $params as] || [dict exists $params ad]}
}

proc compact::multiplier {params} {
    if {[dict exists $params m]} {
        return [number [dict get $params m]]
    }
    return 1
}

proc compact::swap_ends {totals} {
    dict create as [dict get $totals ad] ad [dict get $totals as] ps [dict get $totals pd] pd [dict get $totals ps]
}

# Transistors that share all four nodes and every size become one multi-finger device, and
# their junction areas and perimeters are kept as totals over the group. Returns the devices as
# {nodes model params totals count} and the number of shorted ones dropped.
proc compact::merge {devices} {
    variable areas
    set groups [dict create]
    set kept {}
    set shorted 0
    foreach device $devices {
        lassign $device name nodes model params
        if {[llength [lsort -unique $nodes]] == 1} {
            incr shorted
            continue
        }
        if {![is_transistor $params]} {
            lappend kept [list $nodes $model $params {} 1]
            continue
        }
        if {[llength $nodes] != 4} {
            error "$name has drain and source areas but [llength $nodes] nodes"
        }
        set count [multiplier $params]
        set totals [dict create]
        foreach key $areas {
            if {[dict exists $params $key]} {
                dict set totals $key [expr {$count * [number [dict get $params $key]]}]
            } else {
                dict set totals $key 0
            }
        }
        lassign $nodes drain gate source body
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            set totals [swap_ends $totals]
        }
        set sizes {}
        foreach key [lsort [dict keys $params]] {
            if {$key ni [list {*}$areas m]} {
                lappend sizes $key [format %.6g [number [dict get $params $key]]]
            }
        }
        set key [list [string tolower $model] $drain $gate $source $body $sizes]
        if {![dict exists $groups $key]} {
            dict set groups $key [list [list $drain $gate $source $body] $model $params [dict map {area total} $totals {expr 0.0}] 0]
        }
        lassign [dict get $groups $key] group_nodes group_model group_params group_totals group_count
        dict for {area total} $totals {
            dict set group_totals $area [expr {[dict get $group_totals $area] + $total}]
        }
        foreach area $areas {
            if {[dict exists $params $area] && ![dict exists $group_params $area]} {
                dict set group_params $area 0
            }
        }
        dict set groups $key [list $group_nodes $group_model $group_params $group_totals [expr {$group_count + $count}]]
    }
    return [list [list {*}$kept {*}[dict values $groups]] $shorted]
}

# Capacitors between two distinct nets, summed over each pair
proc compact::sum_capacitors {capacitors} {
    set pairs [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor name a b farads
        if {$a eq $b || $farads == 0} {
            continue
        }
        set pair [lsort [list $a $b]]
        if {[dict exists $pairs $pair]} {
            dict set pairs $pair [expr {[dict get $pairs $pair] + $farads}]
        } else {
            dict set pairs $pair $farads
        }
    }
    return $pairs
}

# A device and its schematic partner share their model and nets, the drain and source of a
# transistor in either order.
proc compact::partner_key {model nodes transistor} {
    set nodes [lmap node $nodes {string tolower [net_name $node]}]
    if {$transistor} {
        lassign $nodes drain gate source body
        return [list [string tolower $model] $gate $body {*}[lsort [list $drain $source]]]
    }
    return [list [string tolower $model] {*}$nodes]
}

# Each device takes its schematic partner's name, and its drain and source as the schematic
# has them. A device with no single partner is numbered.
proc compact::name_devices {devices wanted} {
    set partners [dict create]
    foreach device $wanted {
        lassign $device name nodes model
        foreach transistor {0 1} {
            if {$transistor && [llength $nodes] != 4} {
                continue
            }
            dict lappend partners [partner_key $model $nodes $transistor] [list [net_name $name] $nodes]
        }
    }
    set keys {}
    foreach device $devices {
        lassign $device nodes model params totals
        lappend keys [partner_key $model $nodes [expr {[dict size $totals] > 0}]]
    }
    set claims [dict create]
    foreach key $keys {
        dict incr claims $key
    }

    set named {}
    set taken [dict create]
    foreach device $devices key $keys {
        lassign $device nodes model params totals count
        set name ""
        if {[dict get $claims $key] == 1 && [dict exists $partners $key] && [llength [dict get $partners $key]] == 1} {
            lassign [lindex [dict get $partners $key] 0] name schematic_nodes
            if {[dict size $totals] > 0 && [string equal -nocase [lindex $nodes 0] [net_name [lindex $schematic_nodes 2]]]} {
                lassign $nodes drain gate source body
                set nodes [list $source $gate $drain $body]
                set totals [swap_ends $totals]
            }
            dict set taken [string tolower $name] 1
        }
        lappend named [list $name $nodes $model $params $totals $count]
    }
    # numbered by their nets and sizes, so that the order of the input does not matter
    set unnamed [lsearch -all -inline -index 0 -exact $named ""]
    set named [lsearch -all -inline -index 0 -exact -not $named ""]
    set number 0
    foreach device [lsort -command compare_devices $unnamed] {
        while {[dict exists $taken [string tolower X[incr number]]]} {}
        lappend named [lreplace $device 0 0 X$number]
    }
    return $named
}

proc compact::compare_devices {first second} {
    set keys [lmap device [list $first $second] {
        lassign $device name nodes model params totals count
        list $nodes $model [lsort -stride 2 [dict remove $params as ad ps pd m]] $totals $count
    }]
    string compare {*}$keys
}

# Merged fingers are written in the kit's own form, w the sum of the widths and ng the number of
# fingers, because the kit draws its width and length mismatch once per instance: with m=N every
# finger would share one finger's width error, N times the real one.
proc compact::device_line {device renamed extra} {
    variable areas
    lassign $device name nodes model params totals count
    set words [list $name {*}[lmap node $nodes {expr {[dict exists $renamed $node] ? [dict get $renamed $node] : $node}}] $model]
    if {[dict size $totals] == 0} {
        dict for {key value} $params {
            lappend words $key=$value
        }
        return [join $words]
    }

    set params [dict merge $params $extra]
    if {$count != 1} {
        if {$count != round($count) || ![dict exists $params w]} {
            error "$name: $count parallel devices can't be written as fingers"
        }
        set fingers [expr {[dict exists $params ng] ? [number [dict get $params ng]] : 1}]
        dict set params w [format_value [expr {$count * [number [dict get $params w]]}]]
        dict set params ng [format %.6g [expr {$count * $fingers}]]
    }
    dict for {key value} $params {
        if {$key in $areas} {
            set value [format_value [dict get $totals $key]]
        } elseif {$key eq "m"} {
            continue
        }
        lappend words $key=$value
    }
    return [join $words]
}

# The netlist and a summary line. extra holds parameters that every transistor is given.
proc compact::compact {cell schematic text {extra {}}} {
    lassign [read_schematic $schematic $cell] ports wanted
    set extraction [read_extraction $text]
    lassign [merge [dict get $extraction devices]] devices shorted
    set devices [name_devices $devices $wanted]
    set pairs [sum_capacitors [dict get $extraction capacitors]]

    # ports in the schematic's order and spelling
    set on_devices [dict create]
    foreach device $devices {
        foreach node [lindex $device 1] {
            dict set on_devices $node 1
        }
    }
    set nets $on_devices
    foreach pair [dict keys $pairs] {
        foreach node $pair {
            dict set nets $node 1
        }
    }
    set spelled [dict create]
    foreach net [dict keys $nets] {
        dict set spelled [string tolower $net] $net
    }
    set renamed [dict create]
    foreach port $ports {
        if {![dict exists $spelled [string tolower $port]]} {
            error "port $port is on no net of the extraction (unlabelled, or joined to another port)"
        }
        dict set renamed [dict get $spelled [string tolower $port]] $port
    }

    set lines {}
    foreach device [lsort -dictionary -index 0 $devices] {
        lappend lines [device_line $device $renamed $extra]
    }
    set number 0
    set total 0
    foreach pair [lsort -dictionary [dict keys $pairs]] {
        set farads [dict get $pairs $pair]
        set total [expr {$total + $farads}]
        set pair [lmap node $pair {expr {[dict exists $renamed $node] ? [dict get $renamed $node] : $node}}]
        lappend lines "C[incr number] [join $pair] [format_value $farads]"
    }

    # Metal on no device still needs a path to ground in ngspice.
    set number 0
    foreach net [lsort -dictionary [dict keys $nets]] {
        if {![dict exists $on_devices $net] && ![dict exists $renamed $net]} {
            lappend lines "Rfloat[incr number] $net 0 1e15"
        }
    }

    set partnered [llength [lsearch -all -not -regexp [lmap device $devices {lindex $device 0}] {^X[0-9]+$}]]
    set summary "[llength [dict get $extraction devices]] devices to [llength $devices] ($shorted shorted,\
        $partnered named as in the schematic), [dict size $pairs] capacitors of [format %.4g [expr {$total * 1e15}]] fF"
    set text [join [list "* $cell, extracted by Magic with capacitance, parallel transistors merged into fingers" \
        ".subckt $cell [join $ports]" {*}$lines ".ends $cell" ""] \n]
    return [list $text $summary]
}

proc compact::main {arguments} {
    set usage "usage: tclsh scripts/compact_netlist.tcl ?-param KEY=VALUE ...? CELL SCHEMATIC EXTRACTED OUTPUT"
    set extra [dict create]
    while {[lindex $arguments 0] eq "-param"} {
        if {![regexp {^([^=]+)=([^=]+)$} [lindex $arguments 1] -> key value]} {
            puts stderr $usage
            return 2
        }
        dict set extra [string tolower $key] $value
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 4} {
        puts stderr $usage
        return 2
    }
    lassign $arguments cell schematic extracted output
    if {[catch {
        foreach path [list $schematic $extracted] {
            set channel [open $path]
            set texts($path) [read $channel]
            close $channel
        }
        lassign [compact $cell $texts($schematic) $texts($extracted) $extra] text summary
        set channel [open $output.tmp w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $output.tmp $output
    } message]} {
        puts stderr "compact_netlist: $message"
        return 1
    }
    puts "compact_netlist: $cell, $summary"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [compact::main $argv]
}
