# tmr bench: the generated deck and description, and the post script on traces

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root bench tmr_bench.tcl]
source [file join $root bench tmr_post.tcl]
set tmr_deck [file join $root bench tmr.sp]
set tmr_description [file join $root bench tmr.desc]
set tmr_post_script [file join $root bench tmr_post.tcl]

namespace eval tmr {}

proc tmr::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc tmr::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# First differing line of two texts, or nothing
proc tmr::difference {committed written} {
    set committed [split $committed \n]
    set written [split $written \n]
    for {set index 0} {$index < max([llength $committed], [llength $written])} {incr index} {
        if {[lindex $committed $index] ne [lindex $written $index]} {
            return "line [expr {$index + 1}]: '[lindex $committed $index]' against '[lindex $written $index]'"
        }
    }
}

# Synthetic traces
#
# Every register of the description runs the same handshake. RST falls at
# 1 ns, D of the register's value rises at 1.5 ns and every 1.6 ns after
# that, Q follows 0.2 ns later and KO 0.25 ns later, KI falls 0.7 ns and D
# 0.75 ns after D rose, Q falls 0.95 ns and KO rises 1 ns after D rose, and
# KI rises 1.45 ns after D rose. A signal is given by its first level and the
# times (ns) at which it crosses half of 1.2 V, each on a 20 ps ramp, or by
# explicit points {time volts ...}.
namespace eval tmr {
    variable vdd 1.2
    variable period 1.6
    variable first 1.5
}

proc tmr::crossings {offset count} {
    variable period
    variable first
    set times {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend times [expr {$first + $cycle * $period + $offset}]
    }
    return $times
}

# Signals of all registers, as a dict of column name to {edges LEVEL TIMES}
# or {points PAIRS}
proc tmr::signals {} {
    set end [expr {[dict get [tmr_bench::times] end]}]
    set count 13
    set signals [dict create v(rst) [list edges 1 {1.0}]]
    foreach case [tmr_bench::cases] {
        set tag [tmr_bench::tag {*}$case]
        set value [lindex $case 1]
        set other [expr {1 - $value}]
        set rises [crossings 0 $count]
        set falls [crossings 0.75 $count]
        set q_rises [crossings 0.2 $count]
        set q_falls [crossings 0.95 $count]
        set ki_falls [crossings 0.7 $count]
        set ki_rises [crossings 1.45 $count]
        dict set signals v(d${value}_$tag) [list edges 0 [lsort -real [concat $rises $falls]]]
        dict set signals v(d${other}_$tag) [list edges 0 {}]
        dict set signals v(q${value}_$tag) [list edges 0 [lsort -real [concat $q_rises $q_falls]]]
        dict set signals v(q${other}_$tag) [list edges 0 {}]
        dict set signals v(ki_$tag) [list edges 1 [lsort -real [concat $ki_falls $ki_rises]]]
        dict set signals v(ko_$tag) [list edges 1 [lsort -real [concat \
            [crossings 0.25 $count] [crossings 1.0 $count]]]]
    }
    return $signals
}

# Points {time volts ...} of a signal up to the end (ns)
proc tmr::points {signal end} {
    variable vdd
    lassign $signal form first times
    if {$form eq "points"} {
        return $first
    }
    set level [expr {$first * $vdd}]
    set points [list 0 $level]
    foreach time $times {
        if {$time + 0.01 > $end} {
            break
        }
        lappend points [expr {$time - 0.01}] $level
        set level [expr {$vdd - $level}]
        lappend points [expr {$time + 0.01}] $level
    }
    lappend points $end $level
    return $points
}

# Value of a list of points at a time, from index onwards; returns the value
# and the index of the segment it fell in
proc tmr::value_at {points time index} {
    set count [expr {[llength $points] / 2}]
    while {$index < $count - 1 && [lindex $points [expr {2 * ($index + 1)}]] <= $time} {
        incr index
    }
    lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] t0 v0 t1 v1
    if {$index == $count - 1 || $t1 == $t0} {
        return [list $v0 $index]
    }
    list [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}] $index
}

