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

# Arcs of a gate name Y as the output that moves
test model-related-output-1 {every arc of a gate moves Y} -body {
    lsort -unique [lmap arc [ncl::arcs knv_th34w2_1] {dict get $arc related_output}]
} -result Y

# knv_maj3_1
test model-maj3-1 {the voter follows two of its three inputs both ways and holds no state} -body {
    list [ncl::kind knv_maj3_1] [ncl::has_state knv_maj3_1] [ncl::outputs knv_maj3_1] [ncl::nodes knv_maj3_1] \
        [ncl::next knv_maj3_1 {1 1 0} 0] [ncl::next knv_maj3_1 {1 0 0} 1] [ncl::next knv_maj3_1 {0 1 1} 0] \
        [ncl::values knv_maj3_1 {0 0 1} 1] [ncl::hold_states knv_maj3_1]
} -result {majority 0 Y Y 1 0 1 0 {}}

test model-maj3-2 {one stable state a vector, and each input moves Y in two side states per edge} -body {
    set arcs [lmap arc [ncl::arcs knv_maj3_1] {
        list [dict get $arc pin] [dict get $arc input_edge] [dict get $arc output_edge] [dict get $arc sense] \
            [lmap side [dict get $arc sides] {dict get $side side}]
    }]
    list [ncl::states knv_maj3_1] [model_side_counts knv_maj3_1] [lindex $arcs 0] [lindex $arcs 1]
} -result {{{{0 0 0} 0} {{0 0 1} 0} {{0 1 0} 0} {{0 1 1} 1} {{1 0 0} 0} {{1 0 1} 1} {{1 1 0} 1} {{1 1 1} 1}} {rise 6 fall 6} {A rise rise positive_unate {{B 0 C 1} {B 1 C 0}}} {A fall fall positive_unate {{B 0 C 1} {B 1 C 0}}}}

test model-maj3-3 {the table's two columns agree, and the walks start low and follow the model} -body {
    set problems {}
    foreach row [ncl::table knv_maj3_1] {
        lassign $row vector low high
        if {$low != $high} {
            lappend problems $row
        }
    }
    foreach walk [ncl::walks knv_maj3_1] {
        lassign [lindex $walk 0] vector expected
        if {$vector ne {0 0 0} || $expected ne "0"} {
            lappend problems "start $vector $expected"
        }
        foreach step [lrange $walk 1 end] {
            lassign $step vector expected
            if {$expected ne [ncl::values knv_maj3_1 $vector 0]} {
                lappend problems "$vector $expected"
            }
        }
    }
    list $problems [llength [ncl::walks knv_maj3_1]]
} -result {{} 60}

test model-maj3-4 {the voter has no reset} -body {
    ncl::reset_level knv_maj3_1
} -returnCodes error -result {ncl: knv_maj3_1 has no reset}

# knv_regtmr_1
test model-regtmr-ports {pins, outputs and stored nodes} -body {
    list [ncl::kind knv_regtmr_1] [ncl::pins knv_regtmr_1] [ncl::data_pins knv_regtmr_1] \
        [ncl::outputs knv_regtmr_1] [ncl::nodes knv_regtmr_1] [ncl::has_state knv_regtmr_1] \
        [ncl::reset_level knv_regtmr_1] [ncl::start knv_regtmr_1] [ncl::hold_states knv_regtmr_1]
} -result {composite {D0 D1 KI RST} {D0 D1 KI} {Q0 Q1 KO} {Q0 Q1} 1 {0 0} {{0 0 0 0} {0 0}} {}}

test model-regtmr-output {a cell of three outputs has no single output} -body {
    ncl::output knv_regtmr_1
} -returnCodes error -result {ncl: knv_regtmr_1 has 3 outputs (Q0, Q1, KO), not one}

test model-regtmr-legal {both data rails asserted is no legal vector, and 12 of 16 vectors are} -body {
    list [ncl::legal knv_regtmr_1 {1 1 0 0}] [ncl::legal knv_regtmr_1 {1 1 1 1}] [ncl::legal knv_regtmr_1 {1 0 1 0}] \
        [ncl::legal knv_th23_1 {1 1 1}] [llength [ncl::vectors knv_regtmr_1]] \
        [lsearch -all -inline [ncl::vectors knv_regtmr_1] {1 1 *}]
} -result {0 0 1 1 12 {}}

