# Datasheet and its plots from the latest sign-off runs
# usage: tclsh scripts/datasheet.tcl [-run DIR] [-core DIR] [-model DIR] [-out DIR]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

set usage "usage: tclsh scripts/datasheet.tcl \[-run DIR\] \[-core DIR\] \[-model DIR\] \[-out DIR\]"
set corners {tt slow fast}

# nominal LSB, as the settling bench takes it
set lsb [expr {491.04e-3 / 1023}]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc relative {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Configuration rows

# [[spec]] tables of a signoff configuration and the files it includes, as dicts. Only the keys
# that the datasheet prints are read, and a key whose value is a multi-line array is skipped.
proc spec_rows {path} {
    set rows {}
    set row {}
    set section ""
    set line_number 0
    foreach line [split [measure::read_text $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line -> section]} {
            if {$row ne ""} {
                lappend rows $row
            }
            set row [expr {$section eq "spec" ? [dict create source [relative $path]] : ""}]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$section eq "" && $key eq "include"} {
            lappend rows {*}[spec_rows [file join $::root [toml_string $value $path $line_number]]]
        }
        if {$section ne "spec" || $key ni {name figure about unit min max stretch samples}} {
            continue
        }
        switch -- $key {
            name - figure - about - unit {
                dict set row $key [toml_string $value $path $line_number]
            }
            min - max - samples {
                regsub {\s*#.*$} $value "" value
                if {![string is double -strict $value]} {
                    error "$path:$line_number: $key is not a number"
                }
                dict set row $key $value
            }
            stretch {
                dict set row stretch [string match true* $value]
            }
        }
    }
    if {$row ne ""} {
        lappend rows $row
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "$path: a \[\[spec\]\] table without name or figure"
        }
    }
    return $rows
}

proc toml_string {value path line_number} {
    if {![regexp {^"((?:[^"\\]|\\.)*)"} $value -> text]} {
        error "$path:$line_number: expected a string, found $value"
    }
    return [string map {\\\" \" \\\\ \\} $text]
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    }
    return "at most [dict get $row max]$unit"
}

# Run records

# values.csv as a list of dicts {row where value unit netlist}
proc read_values {path} {
    set lines [split [string trim [measure::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header \"[lindex $lines 0]\""
    }
    set values {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            error "$path:$line_number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path:$line_number: value \"$value\" is not a number"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c eq "\"" && [string index $line $i+1] eq "\""} {
                append field \"
                incr i
            } elseif {$c eq "\""} {
                set quoted 0
            } else {
                append field $c
            }
        } elseif {$c eq "\""} {
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $c
        }
    }
    if {$quoted} {
        error "unterminated quote in \"$line\""
    }
    lappend fields $field
    return $fields
}

# table.md as a dict from each row's description to {limit worst unit where status}
proc read_table {path} {
    set table [dict create]
    set lines [split [string trim [measure::read_text $path]] \n]
    if {![string match "| Row | Limit | Worst | Unit | Where |*Status |" [lindex $lines 0]]} {
        error "$path: unexpected header \"[lindex $lines 0]\""
    }
    foreach line [lrange $lines 2 end] {
        # a bar inside a cell is written \|
        set line [string map [list \\| \x01] $line]
        set cells [lmap cell [split [string trim $line |] |] {string trim [string map [list \x01 |] $cell]}]
        if {[llength $cells] < 6} {
            error "$path: unreadable line \"$line\""
        }
        dict set table [lindex $cells 0] [dict create limit [lindex $cells 1] worst [lindex $cells 2] \
            unit [lindex $cells 3] where [lindex $cells 4] status [lindex $cells end]]
    }
    return $table
}

