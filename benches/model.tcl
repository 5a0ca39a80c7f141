# Model bench: the model's parameters from transistor runs at this corner and sample, then the
# model in Icarus for the spectrum and the static transfer
# usage: tclsh benches/model.tcl (writes model_spectrum.dat beside its runs)
source [file join [file dirname [info script]] .. scripts stimulus.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set period 500e-9
set sine_updates 4096
set sine_cycles 1945
set probe 10e-6

# The dynamic run's codes, one update each, all inside the window of 448 to 591: the bits alone
# (all four each way, bit 3 alone, bit 3 against bits 2 and 0), one unary cell, three cells, eight
# cells falling and held a second update, then six updates of a sine at the model's own
# 949.7 kHz and a seventh of full scale
set step_codes {512 527 512 520 517 533 581 453 453}
for {set n 7} {$n < 13} {incr n} {
    lappend step_codes [expr {round(519 + 71 * sin(2 * acos(-1) * $sine_cycles * $n / double($sine_updates)))}]
}

proc run_ngspice {folder deck} {
    set base [file join $folder [file rootname $deck]]
    set here [pwd]
    cd $folder
    # stdout and stderr apart, so that a warning can't land inside a printed number
    set failed [catch {exec ngspice -b $deck > $base.log 2> $base.err}]
    cd $here
    set text [measure::read_text $base.log]
    set messages [measure::read_text $base.err]

    # A singular matrix, or a gmin stepping that hands over to source stepping, is only a
    # warning on the way to an operating point. So is a failed source stepping that ngspice's
    # transient operating point then solves; the static checks below catch a wrong state.
    set pattern {^.*(error|timestep too small|iteration limit|not available|aborted).*$}
    set rescued [regexp -nocase {Transient op finished successfully} $messages]
    if {!$rescued && [regexp -nocase {source stepping failed} $messages]} {
        set failed 1
        set line "source stepping failed"
    }
    if {$failed || [regexp -nocase -line $pattern "$text\n$messages" line]} {
        set reason [expr {[info exists line] ? $line : "ngspice exited with an error"}]
        error "$deck: [string trim $reason] (see $base.log)"
    }
    return $text
}

# the run folder, header and netlist that signoff hands a command bench
proc command_inputs {} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    if {$folder eq "" || ![file isdirectory $folder]} {
        error "SIGNOFF_DIR is not set or is not a folder"
    }
    return [list [file normalize $folder] [measure::environment_file SIGNOFF_HEADER] \
        [measure::environment_file SIGNOFF_NETLIST]]
}

# name = value lines printed by ngspice
proc printed {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "ngspice printed no value of $name"
    }
    return $value
}

# Unary cells and binary bits on at a code
proc code_state {code} {
    return [list [measure::unary_on $code] [expr {$code & 15}]]
}

# Static transfer: the linearity bench's fixture and sweep with both outputs kept, for the
# cells' currents. A probe of 10 uA into each output, at codes 0 and 1023, gives the loads and
# the cells' output conductance. The probes turn on inside the sweep, one point before code 0
# and after code 1023, because fresh operating points with the probes on, or after the sweep,
# failed at the slow corner. Where the model's INL is not compared, the sweep takes only the
# codes that fix the cells' currents.
proc static_deck {folder header netlist full} {
    global root probe
    set last [expr {$full ? 1023 : 68}]
    set f [open [file join $folder model_static.sp] w]
    puts $f "* model: static transfer and output probes"
    puts $f ".include $header"
    puts $f ".include $netlist"
    if {$full} {
        puts $f ".include $root/benches/static_fixture.sp"
    } else {
        puts $f ".param sparse_codes = 1 end_codes = 0"
        puts $f ".include $root/benches/static_circuit.sp"
    }
    set on "(v(code) > -0.5 && v(code) < -0.1) || v(code) > $last.1 ? 1 : 0"
    puts $f "bprobep 0 outp i = {$probe} * ($on)"
    puts $f "bproben 0 outn i = {$probe} * ($on)"
    puts $f ".save v(outp) v(outn) v(code)"
    puts $f ".options klu reltol=1e-5"
    puts $f ".control"
    puts $f "dc vcode -0.6666666666666666 $last.7 0.3333333333333333"
    puts $f [string map [list @STEPS@ [expr {$last + 1}]] {let sweep_p = v(outp)
let sweep_n = v(outn)
let sweep_x = v(code)
let last = length(sweep_p) - 1
let zero_probe_p = sweep_p[1]
let zero_probe_n = sweep_n[1]
let full_probe_p = sweep_p[last]
let full_probe_n = sweep_n[last]
print zero_probe_p zero_probe_n full_probe_p full_probe_n
set sweep_plot = $curplot
setplot new
let vp = vector(@STEPS@)
let vn = vector(@STEPS@)
let step = vector(@STEPS@)
let k = 0
while k < @STEPS@
  let vp[k] = {$sweep_plot}.sweep_p[3 * k + 2]
  let vn[k] = {$sweep_plot}.sweep_n[3 * k + 2]
  let step[k] = {$sweep_plot}.sweep_x[3 * k + 2]
  let k = k + 1
end
setscale step
set wr_singlescale
set wr_vecnames
wrdata model_static.dat vp vn
.endc
.end}]
    close $f
}