test model-regtmr-illegal {the model takes no illegal vector} -body {
    ncl::next knv_regtmr_1 {1 1 1 0} {0 0}
} -returnCodes error -result {ncl: knv_regtmr_1: vector 1 1 1 0 asserts both inputs of a legal pair}

test model-regtmr-bad-state {a state of one value for two nodes} -body {
    ncl::next knv_regtmr_1 {1 0 1 0} 0
} -returnCodes error -result {ncl: knv_regtmr_1: state '0' does not give one value to each of Q0 Q1}

test model-regtmr-next {DATA0 passes with KI high, holds through NULL until KI falls, and RST clears it} -body {
    list [ncl::next knv_regtmr_1 {1 0 1 0} {0 0}] [ncl::next knv_regtmr_1 {1 0 0 0} {0 0}] \
        [ncl::next knv_regtmr_1 {0 0 1 0} {1 0}] [ncl::next knv_regtmr_1 {0 0 0 0} {1 0}] \
        [ncl::next knv_regtmr_1 {1 0 0 0} {1 0}] [ncl::next knv_regtmr_1 {1 0 1 1} {1 0}] \
        [ncl::next knv_regtmr_1 {0 1 1 0} {0 0}]
} -result {{1 0} {0 0} {1 0} {0 0} {1 0} {0 0} {0 1}}

test model-regtmr-values {KO is high exactly while Q is NULL} -body {
    list [ncl::values knv_regtmr_1 {0 0 0 0} {0 0}] [ncl::values knv_regtmr_1 {1 0 1 0} {0 0}] \
        [ncl::values knv_regtmr_1 {0 0 1 0} {0 1}] [ncl::values knv_regtmr_1 {0 0 0 1} {0 1}]
} -result {{0 0 1} {1 0 0} {0 1 0} {0 0 1}}

test model-regtmr-condition {a state's condition names the voted rails} -body {
    list [ncl::condition knv_regtmr_1 {1 0 1 0} {1 0}] [ncl::condition knv_regtmr_1 {0 0 1 1}]
} -result {D0&!D1&KI&!RST&Q0&!Q1 !D0&!D1&KI&RST}

# 16 states keep the handshake. Three more, each with both rails of Q
# asserted, are reached by a producer that presents new DATA while Q still
# holds the last.
test model-regtmr-states {16 reachable states with the handshake, 19 without it} -body {
    set states [ncl::states knv_regtmr_1]
    set every [ncl::states knv_regtmr_1 1]
    set missing {}
    set more {}
    foreach state $states {
        if {$state ni $every} {
            lappend missing $state
        }
    }
    foreach state $every {
        if {$state ni $states} {
            lappend more $state
        }
    }
    list [llength $states] [ncl::stored knv_regtmr_1] [lsearch -all -inline -index 1 $states {1 1}] $missing $more
} -result {16 {{0 0} {0 1} {1 0}} {} {} {{{0 0 1 0} {1 1}} {{0 1 1 0} {1 1}} {{1 0 1 0} {1 1}}}}

test model-regtmr-states-settled {every reachable state is stable under its own vector} -body {
    set problems {}
    foreach state [ncl::states knv_regtmr_1 1] {
        lassign $state vector stored
        if {[ncl::next knv_regtmr_1 $vector $stored] ne $stored} {
            lappend problems $state
        }
    }
    set problems
} -result {}

test model-regtmr-table {rows of the 12 legal vectors with the next state from 00, 01 and 10} -body {
    set table [ncl::table knv_regtmr_1]
    list [llength $table] [lindex $table 2] [lindex $table 6] [lindex $table 8] [lindex $table 10] [lindex $table 11]
} -result {12 {{0 0 1 0} {0 0} {0 1} {1 0}} {{0 1 1 0} {0 1} {0 1} {1 1}} {{1 0 0 0} {0 0} {0 0} {1 0}} {{1 0 1 0} {1 0} {1 1} {1 0}} {{1 0 1 1} {0 0} {0 0} {0 0}}}