proc read_run {folder} {
    set values_path [file join $folder spec values.csv]
    set table_path [file join $folder spec table.md]
    foreach path [list $values_path $table_path] {
        if {![file isfile $path]} {
            error "no sign-off run in $folder ($path is missing); make signoff writes it"
        }
    }

    # signoff sim leaves no report, signoff run does
    set verdict "none (a single bench)"
    set report [file join $folder report.json]
    if {[file isfile $report]} {
        if {![regexp {"verdict":\s*"(\w+)"} [measure::read_text $report] -> verdict]} {
            error "$report: no verdict"
        }
    }
    return [dict create folder [file normalize $folder] verdict $verdict \
        date [clock format [file mtime $values_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1] \
        values [read_values $values_path] table [read_table $table_path]]
}

# open items of the project, key to reason
proc read_pending {path} {
    set pending [dict create]
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp {^(\S+)\s+(.*\S)} $line -> key reason] && [string index $key 0] ne "#"} {
            dict set pending $key $reason
        }
    }
    return $pending
}

# Figures and where they come from

proc bench_of {figure} {
    return [lindex [split $figure .] 0]
}

# {corner sample} of a run point, written "tt sample 3" or as its folder tt_sample_3, with the
# sample empty where there is no mismatch
proc point_parts {where} {
    if {[regexp {^(\w+?)[ _]sample[ _](\d+)$} $where -> corner sample]} {
        return [list $corner $sample]
    }
    return [list $where ""]
}

proc point_folder {run bench where} {
    lassign [point_parts $where] corner sample
    set point [expr {$sample eq "" ? $corner : "${corner}_sample_$sample"}]
    return [file join [dict get $run folder] spec $bench $point]
}

proc run_name {bench where} {
    switch -- $bench {
        flow {
            return "flow, worst of the slow and fast Liberty corners"
        }
        logic {
            return "logic, zero-delay cell models"
        }
    }
    lassign [point_parts $where] corner sample
    if {![regexp {^\w+$} $corner]} {
        return $where
    }
    set name "$bench, $corner"
    if {$sample ne ""} {
        append name ", sample $sample"
    }
    return $name
}

# run points in corner order, then by sample
proc sorted_points {points} {
    global corners
    set keyed {}
    foreach where $points {
        lassign [point_parts $where] corner sample
        set rank [lsearch -exact $corners $corner]
        lappend keyed [list [expr {$rank < 0 ? [llength $corners] : $rank}] [expr {$sample eq "" ? 0 : $sample}] $where]
    }
    return [lmap entry [lsort -integer -index 1 [lsort -integer -index 0 $keyed]] {lindex $entry 2}]
}

# What a figure was simulated on. For kind models the netlist column says "schematic" as soon as
# any leaf cell is a schematic, so the run's own cells.spice tells whether dac_core was extracted.
proc source_tag {figure netlist folder} {
    switch -- [bench_of $figure] {
        model - logic - flow {
            return [bench_of $figure]
        }
    }
    if {[string match *.area_um2 $figure]} {
        return layout
    }
    if {$netlist eq "layout"} {
        return "extracted core"
    }
    if {$netlist ni {schematic configured}} {
        error "$figure: unknown netlist \"$netlist\" in values.csv"
    }
    set cells [measure::read_text [file join $folder cells.spice]]
    if {[regexp -line {^\.include\s+"?\S*dac_core\.ext\.spice"?\s*$} $cells]} {
        return "extracted core"
    }
    if {[regexp -line {^\.subckt\s+dac_core\s} $cells]} {
        return schematic
    }
    error "$folder/cells.spice holds neither the extracted nor the schematic dac_core"
}

set tag_meaning {
    "extracted core" "transistors in ngspice, with dac_core as drawn and extracted by Magic (capacitance only) and every other block from its schematic"
    schematic "transistors in ngspice, every block from its schematic"
    model "the real-number SystemVerilog model in Icarus, its parameters taken from transistor runs of the same corner and sample with dac_core as drawn and extracted"
    logic "the synthesised dac_logic netlist in Icarus on the kit's cell models, around the model"
    flow "dac_logic through the kit's stock OpenROAD flow, routed and timed at the slow and fast Liberty corners with a 5% derate"
    layout "the drawn dac_core"
}

