#!/usr/bin/env tclsh
# knv_th23_1 sizing bench at every corner, judged against the sizing targets

namespace eval th23 {
    # Sizing targets
    variable rise_limit_ps 132
    variable fall_limit_ps 157
    variable hold_limit_percent 5
    variable delay_corner typ_1p20V_25C

    # Project files
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root bench th23_sizing.sp]
    variable spec [file join $root signoff knevra.limits.toml]
    variable default_netlist [file join $root build extracted knv_th23_1.spice]
    variable pending [file join $root signoff pending]
    variable run_base [file join $root build bench th23_sizing]

    # Measures of the deck
    variable rises {rise_b_a rise_c_a rise_a_b rise_c_b rise_a_c rise_b_c}
    variable falls {fall_a_1 fall_a_2 fall_b_3 fall_b_4 fall_c_5 fall_c_6}
    variable states {hold1_a hold1_b hold1_c hold0_a hold0_b hold0_c}
    variable measures [concat $rises $falls]
    foreach state $states {
        lappend measures z_$state y_$state
    }
    unset state
}

source [file join $th23::root flow corners.tcl]
source [file join $th23::root flow spice.tcl]

# Running

# A fresh run folder that also holds the deck and the corner
proc th23::prepare {folder corner netlist} {
    variable deck
    spice::prepare $folder $netlist
    file copy $deck [file join $folder deck.sp]

    set channel [open [file join $folder corner.spice] w]
    puts $channel "* Written by bench/th23_sizing.tcl for [dict get $corner name]"
    puts $channel ".lib cornerMOSlv.lib mos_[dict get $corner process]"
    puts $channel ".temp [dict get $corner temp]"
    puts $channel ".param vdd=[dict get $corner vdd]"
    close $channel
}

# Runs every corner at once, one ngspice each, in base/CORNER. Returns one
# dict for each corner, with the measures or the problem that stopped it.
proc th23::run {base netlist corners} {
    if {![file isfile $netlist]} {
        error "the netlist $netlist does not exist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\s*\.subckt\s+knv_th23_1\s} $text]} {
        error "the netlist $netlist has no .subckt knv_th23_1"
    }

    set running [dict create]
    set problems [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join $base $name]
        if {[catch {prepare $folder $corner $netlist; spice::start $folder deck.sp >& ngspice.log} channel]} {
            dict set problems $name $channel
        } else {
            dict set running $name $channel
        }
    }
    dict for {name channel} $running {
        set problem [spice::finish $channel]
        if {$problem ne ""} {
            dict set problems $name $problem
        }
    }

    set records {}
    foreach corner $corners {
        set name [dict get $corner name]
        set log [file join $base $name ngspice.log]
        set record [dict create corner $corner log $log]
        if {[dict exists $problems $name]} {
            set problem [dict get $problems $name]
            if {[file isfile $log]} {
                set problem "$problem ([join [concat [spice::error_lines [read_text $log]] [list "log $log"]] {, }])"
            }
            dict set record problem $problem
        } elseif {![file isfile $log]} {
            dict set record problem "ngspice left no log $log"
        } elseif {[catch {parse_log [read_text $log]} values]} {
            dict set record problem "$values (log $log)"
        } else {
            dict set record values $values
        }
        lappend records $record
    }
    return $records
}

proc th23::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Reading the log

# Every measure of the deck, from name to value in seconds or volts. A result
# line is the name, "=", the value and then pairs such as "targ= 1.6e-09" or
# "at= 3.2e-08". A measure that failed is printed as "name = failed" or not
# at all, and ngspice prints a line starting "Error" with its reason. Any
# missing measure, unread value or Error line fails the whole log.
proc th23::parse_log {text} {
    variable measures
    if {[string trim $text] eq ""} {
        error "the log is empty"
    }

    set printed [dict create]
    set problems {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)(.*)$} $line -> name value rest]} {
            continue
        }
        if {$name ni $measures} {
            continue
        }
        if {[dict exists $printed $name]} {
            lappend problems "$name is printed twice"
            continue
        }
        if {![regexp {^(\s+\w+=\s*\S+)*\s*$} $rest]} {
            set value "$value$rest"
        }
        dict set printed $name $value
    }

    set values [dict create]
    foreach name $measures {
        if {![dict exists $printed $name]} {
            lappend problems "$name is missing"
            continue
        }
        set value [dict get $printed $name]
        if {$value eq "failed"} {
            lappend problems "$name failed"
        } elseif {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            lappend problems "$name is '[string trim $value]', not a number"
        } else {
            dict set values $name [expr {double($value)}]
        }
    }
    lappend problems {*}[spice::error_lines $text]
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    return $values
}

