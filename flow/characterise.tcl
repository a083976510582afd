#!/usr/bin/env tclsh
# Characteriser of the cells of the reference model: delay, transition, energy, input capacitance and leakage in ngspice

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator flow/characterise.tcl

    # Project files
    variable spec [file join $root signoff knevra.limits.toml]
    variable configuration [file join $root signoff knevra.toml]
    variable extracted [file join $root build extracted]
    variable base [file join $root build char]

    # The kit's grid, input slews in ns and loads in pF
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # Thresholds as shares of VDD. The input is a straight ramp, so its 0 to
    # 100% time is its 20 to 80% slew over 0.6.
    variable delay_level 0.5
    variable slew_low 0.2
    variable slew_high 0.8
    variable slew_share 0.6

    # Stimulus in s. Every input change is followed by a rest in which each
    # node reaches its leakage level, so an edge always starts from the same
    # settled state. Nodes that a PMOS passes low creep for microseconds. From
    # 1 ns to 100 us of rest, knv_th23_1's falling delay grows by 3% (228.6 to
    # 235.5 ps) and its transition by 11% (62.3 to 69.4 ps).
    variable lead 100e-12
    variable reach_ramp 50e-12
    variable rest 100e-6
    variable rest_step 10e-6

    # Time steps at the edge. ngspice keeps one largest step for a whole
    # transient, and the rest needs long ones, so two pulse sources put a
    # breakpoint every step from the edge to the end of the window. The step
    # is a third of the input ramp for twice the ramp, then a sixth of the
    # output transition.
    variable input_share 3
    variable output_share 6
    variable step_least 1e-12

    # Corner points come before any estimate, so their window and transition
    # are sized for every corner, in s, s/F and shares of the ramp
    variable window_base 1e-9
    variable window_per_farad 3e4
    variable transition_floor 10e-12
    variable transition_per_farad 2e3
    variable transition_per_ramp 0.01

    # A composite cell's outputs come from gates behind its inputs, so their
    # transition does not follow the input ramp, and they settle later after
    # the edge than a single gate's output with the same load. The window of
    # knv_regtmr_1 grows twice as fast with the load as a gate's.
    variable composite_sizing {transition_per_ramp 0 window_per_farad 6e4}

    # Windows of the sweep, from the corner points of the same side state
    variable delay_margin 1.5
    variable transition_margin 4
    variable window_floor 50e-12

    # Checks of every transient. Levels are settled within a share of VDD,
    # the load's charge agrees with C_load times the output's swing within a
    # share of C_load * VDD, and the input is within a share of VDD of 50%
    # halfway along its ramp. The output's step, sized from an estimate, must
    # still be at most a quarter of the transition that came out.
    variable settled 0.01
    variable load_agreement 0.01
    variable edge_agreement 1e-3
    variable coarsest_share 4

    # Static run. A state whose supply current still moves at the end of
    # the rest is run again with a longer one, because nodes between two
    # PMOS devices that are off drift for hundreds of microseconds at the
    # fast corner.
    variable capacitance_window 0.5e-9
    variable capacitance_step 20e-12
    variable leakage_interval 20e-6
    variable leakage_agreement 0.01
    variable leakage_rest 1e-3

    # Corner points of the grid, as slew and load indices
    variable corner_points {{0 0} {0 6} {6 0} {6 6}}

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

source [file join $char::root model ncl.tcl]
source [file join $char::root flow corners.tcl]
source [file join $char::root flow spice.tcl]
source [file join $char::root flow library.tcl]

# Targets

# Cells of the sign-off configuration that the model defines
proc char::cells {} {
    variable configuration
    set cells {}
    foreach entry [library::cells $configuration] {
        if {[dict get $entry kind] eq "gate"} {
            lappend cells [dict get $entry name]
        }
    }
    return $cells
}

# PIN_EDGE of an output edge, or PIN_OUTPUT_EDGE for a cell of several
# outputs
proc char::arc_name {cell arc} {
    if {[llength [ncl::outputs $cell]] == 1} {
        return [dict get $arc pin]_[dict get $arc output_edge]
    }
    return [dict get $arc pin]_[dict get $arc related_output]_[dict get $arc output_edge]
}

# Arcs of a cell by name
proc char::arcs {cell} {
    set arcs [dict create]
    foreach arc [ncl::arcs $cell] {
        set name [arc_name $cell $arc]
        if {[dict exists $arcs $name]} {
            error "$cell has two arcs named $name"
        }
        dict set arcs $name $arc
    }
    return $arcs
}

proc char::targets {} {
    variable spec
    set targets {}
    set corners [corners::read $spec]
    foreach cell [cells] {
        foreach corner $corners {
            set name [dict get $corner name]
            foreach arc [dict keys [arcs $cell]] {
                lappend targets $cell/$name/$arc
            }
            lappend targets $cell/$name/static
        }
    }
    return $targets
}

# Stimulus

proc char::level {value vdd} {
    expr {$value ? $vdd : 0.0}
}

proc char::ramp {slew_ns} {
    variable slew_share
    expr {$slew_ns * 1e-9 / $slew_share}
}

# Waveforms that take the cell from all inputs low along a path of vectors,
# one input at a time, each change followed by the rest, or by last_rest
# after the last change where it is given. The time returned is the end of
# the last rest.
proc char::stimulus {cell vdd path {last_rest ""}} {
    variable lead
    variable reach_ramp
    variable rest

    if {$last_rest eq ""} {
        set last_rest $rest
    }

    set pins [ncl::pins $cell]
    set start [lindex $path 0]
    if {[lsort -unique $start] ne "0"} {
        error "$cell: a path must start with every input low, not $start"
    }
    set waves [dict create]
    foreach pin $pins value $start {
        dict set waves $pin [list 0 [level $value $vdd]]
    }
    set time $lead
    set steps [expr {[llength $path] - 1}]
    foreach from [lrange $path 0 end-1] to [lrange $path 1 end] {
        incr steps -1
        set changed {}
        for {set index 0} {$index < [llength $pins]} {incr index} {
            if {[lindex $from $index] != [lindex $to $index]} {
                lappend changed $index
            }
        }
        if {[llength $changed] != 1} {
            error "$cell: $from to $to changes [llength $changed] inputs, not one"
        }
        set index [lindex $changed 0]
        dict lappend waves [lindex $pins $index] \
            $time [level [lindex $from $index] $vdd] \
            [expr {$time + $reach_ramp}] [level [lindex $to $index] $vdd]
        set time [expr {$time + $reach_ramp + ($steps ? $rest : $last_rest)}]
    }
    dict create waves $waves time [expr {max($time, $last_rest)}] vector [lindex $path end]
}