# A table laid out as wrdata writes it, with one row at every corner of any
# signal
proc tmr::trace {path signals {end ""}} {
    if {$end eq ""} {
        set end [dict get [tmr_bench::times] end]
    }
    set all [dict create]
    set times [dict create 0 1 $end 1]
    dict for {name signal} $signals {
        set points [points $signal $end]
        dict set all $name $points
        foreach {time value} $points {
            if {$time <= $end} {
                dict set times [format %.6f $time] 1
            }
        }
    }
    set times [lsort -real -unique [dict keys $times]]
    set names [dict keys $all]
    set columns {}
    foreach name $names {
        set points [dict get $all $name]
        set index 0
        set values {}
        foreach time $times {
            lassign [value_at $points $time $index] value index
            lappend values [format %.6e $value]
        }
        lappend columns $values
    }
    set lines [list " [join [concat time $names] "  "]"]
    set row 0
    foreach time $times {
        set line " [format %.9e [expr {$time * 1e-9}]]"
        foreach values $columns {
            append line "  " [lindex $values $row]
        }
        lappend lines $line
        incr row
    }
    write_text $path "[join $lines \n]\n"
}

# Runs the post script on a trace and returns {exit output}
proc tmr::post {trace {vdd 1.2}} {
    set saved [expr {[info exists ::env(SIGNOFF_VDD)] ? [list $::env(SIGNOFF_VDD)] : {}}]
    if {$vdd eq ""} {
        unset -nocomplain ::env(SIGNOFF_VDD)
    } else {
        set ::env(SIGNOFF_VDD) $vdd
    }
    try {
        set code [catch {exec tclsh $::tmr_post_script $trace $::tmr_description 2>@1} output options]
    } finally {
        unset -nocomplain ::env(SIGNOFF_VDD)
        if {[llength $saved]} {
            set ::env(SIGNOFF_VDD) [lindex $saved 0]
        }
    }
    set exit 0
    if {$code} {
        set exit [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $exit $output
}

# Some signals changed, then the trace written and judged
proc tmr::judge {changes} {
    set folder [temporary_folder tmr]
    set path [file join $folder trace.data]
    trace $path [dict merge [signals] $changes]
    post $path
}

# Edges of a register's Q of its value, with the first rise or fall moved
proc tmr::first_rise {time} {
    list edges 0 [lsort -real [concat [list $time] [lrange [crossings 0.2 13] 1 end] [crossings 0.95 13]]]
}

proc tmr::first_fall {time} {
    list edges 0 [lsort -real [concat [crossings 0.2 13] [list $time] [lrange [crossings 0.95 13] 1 end]]]
}

# Edges of a register's D of its value, with the first fall moved
proc tmr::first_data_fall {time} {
    list edges 0 [lsort -real [concat [crossings 0 13] [list $time] [lrange [crossings 0.75 13] 1 end]]]
}

# Generator

test tmr-deck-generated {the committed deck is what bench/tmr_bench.tcl writes} -body {
    tmr::difference [tmr::read_text $tmr_deck] [tmr_bench::deck]
} -result {}

test tmr-description-generated {the committed description is what bench/tmr_bench.tcl writes} -body {
    tmr::difference [tmr::read_text $tmr_description] [tmr_bench::description]
} -result {}

test tmr-deck-first-line {the deck's first line names its generator} -body {
    lindex [split [tmr::read_text $tmr_deck] \n] 0
} -match glob -result {* Generated by bench/tmr_bench.tcl*}

test tmr-cases {three copies, two DATA values and three ways, each once} -body {
    set cases [tmr_bench::cases]
    list [llength $cases] [llength [lsort -unique $cases]] [lsort -unique [lmap case $cases {lindex $case 0}]] \
        [lsort -unique [lmap case $cases {lindex $case 1}]] [lsort -unique [lmap case $cases {lindex $case 2}]]
} -result {18 18 {a b c} {0 1} {high low other}}

test tmr-force-nets {the correct rail low or high, or the other rail high} -body {
    lmap case {{a 0 low} {b 0 high} {c 0 other} {a 1 low} {b 1 high} {c 1 other}} {
        tmr_bench::force {*}$case
    }
} -result {{q0a 0} {q0b 1} {q1c 1} {q1a 0} {q1b 1} {q0c 1}}

test tmr-force-unknown-way {an unknown way of forcing is an error} -body {
    tmr_bench::force a 0 sideways
} -returnCodes error -result {tmr_bench: 'sideways' is not a way of forcing a copy}

test tmr-deck-probes {every case forces its copy's net in its own register, to its level} -body {
    set text [tmr::read_text $tmr_deck]
    set wrong {}
    foreach case [tmr_bench::cases] {
        set tag [tmr_bench::tag {*}$case]
        lassign [tmr_bench::force {*}$case] net level
        set upper [string toupper $tag]
        set target [expr {$level ? "vdd" : "0"}]
        if {![regexp -line "^VF_$upper x$tag\\.$net f_$tag 0\$" $text]
                || ![regexp -line "^BF_$upper 0 f_$tag I=\\{gforce\\*v\\(window\\)\\*\\($target-v\\(f_$tag\\)\\)\\}\$" $text]} {
            lappend wrong $tag
        }
    }
    set wrong
} -result {}

test tmr-parts-contiguous {the parts of each stretch follow each other, and the stretches lie in the run} -body {
    set times [tmr_bench::times]
    set problems {}
    set last 0
    dict for {name parts} [tmr_bench::stretches] {
        set from [lindex $parts 0 1]
        if {$from < $last} {
            lappend problems "$name starts at $from before $last"
        }
        foreach part $parts {
            lassign $part kind start stop
            if {abs($start - $from) > 1e-9 || abs($stop - $start - [dict get $times part]) > 1e-9} {
                lappend problems "$name $kind from $start to $stop"
            }
            set from $stop
        }
        set last $from
    }
    if {$last > [dict get $times end] + 1e-9} {
        lappend problems "the last part ends at $last after [dict get $times end]"
    }
    set problems
} -result {}

test tmr-force-covers-during {the force is full over the whole stretch during it} -body {
    set times [tmr_bench::times]
    set parts [dict get [tmr_bench::stretches] during]
    list [expr {[lindex $parts 0 1] >= [dict get $times on] + [dict get $times ramp] - 1e-9}] \
        [expr {[lindex $parts end 2] <= [dict get $times off] + 1e-9}] [lmap part $parts {lindex $part 0}]
} -result {1 1 {idle data null}}

test tmr-part-too-short {a part shorter than 1.2 slow cycles stops the generator} -setup {
    set saved $tmr_bench::slow_cycle_ns
    set tmr_bench::slow_cycle_ns 2.2
} -body {
    tmr_bench::deck
} -cleanup {
    set tmr_bench::slow_cycle_ns $saved
} -returnCodes error -result {tmr_bench: a part of 2.5 ns is less than 1.2 times the slow cycle of 2.2 ns}

test tmr-trace-columns {the deck writes every signal that the description names, and KO besides} -body {
    regexp -line {^wrdata \S+ (.*)$} [tmr::read_text $tmr_deck] -> vectors
    set written [lmap vector $vectors {regsub {^v\((.*)\)$} $vector {\1}}]
    set named [invariants::signals [invariants::description $tmr_description]]
    set unnamed [lmap name $written {expr {$name in $named ? [continue] : $name}}]
    list [llength $written] [llength [lsort -unique $written]] [llength [lmap name $named {expr {$name in $written ? [continue] : $name}}]] \
        [llength $unnamed] [lsort -unique [lmap name $unnamed {regsub {_.*} $name ""}]]
} -result {109 109 0 18 ko}

test tmr-description-end {the description's end is the deck's} -body {
    set description [invariants::description $tmr_description]
    regexp -line {^\.tran \S+ ([0-9.]+)n$} [tmr::read_text $tmr_deck] -> end
    expr {abs([dict get $description end] - $end * 1e-9) < 1e-15}
} -result 1

test tmr-main-writes {the generator writes the deck and the description where told} -body {
    set folder [temporary_folder tmr]
    set deck [file join $folder deck.sp]
    set description [file join $folder deck.desc]
    set code [tmr_bench::main [list -deck $deck -description $description]]
    list $code [expr {[tmr::read_text $deck] eq [tmr_bench::deck]}] \
        [expr {[tmr::read_text $description] eq [tmr_bench::description]}]
} -output {*} -match glob -result {0 1 1}

test tmr-main-usage {an unknown option is a usage error} -body {
    tmr_bench::main {-netlist x.spice}
} -errorOutput "usage: tclsh bench/tmr_bench.tcl ?-deck FILE? ?-description FILE?\n" -result 2

# Post script

test tmr-post-clean {a clean handshake on every register violates nothing} -body {
    set folder [temporary_folder tmr]
    tmr::trace [file join $folder trace.data] [tmr::signals]
    tmr::post [file join $folder trace.data]
} -result {0 {hysteresis: none
completeness: none
exclusion: none
invariants_violated = 0}}

# In the first cycle of c1_other D1 is moved to fall at 1.9 ns, before KI
# falls at 2.2 ns
test tmr-post-hysteresis-inside {Q falls 1 ps after KI, once D has fallen} -body {
    lindex [tmr::judge [list v(d1_c1_other) [tmr::first_data_fall 1.9] v(q1_c1_other) [tmr::first_fall 2.201]]] 1
} -match glob -result {*invariants_violated = 0}

test tmr-post-hysteresis-past {Q falls 1 ps before KI, once D has fallen, which violates hysteresis} -body {
    tmr::judge [list v(d1_c1_other) [tmr::first_data_fall 1.9] v(q1_c1_other) [tmr::first_fall 2.199]]
} -result {0 {hysteresis: violation at 2.1990 ns: q1_c1_other falls while ki_c1_other is asserted and rst is de-asserted
completeness: none
exclusion: none
invariants_violated = 1}}

test tmr-post-completeness-past {Q leaves NULL 1 ps before D is DATA} -body {
    tmr::judge [list v(q0_b0_low) [tmr::first_rise 1.499]]
} -result {0 {hysteresis: none
completeness: violation at 1.4990 ns: q0_b0_low/q1_b0_low leaves NULL while d0_b0_low/d1_b0_low is NULL
exclusion: none
invariants_violated = 1}}

test tmr-post-completeness-inside {Q leaves NULL 1 ps after D is DATA} -body {
    lindex [tmr::judge [list v(q0_b0_low) [tmr::first_rise 1.501]]] 1
} -match glob -result {*invariants_violated = 0}

test tmr-post-exclusion-past {the other rail of Q just above half of VDD while Q is DATA} -body {
    tmr::judge {v(q1_a0_high) {points {0 0 1.8 0 1.81 0.601 1.82 0 21.2 0}}}
} -result {0 {hysteresis: none
completeness: none
exclusion: violation at 1.8100 ns: q0_a0_high and q1_a0_high are both asserted
invariants_violated = 1}}

test tmr-post-exclusion-inside {the other rail of Q just below half of VDD while Q is DATA} -body {
    lindex [tmr::judge {v(q1_a0_high) {points {0 0 1.8 0 1.81 0.599 1.82 0 21.2 0}}}] 1
} -match glob -result {*invariants_violated = 0}

test tmr-post-level-from-corner {the level is half of the corner's VDD, so the same glitch passes at 1.32 V} -body {
    set folder [temporary_folder tmr]
    set signals [tmr::signals]
    dict set signals v(q1_a0_high) {points {0 0 1.8 0 1.81 0.601 1.82 0 21.2 0}}
    tmr::trace [file join $folder trace.data] $signals
    lindex [tmr::post [file join $folder trace.data] 1.32] 1
} -match glob -result {*exclusion: none*}

test tmr-post-end-past {a trace that stops 1 ps before the run's end cannot be judged} -body {
    set folder [temporary_folder tmr]
    tmr::trace [file join $folder trace.data] [tmr::signals] 21.199
    tmr::post [file join $folder trace.data]
} -match glob -result {2 {tmr_post: the trace * ends at 21.1990 ns, before 21.2000 ns}}

test tmr-post-missing {a missing trace cannot be judged} -body {
    set folder [temporary_folder tmr]
    tmr::post [file join $folder trace.data]
} -match glob -result {2 {tmr_post: the trace */trace.data does not exist}}

test tmr-post-garbled {a trace with a word that is not a number cannot be judged} -body {
    set folder [temporary_folder tmr]
    set path [file join $folder trace.data]
    tmr::trace $path [tmr::signals]
    set lines [split [tmr::read_text $path] \n]
    lset lines 5 [regsub {^(\s*\S+\s+\S+\s+)\S+} [lindex $lines 5] {\1garbled}]
    tmr::write_text $path [join $lines \n]
    tmr::post $path
} -match glob -result {2 {tmr_post: the table * line 6 holds 'garbled', which is not a number}}

test tmr-post-cut {a trace cut inside a line cannot be judged} -body {
    set folder [temporary_folder tmr]
    set path [file join $folder trace.data]
    tmr::trace $path [tmr::signals]
    set text [tmr::read_text $path]
    tmr::write_text $path [string range $text 0 end-20]
    tmr::post $path
} -match glob -result {2 {tmr_post: the table * ends inside a line, so it is cut off}}

test tmr-post-register-missing {a trace without one register's ports cannot be judged} -body {
    set folder [temporary_folder tmr]
    set signals [tmr::signals]
    dict unset signals v(ko_c1_high)
    dict unset signals v(q1_c1_high)
    tmr::trace [file join $folder trace.data] $signals
    tmr::post [file join $folder trace.data]
} -match glob -result {2 {tmr_post: the trace * has no signal q1_c1_high}}

test tmr-post-no-vdd {without the corner's supply the level is unknown} -body {
    set folder [temporary_folder tmr]
    tmr::trace [file join $folder trace.data] [tmr::signals]
    tmr::post [file join $folder trace.data] ""
} -result {2 {tmr_post: SIGNOFF_VDD is not set, so the trace's level is unknown}}

test tmr-post-bad-vdd {a supply that is not a positive number is an error} -body {
    set folder [temporary_folder tmr]
    tmr::trace [file join $folder trace.data] [tmr::signals]
    tmr::post [file join $folder trace.data] 1.2V
} -result {2 {tmr_post: the supply '1.2V' is not a positive voltage}}

test tmr-post-run-folder {without arguments the trace is read from SIGNOFF_DIR, as signoff runs it} -setup {
    set folder [temporary_folder tmr]
    tmr::trace [file join $folder $tmr_bench::trace] [tmr::signals]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.08
} -body {
    exec tclsh $tmr_post_script
} -cleanup {
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
} -result {hysteresis: none
completeness: none
exclusion: none
invariants_violated = 0}

test tmr-post-run-folder-empty {a run folder without the trace fails} -setup {
    set folder [temporary_folder tmr]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.08
} -body {
    list [catch {exec tclsh $tmr_post_script} message options] [lindex [dict get $options -errorcode] 2] \
        [string match "tmr_post: the trace */$tmr_bench::trace does not exist*" $message]
} -cleanup {
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
} -result {1 2 1}

test tmr-post-usage {more than a trace and a description is a usage error} -body {
    tmr_post::main {a b c}
} -errorOutput "usage: tclsh bench/tmr_post.tcl ?TRACE? ?DESCRIPTION? (vdd from SIGNOFF_VDD)\n" -result 2

test tmr-post-report {the figure counts the invariants violated} -body {
    tmr_post::report {hysteresis none completeness {violation 1e-9 {q falls}} exclusion {violation 2e-9 {both}}}
} -result {{hysteresis: none} {completeness: violation at 1.0000 ns: q falls} {exclusion: violation at 2.0000 ns: both} {invariants_violated = 2}}

cleanupTests
