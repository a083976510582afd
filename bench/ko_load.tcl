#!/usr/bin/env tclsh
# KO load bench of knv_regtmr_1, run by signoff at each corner

namespace eval ko_load {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $ko_load::root flow characterise.tcl]
source [file join $ko_load::root flow liberty_reader.tcl]

namespace eval ko_load {
    variable cell knv_regtmr_1
    variable output KO
    variable spec [file join $root signoff knevra.limits.toml]

    # The grid's first slew, in ns
    variable slew [lindex $char::slews 0]

    # Agreement with the Liberty, a share of its value or a floor in ns
    variable share 0.05
    variable floor 0.002

    # Loads of Q0 and Q1 (others) and of KO in each condition, in pF or as
    # the sum of Liberty pin capacitances. The adder drives one TH23 input
    # and one TH34W2 B input from each rail of an input register, and KO
    # into one TH22 input.
    variable conditions [dict create \
        reference [dict create others [lindex $char::loads 0] ko {knv_th22_1 A}] \
        adder [dict create others {knv_th23_1 A knv_th34w2_1 B} ko {knv_th22_1 A}] \
        alike_23f [dict create others 0.0234 ko 0.0234] \
        alike_108f [dict create others 0.108 ko 0.108]]

    # Delay and transition of 8 arcs under 4 conditions
    variable compared 64