# Adds a ramp of one pin at the stimulus' time, and returns the waveforms
proc char::with_edge {cell stimulus pin ramp vdd} {
    set index [lsearch -exact [ncl::pins $cell] $pin]
    set from [lindex [dict get $stimulus vector] $index]
    set time [dict get $stimulus time]
    set waves [dict get $stimulus waves]
    dict lappend waves $pin $time [level $from $vdd] [expr {$time + $ramp}] [level [expr {1 - $from}] $vdd]
    return $waves
}

# Breakpoints of the edge: a start, a step and a count of pulses for the
# input's part and the output's part of the window. Each pulse of the grid
# sources has four corners a step apart.
proc char::grid {edge ramp window input_step output_step} {
    variable step_least
    set output_step [expr {max($step_least, $output_step)}]
    set input_step [expr {max($step_least, min($input_step, $output_step))}]
    set input_pulses [pulses [expr {min(2 * $ramp, $window)}] $input_step]
    set middle [expr {$edge + 4 * $input_pulses * $input_step}]
    set output_pulses [pulses [expr {$edge + $window - $middle}] $output_step]
    dict create input [list $edge $input_step $input_pulses] output [list $middle $output_step $output_pulses]
}

# Pulses that cover a span, where a span of whole pulses needs no more
proc char::pulses {span step} {
    expr {max(1, int(ceil($span / (4 * $step) - 1e-9)))}
}

proc char::state_text {cell vector state} {
    ncl::condition $cell $vector $state
}

# A name for each output of the cell: the name alone for a cell of one
# output, the name and the output's net for a cell of several
proc char::output_names {cell name} {
    set outputs [ncl::outputs $cell]
    if {[llength $outputs] == 1} {
        return [dict create [lindex $outputs 0] $name]
    }
    set names [dict create]
    foreach output $outputs {
        dict set names $output ${name}_[net $output]
    }
    return $names
}

proc char::output_text {cell output} {
    expr {[llength [ncl::outputs $cell]] == 1 ? "the output" : "output $output"}
}

# Levels of every output in a stable state: a dict of measure name to the
# output's text and value, and the measures
proc char::output_levels {cell vector state time} {
    set levels [dict create]
    set measures [dict create]
    dict for {output name} [output_names $cell level] {
        set value [lindex [ncl::values $cell $vector $state] [lsearch -exact [ncl::outputs $cell] $output]]
        dict set levels $name [list [output_text $cell $output] $value]
        dict set measures $name "find v([net $output]) at=[number $time]"
    }
    list $levels $measures
}

# Outputs other than the measured one
proc char::other_outputs {cell measured} {
    lsearch -all -inline -not -exact [ncl::outputs $cell] $measured
}

# Plans

# A plan holds one transient: waveforms, load, grid, stop time, measures and
# printed vectors, and what is needed to turn them into figures.

# Levels of the inputs at the edge, and the grid as ngspice took it
proc char::checks {cell edge grid} {
    set measures [dict create]
    foreach pin [ncl::pins $cell] {
        dict set measures in_[string tolower $pin] "find v([net $pin]) at=[number $edge]"
    }
    set prints [dict create]
    foreach part {input output} {
        dict set prints grid_${part}_start "@vgrid$part\[pulse\]\[2\]"
        dict set prints grid_${part}_step "@vgrid$part\[pulse\]\[3\]"
    }
    list $measures $prints [ncl::pins $cell]
}

# One grid point of an arc in one side state. Without an estimate the window
# and steps are sized for any corner; with one they follow the expected
# delay and transition.
proc char::arc_plan {cell corner arc side slew load {estimate {}}} {
    variable delay_level
    variable slew_low
    variable slew_high
    variable input_share
    variable output_share
    variable window_base
    variable window_per_farad
    variable transition_floor
    variable transition_per_farad
    variable transition_per_ramp
    variable composite_sizing
    variable delay_margin
    variable transition_margin
    variable window_floor

    set vdd [dict get $corner vdd]
    set capacitance [expr {$load * 1e-12}]
    set ramp [ramp $slew]
    set vector [dict get $side vector]
    set state [dict get $side output]
    set stimulus [stimulus $cell $vdd [ncl::reach $cell $vector $state]]
    set pin [dict get $arc pin]
    set waves [with_edge $cell $stimulus $pin $ramp $vdd]
    set edge [dict get $stimulus time]

    if {[dict size $estimate]} {
        set transition [dict get $estimate transition]
        set window [expr {$ramp + $delay_margin * max([dict get $estimate delay], 0.0)
                          + $transition_margin * $transition + $window_floor}]
    } else {
        set sizing [dict create window_base $window_base window_per_farad $window_per_farad \
            transition_floor $transition_floor transition_per_farad $transition_per_farad \
            transition_per_ramp $transition_per_ramp]
        if {[ncl::kind $cell] eq "composite"} {
            set sizing [dict merge $sizing $composite_sizing]
        }
        set transition [expr {[dict get $sizing transition_floor] + [dict get $sizing transition_per_farad] * $capacitance
                              + [dict get $sizing transition_per_ramp] * $ramp}]
        set window [expr {$ramp + [dict get $sizing window_base] + [dict get $sizing window_per_farad] * $capacitance}]
    }
    set grid [grid $edge $ramp $window [expr {$ramp / $input_share}] [expr {$transition / $output_share}]]
    set end [expr {$edge + $window}]

    set measured [dict get $arc related_output]
    set y v([net $measured])
    set in v([net $pin])
    set input_edge [dict get $arc input_edge]
    set output_edge [dict get $arc output_edge]
    set half [number [expr {$delay_level * $vdd}]]
    set low [expr {$slew_low * $vdd}]
    set high [expr {$slew_high * $vdd}]
    lassign [expr {$output_edge eq "rise" ? [list $low $high] : [list $high $low]}] first second
    set td [number $edge]
    set to [number $end]
    set measures [dict create \
        delay "trig $in val=$half $input_edge=1 td=$td targ $y val=$half $output_edge=1 td=$td" \
        transition "trig $y val=[number $first] $output_edge=1 td=$td targ $y val=[number $second] $output_edge=1 td=$td" \
        charge "integ i(vdd) from=$td to=$to" \
        load "integ i(vload) from=$td to=$to" \
        current "find i(vdd) at=$td" \
        crossing "find $in at=[number [expr {$edge + $ramp / 2}]]" \
        start "find $y at=$td" \
        end "find $y at=$to"]

    # Other outputs that rise take their load's charge from the supply too,
    # and every other output that moves must have settled by the end
    set outputs [ncl::outputs $cell]
    set before [ncl::values $cell $vector $state]
    set after [ncl::values $cell [ncl::flip $vector [lsearch -exact [ncl::pins $cell] $pin]] $state]
    set rising {}
    set moved {}
    foreach output [other_outputs $cell $measured] {
        set index [lsearch -exact $outputs $output]
        set value [lindex $after $index]
        if {$value == [lindex $before $index]} {
            continue
        }
        dict set measures end_[net $output] "find v([net $output]) at=$to"
        dict set moved end_[net $output] [list $output $value]
        if {$value} {
            set name load_[net $output]
            dict set measures $name "integ i(vload_[net $output]) from=$td to=$to"
            lappend rising $name
        }
    }
    set from [lindex $before [lsearch -exact $outputs $measured]]
    lassign [checks $cell $edge $grid] more prints pins

    dict create kind arc waves $waves load $capacitance grid $grid stop [expr {$end + [lindex [dict get $grid output] 1]}] \
        measures [dict merge $measures $more] prints $prints pins $pins vdd $vdd edge $edge end $end ramp $ramp \
        output_edge $output_edge from $from vector $vector measured $measured rising $rising moved $moved \
        label [output_text $cell $measured] \
        describe "slew $slew ns, load $load pF, state [state_text $cell $vector $state]"
}