test model-regtmr-reach {DATA0 held by KI alone, and RST high with D0 and KI asserted} -body {
    list [ncl::reach knv_regtmr_1 {0 0 1 0} {1 0}] [ncl::reach knv_regtmr_1 {1 0 1 1} {0 0}]
} -result {{{0 0 0 0} {1 0 0 0} {1 0 1 0} {0 0 1 0}} {{0 0 0 0} {1 0 0 0} {1 0 1 0} {1 0 1 1}}}

test model-regtmr-reach-handshake {Q at DATA1 and DATA0 at once is reached only without the handshake} -body {
    list [catch {ncl::reach knv_regtmr_1 {0 1 1 0} {1 1}} message] $message \
        [ncl::reach knv_regtmr_1 {0 1 1 0} {1 1} 1]
} -result {1 {ncl: knv_regtmr_1: state {0 1 1 0} {1 1} is not stable} {{0 0 0 0} {1 0 0 0} {1 0 1 0} {0 0 1 0} {0 1 1 0}}}

test model-regtmr-arcs {20 arcs with 32 side states, each named by its pin and output} -body {
    lmap arc [ncl::arcs knv_regtmr_1] {
        list [dict get $arc pin]_[dict get $arc related_output]_[dict get $arc output_edge] \
            [dict get $arc input_edge] [string index [dict get $arc sense] 0] [llength [dict get $arc sides]]
    }
} -result {{D0_Q0_rise rise p 1} {D0_Q0_fall fall p 1} {D0_KO_rise fall n 1} {D0_KO_fall rise n 1} {D1_Q1_rise rise p 1} {D1_Q1_fall fall p 1} {D1_KO_rise fall n 1} {D1_KO_fall rise n 1} {KI_Q0_rise rise p 1} {KI_Q0_fall fall p 1} {KI_Q1_rise rise p 1} {KI_Q1_fall fall p 1} {KI_KO_rise fall n 2} {KI_KO_fall rise n 2} {RST_Q0_rise fall n 1} {RST_Q0_fall rise n 3} {RST_Q1_rise fall n 1} {RST_Q1_fall rise n 3} {RST_KO_rise rise p 6} {RST_KO_fall fall p 2}}

test model-regtmr-arcs-reset {RST clears Q0 from three states and sets it from D0 and KI high} -body {
    set arcs [dict create]
    foreach arc [ncl::arcs knv_regtmr_1] {
        dict set arcs [dict get $arc pin]_[dict get $arc related_output]_[dict get $arc output_edge] $arc
    }
    list [lmap side [dict get $arcs RST_Q0_fall sides] {list [dict get $side vector] [dict get $side output]}] \
        [dict get $arcs RST_Q0_rise sides] \
        [lmap side [dict get $arcs KI_KO_fall sides] {dict get $side side}]
} -result {{{{0 0 1 0} {1 0}} {{1 0 0 0} {1 0}} {{1 0 1 0} {1 0}}} {{side {D0 1 D1 0 KI 1} vector {1 0 1 1} output {0 0}}} {{D0 0 D1 1 RST 0} {D0 1 D1 0 RST 0}}}

test model-regtmr-walks {each walk starts low, changes one input a step, keeps the handshake and the model} -body {
    set problems {}
    set walks [ncl::walks knv_regtmr_1]
    foreach walk $walks {
        lassign [lindex $walk 0] vector expected
        if {$vector ne {0 0 0 0} || $expected ne {0 0 1}} {
            lappend problems "start $vector $expected"
        }
        set state {0 0}
        foreach step [lrange $walk 1 end] {
            lassign $step next expected
            set flips 0
            foreach a $vector b $next {
                incr flips [expr {$a != $b}]
            }
            if {$flips != 1 || ![ncl::step knv_regtmr_1 $vector $state $next]
                    || [ncl::values knv_regtmr_1 $next $state] ne $expected} {
                lappend problems "$vector $state to $next $expected"
            }
            if {[lrange $expected 0 1] eq {1 1}} {
                lappend problems "both rails at $next"
            }
            set state [ncl::next knv_regtmr_1 $next $state]
            set vector $next
        }
    }
    list $problems [llength $walks] [llength [ncl::walks knv_regtmr_1 1]]
} -result {{} 52 72}