proc format_value {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    if {$value == 0} {
        return 0
    }
    return [format %.4g $value]
}

# Plots

proc figure_text {alt png caption} {
    return "!\[$alt\](datasheet/[file tail $png])\n\n$caption"
}

proc gnuplot {name script} {
    global work
    set path [file join $work $name.gp]
    write_text $path $script
    # a warning from gnuplot usually means an empty or misread curve
    if {[catch {exec gnuplot $path 2>@1} message] || $message ne ""} {
        error "gnuplot $path: $message"
    }
}

set terminal {set terminal png size 640,400 font "sans,9"}

# one line a sample, INL above and DNL below
proc plot_linearity {run corner points tag} {
    global work out terminal
    set samples {}
    set profiles {}
    foreach where $points {
        set path [file join [point_folder $run linearity $where] linearity.dat]
        set data [measure::read_wrdata $path]
        set codes [measure::column $data code]
        if {[llength $codes] != 1024 || [lindex $codes 0] != 0 || [lindex $codes end] != 1023} {
            error "$path: expected codes 0 to 1023"
        }
        lappend profiles [measure::inl_profile [measure::column $data vdiff]]
        lappend samples [lindex [point_parts $where] 1]
    }

    set lines {}
    for {set k 0} {$k < 1024} {incr k} {
        set line [list $k]
        foreach profile $profiles {
            lappend line [format %.5f [lindex $profile $k]]
        }
        foreach profile $profiles {
            if {$k == 0} {
                lappend line NaN
            } else {
                lappend line [format %.5f [expr {[lindex $profile $k] - [lindex $profile $k-1]}]]
            }
        }
        lappend lines [join $line " "]
    }
    set data_path [file join $work linearity_$corner.dat]
    write_text $data_path "[join $lines \n]\n"

    set count [llength $profiles]
    set inl_columns "2:[expr {$count + 1}]"
    set dnl_columns "[expr {$count + 2}]:[expr {2 * $count + 1}]"
    set png [file join $out linearity_$corner.png]
    gnuplot linearity_$corner [subst -nocommands {$terminal
set output "$png"
set multiplot layout 2,1 title "INL and DNL, $tag, $corner, $count samples"
set xrange [0:1023]
set xtics 128
set grid
unset key
set ylabel "INL (LSB)"
set format x ""
set lmargin 10
plot for [i=$inl_columns] "$data_path" using 1:i with steps lw 1
set ylabel "DNL (LSB)"
set xlabel "code"
set format x "%g"
plot for [i=$dnl_columns] "$data_path" using 1:i with steps lw 1
unset multiplot
}]
    return $png
}

# the step in LSB from its final value, against time from the capturing edge
proc plot_settle {run points tag} {
    global work out terminal lsb
    set plots {}
    foreach where $points {
        set folder [point_folder $run settle $where]
        set data [measure::read_wrdata [file join $folder settle.dat]]
        set times [measure::scale $data]
        set vdiff [measure::column $data vdiff]

        # the deck's first listed update is the 511 to 512 capture, as its post-script takes it
        if {![regexp -line {^\.csparam\s+listed_start\s*=\s*([0-9.eE+-]+)n\s*$} \
                [measure::read_text [file join $folder run.sp]] -> edge_ns]} {
            error "$folder/run.sp: no listed_start"
        }
        set edge [expr {$edge_ns * 1e-9}]
        set final [measure::tail_mean $times $vdiff [expr {[lindex $times end] - 100e-9}]]
        set lines {}
        foreach t $times v $vdiff {
            lappend lines [format "%.4f %.5f" [expr {($t - $edge) * 1e9}] [expr {($v - $final) / $lsb}]]
        }
        set data_path [file join $work settle_$where.dat]
        write_text $data_path "[join $lines \n]\n"
        lappend plots "\"$data_path\" using 1:2 with lines lw 1.5 title \"$where\""
    }

    set png [file join $out settle.png]
    set curves [join $plots ", "]
    gnuplot settle [subst -nocommands {$terminal
set output "$png"
set multiplot layout 2,1 title "511 to 512, $tag, error from the final value"
set xrange [-50:500]
set grid
set lmargin 10
set key top right
set ylabel "error (LSB)"
set format x ""
set style line 9 lc rgb "#808080" dt 2
plot $curves, 0.5 ls 9 notitle, -0.5 ls 9 notitle
set yrange [-1.5:1.5]
unset key
set ylabel "error (LSB), +/-0.5 LSB band"
set xlabel "time from the capturing clock edge (ns)"
set format x "%g"
set arrow from 400, graph 0 to 400, graph 1 nohead lc rgb "#c00000" dt 3
plot $curves, 0.5 ls 9, -0.5 ls 9
unset multiplot
}]
    return $png
}

