# Hold bench: its states against the reference model, and its counts on a stand-in cell

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model ncl.tcl]
set hold_cases [file join $root tests cases hold]
set hold_deck [file join $root bench hold.sp]
set hold_folders 0

namespace eval hold {}

proc hold::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Blocks of the deck, each a list of lines from its state line to the next
# blank line
proc hold::blocks {text} {
    set blocks {}
    set block {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^\*\s*state\M} $line]} {
            if {![regexp {^\* state A=[01] B=[01] C=[01] Y=[01]$} $line]} {
                error "line $number: '$line' is not a state line"
            }
            if {[llength $block]} {
                lappend blocks $block
            }
            set block [list $line]
        } elseif {$line eq ""} {
            if {[llength $block]} {
                lappend blocks $block
            }
            set block {}
        } elseif {[llength $block]} {
            lappend block $line
        }
    }
    if {[llength $block]} {
        lappend blocks $block
    }
    return $blocks
}

# Points of a PWL as pairs of time in ns and level. A time is a number with an
# optional n, and a level is 0 or the name of a parameter in braces.
proc hold::points {text one} {
    set words [regexp -all -inline {\S+} $text]
    if {[llength $words] < 2 || [llength $words] % 2} {
        error "PWL($text) is not pairs of time and level"
    }
    set points {}
    set last -1
    foreach {time level} $words {
        if {![regexp {^([0-9]+(?:\.[0-9]+)?)(n?)$} $time -> value unit]} {
            error "'$time' in PWL($text) is not a time"
        }
        set time [expr {$unit eq "n" ? double($value) : double($value) * 1e9}]
        if {$time < $last} {
            error "PWL($text) goes back in time"
        }
        set last $time
        if {$level eq "0"} {
            set level 0
        } elseif {$level eq "{$one}"} {
            set level 1
        } else {
            error "'$level' in PWL($text) is neither 0 nor {$one}"
        }
        lappend points [list $time $level]
    }
    return $points
}

proc hold::pwl {block pattern one what} {
    set found [lsearch -all -inline -regexp -nocase $block $pattern]
    if {[llength $found] != 1} {
        error "[llength $found] PWL sources on $what"
    }
    regexp -nocase $pattern [lindex $found 0] -> text
    points $text $one
}

# Level of a PWL at a time, which must not fall on a ramp
proc hold::level_at {points time} {
    set level [lindex $points 0 1]
    foreach point $points {
        lassign $point at next
        if {$at > $time} {
            if {$next != $level} {
                error "the level changes across $time ns"
            }
            break
        }
        set level $next
    }
    return $level
}

# State {vector output} that one block holds when its disturbance starts.
# Its inputs must start low, change one at a time and stay put from then on,
# and the model must reach the output of its state line. The current goes
# into Z when Y is high and out of Z when Y is low.
proc hold::state {block} {
    regexp {^\* state A=([01]) B=([01]) C=([01]) Y=([01])$} [lindex $block 0] -> a b c y
    set where "the block of '[lindex $block 0]'"
    try {
        set instances [lsearch -all -inline -regexp -nocase $block {^x\S*(\s+\S+){6}\s+knv_th23_1$}]
        if {[llength $instances] != 1} {
            error "[llength $instances] instances of knv_th23_1"
        }
        set nodes [lrange [lindex $instances 0] 1 6]
        set z [string tolower [lindex $instances 0 0]].z
        set z_pattern [string map {. \\.} $z]

        set disturbance [pwl $block "^i\\S*\\s+(?:0\\s+$z_pattern|$z_pattern\\s+0)\\s+PWL\\((\[^)\]*)\\)\$" idis $z]
        set start [lindex $disturbance [lsearch -index 1 $disturbance 1]-1 0]
        if {$start eq ""} {
            error "the disturbance on $z never starts"
        }
        set into [llength [lsearch -all -regexp -nocase $block "^i\\S*\\s+0\\s+$z_pattern\\s"]]
        if {$into != $y} {
            error "the current goes [expr {$into ? "into" : "out of"}] Z while Y is $y"
        }

        set changes {}
        set vector {}
        foreach pin {A B C} node [lrange $nodes 0 2] {
            set points [pwl $block "^v\\S*\\s+$node\\s+0\\s+PWL\\((\[^)\]*)\\)\$" vdd $pin]
            set level [level_at $points $start]
            if {[lindex $points 0 1] != 0} {
                error "$pin does not start low"
            }
            foreach point $points {
                lassign $point at next
                if {$at > $start && $next != $level} {
                    error "$pin changes after the disturbance starts"
                }
            }
            foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
                if {[lindex $earlier 1] != [lindex $later 1]} {
                    lappend changes [list [lindex $earlier 0] [lsearch {A B C} $pin]]
                }
            }
            lappend vector $level
        }

        set output [ncl::next knv_th23_1 {0 0 0} 0]
        set walk {0 0 0}
        set last -1
        foreach change [lsort -real -index 0 $changes] {
            lassign $change at index
            if {$at == $last} {
                error "two inputs change at $at ns"
            }
            set last $at
            set walk [ncl::flip $walk $index]
            set output [ncl::next knv_th23_1 $walk $output]
        }
        if {$vector ne [list $a $b $c]} {
            error "the inputs are $vector when the disturbance starts"
        }
        if {$output != $y} {
            error "the model reaches Y=$output"
        }
    } on error message {
        error "$where: $message"
    }
    list $vector $y
}