# Codes of the static sweep's steps, as static_circuit.sp maps them
proc static_codes {full} {
    set codes {}
    if {$full} {
        for {set code 0} {$code < 1024} {incr code} {
            lappend codes $code
        }
        return $codes
    }
    set codes {0 1 2 4 8}
    for {set m 1} {$m < 64} {incr m} {
        lappend codes [expr {16 * $m}]
    }
    lappend codes 1023
    return $codes
}

# Dynamic run: the analog part with the cells of one code window and the four bits switching,
# each through a latch and a kit buffer of its own as the logic drives it, and the codes changed
# a quarter period before their capturing edges. The window's codes (448 to 591) switch unary
# cells 28 to 35, which fall in five of the eight groups, while the cells below stay on and those
# above stay off, their switch gates tied to the levels that a holding latch gives. The trim
# buffers, trim mirror, distribution, core and loads come first and in the static fixture's
# order, so that this run draws the same mismatch sample as the static sweep.
proc steps_deck {folder header netlist} {
    global root period step_codes
    set updates [llength $step_codes]
    set tstop [expr {$period * ($updates + 1) + 40e-9}]
    set clock_changes {}
    for {set k 0} {$k <= $updates} {incr k} {
        lappend clock_changes [list [expr {$period * ($k + 0.5)}] 0] [list [expr {$period * ($k + 1)}] "{vddd}"]
    }

    set f [open [file join $folder model_steps.sp] w]
    puts $f "* model: code steps through the latches and cells"
    puts $f ".include $header"
    puts $f ".include $netlist"
    puts $f ".options klu method=gear reltol=1e-4 trtol=3"
    puts $f {
vsupa supa 0 {vdd}
rsupa supa vdda 2
vsupd supd 0 {vddd}
rsupd supd vddd 2
vbuf vbuf 0 {vddd}
vtie_high tie_high 0 {vddd}
vtie_low tie_low 0 0
iref iref 0 1u
rref iref 0 1G
cref iref 0 1p

* trim code 16
xbt4 trim4 tie_high vbuf 0 sg13g2_buf_1
xbt3 trim3 tie_low vbuf 0 sg13g2_buf_1
xbt2 trim2 tie_low vbuf 0 sg13g2_buf_1
xbt1 trim1 tie_low vbuf 0 sg13g2_buf_1
xbt0 trim0 tie_low vbuf 0 sg13g2_buf_1

xtrim vdda 0 iref trim4 trim3 trim2 trim1 trim0 nbias ncas trim_mirror
xdist 0 nbias ncas vg00 vg01 vg10 vg11 vg20 vg21 vg30 vg31 vc00 vc01 vc10 vc11 vc20 vc21 vc30 vc31
+ bias_dist
}
    set states [lmap code $step_codes {code_state $code}]
    set core "xcore vdda 0 outp outn vg00 vg01 vg10 vg11 vg20 vg21 vg30 vg31 vc00 vc01 vc10 vc11 vc20 vc21 vc30 vc31"
    set switching {}
    for {set input 0} {$input < 67} {incr input} {
        set levels {}
        foreach state $states {
            lassign $state on binary
            if {$input < 63} {
                lappend levels [expr {$input in $on}]
            } else {
                lappend levels [expr {($binary >> ($input - 63)) & 1}]
            }
        }
        if {[lsort -unique $levels] eq "1"} {
            append core " tie_low tie_high"
        } elseif {[lsort -unique $levels] eq "0"} {
            append core " tie_high tie_low"
        } else {
            append core " sp$input sn$input"
            lappend switching $input $levels
        }
    }
    append core " dac_core"
    set lines [list {}]
    foreach word $core {
        if {[string length [lindex $lines end]] > 90} {
            lappend lines "+"
        }
        lset lines end [string trimleft "[lindex $lines end] $word"]
    }
    puts $f [join $lines \n]
    puts $f {
xloadp outp 0 load_res
xloadn outn 0 load_res

* the rest of the analog part, with its estimated wire loads, and the next stage
cwnbias nbias 0 60f
cwncas ncas 0 60f
coutp outp 0 2p
coutn outn 0 2p
xdecap vdda 0 vddd 0 supply_decap
xbclk clk stim_clk vbuf 0 sg13g2_buf_1
xclock vddd 0 clk clkd latch_clock
cwclkd clkd 0 250f
}

    puts $f [stimulus::pwl vclk stim_clk "{vddd}" $clock_changes]
    foreach {input levels} $switching {
        set changes {}
        for {set k 1} {$k < $updates} {incr k} {
            lappend changes [list [expr {$period * ($k + 1) - $period / 4}] [expr {[lindex $levels $k] ? "{vddd}" : 0}]]
        }
        puts $f [stimulus::pwl vd$input stim$input [expr {[lindex $levels 0] ? "{vddd}" : 0}] $changes]
        puts $f "xb$input d$input stim$input vbuf 0 sg13g2_buf_1"
        puts $f "cw$input d$input 0 20f"
        puts $f "xlatch$input vddd 0 d$input clkd sp$input sn$input retime_latch"
    }

    puts $f ".save v(outp) v(outn) v(clkd)"
    puts $f ".control"
    puts $f "tran 50n [stimulus::format_time $tstop]"
    puts $f "rusage all"
    puts $f "let vdiff = v(outp) - v(outn)"
    puts $f "let clock = v(clkd)"
    puts $f "set wr_singlescale"
    puts $f "set wr_vecnames"
    puts $f "wrdata model_steps.dat vdiff clock"
    puts $f ".endc"
    puts $f ".end"
    close $f
    return [expr {[llength $switching] / 2}]
}

