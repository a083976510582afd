# Hold bench: its states against the reference model, and its counts on stand-in cells

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root model ncl.tcl]
source [file join $root flow hold_bench.tcl]
set hold_cases [file join $root tests cases hold]
set hold_deck [file join $root bench hold.sp]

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
            if {![regexp {^\* state( [A-Za-z][A-Za-z0-9_]*=[01])+$} $line]} {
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

# State {cell vector output} that one block holds when its disturbance
# starts. The block has one instance of a cell of the model, and its state
# line names that cell's input pins and output in the model's order. Its
# inputs must start low, change one at a time and stay put from then on, the
# model must reach the output of its state line, and that state must be one
# of the cell's hold states. The current goes into Z when Y is high and out
# of Z when Y is low.
proc hold::state {block} {
    set line [lindex $block 0]
    set where "the block of '$line'"
    try {
        set instances [lsearch -all -inline -regexp -nocase $block {^x}]
        if {[llength $instances] != 1} {
            error "[llength $instances] instances"
        }
        set words [regexp -all -inline {\S+} [lindex $instances 0]]
        set cell [lindex $words end]
        set pins [ncl::pins $cell]
        set nodes [lrange $words 1 end-1]
        if {[llength $nodes] != [llength $pins] + 3} {
            error "$cell takes [expr {[llength $pins] + 3}] nodes, not [llength $nodes]"
        }

        set named {}
        set levels {}
        foreach item [lrange $line 2 end] {
            lassign [split $item =] name level
            lappend named $name
            lappend levels $level
        }
        set output [ncl::output $cell]
        if {$named ne [concat $pins [list $output]]} {
            error "the state line names $named and $cell has [concat $pins [list $output]]"
        }
        set y [lindex $levels end]

        set z [string tolower [lindex $words 0]].z
        set z_pattern [string map {. \\.} $z]
        set disturbance [pwl $block "^i\\S*\\s+(?:0\\s+$z_pattern|$z_pattern\\s+0)\\s+PWL\\((\[^)\]*)\\)\$" idis $z]
        set start [lindex $disturbance [lsearch -index 1 $disturbance 1]-1 0]
        if {$start eq ""} {
            error "the disturbance on $z never starts"
        }
        set into [llength [lsearch -all -regexp -nocase $block "^i\\S*\\s+0\\s+$z_pattern\\s"]]
        if {$into != $y} {
            error "the current goes [expr {$into ? "into" : "out of"}] Z while $output is $y"
        }

        set changes {}
        set vector {}
        foreach pin $pins node [lrange $nodes 0 [llength $pins]-1] {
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
                    lappend changes [list [lindex $earlier 0] [lsearch $pins $pin]]
                }
            }
            lappend vector $level
        }

        set walk [lrepeat [llength $pins] 0]
        set reached [ncl::next $cell $walk 0]
        set last -1
        foreach change [lsort -real -index 0 $changes] {
            lassign $change at index
            if {$at == $last} {
                error "two inputs change at $at ns"
            }
            set last $at
            set walk [ncl::flip $walk $index]
            set reached [ncl::next $cell $walk $reached]
        }
        if {$vector ne [lrange $levels 0 end-1]} {
            error "the inputs are $vector when the disturbance starts"
        }
        if {$reached != $y} {
            error "the model reaches $output=$reached"
        }
        if {[list $vector $y] ni [ncl::hold_states $cell]} {
            error "[lrange $line 2 end] is not a hold state of $cell"
        }
    } on error message {
        error "$where: $message"
    }
    list $cell $vector $y
}

proc hold::states {path} {
    lmap block [blocks [read_text $path]] {state $block}
}

# The deck's states of one cell, in the order of the deck, against the
# model's, knv_th23_1 unless another is named. Every block of the deck is
# read, whatever its cell.
proc hold::check {path {cell knv_th23_1}} {
    set deck {}
    foreach state [states $path] {
        if {[lindex $state 0] eq $cell} {
            lappend deck [lrange $state 1 end]
        }
    }
    set model [ncl::hold_states $cell]
    if {$deck ne $model} {
        error "the deck holds {$deck} and the model has {$model}"
    }
    return $deck
}

# Every cell of the model that has hold states, as a dict of cell and states
proc hold::check_all {path} {
    set states [states $path]
    set result [dict create]
    foreach cell [ncl::cells] {
        set model [ncl::hold_states $cell]
        if {[llength $model] == 0} {
            continue
        }
        set deck {}
        foreach state $states {
            if {[lindex $state 0] eq $cell} {
                lappend deck [lrange $state 1 end]
            }
        }
        if {$deck ne $model} {
            error "$cell: the deck holds {$deck} and the model has {$model}"
        }
        dict set result $cell $deck
    }
    return $result
}