# Supply current of a stable state at the end of its rest, read twice, an
# interval apart, and the two must agree. The grid lies past the end, where
# nothing moves. A longer rest, where given, replaces the last one.
proc char::leakage_plan {cell corner vector state {longer ""}} {
    variable leakage_interval
    variable loads

    set vdd [dict get $corner vdd]
    set stimulus [stimulus $cell $vdd [ncl::reach $cell $vector $state] $longer]
    set end [dict get $stimulus time]
    set describe "leakage in state [state_text $cell $vector $state]"
    if {$longer ne ""} {
        append describe ", rest [format %g [expr {$longer * 1e6}]] us"
    }
    set grid [grid $end 1e-9 1e-9 1e-9 1e-9]
    lassign [output_levels $cell $vector $state $end] levels held
    set measures [dict merge [dict create \
        early "find i(vdd) at=[number [expr {$end - $leakage_interval}]]" \
        late "find i(vdd) at=[number $end]"] $held]
    lassign [checks $cell $end $grid] more prints pins
    dict create kind leakage waves [dict get $stimulus waves] load [expr {[lindex $loads 0] * 1e-12}] \
        grid $grid stop [expr {$end + 2e-9}] measures [dict merge $measures $more] prints $prints pins $pins \
        vdd $vdd output $state vector $vector levels $levels measured [lindex [ncl::outputs $cell] 0] \
        describe $describe
}

# A state in which the pin moves and the outputs stay: the pin low, both
# states stable with the same stored state. The others low come first.
proc char::quiet_state {cell pin} {
    set index [lsearch -exact [ncl::pins $cell] $pin]
    set states [ncl::states $cell]
    foreach entry $states {
        lassign $entry vector state
        if {[lindex $vector $index]} {
            continue
        }
        set flipped [ncl::flip $vector $index]
        if {[list $flipped $state] in $states
                && [ncl::values $cell $flipped $state] eq [ncl::values $cell $vector $state]} {
            return $entry
        }
    }
    error "$cell has no state in which $pin moves and the output stays"
}

# Charge drawn from the pin's source over its ramp at the smallest slew
proc char::capacitance_plan {cell corner pin edge} {
    variable slews
    variable loads
    variable input_share
    variable capacitance_window
    variable capacitance_step

    set vdd [dict get $corner vdd]
    lassign [quiet_state $cell $pin] vector state
    if {$edge eq "fall"} {
        set vector [ncl::flip $vector [lsearch -exact [ncl::pins $cell] $pin]]
    }
    set stimulus [stimulus $cell $vdd [ncl::reach $cell $vector $state]]
    set ramp [ramp [lindex $slews 0]]
    set waves [with_edge $cell $stimulus $pin $ramp $vdd]
    set start [dict get $stimulus time]
    set window [expr {$ramp + $capacitance_window}]
    set end [expr {$start + $window}]
    set grid [grid $start $ramp $window [expr {$ramp / $input_share}] $capacitance_step]
    set measures [dict create charge "integ i(v[string tolower $pin]) from=[number $start] to=[number $end]"]
    set levels [dict create]
    set values [ncl::values $cell $vector $state]
    foreach moment {start end} time [list $start $end] {
        dict for {output name} [output_names $cell $moment] {
            dict set measures $name "find v([net $output]) at=[number $time]"
            dict set levels $name [list [output_text $cell $output] \
                [lindex $values [lsearch -exact [ncl::outputs $cell] $output]] $moment]
        }
    }
    dict set measures pin "find v([net $pin]) at=[number $end]"
    lassign [checks $cell $start $grid] more prints pins
    dict create kind capacitance waves $waves load [expr {[lindex $loads 0] * 1e-12}] grid $grid \
        stop [expr {$end + $capacitance_step}] measures [dict merge $measures $more] prints $prints pins $pins \
        vdd $vdd output $state vector $vector pin $pin input_edge $edge levels $levels \
        measured [lindex [ncl::outputs $cell] 0] \
        describe "capacitance of $pin, $edge, state [state_text $cell $vector $state]"
}