# Loads, output conductance and each cell's current from the static run. Returns the
# parameters and the differential level at each code solved.
proc static_parameters {folder text full} {
    set data [measure::read_wrdata [file join $folder model_static.dat]]
    set vp [measure::column $data vp]
    set vn [measure::column $data vn]
    set steps [measure::column $data step]
    set codes [static_codes $full]
    if {[llength $vp] != [llength $codes]} {
        error "model_static.dat: [llength $vp] steps, expected [llength $codes]"
    }
    set index 0
    foreach step $steps code $codes p $vp n $vn {
        if {abs($step - $index) > 1e-6} {
            error "model_static.dat: row [expr {$index + 1}] was taken at step $step"
        }
        incr index
        set level_p($code) $p
        set level_n($code) $n
    }
    foreach name {zero_probe_p zero_probe_n full_probe_p full_probe_n} {
        set $name [printed $text $name]
    }
    set zero_p $level_p(0)
    set zero_n $level_n(0)
    set full_p $level_p(1023)
    set full_n $level_n(1023)

    # Each output alone with every cell steered away, then with every cell steered to it. The
    # difference holds the cells' output conductance and the load's own voltage dependence
    # between the two levels, and it can come out negative.
    global probe
    set load_p [expr {($zero_probe_p - $zero_p) / $probe}]
    set load_n [expr {($full_probe_n - $full_n) / $probe}]
    set full_scale_units [expr {63 + 15 / 16.0}]
    set g_p [expr {($probe / ($full_probe_p - $full_p) - 1.0 / $load_p) / $full_scale_units}]
    set g_n [expr {($probe / ($zero_probe_n - $zero_n) - 1.0 / $load_n) / $full_scale_units}]
    if {$load_p <= 0 || $load_n <= 0 || abs($load_p / $load_n - 1) > 0.02} {
        error "the output probes gave loads of $load_p and $load_n Ohm"
    }
    set g [expr {0.5 * ($g_p + $g_n)}]
    set full_scale [expr {($full_p - $full_n) - ($zero_p - $zero_n)}]
    if {$full_scale < 0.4 || $full_scale > 0.6} {
        error "the static sweep gives a full scale of $full_scale V"
    }
    if {abs($g * $full_scale_units * $load_p) > 0.01} {
        error "the output probes give a conductance of $g S a cell, beyond any cell's"
    }

    # output currents from the output voltages, then each cell's share
    foreach code $codes {
        set units_on [expr {min($code >> 4, 63) + ($code & 15) / 16.0}]
        set current_p($code) [expr {$level_p($code) * (1.0 / $load_p + $g * $units_on)}]
        set current_n($code) [expr {$level_n($code) * (1.0 / $load_n + $g * ($full_scale_units - $units_on))}]
    }
    set parameters [dict create load_p $load_p load_n $load_n gout $g]
    for {set u 0} {$u < 63} {incr u} {
        set low [expr {16 * $u}]
        set high [expr {16 * ($u + 1)}]
        set amps [expr {0.5 * ($current_p($high) - $current_p($low) + $current_n($low) - $current_n($high))}]
        dict set parameters unary $u $amps
    }
    for {set b 0} {$b < 4} {incr b} {
        set code [expr {1 << $b}]
        set amps [expr {0.5 * ($current_p($code) - $current_p(0) + $current_n(0) - $current_n($code))}]
        dict set parameters binary $b $amps
    }
    set levels [dict create]
    foreach code $codes {
        dict set levels $code [expr {$level_p($code) - $level_n($code)}]
    }
    return [list $parameters $levels]
}