    variable settings {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
}

# Setting

# Corner, run folder, header and netlist from signoff's variables. The
# corner must be the specification's, whose Liberty the figures are judged
# against.
proc ko_load::setting {} {
    variable settings
    variable spec
    set values [dict create]
    foreach name $settings {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
        dict set values $name $::env($name)
    }
    set patterns {
        SIGNOFF_CORNER  {^\w+$}
        SIGNOFF_PROCESS {^[a-z]+$}
        SIGNOFF_VDD     {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
        SIGNOFF_TEMP    {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
    }
    dict for {name pattern} $patterns {
        if {![regexp $pattern [dict get $values $name]]} {
            error "$name is '[dict get $values $name]', which cannot be read"
        }
    }
    if {[dict get $values SIGNOFF_VDD] <= 0} {
        error "SIGNOFF_VDD is [dict get $values SIGNOFF_VDD], not a positive voltage"
    }
    if {![file isdirectory [dict get $values SIGNOFF_DIR]]} {
        error "SIGNOFF_DIR [dict get $values SIGNOFF_DIR] is not a folder"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile [dict get $values $name]]} {
            error "$name [dict get $values $name] is not a file"
        }
    }

    set corner [dict create name [dict get $values SIGNOFF_CORNER] process [dict get $values SIGNOFF_PROCESS] \
        vdd [dict get $values SIGNOFF_VDD] temp [dict get $values SIGNOFF_TEMP]]
    set known [corners::find [corners::read $spec] [dict get $corner name]]
    if {[dict get $known process] ne [dict get $corner process]
            || [dict get $known vdd] != [dict get $corner vdd] || [dict get $known temp] != [dict get $corner temp]} {
        error "signoff's corner [dict get $corner name] is [dict get $corner process], [dict get $corner vdd] V,\
            [dict get $corner temp] C, and the specification's [dict get $known process],\
            [dict get $known vdd] V, [dict get $known temp] C"
    }
    dict create corner $corner folder [dict get $values SIGNOFF_DIR] \
        header [dict get $values SIGNOFF_HEADER] netlist [dict get $values SIGNOFF_NETLIST]
}

# Liberty

proc ko_load::liberty_path {corner_name} {
    variable root
    file join $root lib knevra_$corner_name.lib
}

# The library of a Liberty file, in ns and pF
proc ko_load::read_liberty {path} {
    set library [libreader::read $path]
    foreach {section name expected} {attributes time_unit 1ns complex capacitive_load_unit {1 pf}} {
        if {[catch {libreader::only $library $section $name} unit] || $unit ne $expected} {
            error "$path does not give $name as [join $expected ,]"
        }
    }
    return $library
}

# Capacitance of a cell's input pin in pF
proc ko_load::capacitance {library cell pin} {
    set value [libreader::number [libreader::group [libreader::cell $library $cell] pin $pin] capacitance]
    if {$value <= 0} {
        error "pin $pin of $cell has capacitance $value, not a positive one"
    }
    return $value
}

# A load in pF: a number, or the sum of the capacitances of cell and pin pairs
proc ko_load::load {library text} {
    if {[string is double -strict $text]} {
        return $text
    }
    set sum 0.0
    foreach {cell pin} $text {
        set sum [expr {$sum + [capacitance $library $cell $pin]}]
    }
    return $sum
}

# Loads of each condition in pF, as others and ko
proc ko_load::loads {library} {
    variable conditions
    set loads [dict create]
    dict for {name condition} $conditions {
        dict for {key text} $condition {
            dict set loads $name $key [load $library $text]
        }
    }
    return $loads
}

# The timing group of the arc's output and pin. One whose sense contradicts
# the model's describes another arc.
proc ko_load::timing_group {library arc} {
    variable cell
    set output [dict get $arc related_output]
    set pin [dict get $arc pin]
    set group [libreader::related [libreader::cell $library $cell] $output timing $pin]
    set sense [libreader::attribute $group timing_sense]
    if {$sense ne "non_unate" && $sense ne [dict get $arc sense]} {
        error "$cell: the timing of $output from $pin is $sense, and the model's arc [dict get $arc sense]"
    }
    return $group
}

# Delay or transition of an arc in ns at a slew in ns and a load in pF. The
# table's template says which index is which.
proc ko_load::liberty_figure {library arc figure slew load} {
    set edge [dict get $arc output_edge]
    set table [expr {$figure eq "delay" ? "cell_$edge" : "${edge}_transition"}]
    set group [libreader::group [timing_group $library $arc] $table]
    set template [lindex [dict get $group args] 0]
    set variables [lmap key {variable_1 variable_2} {
        libreader::attribute [libreader::group $library lu_table_template $template] $key
    }]
    switch -- $variables {
        {input_net_transition total_output_net_capacitance} { set point [list $slew $load] }
        {total_output_net_capacitance input_net_transition} { set point [list $load $slew] }
        default {
            error "the template $template indexes [join $variables { and }], not the slew and the load"
        }
    }
    set value [libreader::lookup [libreader::table $group] {*}$point]
    if {$value <= 0} {
        error "the $table of [dict get $arc related_output] from [dict get $arc pin] is $value ns at\
            $slew ns and $load pF, not positive"
    }
    return $value
}

# Judging

# Whether a simulated figure agrees with the Liberty's, both in ns
proc ko_load::holds {simulated liberty} {
    variable share
    variable floor
    expr {abs($simulated - $liberty) <= max($share * $liberty, $floor)}
}

# Figures of the side state with the largest delay, the first of equal ones
proc ko_load::slowest {figures} {
    if {![llength $figures]} {
        error "there are no side states to choose from"
    }
    set best ""
    foreach figure $figures {
        if {$best eq "" || [dict get $figure delay] > [dict get $best delay]} {
            set best $figure
        }
    }
    return $best
}

# Records of one arc under one condition, a delay and a transition each
proc ko_load::judge {corner_name condition arc_name loads figure liberty} {
    set records {}
    foreach name {delay transition} {
        set simulated [dict get $figure $name]
        set expected [dict get $liberty $name]
        lappend records [dict create corner $corner_name condition $condition arc $arc_name \
            others [dict get $loads others] ko [dict get $loads ko] figure $name \
            simulated $simulated liberty $expected holds [holds $simulated $expected]]
    }
    return $records
}

# Table lines and figures of the records. No table line holds " = ", which
# signoff would read as a figure.
proc ko_load::report {records} {
    set lines [list [format "%-16s %-10s %-11s %9s %6s  %-10s %9s %9s %9s  %s" corner condition arc \
        {Q0,Q1 fF} {KO fF} figure {sim. ps} {Lib. ps} {off %} verdict]]
    set misses 0
    set reference_misses 0
    foreach record $records {
        dict with record {}
        if {!$holds} {
            incr misses
            if {$condition eq "reference"} {
                incr reference_misses
            }
        }
        lappend lines [format "%-16s %-10s %-11s %9.2f %6.2f  %-10s %9.1f %9.1f %+9.1f  %s" \
            $corner $condition $arc [expr {$others * 1e3}] [expr {$ko * 1e3}] $figure \
            [expr {$simulated * 1e3}] [expr {$liberty * 1e3}] [expr {100.0 * ($simulated - $liberty) / $liberty}] \
            [expr {$holds ? "holds" : "misses"}]]
    }
    lappend lines "misses = $misses" "compared = [llength $records]" "reference_misses = $reference_misses"
    return $lines
}

# Running

# Arcs of the cell into KO by name
proc ko_load::arcs {} {
    variable cell
    variable output
    set arcs [dict create]
    dict for {name arc} [char::arcs $cell] {
        if {[dict get $arc related_output] eq $output} {
            dict set arcs $name $arc
        }
    }
    return $arcs
}

# One plan for every side state of the arcs, with KO's load in pF
proc ko_load::plans {corner arcs load} {
    variable cell
    variable slew
    set plans [dict create]
    dict for {name arc} $arcs {
        set index 0
        foreach side [dict get $arc sides] {
            set plan [char::arc_plan $cell $corner $arc $side $slew $load]
            dict set plan describe "$name, [dict get $plan describe]"
            dict set plans ${name}_$index $plan
            incr index
        }
    }
    return $plans
}

# Figures of each arc's side states from a run, in the order of the sides
proc ko_load::collect {folder name problem plans arcs} {
    set values [char::results $folder $name $problem $plans]
    set figures [dict create]
    set problems {}
    dict for {arc_name arc} $arcs {
        for {set index 0} {$index < [llength [dict get $arc sides]]} {incr index} {
            set id ${arc_name}_$index
            if {![dict exists $plans $id]} {
                lappend problems "$arc_name has no plan for side $index"
            } elseif {[catch {char::figure char::arc_figures [dict get $plans $id] [dict get $values $id]} figure]} {
                lappend problems $figure
            } else {
                dict lappend figures $arc_name $figure
            }
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $figures
}

# Runs every condition at once, one ngspice each in base/CONDITION, and
# returns the figures of each side state by condition and arc. Loads holds
# others and ko in pF for each condition.
proc ko_load::run {base netlist header corner loads arcs} {
    variable cell
    set ports [char::ports $netlist $cell]
    set running [dict create]
    set problems {}
    dict for {condition load} $loads {
        set folder [file join $base $condition]
        set plans [plans $corner $arcs [dict get $load ko]]
        set setup [dict create header $header other_load [dict get $load others]]
        if {[catch {
            spice::prepare $folder $netlist
            char::write_text [file join $folder $condition.sp] \
                [char::deck "$cell KO load, $condition" $cell $corner $ports $plans $setup]
            spice::start $folder $condition.sp > $condition.log 2> $condition.err
        } channel]} {
            lappend problems "$condition: $channel"
        } else {
            dict set running $condition [list $channel $folder $plans]
        }
    }

    set figures [dict create]
    dict for {condition entry} $running {
        lassign $entry channel folder plans
        set problem [spice::finish $channel]
        if {[catch {collect $folder $condition $problem $plans $arcs} result]} {
            lappend problems "$condition: $result"
        } else {
            dict set figures $condition $result
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $figures
}

# Records of every condition and arc, the slowest side against the Liberty
proc ko_load::records {corner_name library loads figures arcs} {
    variable slew
    set records {}
    dict for {condition load} $loads {
        dict for {arc_name arc} $arcs {
            set figure [slowest [dict get $figures $condition $arc_name]]
            set liberty [dict create]
            foreach name {delay transition} {
                dict set liberty $name [liberty_figure $library $arc $name $slew [dict get $load ko]]
            }
            lappend records {*}[judge $corner_name $condition $arc_name $load $figure $liberty]
        }
    }
    return $records
}

# Exit code 0 once every figure is judged, whatever the misses, and 1 when
# anything could not be run or read
proc ko_load::main {} {
    variable compared
    try {
        set setting [setting]
        set corner [dict get $setting corner]
        set library [read_liberty [liberty_path [dict get $corner name]]]
        set loads [loads $library]
        set arcs [arcs]
        set figures [run [dict get $setting folder] [dict get $setting netlist] [dict get $setting header] \
            $corner $loads $arcs]
        set records [records [dict get $corner name] $library $loads $figures $arcs]
        if {[llength $records] != $compared} {
            error "[llength $records] figures were compared, not $compared"
        }
    } on error message {
        puts stderr "ko_load: FAIL: $message"
        return 1
    }
    foreach line [report $records] {
        puts $line
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [ko_load::main]
}