# Numbers for ngspice as plain decimals of 12 digits. ngspice 45 reads a
# measure's time written with an exponent to seven digits only, which is
# 100 ps at 300 us, where the edges lie.
proc char::number {value} {
    if {$value == 0} {
        return 0
    }
    set places [expr {max(0, 11 - int(floor(log10(abs($value)))))}]
    set text [format %.${places}f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# Deck

# Ports of the cell's subcircuit in the netlist
proc char::ports {netlist cell} {
    if {![file isfile $netlist]} {
        error "the netlist $netlist does not exist"
    }
    set text [read_text $netlist]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "the netlist $netlist has no .subckt $cell"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set known [concat [ncl::pins $cell] [ncl::outputs $cell] VDD VSS]
    foreach port $ports {
        if {[string toupper $port] ni [string toupper $known]} {
            error "port $port of $cell in $netlist is neither a pin of the model nor a supply"
        }
    }
    foreach name $known {
        if {[string toupper $name] ni [string toupper $ports]} {
            error "$cell in $netlist has no port $name"
        }
    }
    return $ports
}

proc char::net {port} {
    switch -- [string toupper $port] {
        VDD { return vdd }
        VSS { return 0 }
        default { return [string tolower $port] }
    }
}

# One ngspice deck that runs the plans one after another in its .control
# block. Sources and load are altered for each transient, so the models
# are read once. Every plan of a deck measures the same output, which takes
# the plan's load; any other output keeps the smallest load of the grid,
# or the setup's other_load.
proc char::deck {title cell corner ports plans {setup {}}} {
    variable generator
    variable rest_step
    set pins [ncl::pins $cell]
    set measured [lsort -unique [lmap {id plan} $plans {dict get $plan measured}]]
    if {[llength $measured] != 1} {
        error "the plans of one deck measure the outputs [join $measured {, }], not one"
    }
    lassign [deck_setup $corner $setup] models other_load
    set y [net $measured]
    set lines [list "* $title, written by $generator" \
        {*}$models \
        ".include dut.spice" \
        "* Gear integration keeps the supply current free of the ringing that the trapezoidal rule leaves after each edge." \
        ".options num_threads=1 method=gear" \
        "" \
        "VDD vdd 0 [dict get $corner vdd]"]
    foreach pin $pins {
        lappend lines "V[string tolower $pin] [net $pin] 0 PWL(0 0 1 0)"
    }
    lappend lines "XDUT [join [lmap port $ports {net $port}]] $cell" \
        "" "* Load, its current read through VLOAD" \
        "VLOAD $y load 0" \
        "CL load 0 1e-15"
    set saved [list v($y) i(vdd) i(vload)]
    foreach output [other_outputs $cell $measured] {
        set node [net $output]
        lappend lines "VLOAD_[string toupper $node] $node load_$node 0" \
            "CL_[string toupper $node] load_$node 0 [number [expr {$other_load * 1e-12}]]"
        lappend saved v($node) i(vload_$node)
    }
    lappend lines \
        "" "* Breakpoints that bound the time step at the edge" \
        "VGRIDINPUT gridinput 0 PULSE(0 0 0 1 1 1 4 1)" \
        "VGRIDOUTPUT gridoutput 0 PULSE(0 0 0 1 1 1 4 1)" \
        "" ".control" "set noinit" "set numdgt=12"
    foreach pin $pins {
        lappend saved v([net $pin]) i(v[string tolower $pin])
    }
    lappend lines "save [join $saved]"

    dict for {id plan} $plans {
        lappend lines "" "* [dict get $plan describe]"
        foreach pin $pins {
            set wave [lmap value [dict get $plan waves $pin] {number $value}]
            lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [join $wave] \]"
        }
        foreach part {input output} {
            lassign [dict get $plan grid $part] start step pulses
            set pulse [lmap value [list 0 1 $start $step $step $step [expr {4 * $step}] $pulses] {number $value}]
            lappend lines "alter @vgrid$part\[pulse\] = \[ [join $pulse] \]"
        }
        lappend lines "alter cl = [number [dict get $plan load]]" \
            "echo knevra transient $id begin" \
            "tran [number [lindex [dict get $plan grid input] 1]] [number [dict get $plan stop]] 0 [number $rest_step]"
        dict for {name text} [dict get $plan measures] {
            lappend lines "meas tran $name $text"
        }
        dict for {name text} [dict get $plan prints] {
            lappend lines "let $name = $text" "print $name"
        }
        lappend lines "echo knevra transient $id end" "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Model lines and the other outputs' load in pF of a deck. A bench's setup
# may give a header, a file of models, .temp and vdd that replaces the
# corner's lines, and other_load. An .include line ends at a blank, so a
# header path with one is refused.
proc char::deck_setup {corner setup} {
    variable loads
    variable number
    if {[catch {dict size $setup}]} {
        error "the deck's setup '$setup' is not a dict"
    }
    foreach key [dict keys $setup] {
        if {$key ni {header other_load}} {
            error "the deck's setup has the key $key, not header or other_load"
        }
    }

    set models [list ".lib cornerMOSlv.lib mos_[dict get $corner process]" ".temp [dict get $corner temp]"]
    if {[dict exists $setup header]} {
        set header [file normalize [dict get $setup header]]
        if {![file isfile $header]} {
            error "the header $header does not exist"
        }
        if {[regexp {\s} $header]} {
            error "the header's path '$header' holds a blank"
        }
        set models [list ".include $header"]
    }

    set other_load [lindex $loads 0]
    if {[dict exists $setup other_load]} {
        set other_load [dict get $setup other_load]
        if {![regexp $number $other_load] || $other_load <= 0} {
            error "the other outputs' load '$other_load' is not a positive number of pF"
        }
    }
    list $models $other_load
}

# Running

proc char::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc char::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs NAME.sp in the folder, with the output in NAME.log and the errors in
# NAME.err, and returns why it failed or an empty string
proc char::ngspice {folder name} {
    if {[catch {spice::run $folder exec ngspice -b $name.sp > $name.log 2> $name.err < /dev/null} message options]} {
        return [spice::failure $message $options]
    }
    return ""
}

# The output of a run, or an error when there is none
proc char::output {folder name} {
    set log [file join $folder $name.log]
    if {![file isfile $log]} {
        error "ngspice left no output $log"
    }
    set text [read_text $log]
    if {[string trim $text] eq ""} {
        error "the ngspice output $log is empty"
    }
    return $text
}

# Writes the deck, runs it and returns the values of each plan
proc char::simulate {folder name title cell corner ports plans} {
    write_text [file join $folder $name.sp] [deck $title $cell $corner $ports $plans]
    results $folder $name [ngspice $folder $name] $plans
}

# Values of each plan from the output of a run, given why the run failed or
# an empty string
proc char::results {folder name problem plans} {
    set errors ""
    set err [file join $folder $name.err]
    if {[file isfile $err]} {
        set errors [read_text $err]
    }
    set problems {}
    if {$problem ne ""} {
        lappend problems "$problem (output [file join $folder $name.log])"
    }
    if {[catch {output $folder $name} text]} {
        lappend problems $text
    }
    if {[llength $problems]} {
        error [join [concat $problems [spice::error_lines $errors]] \n]
    }
    parse_log $text $errors $plans
}

# Reading the output

# Values of each plan's measures and printed vectors, by name. Each
# transient's lines lie between "knevra transient ID begin" and "... end".
# A result line is the name, "=", the value and then pairs such as
# "targ= 1.6e-09", which are kept as NAME.targ. A measure that failed is
# printed as "meas tran NAME ... failed!" and its reason goes to the error
# output. Any missing or unread value and any Error line fails the whole
# output, with every point named.
proc char::parse_log {text errors plans} {
    variable number
    set problems {}
    set printed [dict create]
    set seen [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [lindex [split $line \r] end]
        if {[regexp {^knevra transient (\S+) (begin|end)$} [string trim $line] -> id mark]} {
            if {![dict exists $plans $id]} {
                lappend problems "the output has a transient $id that the deck does not"
                set current ""
                continue
            }
            if {$mark eq "begin"} {
                if {[dict exists $seen $id]} {
                    lappend problems "[dict get $plans $id describe]: printed twice"
                }
                dict set seen $id 1
                set current $id
            } else {
                set current ""
            }
            continue
        }
        if {[regexp -nocase {^\s*error\M} $line]} {
            lappend problems "ngspice: [string trim $line]"
            continue
        }
        if {$current eq ""} {
            continue
        }
        set plan [dict get $plans $current]
        set names [concat [dict keys [dict get $plan measures]] [dict keys [dict get $plan prints]]]
        if {[regexp {^\s*meas\s+tran\s+(\w+)\s.*failed!\s*$} $line -> name] && $name in $names} {
            dict set printed $current $name failed
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)(.*)$} $line -> name value rest] || $name ni $names} {
            continue
        }
        if {[dict exists $printed $current $name]} {
            lappend problems "[dict get $plan describe]: $name is printed twice"
            continue
        }
        set pairs {}
        if {[regexp {^(\s+\w+=\s*\S+)*\s*$} $rest]} {
            foreach {-> key pair} [regexp -all -inline {(\w+)=\s*(\S+)} $rest] {
                lappend pairs $key $pair
            }
        } else {
            set value "$value$rest"
        }
        dict set printed $current $name [list $value $pairs]
    }

    set values [dict create]
    dict for {id plan} $plans {
        set describe [dict get $plan describe]
        if {![dict exists $seen $id]} {
            lappend problems "$describe: no output"
            continue
        }
        foreach name [concat [dict keys [dict get $plan measures]] [dict keys [dict get $plan prints]]] {
            if {![dict exists $printed $id $name]} {
                lappend problems "$describe: $name is missing"
                continue
            }
            set entry [dict get $printed $id $name]
            if {$entry eq "failed"} {
                lappend problems "$describe: $name failed"
                continue
            }
            lassign $entry value pairs
            foreach {key text} [concat [list "" $value] $pairs] {
                set label [expr {$key eq "" ? $name : "$name.$key"}]
                if {![regexp $number $text]} {
                    lappend problems "$describe: $label is '[string trim $text]', not a number"
                } else {
                    dict set values $id $label [expr {double($text)}]
                }
            }
        }
    }
    lappend problems {*}[spice::error_lines $errors]
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $values
}