# Switching counts of an update: unary cells and binary LSBs switched each way
proc step_terms {previous state} {
    lassign $previous on_before binary_before
    lassign $state on binary
    set rising 0
    set falling 0
    for {set u 0} {$u < 63} {incr u} {
        set now [expr {$u in $on}]
        set before [expr {$u in $on_before}]
        if {$now && !$before} {
            incr rising
        } elseif {$before && !$now} {
            incr falling
        }
    }
    set binary_rising [expr {$binary & ~$binary_before}]
    set binary_falling [expr {$binary_before & ~$binary}]
    return [list $rising $falling $binary_rising $binary_falling]
}

# The fit's terms, in the order of its columns
set fit_terms {rise fall binary_rise binary_fall offset}

# Rows of the fit: unary cells and binary LSBs switched each way, over the period, and a constant
proc fit_rows {states} {
    global period
    set rows {}
    set previous [lindex $states 0]
    foreach state $states {
        lassign [step_terms $previous $state] rising falling binary_rising binary_falling
        lappend rows [list [expr {$rising / $period}] [expr {$falling / $period}] \
            [expr {$binary_rising / $period}] [expr {$binary_falling / $period}] 1.0]
        set previous $state
    }
    return $rows
}

proc fitted_value {row solution} {
    set value 0.0
    foreach x $row coefficient $solution {
        set value [expr {$value + $x * $coefficient}]
    }
    return $value
}

