# Reference model: next state, stable and hold states, walks and arcs

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model ncl.tcl]

# Next state of TH23
test model-th23-next-1 {TH23 sets on two inputs and keeps Y on one} -body {
    list [ncl::next knv_th23_1 {1 1 0} 0] [ncl::next knv_th23_1 {1 0 0} 1] \
        [ncl::next knv_th23_1 {1 0 0} 0] [ncl::next knv_th23_1 {0 0 0} 1]
} -result {1 1 0 0}

test model-th23-table-1 {the next output of every vector from a stored 0 and a stored 1} -body {
    ncl::table knv_th23_1
} -result {{{0 0 0} 0 0} {{0 0 1} 0 1} {{0 1 0} 0 1} {{0 1 1} 1 1} {{1 0 0} 0 1} {{1 0 1} 1 1} {{1 1 0} 1 1} {{1 1 1} 1 1}}

test model-th23-states-1 {TH23 has 11 stable states and 6 hold states} -body {
    list [llength [ncl::states knv_th23_1]] [ncl::hold_states knv_th23_1]
} -result {11 {{{0 0 1} 0} {{0 0 1} 1} {{0 1 0} 0} {{0 1 0} 1} {{1 0 0} 0} {{1 0 0} 1}}}

# Arcs and side states, as the plan counts them for TH23
test model-th23-arcs-1 {TH23 has 6 rising and 3 falling side states} -body {
    set counts {rise 0 fall 0}
    foreach arc [ncl::arcs knv_th23_1] {
        dict incr counts [dict get $arc output_edge] [llength [dict get $arc sides]]
    }
    set counts
} -result {rise 6 fall 3}

test model-th23-arcs-2 {A falls Y only with B and C low and Y high} -body {
    foreach arc [ncl::arcs knv_th23_1] {
        if {[dict get $arc pin] eq "A" && [dict get $arc output_edge] eq "fall"} {
            return [dict get $arc sides]
        }
    }
} -result {{side {B 0 C 0} vector {1 0 0} output 1}}

# Walks: every step follows from the one before
test model-th23-walks-1 {each walk starts from all inputs low and changes one input a step} -body {
    set problems {}
    foreach walk [ncl::walks knv_th23_1] {
        lassign [lindex $walk 0] vector output
        if {$vector ne {0 0 0} || $output != 0} {
            lappend problems "start $vector $output"
        }
        foreach step [lrange $walk 1 end] {
            lassign $step next expected
            set flips 0
            foreach a $vector b $next {
                incr flips [expr {$a != $b}]
            }
            if {$flips != 1 || [ncl::next knv_th23_1 $next $output] != $expected} {
                lappend problems "$vector $output to $next $expected"
            }
            lassign $step vector output
        }
    }
    set problems
} -result {}

test model-th23-walks-2 {33 edge walks and 36 orders} -body {
    llength [ncl::walks knv_th23_1]
} -result 69

test model-reach-1 {Y high with A alone is reached through two asserted inputs} -body {
    ncl::reach knv_th23_1 {1 0 0} 1
} -result {{0 0 0} {1 0 0} {1 1 0} {1 0 0}}

# Side states of every arc, counted by output edge
proc model_side_counts {cell} {
    set counts {rise 0 fall 0}
    foreach arc [ncl::arcs $cell] {
        dict incr counts [dict get $arc output_edge] [llength [dict get $arc sides]]
    }
    return $counts
}

# TH22, TH22N and TH34W2, against the arc counts of the characterisation plan
test model-th22-1 {TH22 holds on one input and has one side state an arc} -body {
    list [ncl::table knv_th22_1] [model_side_counts knv_th22_1] [llength [ncl::hold_states knv_th22_1]]
} -result {{{{0 0} 0 0} {{0 1} 0 1} {{1 0} 0 1} {{1 1} 1 1}} {rise 2 fall 2} 4}

test model-th22n-1 {RST forces Y low from any state and Y follows TH22 once it falls} -body {
    list [ncl::next knv_th22n_1 {1 1 1} 1] [ncl::next knv_th22n_1 {1 0 1} 1] \
        [ncl::next knv_th22n_1 {1 1 0} 0] [ncl::next knv_th22n_1 {1 0 0} 0]
} -result {0 0 1 0}