# returns the plot, the record's length in updates and the signal frequency in MHz
proc plot_spectrum {folder name title limit_db} {
    global work out terminal
    set path [file join $folder model_spectrum.dat]
    set lines {}
    set signal ""
    foreach line [split [string trim [measure::read_text $path]] \n] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        lassign $line bin frequency power
        if {[llength $line] != 3 || ![string is double -strict $frequency] || ![string is double -strict $power]} {
            error "$path: unreadable line \"$line\""
        }
        set megahertz [expr {$frequency * 1e-6}]
        if {$power == 0} {
            set signal $megahertz
        }
        lappend lines [format "%.6f %s" $megahertz $power]
    }
    if {[llength $lines] < 16 || $signal eq ""} {
        error "$path: [llength $lines] bins and [expr {$signal eq "" ? "no" : "a"}] signal bin at 0 dBc"
    }
    set updates [expr {2 * ([llength $lines] - 1)}]
    set data_path [file join $work $name.dat]
    write_text $data_path "[join $lines \n]\n"

    set png [file join $out $name.png]
    gnuplot $name [subst -nocommands {$terminal
set output "$png"
set title "$title"
set xrange [0:1]
set yrange [-140:5]
set grid
unset key
set xlabel "frequency (MHz)"
set ylabel "power (dBc)"
set arrow from 0, -$limit_db to 1, -$limit_db nohead lc rgb "#c00000" dt 3
plot "$data_path" using 1:2 with lines lw 1
}]
    return [list $png $updates $signal]
}

proc plot_power {bars limit tag} {
    global work out terminal
    set lines {}
    foreach {name value} $bars {
        lappend lines "\"$name\" $value"
    }
    set data_path [file join $work power.dat]
    write_text $data_path "[join $lines \n]\n"

    set top [expr {1.2 * max($limit, [tcl::mathfunc::max {*}[dict values $bars]])}]
    set right [expr {[llength $bars] / 2 - 0.25}]
    set png [file join $out power.png]
    gnuplot power [subst -nocommands {$terminal
set output "$png"
set title "Power at 1.2 V, 27 C, 2 MS/s, full-scale sine, $tag"
set style fill solid 0.6
set boxwidth 0.5
set yrange [0:$top]
set xrange [-0.75:$right]
set grid ytics
set xtics nomirror scale 0
unset key
set ylabel "power (uW)"
set arrow from graph 0, first $limit to graph 1, first $limit nohead lc rgb "#c00000" dt 3
plot "$data_path" using 0:2:xtic(1) with boxes, "" using 0:2:(sprintf("%.1f", \$2)) with labels offset 0,0.8
}]
    return $png
}

# Options

set options [dict create -run build/signoff/hunt_octal -core build/signoff/dac_core -model "" -out doc]
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr $usage
        exit 2
    }
    dict set options $name $value
}
cd $root
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (Debian: apt-get install gnuplot-nox)"
}

set out [file normalize [file join [dict get $options -out] datasheet]]
set work [file normalize build/datasheet]