proc hold::states {path} {
    lmap block [blocks [read_text $path]] {state $block}
}

proc hold::check {path} {
    set deck [states $path]
    set model [ncl::hold_states knv_th23_1]
    if {$deck ne $model} {
        error "the deck holds {$deck} and the model has {$model}"
    }
    return $deck
}

# Runs the deck at 1.2 V on the stand-in cell with the given parameters, and
# returns the two figures. Any Error line or a figure that is not a number
# fails the run.
proc hold::run {parameters {cell standin.spice}} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base knevra_hold_[pid]_[incr ::hold_folders]]
    file delete -force $folder
    file mkdir $folder
    try {
        set deck [split [read_text $::hold_deck] \n]
        set standin [split [read_text [file join $::hold_cases $cell]] \n]
        set channel [open [file join $folder run.sp] w]
        puts $channel "* hold bench on the stand-in cell [file rootname $cell]"
        puts $channel ".param vdd=1.2 $parameters"
        puts $channel [join [lrange $standin 1 end] \n]
        puts $channel [join [lrange $deck 1 end] \n]
        close $channel

        set here [pwd]
        cd $folder
        try {
            catch {exec ngspice -b run.sp 2>@1} log
        } finally {
            cd $here
        }
        set problems [lsearch -all -inline -regexp [split $log \n] {(?i)^\s*error\M}]
        set figures {}
        foreach name {knv_th23_1_states knv_th23_1_flips} {
            if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $log -> value] && [string is double -strict $value]} {
                lappend figures [expr {round($value)}]
            } else {
                lappend problems "no number for $name"
            }
        }
        if {[llength $problems]} {
            error [join $problems "; "]
        }
        return $figures
    } finally {
        file delete -force $folder
    }
}

# States against the model
test hold-deck-states {the deck visits the model's hold states in order} -body {
    hold::check $hold_deck
} -result [ncl::hold_states knv_th23_1]

test hold-deck-missing {a deck without the state of B asserted and Y low} -body {
    hold::check [file join $hold_cases missing_state.sp]
} -returnCodes error -match glob -result "the deck holds {*} and the model has {*}"

test hold-deck-swapped {a deck that visits Y high with C before Y low with C} -body {
    hold::check [file join $hold_cases swapped_states.sp]
} -returnCodes error -match glob -result "the deck holds {{{0 0 1} 1} {{0 0 1} 0} *} and the model has {*}"

# Garbled blocks
test hold-block-state-line {a state line without the level of Y} -body {
    hold::states [file join $hold_cases garbled_state_line.sp]
} -returnCodes error -result {line 3: '* state A=0 B=1 C=0 Y=' is not a state line}

test hold-block-levels {B still asserted under a state line of A alone} -body {
    hold::states [file join $hold_cases levels_disagree.sp]
} -returnCodes error -result {the block of '* state A=1 B=0 C=0 Y=1': the inputs are 1 1 0 when the disturbance starts}

test hold-block-model {Y high in the state line with one input ever asserted} -body {
    hold::states [file join $hold_cases never_set.sp]
} -returnCodes error -result {the block of '* state A=1 B=0 C=0 Y=1': the model reaches Y=0}

test hold-block-together {A and B asserted at the same time} -body {
    hold::states [file join $hold_cases two_at_once.sp]
} -returnCodes error -result {the block of '* state A=1 B=0 C=0 Y=1': two inputs change at 1.0 ns}