test model-th22n-2 {RST rising clears Y from three side states, RST falling sets it from one} -body {
    set arcs {}
    foreach arc [ncl::arcs knv_th22n_1] {
        if {[dict get $arc pin] eq "RST"} {
            lappend arcs [list [dict get $arc input_edge] [dict get $arc output_edge] \
                [dict get $arc sense] [lmap side [dict get $arc sides] {dict get $side vector}]]
        }
    }
    list $arcs [model_side_counts knv_th22n_1]
} -result {{{fall rise negative_unate {{1 1 1}}} {rise fall negative_unate {{0 1 0} {1 0 0} {1 1 0}}}} {rise 3 fall 5}}

test model-th22n-reset-level {Y is low while RST is asserted, and a cell without a reset has no level} -body {
    list [ncl::reset_level knv_th22n_1] [ncl::data_pins knv_th22n_1] [catch {ncl::reset_level knv_th22_1} message] $message
} -result {0 {A B} 1 {ncl: knv_th22_1 has no reset}}

test model-th22n-3 {hold states are those of TH22 with RST low} -body {
    ncl::hold_states knv_th22n_1
} -result {{{0 1 0} 0} {{0 1 0} 1} {{1 0 0} 0} {{1 0 0} 1}}

test model-th34w2-1 {weight 2 on A: A with one more input sets Y, B C D together set it too} -body {
    list [ncl::next knv_th34w2_1 {1 1 0 0} 0] [ncl::next knv_th34w2_1 {1 0 0 0} 0] \
        [ncl::next knv_th34w2_1 {0 1 1 0} 0] [ncl::next knv_th34w2_1 {0 1 1 1} 0] \
        [ncl::next knv_th34w2_1 {0 0 0 1} 1]
} -result {1 0 0 1 1}

test model-th34w2-2 {12 rising and 4 falling side states, six of them on A, and 14 hold states} -body {
    set a 0
    foreach arc [ncl::arcs knv_th34w2_1] {
        if {[dict get $arc pin] eq "A" && [dict get $arc output_edge] eq "rise"} {
            set a [llength [dict get $arc sides]]
        }
    }
    list [model_side_counts knv_th34w2_1] $a [llength [ncl::hold_states knv_th34w2_1]]
} -result {{rise 12 fall 4} 6 14}

test model-th34w2-3 {a swap of A and B changes the function} -body {
    ncl::define test_th34w2_swapped -inputs {A B C D} -weights {1 2 1 1} -threshold 3
    set differ {}
    foreach vector [ncl::vectors knv_th34w2_1] {
        if {[ncl::next knv_th34w2_1 $vector 0] != [ncl::next test_th34w2_swapped $vector 0]} {
            lappend differ $vector
        }
    }
    set differ
} -result {{0 1 0 1} {0 1 1 0} {1 0 0 1} {1 0 1 0}}

# Majority, on a cell defined here only
test model-majority-1 {a majority gate has no state and no hold states} -setup {
    ncl::define test_maj3 -kind majority -inputs {A B C} -threshold 2
} -body {
    list [ncl::next test_maj3 {1 0 0} 1] [llength [ncl::hold_states test_maj3]]
} -result {0 0}

# Bad definitions and inputs
test model-bad-1 {a threshold above the total weight fails} -body {
    ncl::define test_bad -inputs {A B} -threshold 3
} -returnCodes error -match glob -result {*threshold 3 is outside 1 to 2}

test model-bad-2 {a vector of the wrong width fails} -body {
    ncl::next knv_th23_1 {1 0} 0
} -returnCodes error -match glob -result {*takes 3 inputs*}

test model-bad-3 {an unknown cell fails} -body {
    ncl::arcs knv_nokit_1
} -returnCodes error -result {ncl: no model of knv_nokit_1}

test model-bad-4 {an unstable state cannot be reached} -body {
    ncl::reach knv_th23_1 {1 1 0} 0
} -returnCodes error -match glob -result {*is not stable}

cleanupTests