# Stand-in cells for a run: every subcircuit of the given file, and those of
# standin.spice that it does not define, except the cell under test, which
# must come from the given file
proc hold::standins {file cell} {
    set given [read_text [file join $::hold_cases $file]]
    set names [lmap {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $given] {set name}]
    set lines [lrange [split $given \n] 1 end]
    set inside 0
    foreach line [split [read_text [file join $::hold_cases standin.spice]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name ni $names && $name ne $cell}]
        }
        if {$inside} {
            lappend lines $line
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }
    join $lines \n
}

# Runs the deck at 1.2 V on stand-in cells with the given parameters, each
# name=value, and returns the two figures {states flips} of every cell of
# the model that has hold states. The stand-ins' parameters that are not
# given are 1k for each rhold, 1 for keeps and 10p for ydelay. Any Error line
# or a figure that is not a number fails the run.
proc hold::figures {parameters {file standin.spice} {cell knv_th23_1}} {
    set values [dict create rhold_a 1k rhold_b 1k rhold_c 1k rhold_d 1k keeps 1 ydelay 10p]
    foreach word $parameters {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> name value]} {
            error "'$word' is not name=value"
        }
        dict set values $name $value
    }
    set line ".param vdd=1.2"
    dict for {name value} $values {
        append line " $name=$value"
    }

    set folder [temporary_folder hold]
    try {
        set deck [split [read_text $::hold_deck] \n]
        set channel [open [file join $folder run.sp] w]
        puts $channel "* hold bench on the stand-in cells of [file rootname $file]"
        puts $channel $line
        puts $channel [standins $file $cell]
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
        set figures [dict create]
        foreach model [ncl::cells] {
            if {[llength [ncl::hold_states $model]] == 0} {
                continue
            }
            set pair {}
            foreach name [list ${model}_states ${model}_flips] {
                if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $log -> value] && [string is double -strict $value]} {
                    lappend pair [expr {round($value)}]
                } else {
                    lappend problems "no number for $name"
                }
            }
            dict set figures $model $pair
        }
        if {[llength $problems]} {
            error [join $problems "; "]
        }
        return $figures
    } finally {
        file delete -force $folder
    }
}