# Judging

# Figures are rounded to 1e-6 of their unit, far below the seven digits that
# ngspice prints, so that a value printed exactly at a limit is equal to it.
proc th23::rounded {value} {
    expr {round($value * 1e6) / 1e6}
}

# Worst delay of a group in ps, with its measure. The first of equal values is
# kept.
proc th23::worst_delay {values names} {
    set worst ""
    foreach name $names {
        set delay [rounded [expr {[dict get $values $name] * 1e12}]]
        if {$worst eq "" || $delay > [lindex $worst 0]} {
            set worst [list $delay $name]
        }
    }
    return $worst
}

# Figures of one corner and every miss against the targets
proc th23::judge {corner values} {
    variable rises
    variable falls
    variable states
    variable rise_limit_ps
    variable fall_limit_ps
    variable hold_limit_percent
    variable delay_corner

    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set misses {}

    # Delays
    foreach measure [concat $rises $falls] {
        if {[dict get $values $measure] <= 0} {
            lappend misses "$name: $measure is [dict get $values $measure] s, not a positive delay"
        }
    }
    lassign [worst_delay $values $rises] rise rise_arc
    lassign [worst_delay $values $falls] fall fall_arc
    if {$name eq $delay_corner} {
        if {$rise > $rise_limit_ps} {
            lappend misses "$name: worst rise $rise ps ($rise_arc) is over $rise_limit_ps ps"
        }
        if {$fall > $fall_limit_ps} {
            lappend misses "$name: worst fall $fall ps ($fall_arc) is over $fall_limit_ps ps"
        }
    }

    # Hold states
    set deviations [dict create]
    set flipped {}
    set worst_state ""
    foreach state $states {
        set z [dict get $values z_$state]
        set y [dict get $values y_$state]
        if {[string match hold1_* $state]} {
            set deviation [rounded [expr {100.0 * $z / $vdd}]]
            set flip [expr {$y < $vdd / 2.0}]
        } else {
            set deviation [rounded [expr {100.0 * ($vdd - $z) / $vdd}]]
            set flip [expr {$y > $vdd / 2.0}]
        }
        dict set deviations $state $deviation
        if {$worst_state eq "" || $deviation > [dict get $deviations $worst_state]} {
            set worst_state $state
        }
        if {$deviation > $hold_limit_percent} {
            lappend misses "$name: $state leaves Z $deviation% of VDD from its rail, over $hold_limit_percent%"
        }
        if {$flip} {
            lappend flipped $state
            lappend misses "$name: $state flips Y to $y V"
        }
    }

    dict create rise $rise rise_arc $rise_arc fall $fall fall_arc $fall_arc \
        deviations $deviations worst_state $worst_state \
        worst_hold [dict get $deviations $worst_state] flipped $flipped misses $misses
}

# Report