# Each update's mean against the static level at its code, which the model's own static part
# gives from the sweep's currents, fitted by least squares
proc dynamic_parameters {folder parameters} {
    global period step_codes fit_terms
    set data [measure::read_wrdata [file join $folder model_steps.dat]]
    set times [measure::scale $data]
    set vdiff [measure::column $data vdiff]
    set clock [measure::column $data clock]

    # latch openings after each capturing edge
    set high [expr {[tcl::mathfunc::max {*}$clock]}]
    set openings [measure::rising_crossings $times $clock [expr {$high / 2}]]
    set updates [llength $step_codes]
    if {[llength $openings] < $updates + 1} {
        error "model_steps.dat: [llength $openings] latch openings, expected [expr {$updates + 1}]"
    }
    set openings [lrange $openings 0 $updates]
    set delay [expr {[lindex $openings 1] - 2 * $period}]
    set windows {}
    for {set k 0} {$k < $updates} {incr k} {
        lappend windows [list [lindex $openings $k] [lindex $openings $k+1]]
    }
    set means [measure::window_means $times $vdiff $windows]
    set targets [lmap code $step_codes mean $means {expr {$mean - [static_level $parameters $code]}}]
    set rows [fit_rows [lmap code $step_codes {code_state $code}]]
    if {[catch {measure::least_squares $rows $targets} solution]} {
        error "the dynamic run does not fix the dynamic terms: $solution"
    }
    set residual 0.0
    foreach row $rows target $targets {
        set residual [expr {max($residual, abs([fitted_value $row $solution] - $target))}]
    }
    set condition [measure::condition_number $rows]

    # each update left out in turn and predicted from the others
    set left_out 0.0
    for {set k 1} {$k < $updates} {incr k} {
        if {[catch {measure::least_squares [lreplace $rows $k $k] [lreplace $targets $k $k]} partial]} {
            error "the dynamic terms are not fixed without update $k: $partial"
        }
        set miss [expr {abs([fitted_value [lindex $rows $k] $partial] - [lindex $targets $k])}]
        set left_out [expr {max($left_out, $miss)}]
    }

    foreach name $fit_terms value $solution {
        dict set parameters $name $value
    }
    dict set parameters delay_ns [expr {$delay * 1e9}]
    set largest [tcl::mathfunc::max {*}[lmap t $targets {expr {abs($t)}}]]

    # where a code is held a second update, its level at the end against the static level, a
    # check that both runs drew the same sample
    set held 0.0
    for {set k 1} {$k < $updates} {incr k} {
        set code [lindex $step_codes $k]
        if {$code == [lindex $step_codes $k-1]} {
            set level [measure::value_at $times $vdiff [expr {[lindex $windows $k 1] - 1e-9}]]
            set held [expr {max($held, abs($level - [static_level $parameters $code]))}]
        }
    }
    return [list $parameters $residual $largest $held $condition $left_out]
}

# Differential static level at a code, from the cells' currents, the loads and the output
# conductance as the model computes it
proc static_level {parameters code} {
    set current_p 0.0
    set current_n 0.0
    set units_on 0.0
    set units_off 0.0
    for {set u 0} {$u < 63} {incr u} {
        set amps [dict get $parameters unary $u]
        if {$u < ($code >> 4)} {
            set current_p [expr {$current_p + $amps}]
            set units_on [expr {$units_on + 1}]
        } else {
            set current_n [expr {$current_n + $amps}]
            set units_off [expr {$units_off + 1}]
        }
    }
    for {set b 0} {$b < 4} {incr b} {
        set amps [dict get $parameters binary $b]
        set weight [expr {(1 << $b) / 16.0}]
        if {($code >> $b) & 1} {
            set current_p [expr {$current_p + $amps}]
            set units_on [expr {$units_on + $weight}]
        } else {
            set current_n [expr {$current_n + $amps}]
            set units_off [expr {$units_off + $weight}]
        }
    }
    set g [dict get $parameters gout]
    set p [expr {$current_p / (1.0 / [dict get $parameters load_p] + $g * $units_on)}]
    set n [expr {$current_n / (1.0 / [dict get $parameters load_n] + $g * $units_off)}]
    return [expr {$p - $n}]
}

proc write_parameters {path parameters} {
    global fit_terms
    set f [open $path w]
    foreach name [list load_p load_n gout {*}$fit_terms delay_ns] {
        puts $f [format "%s 0 %.12e" $name [dict get $parameters $name]]
    }
    for {set u 0} {$u < 63} {incr u} {
        puts $f [format "unary %d %.12e" $u [dict get $parameters unary $u]]
    }
    for {set b 0} {$b < 4} {incr b} {
        puts $f [format "binary %d %.12e" $b [dict get $parameters binary $b]]
    }
    puts $f "trim_ref 0 16"
    close $f
}