if {[catch {
    set main [read_run [dict get $options -run]]
    set core [read_run [dict get $options -core]]

    # the model's rows from a run of its own bench, where one is named
    set model $main
    if {[dict get $options -model] ne ""} {
        set model [read_run [dict get $options -model]]
    }

    set rows {}
    foreach row [spec_rows signoff/hunt_octal.toml] {
        dict set row run [expr {[bench_of [dict get $row figure]] eq "model" ? "model" : "main"}]
        lappend rows $row
    }
    foreach row [spec_rows signoff/dac_core.toml] {
        dict set row run core
        lappend rows $row
    }
    set pending [read_pending signoff/pending]
    set runs [dict create main $main core $core model $model]
    set configuration [dict create main hunt_octal core dac_core model hunt_octal]

    file delete -force $out $work
    file mkdir $out $work
} message]} {
    fail $message
}

# Rows, figures and open items

# Sign-off calls a transistor row "met on the schematic" as soon as any leaf cell is a
# schematic, so the wording is taken from the figure's own source instead.
proc status_text {status tag} {
    switch -- $tag {
        "extracted core" {
            return [string map {" on the schematic" ""} $status]
        }
        model {
            return [string map {" on the schematic" ", model from the extracted core"} $status]
        }
    }
    return $status
}

# the model's agreement with the transistors, as its rows measure it
proc model_accuracy {figures} {
    global rows
    set parts {}
    foreach row $rows {
        set figure [dict get $row figure]
        if {[dict get $row name] ni {model_agrees model_dynamic} || ![dict exists $figures $figure]} {
            continue
        }
        set worst [tcl::mathfunc::max {*}[lmap record [dict values [dict get $figures $figure]] {dict get $record value}]]
        lappend parts "[format_value $worst] [dict get $row unit] ([dict get $row name]: [dict get $row about])"
    }
    if {[llength $parts] == 0} {
        return "The runs hold no figure of the model's agreement with the transistors."
    }
    return "The model's largest disagreement with the transistors is [join $parts { and }]."
}

proc row_limit {name key} {
    global rows
    foreach row $rows {
        if {[dict get $row name] eq $name && [dict exists $row $key]} {
            return [dict get $row $key]
        }
    }
    error "no $key limit on row $name"
}

# values of each row, from the run that made it
proc row_values {row} {
    global runs
    set found {}
    foreach value [dict get $runs [dict get $row run] values] {
        if {[dict get $value row] eq [dict get $row name]} {
            lappend found $value
        }
    }
    return $found
}

if {[catch {
    set row_lines {}
    set open_lines {}
    set project_rows {}
    set figures [dict create]
    set tags {}
    foreach row $rows {
        set name [dict get $row name]
        set figure [dict get $row figure]
        set bench [bench_of $figure]
        set run [dict get $runs [dict get $row run]]
        set key "[dict get $configuration [dict get $row run]]:spec:$name"
        set values [row_values $row]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]

        set tag ""
        foreach value $values {
            set value_tag [source_tag $figure [dict get $value netlist] [point_folder $run $bench [dict get $value where]]]
            if {$tag ne "" && $value_tag ne $tag} {
                error "$name: figures from both $tag and $value_tag netlists"
            }
            set tag $value_tag
            if {$tag ni $tags} {
                lappend tags $tag
            }
            dict set figures $figure [dict get $value where] [dict create value [dict get $value value] \
                unit [dict get $value unit] tag $tag]
        }

        set table_row [expr {[dict exists [dict get $run table] $about] ? [dict get [dict get $run table] $about] : ""}]
        if {[llength $values] == 0} {
            set worst ""
            set where ""
            set status [expr {$table_row ne "" ? [dict get $table_row status] : "not run"}]
        } elseif {$table_row eq ""} {
            error "$name has figures in values.csv but no line in [dict get $run folder]/spec/table.md"
        } else {
            set worst "[dict get $table_row worst] [dict get $table_row unit]"
            set where_text [dict get $table_row where]
            set where [run_name $bench $where_text]
            set status [dict get $table_row status]
        }
        if {$stretch && ![string match "*(stretch)" $status]} {
            append status " (stretch)"
        }
        set status [status_text $status $tag]
        lappend row_lines "| $name | $about | [limit_text $row] | [string trim $worst] | $where | $tag | $status |"

        if {[dict exists $pending $key]} {
            lappend open_lines "| $name | $status | [dict get $pending $key] |"
        } elseif {![string match met* $status]} {
            set listed "not listed"
            dict for {other reason} $pending {
                if {[string first : $other] < 0 && [string match "*$name*" "$other $reason"]} {
                    set listed "listed as $other: $reason"
                }
            }
            lappend open_lines "| $name | $status | $listed |"
        }
        if {[dict get $row source] ne "signoff/hunt_octal.limits.toml"} {
            lappend project_rows $name
        }
    }
} message]} {
    fail $message
}