test hold-block-direction {the current pulled out of Z while Y is high} -body {
    hold::states [file join $hold_cases wrong_direction.sp]
} -returnCodes error -result {the block of '* state A=1 B=0 C=0 Y=1': the current goes out of Z while Y is 1}

test hold-block-late {A de-asserted during the disturbance} -body {
    hold::states [file join $hold_cases changes_late.sp]
} -returnCodes error -result {the block of '* state A=1 B=0 C=0 Y=0': A changes after the disturbance starts}

test hold-block-no-source {no source on C} -body {
    hold::states [file join $hold_cases no_source.sp]
} -returnCodes error -result {the block of '* state A=1 B=0 C=0 Y=0': 0 PWL sources on C}

test hold-block-level-word {a level that is neither 0 nor {vdd}} -body {
    hold::states [file join $hold_cases garbled_level.sp]
} -returnCodes error -match glob -result {the block of '* state A=1 B=0 C=0 Y=0': '1.2' in PWL(*) is neither 0 nor {vdd}}

test hold-deck-absent {a deck that does not exist} -body {
    hold::check [file join $hold_cases no_such_deck.sp]
} -returnCodes error -match glob -result {couldn't open*no_such_deck.sp*}

# Counts on the stand-in, where 5 uA move Y by 5 uA x rhold, and 24k is 10% of 1.2 V
test hold-run-under {Y at 9.9% of its rail in every state} -body {
    hold::run {rhold_a=23.76k rhold_b=23.76k rhold_c=23.76k keeps=1 ydelay=10p}
} -result {6 0}

test hold-run-over {Y at 10.1% of its rail in every state} -body {
    hold::run {rhold_a=24.24k rhold_b=24.24k rhold_c=24.24k keeps=1 ydelay=10p}
} -result {6 6}

test hold-run-first {only the two states of C, visited first, flip} -body {
    hold::run {rhold_a=23.76k rhold_b=23.76k rhold_c=24.24k keeps=1 ydelay=10p}
} -result {6 2}

test hold-run-last {only the two states of A, visited last, flip} -body {
    hold::run {rhold_a=24.24k rhold_b=23.76k rhold_c=23.76k keeps=1 ydelay=10p}
} -result {6 2}

test hold-run-after {Y delayed by 6 ns, so it moves only after the disturbance ends} -body {
    hold::run {rhold_a=24.24k rhold_b=24.24k rhold_c=24.24k keeps=1 ydelay=6n}
} -result {6 6}

test hold-run-not-held {a cell that never holds Y high leaves three states untried} -body {
    hold::run {rhold_a=1k rhold_b=1k rhold_c=1k keeps=0 ydelay=10p}
} -result {3 3}

test hold-run-no-z {a cell without a node Z leaves the three states with Z high untried} -body {
    hold::run {rhold_a=1k rhold_b=1k rhold_c=1k keeps=1 ydelay=10p} no_z.spice
} -result {3 0}

# Levels before the disturbance, each just inside and just past its limit
test hold-run-y-high {Y high at 9.9% and 10.1% below VDD} -body {
    list [hold::run {ylow=0 yhigh=0.099 zoffset=0} offsets.spice] \
        [hold::run {ylow=0 yhigh=0.101 zoffset=0} offsets.spice]
} -result {{6 0} {3 3}}

test hold-run-y-low {Y low at 9.9% and 10.1% above VSS} -body {
    list [hold::run {ylow=0.099 yhigh=0 zoffset=0} offsets.spice] \
        [hold::run {ylow=0.101 yhigh=0 zoffset=0} offsets.spice]
} -result {{6 0} {3 3}}

test hold-run-z-low {Z low read at 49.9% and 50.1% of VDD} -body {
    list [hold::run {ylow=0 yhigh=0 zoffset=0.5988} offsets.spice] \
        [hold::run {ylow=0 yhigh=0 zoffset=0.6012} offsets.spice]
} -result {{6 0} {3 0}}

test hold-run-z-high {Z high read at 50.1% and 49.9% of VDD} -body {
    list [hold::run {ylow=0 yhigh=0 zoffset=-0.5988} offsets.spice] \
        [hold::run {ylow=0 yhigh=0 zoffset=-0.6012} offsets.spice]
} -result {{6 0} {3 0}}

test hold-run-no-cell {a stand-in without knv_th23_1 fails the run} -body {
    hold::run {} no_subckt.spice
} -returnCodes error -match glob -result {*no number for knv_th23_1_states*}

cleanupTests