test model-regtmr-handshake {DATA enters only while KO is high and leaves only while it is low} -body {
    list [ncl::step knv_regtmr_1 {0 0 1 0} {1 0} {0 1 1 0}] [ncl::step knv_regtmr_1 {0 0 1 0} {1 0} {0 1 1 0} 1] \
        [ncl::step knv_regtmr_1 {1 0 0 0} {0 0} {0 0 0 0}] [ncl::step knv_regtmr_1 {1 0 1 0} {1 0} {0 0 1 0}] \
        [ncl::step knv_regtmr_1 {0 1 0 0} {0 0} {1 1 0 0} 1] [ncl::step knv_th23_1 {1 0 0} 1 {1 1 0}]
} -result {0 1 0 1 0 1}

# Composites defined here only
test model-composite-dual-rail {two TH22N rails and a NOR without voters store each rail} -setup {
    ncl::composite test_regdr -inputs {D0 D1 KI} -reset RST -outputs {Q0 Q1 KO} -legal {D0 D1} -completion KO \
        -gates {Q0 knv_th22n_1 {A D0 B KI RST RST} Q1 knv_th22n_1 {A D1 B KI RST RST} KO nor {Q0 Q1}}
} -body {
    list [ncl::nodes test_regdr] [llength [ncl::states test_regdr]] \
        [expr {[ncl::table test_regdr] eq [ncl::table knv_regtmr_1]}] \
        [expr {[ncl::walks test_regdr] eq [ncl::walks knv_regtmr_1]}]
} -cleanup {
    dict unset ncl::cells test_regdr
} -result {{Q0 Q1} 16 1 1}

test model-composite-unknown-gate {a gate that the model does not define} -body {
    ncl::composite test_bad -inputs {D0 D1 KI} -reset RST -outputs {Q0} \
        -gates {Q0 knv_th22x_1 {A D0 B KI RST RST}}
} -returnCodes error -result {ncl: test_bad: gate Q0 is of knv_th22x_1, which is neither a gate of the model nor a primitive (nor)}

test model-composite-undriven {a voter that reads a net no gate drives} -body {
    ncl::composite test_bad -inputs {D0 KI} -reset RST -outputs {Q0} \
        -gates {Q0a knv_th22n_1 {A D0 B KI RST RST} Q0 knv_maj3_1 {A Q0a B Q0b C Q0a}}
} -returnCodes error -result {ncl: test_bad: gate Q0 reads Q0b, which is no input and no net of an earlier gate}

test model-composite-pins {a copy without its reset connected} -body {
    ncl::composite test_bad -inputs {D0 KI} -reset RST -outputs {Q0} \
        -gates {Q0 knv_th22n_1 {A D0 B KI}}
} -returnCodes error -result {ncl: test_bad: gate Q0 (knv_th22n_1) must connect exactly the pins A B RST}

test model-composite-output {an output that no gate drives} -body {
    ncl::composite test_bad -inputs {D0 KI} -outputs {Q0 KO} -gates {Q0 knv_th22_1 {A D0 B KI}}
} -returnCodes error -result {ncl: test_bad: output KO is driven by no gate}

test model-composite-legal {a legal pair of an input that the cell does not have} -body {
    ncl::composite test_bad -inputs {D0 KI} -outputs {Q0} -legal {D0 D1} -gates {Q0 knv_th22_1 {A D0 B KI}}
} -returnCodes error -result {ncl: test_bad: legal pair 'D0 D1' names D1, which is no data input}

test model-composite-unknown-key {a key that a composite does not take} -body {
    ncl::composite test_bad -inputs {D0 KI} -outputs {Q0} -threshold 2 -gates {Q0 knv_th22_1 {A D0 B KI}}
} -returnCodes error -result {ncl: test_bad: unknown key threshold}

test model-composite-count {a composite cell has no count} -body {
    ncl::count knv_regtmr_1 {1 0 1 0}
} -returnCodes error -result {ncl: knv_regtmr_1 is a composite cell and has no count}

test model-combinations {every list of two values, the first value as the high bit} -body {
    list [ncl::combinations 2] [ncl::combinations 0]
} -result {{{0 0} {0 1} {1 0} {1 1}} {{}}}

cleanupTests