# The two figures of one cell from a run of the deck
proc hold::run {parameters {file standin.spice} {cell knv_th23_1}} {
    dict get [figures $parameters $file $cell] $cell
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

# Every cell of the model
test hold-deck-cells {the deck visits the hold states of every cell of the model in order} -body {
    hold::check_all $hold_deck
} -result [dict create \
    knv_th23_1 [ncl::hold_states knv_th23_1] \
    knv_th22_1 [ncl::hold_states knv_th22_1] \
    knv_th22n_1 [ncl::hold_states knv_th22n_1] \
    knv_th34w2_1 [ncl::hold_states knv_th34w2_1]]

test hold-deck-four-changes {TH34W2's state of B and C with Y high takes four changes, the last at 7 ns} -body {
    set block [hold_bench::block knv_th34w2_1 {0 1 1 0} 1]
    regexp -line {^VC_TH34W2_HOLD1_BC .*$} $block line
    set line
} -result {VC_TH34W2_HOLD1_BC c_th34w2_hold1_bc 0 PWL(0 0 7n 0 7.02n {vdd})}

test hold-deck-five-changes {a state that needs five changes does not fit before the disturbance} -setup {
    ncl::define test_th44 -inputs {A B C D} -threshold 4
} -body {
    hold_bench::block test_th44 {1 1 1 0} 1
} -cleanup {
    dict unset ::ncl::cells test_th44
} -returnCodes error -result {hold_bench: test_th44 needs 5 input changes to reach A=1 B=1 C=1 D=0 Y=1, and only 4 fit before 9.9 ns}

test hold-deck-generated {the committed deck is what flow/hold_bench.tcl writes} -body {
    set committed [split [hold::read_text $hold_deck] \n]
    set written [split [hold_bench::deck] \n]
    set difference {}
    for {set index 0} {$index < max([llength $committed], [llength $written])} {incr index} {
        if {[lindex $committed $index] ne [lindex $written $index]} {
            set difference "line [expr {$index + 1}]: '[lindex $committed $index]' against '[lindex $written $index]'"
            break
        }
    }
    set difference
} -result {}

test hold-deck-th23-alone {a deck of knv_th23_1 alone} -body {
    hold::check_all [file join $hold_cases th23_only.sp]
} -returnCodes error -result "knv_th22_1: the deck holds {} and the model has {[ncl::hold_states knv_th22_1]}"

test hold-deck-th34w2-missing {a deck of TH34W2 without the state of B and C asserted and Y low} -body {
    hold::check [file join $hold_cases missing_th34w2_state.sp] knv_th34w2_1
} -returnCodes error -result "the deck holds {[lsearch -all -inline -not -exact [ncl::hold_states knv_th34w2_1] {{0 1 1 0} 0}]} and the model has {[ncl::hold_states knv_th34w2_1]}"

# Blocks of the other cells
test hold-block-th22n-reset {TH22N with RST asserted after A} -body {
    hold::states [file join $hold_cases th22n_reset.sp]
} -returnCodes error -result {the block of '* state A=1 B=0 RST=1 Y=0': A=1 B=0 RST=1 Y=0 is not a hold state of knv_th22n_1}

test hold-block-th22n-reset-unnamed {RST asserted under a state line with RST low} -body {
    hold::states [file join $hold_cases th22n_reset_high.sp]
} -returnCodes error -result {the block of '* state A=1 B=0 RST=0 Y=0': the inputs are 1 0 1 when the disturbance starts}

test hold-block-th22n-no-rst {a TH22N state line that leaves out RST} -body {
    hold::states [file join $hold_cases th22n_no_rst.sp]
} -returnCodes error -result {the block of '* state A=1 B=0 Y=1': the state line names A B Y and knv_th22n_1 has A B RST Y}

test hold-block-foreign-pin {a TH22 state line that names C} -body {
    hold::states [file join $hold_cases foreign_pin.sp]
} -returnCodes error -result {the block of '* state A=1 B=0 C=0 Y=1': the state line names A B C Y and knv_th22_1 has A B Y}

test hold-block-unknown-cell {an instance of a cell that the model does not have} -body {
    hold::states [file join $hold_cases unknown_cell.sp]
} -returnCodes error -result {the block of '* state A=1 B=0 Y=0': ncl: no model of knv_th99_1}

test hold-block-node-count {a TH34W2 instance without the node of D} -body {
    hold::states [file join $hold_cases node_count.sp]
} -returnCodes error -result {the block of '* state A=0 B=1 C=1 D=0 Y=1': knv_th34w2_1 takes 7 nodes, not 6}

test hold-block-weight {Y high in a TH34W2 state line with A, of weight 2, ever asserted alone} -body {
    hold::states [file join $hold_cases th34w2_never_set.sp]
} -returnCodes error -result {the block of '* state A=1 B=0 C=0 D=0 Y=1': the model reaches Y=0}

# Counts of every cell on the stand-ins, 24k being 10% of 1.2 V as above.
# TH22 and TH22N visit B first and A last, TH34W2 visits D first and A last.
test hold-run-cells-under {Y at 9.9% of its rail in every state of every cell} -body {
    hold::figures {rhold_a=23.76k rhold_b=23.76k rhold_c=23.76k rhold_d=23.76k}
} -result {knv_th23_1 {6 0} knv_th22_1 {4 0} knv_th22n_1 {4 0} knv_th34w2_1 {14 0}}

test hold-run-cells-over {Y at 10.1% of its rail in every state of every cell} -body {
    hold::figures {rhold_a=24.24k rhold_b=24.24k rhold_c=24.24k rhold_d=24.24k}
} -result {knv_th23_1 {6 6} knv_th22_1 {4 4} knv_th22n_1 {4 4} knv_th34w2_1 {14 14}}

test hold-run-cells-first-d {only the two states of D alone, visited first in TH34W2, flip} -body {
    hold::figures {rhold_a=23.76k rhold_b=23.76k rhold_c=23.76k rhold_d=24.24k}
} -result {knv_th23_1 {6 0} knv_th22_1 {4 0} knv_th22n_1 {4 0} knv_th34w2_1 {14 2}}

test hold-run-cells-first-b {the states of B, first in TH22 and TH22N, and of B, BC and BD in TH34W2 flip} -body {
    hold::figures {rhold_a=23.76k rhold_b=24.24k rhold_c=23.76k rhold_d=23.76k}
} -result {knv_th23_1 {6 2} knv_th22_1 {4 2} knv_th22n_1 {4 2} knv_th34w2_1 {14 6}}

test hold-run-cells-last {only the two states of A alone, visited last in every cell, flip} -body {
    hold::figures {rhold_a=24.24k rhold_b=23.76k rhold_c=23.76k rhold_d=23.76k}
} -result {knv_th23_1 {6 2} knv_th22_1 {4 2} knv_th22n_1 {4 2} knv_th34w2_1 {14 2}}

test hold-run-cells-not-held {cells that never hold Y high leave half their states untried} -body {
    hold::figures {keeps=0}
} -result {knv_th23_1 {3 3} knv_th22_1 {2 2} knv_th22n_1 {2 2} knv_th34w2_1 {7 7}}

test hold-run-garbled-parameter {a parameter that is not name=value} -body {
    hold::figures {rhold_a}
} -returnCodes error -result {'rhold_a' is not name=value}

cleanupTests