# The model's nominal typical run (signoff sim --samples 0) puts no row in values.csv, so its
# row figures are read from the bench's own log. Rows judged on mismatch samples alone are left
# out: the nominal run does not compute inl_gap_lsb, which model_agrees judges on the samples.
set nominal [file join [point_folder $model model tt] command.log]
if {[file isfile $nominal]} {
    set log [measure::read_text $nominal]
    foreach row $rows {
        set figure [dict get $row figure]
        if {[bench_of $figure] ne "model" || [dict exists $figures $figure tt]
            || [dict exists $row samples]} {
            continue
        }
        set name [lindex [split $figure .] 1]
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            fail "$nominal: no $name"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        dict set figures $figure tt [dict create value $value unit $unit tag model]
        if {"model" ni $tags} {
            lappend tags model
        }
    }
}

# figures of one corner point each, and figures with one value a mismatch sample
set single_lines {}
set sampled [dict create]
dict for {figure points} $figures {
    foreach where [sorted_points [dict keys $points]] {
        set record [dict get $points $where]
        lassign [point_parts $where] corner sample
        set value [format_value [dict get $record value]]
        if {$sample eq ""} {
            set value [string trim "$value [dict get $record unit]"]
            lappend single_lines "| $figure | [run_name [bench_of $figure] $where] | $value | [dict get $record tag] |"
        } else {
            dict set sampled [bench_of $figure] $figure $corner $sample $value
            dict set sampled [bench_of $figure] $figure unit [dict get $record unit]
        }
    }
}