# Runs the model in Icarus; returns the sine's update values and the static sweep
proc run_model {folder parameter_file} {
    global root sine_updates sine_cycles
    set sine [file join $folder model_sine.dat]
    set sweep [file join $folder model_sweep.dat]
    measure::model_testbench $root $folder model_tb +model_params=$parameter_file +sine=$sine \
        +sweep=$sweep +samples=$sine_updates +cycles=$sine_cycles
    set values {}
    foreach line [split [string trim [measure::read_text $sine]] \n] {
        lappend values [lindex $line 2]
    }
    set static {}
    foreach line [split [string trim [measure::read_text $sweep]] \n] {
        lappend static [lindex $line 1]
    }
    if {[llength $values] != $sine_updates || [llength $static] != 1024} {
        error "the model wrote [llength $values] sine updates and [llength $static] codes"
    }
    return [list $values $static]
}

# Static sweep, dynamic run and fit in folder. Returns the parameters, the transistors' static
# levels and the fit's figures in LSB.
proc model_parameters {folder header netlist full} {
    static_deck $folder $header $netlist $full
    set static_text [run_ngspice $folder model_static.sp]
    lassign [static_parameters $folder $static_text $full] parameters transistor_static

    set latches [steps_deck $folder $header $netlist]
    run_ngspice $folder model_steps.sp
    lassign [dynamic_parameters $folder $parameters] parameters residual largest held condition left_out
    write_parameters [file join $folder model_params.txt] $parameters

    set lsb [expr {([dict get $transistor_static 1023] - [dict get $transistor_static 0]) / 1023.0}]
    set figures [dict create fit_condition $condition latches $latches lsb $lsb]
    foreach {name volts} [list residual $residual largest $largest held $held left_out $left_out] {
        dict set figures $name [expr {$volts / $lsb}]
    }
    return [list $parameters $transistor_static $figures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign [command_inputs] folder header netlist

        # The model's INL is compared with the transistors' where model_agrees judges it, on the
        # mismatch samples at typical, and in any run outside signoff (no SIGNOFF_CORNER). The
        # nominal run at typical, which only the sfdr_typical row reads, takes the sparse codes.
        set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]
        set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
        set full [expr {$corner eq "" || ($corner eq "tt" && $seed ne "")}]
        lassign [model_parameters $folder $header $netlist $full] parameters transistor_static figures

        lassign [run_model $folder [file join $folder model_params.txt]] sine model_static
        set average [measure::power_spectrum $sine]
        set power [measure::held_spectrum $average]
        set sfdr [measure::spectrum_sfdr_db $power $sine_cycles]
        set sfdr_average [measure::spectrum_sfdr_db $average $sine_cycles]
        if {$full} {
            set gap [measure::inl_gap $model_static [dict values $transistor_static]]
        }

        set signal [lindex $power $sine_cycles]
        set f [open [file join $folder model_spectrum.dat] w]
        puts $f "# bin frequency_hz power_dbc (held output), written by benches/model.tcl"
        set k 0
        foreach p $power {
            puts $f [format "%d %.6e %.3f" $k [expr {$k * 2e6 / $sine_updates}] [expr {10 * log10(max($p, 1e-300) / $signal)}]]
            incr k
        }
        close $f
    } message]} {
        puts stderr "model: $message"
        exit 1
    }

    puts "sfdr_db = [format %.4f $sfdr]"
    puts "sfdr_average_db = [format %.4f $sfdr_average]"
    if {$full} {
        puts "inl_gap_lsb = [format %.6g $gap]"
    }
    puts "fit_condition = [format %.4g [dict get $figures fit_condition]]"
    puts "dynamic_fit_lsb = [format %.6g [dict get $figures residual]]"
    puts "fit_left_out_lsb = [format %.6g [dict get $figures left_out]]"
    puts "dynamic_largest_lsb = [format %.6g [dict get $figures largest]]"
    puts "held_level_lsb = [format %.6g [dict get $figures held]]"
    puts "switching_latches = [dict get $figures latches]"
    foreach name $fit_terms {
        puts "fit_$name = [format %.6g [dict get $parameters $name]]"
    }
    puts "gout_ns = [format %.6g [expr {[dict get $parameters gout] * 1e9}]]"
    puts "latch_delay_ns = [format %.4g [dict get $parameters delay_ns]]"
}