# Tables of the records and the misses, and the list of misses
proc th23::report {records} {
    variable states
    variable rise_limit_ps
    variable fall_limit_ps
    variable hold_limit_percent
    variable delay_corner

    set judged {}
    set misses {}
    foreach record $records {
        set name [dict get $record corner name]
        if {[dict exists $record problem]} {
            lappend judged $name {}
            lappend misses "$name: [dict get $record problem]"
        } else {
            set figures [judge [dict get $record corner] [dict get $record values]]
            lappend judged $name $figures
            lappend misses {*}[dict get $figures misses]
        }
    }

    set lines {}
    lappend lines "Delays with 5 fF and a 20 ps ramp, ps"
    lappend lines [format "%-17s %10s  %-9s %10s  %-9s" corner "worst rise" arc "worst fall" arc]
    foreach {name figures} $judged {
        if {![dict size $figures]} {
            lappend lines [format "%-17s %s" $name "no result"]
            continue
        }
        lappend lines [format "%-17s %10.1f  %-9s %10.1f  %-9s" $name \
            [dict get $figures rise] [dict get $figures rise_arc] \
            [dict get $figures fall] [dict get $figures fall_arc]]
    }

    lappend lines "" "Z from its rail under 5 uA, % of VDD"
    set heading [format "%-17s" corner]
    foreach state $states {
        append heading [format " %8s" $state]
    }
    append heading [format " %7s  %-8s %s" worst state "Y flipped"]
    lappend lines $heading
    foreach {name figures} $judged {
        if {![dict size $figures]} {
            lappend lines [format "%-17s %s" $name "no result"]
            continue
        }
        set line [format "%-17s" $name]
        dict for {state deviation} [dict get $figures deviations] {
            append line [format " %8.2f" $deviation]
        }
        set flipped [dict get $figures flipped]
        append line [format " %7.2f  %-8s %s" [dict get $figures worst_hold] \
            [dict get $figures worst_state] [expr {[llength $flipped] ? [join $flipped] : "none"}]]
        lappend lines $line
    }

    lappend lines "" "Targets: rise at most $rise_limit_ps ps and fall at most $fall_limit_ps ps at $delay_corner,\
        Z within $hold_limit_percent% of VDD and Y unchanged in every hold state at every corner"
    foreach miss $misses {
        lappend lines "MISS $miss"
    }
    list [join [lmap line $lines {string trimright $line}] \n] $misses
}

# Key of a miss in signoff/pending, bench:th23_sizing:CORNER:WHAT
proc th23::miss_key {miss} {
    if {![regexp {^(\S+): (.*)$} $miss -> corner rest]} {
        error "miss '$miss' names no corner"
    }
    switch -regexp -matchvar match -- $rest {
        {^worst (rise|fall) } { set what [lindex $match 1] }
        {^(hold[01]_[abc]) leaves } { set what [lindex $match 1] }
        {^(hold[01]_[abc]) flips } { set what [lindex $match 1]_flip }
        {^(\w+) is .* not a positive delay$} { set what [lindex $match 1] }
        default { set what run }
    }
    return bench:th23_sizing:$corner:$what
}

# Rows of signoff/pending for this bench, as a dict of key and reason
proc th23::pending_rows {path} {
    if {![file isfile $path]} {
        error "the pending list $path does not exist"
    }
    set rows [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {![string match bench:th23_sizing:* $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path line $number: '$line' gives no reason"
        }
        dict set rows $key $reason
    }
    return $rows
}

# Misses listed in signoff/pending stay open, and a listed row that no
# longer misses is a failure, so the list stays true
proc th23::verdict {misses rows} {
    set open {}
    set failures {}
    set missed [dict create]
    foreach miss $misses {
        set key [miss_key $miss]
        dict set missed $key 1
        if {[dict exists $rows $key]} {
            lappend open "$miss \[open: [dict get $rows $key]\]"
        } else {
            lappend failures $miss
        }
    }
    dict for {key reason} $rows {
        if {![dict exists $missed $key]} {
            lappend failures "$key is listed in signoff/pending but met"
        }
    }
    list $open $failures
}

proc th23::main {arguments} {
    variable spec
    variable pending
    variable default_netlist
    variable run_base
    variable delay_corner

    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh bench/th23_sizing.tcl ?NETLIST?"
        return 2
    }
    set netlist [expr {[llength $arguments] ? [file normalize [lindex $arguments 0]] : $default_netlist}]
    puts "knv_th23_1 sizing bench on $netlist\n"

    try {
        set rows [pending_rows $pending]
        set corners [corners::read $spec]
        set names [lmap corner $corners {dict get $corner name}]
        if {$delay_corner ni $names} {
            error "the specification has no corner $delay_corner, where the delays are judged"
        }
        set records [run $run_base $netlist $corners]
    } on error message {
        puts "th23_sizing: FAIL: $message"
        return 1
    }

    lassign [report $records] text misses
    puts $text
    lassign [verdict $misses $rows] open failures
    foreach line $open {
        puts "OPEN $line"
    }
    foreach line $failures {
        puts "FAIL $line"
    }
    if {[llength $failures]} {
        puts "th23_sizing: FAIL, [llength $failures] failures, [llength $open] open"
        return 1
    }
    if {[llength $open]} {
        puts "th23_sizing: OPEN, [llength $open] misses on signoff/pending"
        return 0
    }
    puts "th23_sizing: PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [th23::main $argv]
}