# Figures

proc char::at_rail {value rail vdd} {
    variable settled
    expr {abs($value - $rail) <= $settled * $vdd}
}

# Problems of the inputs at the edge and of the grid that ngspice took
proc char::check_setup {plan values} {
    set problems {}
    set vdd [dict get $plan vdd]
    foreach pin [dict get $plan pins] value [dict get $plan vector] {
        set rail [level $value $vdd]
        set measured [dict get $values in_[string tolower $pin]]
        if {![at_rail $measured $rail $vdd]} {
            lappend problems "input $pin is $measured V at the edge, not $rail V"
        }
    }
    foreach part {input output} {
        lassign [dict get $plan grid $part] start step
        foreach {key planned} [list start $start step $step] {
            set value [dict get $values grid_${part}_$key]
            if {abs($value - $planned) > 1e-9 * abs($planned)} {
                lappend problems "the $part grid's $key is $value s, not $planned s"
            }
        }
    }
    return $problems
}

# Delay and transition in ns, internal energy in pJ. The energy is what VDD
# delivers over the window, less the leakage before the edge over it, less
# VDD times the charge that goes into the load where the output rises. That
# charge is C_load * VDD once the output has settled, but we take it as
# measured through VLOAD. At 300 fF the internal energy is about 1.5% of the
# supply's, and both integrals then carry the same error of the time steps.
# Any other output that rises in the window charges its own load from VDD,
# and that charge is left out too.
proc char::arc_figures {plan values} {
    variable load_agreement
    variable edge_agreement
    variable coarsest_share
    variable delay_level

    set vdd [dict get $plan vdd]
    set from [dict get $plan from]
    set start_rail [level $from $vdd]
    set end_rail [level [expr {1 - $from}] $vdd]
    set start [dict get $values start]
    set end [dict get $values end]
    set problems [check_setup $plan $values]
    set text [dict get $plan label]
    if {![at_rail $start $start_rail $vdd]} {
        lappend problems "$text is $start V at the input edge, not settled at $start_rail V"
    }
    if {![at_rail $end $end_rail $vdd]} {
        lappend problems "$text is $end V at the end of the window\
            ([format %.6g [expr {[dict get $plan end] * 1e9}]] ns), short of $end_rail V"
    }
    dict for {name moved} [dict get $plan moved] {
        lassign $moved output value
        set rail [level $value $vdd]
        if {![at_rail [dict get $values $name] $rail $vdd]} {
            lappend problems "output $output is [dict get $values $name] V at the end of the window, short of $rail V"
        }
    }
    set crossing [dict get $values crossing]
    if {abs($crossing - $delay_level * $vdd) > $edge_agreement * $vdd} {
        lappend problems "the input is $crossing V halfway along its ramp, not [expr {$delay_level * $vdd}] V"
    }
    set swing [expr {[dict get $plan load] * ($end - $start)}]
    set load [dict get $values load]
    if {abs($load - $swing) > $load_agreement * [dict get $plan load] * $vdd} {
        lappend problems "the load takes $load C, not the $swing C of its swing"
    }
    set transition [dict get $values transition]
    set step [lindex [dict get $plan grid output] 1]
    if {$transition <= 0} {
        lappend problems "the transition is $transition s, not positive"
    } elseif {$step > $transition / $coarsest_share} {
        lappend problems "the output's step of $step s is coarse for a transition of $transition s"
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    set window [expr {[dict get $plan end] - [dict get $plan edge]}]
    set energy [expr {-$vdd * ([dict get $values charge] - [dict get $values current] * $window)}]
    if {[dict get $plan output_edge] eq "rise"} {
        set energy [expr {$energy - $vdd * $load}]
    }
    foreach name [dict get $plan rising] {
        set energy [expr {$energy - $vdd * [dict get $values $name]}]
    }
    dict create delay [expr {[dict get $values delay] * 1e9}] \
        transition [expr {$transition * 1e9}] energy [expr {$energy * 1e12}]
}

# Whether the two readings of the supply current agree. A current into VDD
# counts as settled here, so that the figure reports it.
proc char::settled {values} {
    variable leakage_agreement
    set early [expr {-[dict get $values early]}]
    set late [expr {-[dict get $values late]}]
    expr {$late <= 0 || abs($early - $late) <= $leakage_agreement * $late}
}

# Leakage plans whose current has not settled, in the plans' order
proc char::unsettled {plans values} {
    set ids {}
    dict for {id plan} $plans {
        if {[dict get $plan kind] eq "leakage" && ![settled [dict get $values $id]]} {
            lappend ids $id
        }
    }
    return $ids
}

# Leakage power in W
proc char::leakage_figure {plan values} {
    variable leakage_agreement
    set vdd [dict get $plan vdd]
    set problems [check_setup $plan $values]
    dict for {name expected} [dict get $plan levels] {
        lassign $expected text value
        set rail [level $value $vdd]
        set level [dict get $values $name]
        if {![at_rail $level $rail $vdd]} {
            lappend problems "$text is $level V, not settled at $rail V"
        }
    }
    set early [expr {-[dict get $values early]}]
    set late [expr {-[dict get $values late]}]
    if {$late <= 0} {
        lappend problems "the supply current is [dict get $values late] A, not drawn from VDD"
    } elseif {![settled $values]} {
        lappend problems "the supply current moved from $early A to $late A, more than\
            [expr {100 * $leakage_agreement}]%, so it has not settled"
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    expr {$vdd * $late}
}

# Input capacitance in F, the charge drawn from the pin's source over the
# swing
proc char::capacitance_figure {plan values} {
    set vdd [dict get $plan vdd]
    set problems [check_setup $plan $values]
    dict for {name expected} [dict get $plan levels] {
        lassign $expected text level moment
        set rail [level $level $vdd]
        set value [dict get $values $name]
        if {![at_rail $value $rail $vdd]} {
            lappend problems "$text is $value V at the $moment, not held at $rail V"
        }
    }
    set rise [expr {[dict get $plan input_edge] eq "rise"}]
    set pin [dict get $values pin]
    if {![at_rail $pin [level $rise $vdd] $vdd]} {
        lappend problems "the pin ends at $pin V, not [level $rise $vdd] V"
    }
    set swing [expr {$rise ? $vdd : -$vdd}]
    set capacitance [expr {-[dict get $values charge] / $swing}]
    if {$capacitance <= 0} {
        lappend problems "the charge [dict get $values charge] C gives no positive capacitance"
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    return $capacitance
}

# Side state selection and tables

# Sides to sweep, from each side's delays at the corner points. One side is
# swept where it is the slowest at every corner point, and all of them where
# the slowest differs. The first of equal delays counts as the slowest.
proc char::slowest_sides {delays} {
    set slowest {}
    foreach point [lindex $delays 0] {
        lappend slowest 0
    }
    for {set side 1} {$side < [llength $delays]} {incr side} {
        if {[llength [lindex $delays $side]] != [llength $slowest]} {
            error "side $side has [llength [lindex $delays $side]] corner delays, not [llength $slowest]"
        }
        set index 0
        foreach delay [lindex $delays $side] {
            if {$delay > [lindex $delays [lindex $slowest $index] $index]} {
                lset slowest $index $side
            }
            incr index
        }
    }
    set chosen [lsort -unique -integer $slowest]
    if {[llength $chosen] == 1} {
        return $chosen
    }
    set all {}
    for {set side 0} {$side < [llength $delays]} {incr side} {
        lappend all $side
    }
    return $all
}

# Delay, transition and energy tables, rows of slews and columns of loads.
# Each point takes the figures of the slowest swept side there. Figures is
# a dict from {side slew load} indices to a dict of delay, transition and
# energy.
proc char::tables {swept figures} {
    variable slews
    variable loads
    set tables [dict create delay {} transition {} energy {}]
    set problems {}
    for {set row 0} {$row < [llength $slews]} {incr row} {
        set lines [dict create delay {} transition {} energy {}]
        for {set column 0} {$column < [llength $loads]} {incr column} {
            set best ""
            foreach side $swept {
                set key [list $side $row $column]
                if {![dict exists $figures $key]} {
                    lappend problems "no figures at slew [lindex $slews $row] ns, load\
                        [lindex $loads $column] pF for side $side"
                    continue
                }
                set point [dict get $figures $key]
                if {$best eq "" || [dict get $point delay] > [dict get $best delay]} {
                    set best $point
                }
            }
            foreach name {delay transition energy} {
                dict lappend lines $name [expr {$best eq "" ? "" : [dict get $best $name]}]
            }
        }
        foreach name {delay transition energy} {
            dict lappend tables $name [dict get $lines $name]
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $tables
}

# Delay and transition in s at a grid point, interpolated in slew and load
# between a side's corner points
proc char::estimate {figures side row column} {
    variable slews
    variable loads
    set u [expr {([lindex $slews $row] - [lindex $slews 0]) / ([lindex $slews end] - [lindex $slews 0])}]
    set v [expr {([lindex $loads $column] - [lindex $loads 0]) / ([lindex $loads end] - [lindex $loads 0])}]
    set last [expr {[llength $slews] - 1}]
    set estimate [dict create]
    foreach name {delay transition} {
        set corner [lmap point [list {0 0} [list 0 $last] [list $last 0] [list $last $last]] {
            dict get $figures [list $side {*}$point] $name
        }]
        lassign $corner a b c d
        dict set estimate $name [expr {1e-9 * ($a * (1 - $u) * (1 - $v) + $b * (1 - $u) * $v
                                             + $c * $u * (1 - $v) + $d * $u * $v)}]
    }
    return $estimate
}

# Result files

# A result is one Tcl dict after the generator's line. An arc's holds cell,
# corner, pin, input_edge, output_edge, related_output, sense, slews (ns),
# loads (pF), delay, transition (ns) and energy (pJ) as rows of slews by
# columns of loads, sides (the side states simulated), swept (those swept
# over the grid) and transients. The static one holds
# cell, corner, capacitance (each pin's rise and fall in pF), leakage (a
# list of when and power_pw) and transients. It is written under a
# temporary name and renamed.
proc char::write_result {path result} {
    set lines {}
    dict for {key value} $result {
        if {$key in {delay transition energy}} {
            lappend lines "$key \{"
            foreach row $value {
                lappend lines "    [list $row]"
            }
            lappend lines "\}"
        } else {
            lappend lines [list $key $value]
        }
    }
    write_generated $path [join $lines \n]
}

proc char::read_result {path} {
    set result [read_generated $path]
    if {[dict exists $result capacitance]} {
        set keys {cell corner capacitance leakage transients}
    } else {
        set keys {cell corner pin input_edge output_edge related_output sense slews loads delay transition energy sides swept transients}
    }
    parse_dict $path $result $keys
}

# A Tcl dict with comment lines, each key once, holding every key asked for
proc char::parse_dict {path text keys} {
    set lines [lmap line [split $text \n] {
        expr {[string match {#*} [string trimleft $line]] ? "" : $line}
    }]
    set text [join $lines \n]
    if {[catch {llength $text} size] || $size % 2} {
        error "$path is garbled: it is not a Tcl dict"
    }
    set result [dict create]
    foreach {key value} $text {
        if {[dict exists $result $key]} {
            error "$path is garbled: it holds the key $key twice"
        }
        dict set result $key $value
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "$path has no key $key"
        }
    }
    return $result
}

# A file of ours: the generator's line, then a Tcl dict
proc char::write_generated {path text} {
    variable generator
    write_text $path.tmp "# Written by $generator\n$text\n"
    file rename -force $path.tmp $path
}

proc char::read_generated {path} {
    variable generator
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set text [read_text $path]
    set first [lindex [split $text \n] 0]
    if {$first ne "# Written by $generator"} {
        error "$path does not begin with the line of $generator"
    }
    parse_dict $path [string range $text [string length $first] end] {}
}

proc char::format_table {rows} {
    lmap row $rows {lmap value $row {format %.6g $value}}
}

# Runs

proc char::netlist {cell} {
    variable extracted
    file join $extracted $cell.spice
}

# Corner points of every side state
proc char::corner_plans {cell corner arc} {
    variable slews
    variable loads
    variable corner_points
    set plans [dict create]
    set index 0
    foreach side [dict get $arc sides] {
        foreach point $corner_points {
            lassign $point row column
            dict set plans [join [list $index $row $column] _] \
                [arc_plan $cell $corner $arc $side [lindex $slews $row] [lindex $loads $column]]
        }
        incr index
    }
    return $plans
}

# The rest of the grid for each swept side, sized from its corner points
proc char::sweep_plans {cell corner arc swept figures} {
    variable slews
    variable loads
    set plans [dict create]
    foreach index $swept {
        set side [lindex [dict get $arc sides] $index]
        for {set row 0} {$row < [llength $slews]} {incr row} {
            for {set column 0} {$column < [llength $loads]} {incr column} {
                if {[dict exists $figures [list $index $row $column]]} {
                    continue
                }
                dict set plans [join [list $index $row $column] _] \
                    [arc_plan $cell $corner $arc $side [lindex $slews $row] [lindex $loads $column] \
                        [estimate $figures $index $row $column]]
            }
        }
    }
    return $plans
}

# Delays of each side at the corner points
proc char::corner_delays {side_count figures} {
    variable corner_points
    set delays {}
    for {set index 0} {$index < $side_count} {incr index} {
        lappend delays [lmap point $corner_points {dict get $figures [list $index {*}$point] delay}]
    }
    return $delays
}

# A figure from a plan's values, or an error that names the point
proc char::figure {procedure plan values} {
    if {[catch {$procedure $plan $values} figure]} {
        error "[dict get $plan describe]: $figure"
    }
    return $figure
}

# Figures of the arc plans by {side row column}, every problem reported
proc char::figures {plans values} {
    set figures [dict create]
    set problems {}
    dict for {id plan} $plans {
        lassign [split $id _] side row column
        if {[catch {figure arc_figures $plan [dict get $values $id]} figure]} {
            lappend problems $figure
        } else {
            dict set figures [list $side $row $column] $figure
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $figures
}

# One arc of one cell at one corner
proc char::run_arc {cell corner arc_name} {
    variable base
    variable slews
    variable loads

    set arcs [arcs $cell]
    if {![dict exists $arcs $arc_name]} {
        error "$cell has no arc $arc_name (it has [join [dict keys $arcs] {, }])"
    }
    set arc [dict get $arcs $arc_name]
    set sides [dict get $arc sides]
    set name [dict get $corner name]
    set netlist [netlist $cell]
    set ports [ports $netlist $cell]
    set folder [file join $base $cell $name $arc_name]
    spice::prepare $folder $netlist

    # Corner points
    set plans [corner_plans $cell $corner $arc]
    set values [simulate $folder corners "$cell $name $arc_name corner points" $cell $corner $ports $plans]
    set transients [dict size $plans]
    set figures [figures $plans $values]

    # Sweep
    set swept [slowest_sides [corner_delays [llength $sides] $figures]]
    set plans [sweep_plans $cell $corner $arc $swept $figures]
    set values [simulate $folder sweep "$cell $name $arc_name sweep" $cell $corner $ports $plans]
    incr transients [dict size $plans]
    set figures [dict merge $figures [figures $plans $values]]

    set tables [tables $swept $figures]
    set result [dict create cell $cell corner $name pin [dict get $arc pin] \
        input_edge [dict get $arc input_edge] output_edge [dict get $arc output_edge] \
        related_output [dict get $arc related_output] sense [dict get $arc sense] slews $slews loads $loads]
    foreach table {delay transition energy} {
        dict set result $table [format_table [dict get $tables $table]]
    }
    dict set result sides $sides
    dict set result swept [lmap index $swept {lindex $sides $index}]
    dict set result transients $transients
    write_result [file join $folder result.tcl] $result
    return $transients
}

# Plans of the static run: each pin's capacitance, then each state's leakage
proc char::static_plans {cell corner} {
    set plans [dict create]
    foreach pin [ncl::pins $cell] {
        foreach edge {rise fall} {
            dict set plans ${pin}_$edge [capacitance_plan $cell $corner $pin $edge]
        }
    }
    set index 0
    foreach state [ncl::states $cell] {
        dict set plans leakage[incr index] [leakage_plan $cell $corner {*}$state]
    }
    return $plans
}

# Input capacitance of each pin and leakage of each stable state
proc char::run_static {cell corner} {
    variable base
    variable leakage_rest
    set name [dict get $corner name]
    set netlist [netlist $cell]
    set ports [ports $netlist $cell]
    set folder [file join $base $cell $name static]
    spice::prepare $folder $netlist

    set plans [static_plans $cell $corner]
    set values [simulate $folder static "$cell $name static" $cell $corner $ports $plans]
    set transients [dict size $plans]

    # Leakage that still moves after the rest
    set again [dict create]
    foreach id [unsettled $plans $values] {
        set plan [dict get $plans $id]
        dict set again $id [leakage_plan $cell $corner [dict get $plan vector] [dict get $plan output] $leakage_rest]
    }
    if {[dict size $again]} {
        set values [dict merge $values [simulate $folder settle "$cell $name static, longer rest" \
            $cell $corner $ports $again]]
        set plans [dict merge $plans $again]
        incr transients [dict size $again]
    }

    set problems {}
    set capacitance [dict create]
    set leakage {}
    dict for {id plan} $plans {
        set kind [dict get $plan kind]
        if {[catch {figure ${kind}_figure $plan [dict get $values $id]} value]} {
            lappend problems $value
        } elseif {$kind eq "capacitance"} {
            dict set capacitance [dict get $plan pin] [dict get $plan input_edge] [format %.6g [expr {$value * 1e12}]]
        } else {
            lappend leakage [dict create when [ncl::condition $cell [dict get $plan vector] [dict get $plan output]] \
                power_pw [format %.6g [expr {$value * 1e12}]]]
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    write_result [file join $folder result.tcl] [dict create cell $cell corner $name \
        capacitance $capacitance leakage $leakage transients $transients]
    return $transients
}

# One target, CELL CORNER ARC or CELL CORNER static, with its time
proc char::run {cell corner_name arc_name} {
    variable spec
    variable base
    if {$cell ni [ncl::cells]} {
        error "there is no model of $cell"
    }
    set corner [corners::find [corners::read $spec] $corner_name]
    set started [clock milliseconds]
    if {[catch {
        if {$arc_name eq "static"} {
            run_static $cell $corner
        } else {
            run_arc $cell $corner $arc_name
        }
    } transients]} {
        error "$cell $corner_name $arc_name: $transients"
    }
    set ended [clock milliseconds]
    set seconds [expr {($ended - $started) / 1000.0}]
    write_generated [file join $base $cell $corner_name $arc_name time.tcl] \
        [list start $started end $ended seconds $seconds transients $transients]
    return [list $transients $seconds]
}

# Time and transients of the targets of one cell and corner
proc char::summary {cell corner_name} {
    variable base
    set targets [lsearch -all -inline -glob [targets] $cell/$corner_name/*]
    if {![llength $targets]} {
        error "there are no targets of $cell at $corner_name"
    }
    set transients 0
    set seconds 0.0
    set first ""
    set last ""
    foreach target $targets {
        set folder [file join $base {*}[split $target /]]
        set result [read_result [file join $folder result.tcl]]
        set time [read_generated [file join $folder time.tcl]]
        incr transients [dict get $result transients]
        set seconds [expr {$seconds + [dict get $time seconds]}]
        if {$first eq "" || [dict get $time start] < $first} {
            set first [dict get $time start]
        }
        if {$last eq "" || [dict get $time end] > $last} {
            set last [dict get $time end]
        }
    }
    format "%s/%s: %d targets, %d transients, %.1f s of runs, %.1f s from first start to last end" \
        $cell $corner_name [llength $targets] $transients $seconds [expr {($last - $first) / 1000.0}]
}

proc char::main {arguments} {
    set usage "usage: tclsh flow/characterise.tcl list | run CELL CORNER ARC | summary CELL CORNER"
    try {
        switch -- [lindex $arguments 0] {
            list {
                if {[llength $arguments] != 1} {
                    error $usage
                }
                foreach target [targets] {
                    puts $target
                }
            }
            run {
                if {[llength $arguments] != 4} {
                    error $usage
                }
                lassign [run {*}[lrange $arguments 1 end]] transients seconds
                puts [format "%s: %d transients in %.1f s" [join [lrange $arguments 1 end] /] $transients $seconds]
            }
            summary {
                if {[llength $arguments] != 3} {
                    error $usage
                }
                puts [summary {*}[lrange $arguments 1 end]]
            }
            default {
                error $usage
            }
        }
    } on error message {
        puts stderr "characterise: FAIL: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [char::main $argv]
}