proc sample_table {figures} {
    global corners
    set columns {}
    set samples {}
    dict for {figure by_corner} $figures {
        foreach corner $corners {
            if {[dict exists $by_corner $corner]} {
                lappend columns [list $figure $corner]
                lappend samples {*}[dict keys [dict get $by_corner $corner]]
            }
        }
    }
    set header "| Sample |"
    set rule "|---|"
    foreach column $columns {
        lassign $column figure corner
        set unit [dict get $figures $figure unit]
        append header " [lindex [split $figure .] 1], $corner[expr {$unit eq "" ? "" : " ($unit)"}] |"
        append rule "---|"
    }
    set lines [list $header $rule]
    foreach sample [lsort -integer -unique $samples] {
        set line "| $sample |"
        foreach column $columns {
            lassign $column figure corner
            set cell [expr {[dict exists $figures $figure $corner $sample] ? [dict get $figures $figure $corner $sample] : ""}]
            append line " $cell |"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Plots

set plots {}
if {[catch {
    foreach corner $corners {
        set points {}
        if {[dict exists $figures linearity.inl_lsb]} {
            foreach where [dict keys [dict get $figures linearity.inl_lsb]] {
                if {[lindex [point_parts $where] 0] eq $corner} {
                    lappend points $where
                }
            }
        }
        if {[llength $points] == 0} {
            lappend plots "No INL run at $corner in the sign-off run, so there is no linearity plot for it."
            continue
        }
        set points [sorted_points $points]
        set png [plot_linearity $main $corner $points [dict get $figures linearity.inl_lsb [lindex $points 0] tag]]
        set worst [lindex $points 0]
        foreach where $points {
            if {[dict get $figures linearity.inl_lsb $where value] > [dict get $figures linearity.inl_lsb $worst value]} {
                set worst $where
            }
        }
        lappend plots [figure_text "INL and DNL at $corner" $png "INL and DNL at $corner from the endpoint line, one line for each of the [llength $points] samples of the linearity bench. The largest INL is [format_value [dict get $figures linearity.inl_lsb $worst value]] LSB, in sample [lindex [point_parts $worst] 1]."]
    }

    set points [expr {[dict exists $figures settle.t_settle_ns] ? [sorted_points [dict keys [dict get $figures settle.t_settle_ns]]] : {}}]
    if {[llength $points] == 0} {
        lappend plots "The sign-off run has no settling figure, so there is no settling plot."
    } else {
        set png [plot_settle $main $points [dict get $figures settle.t_settle_ns [lindex $points 0] tag]]
        set times {}
        foreach where $points {
            lappend times "[format_value [dict get $figures settle.t_settle_ns $where value]] ns at $where"
        }
        lappend plots [figure_text "511 to 512 settling" $png "The 511 to 512 step against time from the capturing clock edge, in LSB from its final value. The lower plot enlarges the 0.5 LSB band, and the red line marks the [row_limit settle max] ns limit. The settling times are [join $times {, }]. The LSB is the nominal 0.48 mV, as the settling bench takes it."]
    }

    # the nominal typical run, and the sample with the least SFDR at any corner
    set spectra {}
    set worst_point ""
    if {[dict exists $figures model.sfdr_db]} {
        dict for {where record} [dict get $figures model.sfdr_db] {
            if {$where eq "tt"} {
                lappend spectra tt [dict get $record value] spectrum "at the typical corner without mismatch"
            } elseif {$worst_point eq "" || [dict get $record value] < $worst_sfdr} {
                set worst_point $where
                set worst_sfdr [dict get $record value]
            }
        }
    }
    if {$worst_point ne ""} {
        lappend spectra $worst_point $worst_sfdr spectrum_worst "in the mismatch sample with the least SFDR of all corners"
    }
    if {[llength $spectra] == 0} {
        lappend plots "The runs have no SFDR figure of the model, so there is no spectrum plot."
    }
    set accuracy [model_accuracy $figures]
    foreach {where sfdr name choice} $spectra {
        set limit_db [row_limit sfdr min]
        lassign [plot_spectrum [point_folder $model model $where] $name \
            "Model output spectrum, [run_name model $where], SFDR [format_value $sfdr] dB" $limit_db] png updates signal
        lappend plots [figure_text "Model output spectrum, [run_name model $where]" $png "Output spectrum of the real-number model $choice ([run_name model $where]), $updates updates, in dB from the signal at [format %.4g $signal] MHz. The red line is the $limit_db dB SFDR limit. $accuracy"]
    }

    if {![dict exists $figures power.p_uw tt]} {
        lappend plots "The sign-off run has no power figure at tt, so there is no power plot."
    } else {
        set total [dict get $figures power.p_uw tt value]
        # the power bench is a command, so its figures are in command.log
        set log [measure::read_text [file join [point_folder $main power tt] command.log]]
        if {[regexp -line {^p_vdda_uw\s*=\s*(\S+)} $log -> vdda] && [regexp -line {^p_vddd_uw\s*=\s*(\S+)} $log -> vddd]} {
            set png [plot_power [list VDDA $vdda VDDD $vddd total $total] [row_limit power max] [dict get $figures power.p_uw tt tag]]
            set note "Power at tt by supply (VDDA and VDDD) and in total."
        } else {
            set png [plot_power [list total $total] [row_limit power max] [dict get $figures power.p_uw tt tag]]
            set note "Power at tt in total. This power run printed no split between VDDA and VDDD, so none is shown."
        }
        lappend plots [figure_text "Power" $png "$note The red line is the [row_limit power max] uW limit."]
    }
} message]} {
    fail $message
}

# Document

set text "# hunt-octal datasheet\n\n"
append text "This datasheet is generated by scripts/datasheet.tcl (make datasheet) from the sign-off run in "
append text "[relative [dict get $main folder]], whose values.csv was written at [dict get $main date], and from the other runs listed below. "
append text "Edit the script or rerun the sign-off rather than this file.\n\n"
append text "hunt-octal is a 10-bit segmented current-steering DAC hard macro on IHP SG13G2 (sg13_lv, 1.2 V) "
append text "that updates at 2 MS/s and steers a 40.92 uA differential full scale into two on-chip 6 kOhm loads. "
append text "Its 63 unary cells take their bias from eight independent bias cells (octal biasing), and a 5-bit trim sets the full scale.\n\n"

append text "## Runs\n\n| Configuration | Run folder | values.csv written | Verdict |\n|---|---|---|---|\n"
set listed [list hunt_octal $main]
if {[dict get $options -model] ne ""} {
    lappend listed "hunt_octal, model bench alone" $model
}
lappend listed dac_core $core
foreach {name run} $listed {
    append text "| $name | [relative [dict get $run folder]] | [dict get $run date] | [dict get $run verdict] |\n"
}
append text "\nEach figure names its run by bench, corner and mismatch sample, and the run's files are in "
append text "its run folder under spec/BENCH/CORNER or spec/BENCH/CORNER_sample_N. The source of each figure is one of these:\n\n"
foreach {tag meaning} $tag_meaning {
    if {$tag in $tags} {
        append text "- $tag: $meaning.\n"
    }
}
if {"extracted core" in $tags} {
    append text "\nWe take the source of a transistor figure from the run's own cells.spice. "
    append text "The sign-off table calls these rows \"met on the schematic\" because the leaf cells around dac_core are schematics, "
    append text "so the status below says what the Source column says instead.\n"
}

append text "\n## Rows\n\nThe limits are the specification's, as locked for sign-off, apart from the project's own rows "
append text "([join $project_rows {, }]). Worst and where are as the runs wrote them.\n\n"
append text "| Row | Measures | Limit | Worst | Where | Source | Status |\n|---|---|---|---|---|---|---|\n"
append text "[join $row_lines \n]\n"

append text "\n## Open rows\n\n"
if {[llength $open_lines] == 0} {
    append text "Every row was measured and met, and signoff/pending lists none of them.\n"
} else {
    append text "These rows were not measured or not met in the runs above, or are still listed in signoff/pending, "
    append text "whose reasons are quoted here.\n\n"
    append text "| Row | Status in the run | signoff/pending |\n|---|---|---|\n[join $open_lines \n]\n"
}

# the project's own open items, whose keys name no check
set own_lines {}
dict for {key reason} $pending {
    if {[string first : $key] < 0} {
        lappend own_lines "| $key | $reason |"
    }
}
if {[llength $own_lines] > 0} {
    append text "\nOther open items, as signoff/pending lists them:\n\n| Item | signoff/pending |\n|---|---|\n"
    append text "[join $own_lines \n]\n"
}

append text "\n## Figures\n\n| Figure | Run | Value | Source |\n|---|---|---|---|\n"
append text "[join $single_lines \n]\n"
dict for {bench bench_figures} $sampled {
    set first [lindex [dict keys $bench_figures] 0]
    set tag [dict get [lindex [dict values [dict get $figures $first]] 0] tag]
    append text "\nThe $bench bench, one run a corner and mismatch sample ($tag):\n\n"
    append text "[sample_table $bench_figures]\n"
}

append text "\n## Plots\n\n"
foreach plot $plots {
    append text "$plot\n\n"
}
append text "!\[dac_core layout\](dac_core.png)\n\nThe drawn dac_core (bias cells, unary matrix with its dummy ring, binary cells), as built by make core.\n"

set document [file join [file dirname $out] datasheet.md]
write_text $document $text
puts "datasheet: [relative $document] and [llength [glob -directory $out *.png]] plots in [relative $out]"
