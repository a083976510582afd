# Reference model of the knevra cells
#
# A threshold gate asserts Y once the weighted count of its asserted inputs
# reaches the threshold, and de-asserts it only when every input is
# de-asserted. A majority gate de-asserts Y as soon as the count drops below
# the threshold. A reset input forces Y low while it is high. A composite
# cell is a netlist of these gates, and its state is the value of each
# stored node. Every other view (walks, arcs, hold states, statetable, UDP)
# is enumerated from the model.

namespace eval ncl {
    variable cells [dict create]
    variable explored [dict create]
    variable primitives {nor}
}

# Cell definitions
proc ncl::define {name args} {
    variable cells
    set cell [dict create kind threshold inputs {} weights {} threshold 0 reset {} output Y]
    foreach {key value} $args {
        set key [string trimleft $key -]
        if {![dict exists $cell $key]} {
            error "ncl: $name: unknown key $key"
        }
        dict set cell $key $value
    }
    set inputs [dict get $cell inputs]
    if {[llength $inputs] == 0} {
        error "ncl: $name has no inputs"
    }
    if {[dict get $cell weights] eq ""} {
        dict set cell weights [lrepeat [llength $inputs] 1]
    }
    if {[llength [dict get $cell weights]] != [llength $inputs]} {
        error "ncl: $name has [llength $inputs] inputs and [llength [dict get $cell weights]] weights"
    }
    set reset [dict get $cell reset]
    if {$reset ne "" && $reset in $inputs} {
        error "ncl: $name: reset $reset is also a data input"
    }
    set total [tcl::mathop::+ {*}[dict get $cell weights]]
    set threshold [dict get $cell threshold]
    if {![string is integer -strict $threshold] || $threshold < 1 || $threshold > $total} {
        error "ncl: $name: threshold $threshold is outside 1 to $total"
    }
    if {[dict get $cell kind] ni {threshold majority}} {
        error "ncl: $name: unknown kind [dict get $cell kind]"
    }
    dict set cells $name $cell
    return $name
}

# A composite cell. Gates are triples of the net that a gate drives, its
# cell or primitive, and its connections: pin and net pairs for a cell of
# the model, a list of nets for a primitive. A gate may only read inputs and
# nets of gates listed before it. -legal names pairs of inputs that are never
# both asserted, and -completion the output that is high while the cell
# holds NULL.
proc ncl::composite {name args} {
    variable cells
    variable primitives
    set cell [dict create kind composite inputs {} reset {} outputs {} legal {} completion {} gates {}]
    foreach {key value} $args {
        set key [string trimleft $key -]
        if {$key in {kind nodes} || ![dict exists $cell $key]} {
            error "ncl: $name: unknown key $key"
        }
        dict set cell $key $value
    }
    set inputs [dict get $cell inputs]
    set reset [dict get $cell reset]
    if {[llength $inputs] == 0} {
        error "ncl: $name has no inputs"
    }
    if {$reset ne "" && $reset in $inputs} {
        error "ncl: $name: reset $reset is also a data input"
    }
    set pins [concat $inputs $reset]
    if {[llength [lsort -unique $pins]] != [llength $pins]} {
        error "ncl: $name names an input twice: $pins"
    }

    # One pair is given as it is, several as a list of pairs
    set legal [dict get $cell legal]
    if {[llength $legal] == 2 && [llength [lindex $legal 0]] == 1} {
        set legal [list $legal]
    }
    foreach pair $legal {
        if {[llength $pair] != 2} {
            error "ncl: $name: legal pair '$pair' is not two inputs"
        }
        foreach pin $pair {
            if {$pin ni $inputs} {
                error "ncl: $name: legal pair '$pair' names $pin, which is no data input"
            }
        }
    }
    dict set cell legal $legal

    # Gates, in the order they read each other
    set driven $pins
    set gates {}
    if {[llength [dict get $cell gates]] % 3 || [llength [dict get $cell gates]] == 0} {
        error "ncl: $name: gates must be triples of net, cell and connections"
    }
    foreach {net type connections} [dict get $cell gates] {
        if {$net in $driven} {
            error "ncl: $name: net $net is driven twice"
        }
        if {$type in $primitives} {
            set reads $connections
            if {[llength $reads] == 0} {
                error "ncl: $name: gate $net ($type) has no inputs"
            }
        } elseif {[dict exists $cells $type] && [dict get $cells $type kind] ne "composite"} {
            if {[catch {dict size $connections}] || [lsort [dict keys $connections]] ne [lsort [pins $type]]} {
                error "ncl: $name: gate $net ($type) must connect exactly the pins [pins $type]"
            }
            set reads [lmap pin [pins $type] {dict get $connections $pin}]
        } else {
            error "ncl: $name: gate $net is of $type, which is neither a gate of the model nor a primitive ($primitives)"
        }
        foreach read $reads {
            if {$read ni $driven} {
                error "ncl: $name: gate $net reads $read, which is no input and no net of an earlier gate"
            }
        }
        lappend gates [dict create net $net type $type reads $reads]
        lappend driven $net
    }
    set outputs [dict get $cell outputs]
    if {[llength $outputs] == 0} {
        error "ncl: $name has no outputs"
    }
    foreach output $outputs {
        if {$output in $pins || $output ni $driven} {
            error "ncl: $name: output $output is driven by no gate"
        }
    }
    set completion [dict get $cell completion]
    if {$completion ne "" && $completion ni $outputs} {
        error "ncl: $name: completion $completion is no output"
    }

    # Stored nodes. A gate with state that feeds only a majority voter of
    # such gates holds the voter's value, which is the node; any other gate
    # with state is a node of its own.
    set stateful [dict create]
    foreach gate $gates {
        set type [dict get $gate type]
        if {$type ni $primitives && [has_state $type]} {
            dict set stateful [dict get $gate net] 1
        }
    }
    set nodes {}
    set holds [dict create]
    foreach gate $gates {
        set net [dict get $gate net]
        if {![dict exists $stateful $net]} {
            continue
        }
        set readers {}
        foreach other $gates {
            if {$net in [dict get $other reads]} {
                lappend readers $other
            }
        }
        set node $net
        if {[llength $readers] == 1} {
            set reader [lindex $readers 0]
            set type [dict get $reader type]
            if {$type ni $primitives && [dict get $cells $type kind] eq "majority"} {
                set copies 1
                foreach read [dict get $reader reads] {
                    set copies [expr {$copies && [dict exists $stateful $read]}]
                }
                if {$copies} {
                    set node [dict get $reader net]
                }
            }
        }
        dict set holds $net $node
        if {$node ni $nodes} {
            lappend nodes $node
        }
    }
    dict set cell gates $gates
    dict set cell nodes $nodes
    dict set cell holds $holds
    dict set cells $name $cell
    return $name
}

proc ncl::cells {} {
    variable cells
    dict keys $cells
}

proc ncl::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "ncl: no model of $name"
    }
    dict get $cells $name
}

proc ncl::kind {name} {
    dict get [cell $name] kind
}

# Every input pin, data inputs first and the reset last
proc ncl::pins {name} {
    set cell [cell $name]
    set pins [dict get $cell inputs]
    if {[dict get $cell reset] ne ""} {
        lappend pins [dict get $cell reset]
    }
    return $pins
}

proc ncl::data_pins {name} {
    dict get [cell $name] inputs
}

proc ncl::outputs {name} {
    set cell [cell $name]
    if {[dict get $cell kind] eq "composite"} {
        return [dict get $cell outputs]
    }
    list [dict get $cell output]
}

proc ncl::output {name} {
    set outputs [outputs $name]
    if {[llength $outputs] != 1} {
        error "ncl: $name has [llength $outputs] outputs ([join $outputs {, }]), not one"
    }
    lindex $outputs 0
}

# Nodes whose values make up a state
proc ncl::nodes {name} {
    set cell [cell $name]
    if {[dict get $cell kind] eq "composite"} {
        return [dict get $cell nodes]
    }
    list [dict get $cell output]
}

proc ncl::cleared {name} {
    lrepeat [llength [nodes $name]] 0
}

# State while the reset is asserted, whatever the data inputs and the
# stored state
proc ncl::reset_level {name} {
    set data [llength [data_pins $name]]
    if {[dict get [cell $name] reset] eq ""} {
        error "ncl: $name has no reset"
    }
    next $name [concat [lrepeat $data 0] 1] [cleared $name]
}

proc ncl::has_state {name} {
    set cell [cell $name]
    switch [dict get $cell kind] {
        threshold { return 1 }
        majority { return 0 }
    }
    expr {[llength [dict get $cell nodes]] > 0}
}

# Weighted count of the asserted data inputs of a gate; a vector is a list
# of 0 and 1 in the order of ncl::pins
proc ncl::count {name vector} {
    set cell [cell $name]
    if {[dict get $cell kind] eq "composite"} {
        error "ncl: $name is a composite cell and has no count"
    }
    check_vector $name $vector
    set count 0
    foreach value [lrange $vector 0 [llength [dict get $cell inputs]]-1] weight [dict get $cell weights] {
        incr count [expr {$value * $weight}]
    }
    return $count
}

proc ncl::check_vector {name vector} {
    set pins [pins $name]
    if {[llength $vector] != [llength $pins]} {
        error "ncl: $name takes [llength $pins] inputs, not [llength $vector]: $vector"
    }
    foreach value $vector {
        if {$value ni {0 1}} {
            error "ncl: $name: input value $value is not 0 or 1"
        }
    }
}

proc ncl::check_state {name state} {
    set nodes [nodes $name]
    if {[llength $state] != [llength $nodes]} {
        error "ncl: $name: state '$state' does not give one value to each of $nodes"
    }
    foreach value $state {
        if {$value ni {0 1}} {
            error "ncl: $name: stored value $value is not 0 or 1"
        }
    }
}

proc ncl::reset_value {name vector} {
    if {[dict get [cell $name] reset] eq ""} {
        return 0
    }
    lindex $vector end
}

# Whether no legal pair of the vector has both inputs asserted
proc ncl::legal {name vector} {
    set cell [cell $name]
    if {[dict get $cell kind] ne "composite"} {
        return 1
    }
    check_vector $name $vector
    set pins [pins $name]
    foreach pair [dict get $cell legal] {
        set asserted 1
        foreach pin $pair {
            set asserted [expr {$asserted && [lindex $vector [lsearch -exact $pins $pin]]}]
        }
        if {$asserted} {
            return 0
        }
    }
    return 1
}

# Next state from an input vector and the stored state
proc ncl::next {name vector state} {
    set cell [cell $name]
    if {[dict get $cell kind] eq "composite"} {
        return [lindex [settle $name $vector $state] 0]
    }
    set count [count $name $vector]
    if {[reset_value $name $vector]} {
        return 0
    }
    if {$count >= [dict get $cell threshold]} {
        return 1
    }
    if {[dict get $cell kind] eq "majority" || $count == 0} {
        return 0
    }
    if {$state ni {0 1}} {
        error "ncl: $name: stored output $state is not 0 or 1"
    }
    return $state
}

# Output values, in the order of ncl::outputs, once the vector has settled
# from the stored state
proc ncl::values {name vector state} {
    if {[kind $name] eq "composite"} {
        return [lindex [settle $name $vector $state] 1]
    }
    list [next $name $vector $state]
}

# A composite's next state and output values. Every gate with state starts
# from the value of its node, and the gates are evaluated once in their
# order, which reads only nets written before. The copies of a node must
# agree.
proc ncl::settle {name vector state} {
    variable primitives
    set cell [cell $name]
    if {![legal $name $vector]} {
        error "ncl: $name: vector $vector asserts both inputs of a legal pair"
    }
    check_state $name $state
    set nodes [dict get $cell nodes]
    set holds [dict get $cell holds]
    set stored [dict create]
    dict for {net node} $holds {
        dict set stored $net [lindex $state [lsearch -exact $nodes $node]]
    }
    set nets [dict create]
    foreach pin [pins $name] value $vector {
        dict set nets $pin $value
    }
    foreach gate [dict get $cell gates] {
        set net [dict get $gate net]
        set type [dict get $gate type]
        set reads [lmap read [dict get $gate reads] {dict get $nets $read}]
        if {$type in $primitives} {
            set value [expr {1 - [tcl::mathfunc::max {*}$reads]}]
        } elseif {[dict exists $stored $net]} {
            set value [next $type $reads [dict get $stored $net]]
        } else {
            set value [next $type $reads 0]
        }
        dict set nets $net $value
    }
    dict for {net node} $holds {
        if {[dict get $nets $net] != [dict get $nets $node]} {
            error "ncl: $name: copy $net of node $node holds [dict get $nets $net] against [dict get $nets $node]"
        }
    }
    list [lmap node $nodes {dict get $nets $node}] [lmap output [dict get $cell outputs] {dict get $nets $output}]
}

# Every legal input vector, in counting order with the first pin as the high
# bit
proc ncl::vectors {name} {
    set vectors {}
    foreach vector [combinations [llength [pins $name]]] {
        if {[legal $name $vector]} {
            lappend vectors $vector
        }
    }
    return $vectors
}

# Every list of count values 0 and 1, in counting order with the first value
# as the high bit
proc ncl::combinations {count} {
    set lists {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            lappend values [expr {($code >> $bit) & 1}]
        }
        lappend lists $values
    }
    return $lists
}

# Stored states that the table covers: 0 and 1 for a gate, the states that
# occur in ncl::states for a composite cell, in counting order
proc ncl::stored {name} {
    if {[kind $name] ne "composite"} {
        return {0 1}
    }
    set states [lsort -unique [lmap state [states $name] {lindex $state 1}]]
    lsort -command [list ncl::code_order] $states
}

proc ncl::code_order {left right} {
    foreach a $left b $right {
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

# Rows of every vector with its next state from each stored state of
# ncl::stored: {vector low high} for a gate
proc ncl::table {name} {
    set stored [stored $name]
    lmap vector [vectors $name] {
        concat [list $vector] [lmap state $stored {next $name $vector $state}]
    }
}

# Stable states {vector state}. A gate has every state that its vector
# keeps. A composite cell has those reached from all inputs low by the steps
# of ncl::step, each in the state it settles to; with all inputs low every
# node clears as under reset.
proc ncl::states {name {every 0}} {
    if {[kind $name] ne "composite"} {
        set states {}
        foreach vector [vectors $name] {
            foreach state {0 1} {
                if {[next $name $vector $state] == $state} {
                    lappend states [list $vector $state]
                }
            }
        }
        return $states
    }
    set states [dict keys [explore $name $every]]
    lsort -command [list ncl::state_order] $states
}

proc ncl::state_order {left right} {
    set order [code_order [lindex $left 0] [lindex $right 0]]
    if {$order == 0} {
        set order [code_order [lindex $left 1] [lindex $right 1]]
    }
    return $order
}

# Stable states that only a hold network keeps: both outputs are stable. A
# composite cell has none of its own; its gates' hold states are their own.
proc ncl::hold_states {name} {
    if {[kind $name] eq "composite"} {
        return {}
    }
    set holds {}
    foreach vector [vectors $name] {
        if {[reset_value $name $vector]} {
            continue
        }
        if {[next $name $vector 0] == 0 && [next $name $vector 1] == 1} {
            lappend holds [list $vector 0] [list $vector 1]
        }
    }
    return $holds
}

proc ncl::flip {vector index} {
    lset vector $index [expr {1 - [lindex $vector $index]}]
    return $vector
}

# The vector and state with all inputs low
proc ncl::start {name} {
    set start [lrepeat [llength [pins $name]] 0]
    list $start [next $name $start [cleared $name]]
}

# Whether the environment takes a step from a vector in a stable state to
# another vector: the new vector is legal, and unless every is set the step
# keeps the producer's side of the handshake, in which a legal pair leaves
# NULL only while the completion output is high and returns to NULL only
# while it is low. A cell without a completion output takes every legal step.
proc ncl::step {name vector state to {every 0}} {
    if {![legal $name $to]} {
        return 0
    }
    if {$every} {
        return 1
    }
    handshake $name $vector $state $to
}

proc ncl::handshake {name vector state to} {
    set cell [cell $name]
    if {[dict get $cell kind] ne "composite" || [dict get $cell completion] eq ""} {
        return 1
    }
    set complete [lindex [values $name $vector $state] \
        [lsearch -exact [dict get $cell outputs] [dict get $cell completion]]]
    set pins [pins $name]
    foreach pair [dict get $cell legal] {
        set indices [lmap pin $pair {lsearch -exact $pins $pin}]
        set was [tcl::mathfunc::max {*}[lmap index $indices {lindex $vector $index}]]
        set now [tcl::mathfunc::max {*}[lmap index $indices {lindex $to $index}]]
        if {(!$was && $now && !$complete) || ($was && !$now && $complete)} {
            return 0
        }
    }
    return 1
}

# Shortest paths of single-input changes from all inputs low, by {vector
# state} reached, as lists of vectors
proc ncl::explore {name every} {
    variable explored
    set key [list $name $every [cell $name]]
    if {[dict exists $explored $key]} {
        return [dict get $explored $key]
    }
    set begin [start $name]
    set paths [dict create $begin [list [lindex $begin 0]]]
    set queue [list $begin]
    while {[llength $queue] > 0} {
        set queue [lassign $queue current]
        lassign $current from stored
        for {set index 0} {$index < [llength $from]} {incr index} {
            set to [flip $from $index]
            if {![step $name $from $stored $to $every]} {
                continue
            }
            set reached [list $to [next $name $to $stored]]
            if {![dict exists $paths $reached]} {
                dict set paths $reached [concat [dict get $paths $current] [list $to]]
                lappend queue $reached
            }
        }
    }
    dict set explored $key $paths
    return $paths
}

# Shortest sequence of single-input changes from all inputs low to a stable
# state, as a list of vectors that ends with the state's vector
proc ncl::reach {name vector state {every 0}} {
    set target [list $vector $state]
    if {$target ni [states $name $every]} {
        error "ncl: $name: state $target is not stable"
    }
    set paths [explore $name $every]
    if {![dict exists $paths $target]} {
        error "ncl: $name: state $target cannot be reached from all inputs low"
    }
    dict get $paths $target
}

# Walks: lists of steps {vector expected}, each from all inputs low, where
# expected holds the output values. One walk for each edge of the state
# graph, then one for each order of asserting data inputs one by one and
# de-asserting them one by one, over each largest legal set of them. Walks
# of a composite cell take the steps of ncl::step only.
proc ncl::walks {name {every 0}} {
    set walks {}
    foreach entry [states $name $every] {
        lassign $entry vector stored
        set prefix {}
        set state [cleared $name]
        foreach step [reach $name $vector $stored $every] {
            lappend prefix [list $step [values $name $step $state]]
            set state [next $name $step $state]
        }
        for {set index 0} {$index < [llength $vector]} {incr index} {
            set to [flip $vector $index]
            if {![step $name $vector $stored $to $every]} {
                continue
            }
            lappend walks [concat $prefix [list [list $to [values $name $to $stored]]]]
        }
    }
    foreach indices [data_sets $name] {
        set orders [permutations $indices]
        foreach up $orders {
            foreach down $orders {
                set vector [lrepeat [llength [pins $name]] 0]
                set state [cleared $name]
                set walk {}
                set steps [concat [list {}] $up $down]
                set keeps 1
                foreach index $steps {
                    if {$index ne ""} {
                        set to [flip $vector $index]
                        if {![step $name $vector $state $to $every]} {
                            set keeps 0
                            break
                        }
                        set vector $to
                    }
                    lappend walk [list $vector [values $name $vector $state]]
                    set state [next $name $vector $state]
                }
                if {$keeps} {
                    lappend walks $walk
                }
            }
        }
    }
    return $walks
}

# Indices of the data inputs that may be asserted together: every data
# input, with one input of each legal pair
proc ncl::data_sets {name} {
    set data [data_pins $name]
    set pairs [expr {[kind $name] eq "composite" ? [dict get [cell $name] legal] : {}}]
    set sets [list {}]
    for {set index 0} {$index < [llength $data]} {incr index} {
        set choices [list $index]
        foreach pair $pairs {
            set at [lsearch -exact $pair [lindex $data $index]]
            if {$at == 1} {
                set choices {}
            } elseif {$at == 0} {
                lappend choices [lsearch -exact $data [lindex $pair 1]]
            }
        }
        if {![llength $choices]} {
            continue
        }
        set sets [concat {*}[lmap set $sets {
            lmap choice $choices {lsort -integer [concat $set $choice]}
        }]]
    }
    return $sets
}

proc ncl::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [permutations $rest] {
            lappend result [concat [list $item] $tail]
        }
    }
    return $result
}

# Timing arcs. Each arc is a dict: pin, input edge, output edge, sense, its
# side states, each a dict of the other pins' values with the vector and
# stored state (output) before the edge, and the related output that moves.
# One input change that moves several outputs gives an arc for each.
proc ncl::arcs {name} {
    set pins [pins $name]
    set outputs [outputs $name]
    set arcs [dict create]
    foreach state [states $name] {
        lassign $state vector stored
        set before [values $name $vector $stored]
        for {set index 0} {$index < [llength $pins]} {incr index} {
            set to [flip $vector $index]
            if {![step $name $vector $stored $to]} {
                continue
            }
            set after [values $name $to $stored]
            set pin [lindex $pins $index]
            set input_edge [expr {[lindex $to $index] ? "rise" : "fall"}]
            set side [dict create]
            foreach other $pins value $vector {
                if {$other ne $pin} {
                    dict set side $other $value
                }
            }
            foreach output $outputs old $before new $after {
                if {$old == $new} {
                    continue
                }
                set output_edge [expr {$new ? "rise" : "fall"}]
                set key [list $pin $input_edge $output_edge $output]
                dict lappend arcs $key [dict create side $side vector $vector output $stored]
            }
        }
    }
    set result {}
    foreach key [lsort -command [list ncl::arc_order $pins $outputs] [dict keys $arcs]] {
        set sides [dict get $arcs $key]
        lassign $key pin input_edge output_edge output
        set sense [expr {$input_edge eq $output_edge ? "positive_unate" : "negative_unate"}]
        lappend result [dict create pin $pin input_edge $input_edge output_edge $output_edge \
            sense $sense sides $sides related_output $output]
    }
    return $result
}

# Pins in their order, then outputs in theirs, the rising output first
proc ncl::arc_order {pins outputs left right} {
    set keys {}
    foreach key [list $left $right] {
        lassign $key pin input_edge output_edge output
        lappend keys [list [lsearch $pins $pin] [lsearch $outputs $output] [expr {$output_edge eq "rise" ? 0 : 1}]]
    }
    code_order {*}$keys
}

# Boolean condition of a vector over the pins and, where a state is given,
# over the stored nodes
proc ncl::condition {name vector {state ""}} {
    set terms {}
    foreach pin [pins $name] value $vector {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    if {$state ne ""} {
        foreach node [nodes $name] value $state {
            lappend terms [expr {$value ? $node : "!$node"}]
        }
    }
    join $terms &
}

# Cells of the library
ncl::define knv_th23_1 -inputs {A B C} -threshold 2
ncl::define knv_th22_1 -inputs {A B} -threshold 2
ncl::define knv_th22n_1 -inputs {A B} -threshold 2 -reset RST
ncl::define knv_th34w2_1 -inputs {A B C D} -weights {2 1 1 1} -threshold 3
ncl::define knv_maj3_1 -kind majority -inputs {A B C} -threshold 2

# Triple-redundant register bit: three TH22N copies of each rail, a majority
# voter for each rail and the completion NOR
ncl::composite knv_regtmr_1 -inputs {D0 D1 KI} -reset RST -outputs {Q0 Q1 KO} \
    -legal {D0 D1} -completion KO -gates {
        Q0a knv_th22n_1 {A D0 B KI RST RST}
        Q0b knv_th22n_1 {A D0 B KI RST RST}
        Q0c knv_th22n_1 {A D0 B KI RST RST}
        Q1a knv_th22n_1 {A D1 B KI RST RST}
        Q1b knv_th22n_1 {A D1 B KI RST RST}
        Q1c knv_th22n_1 {A D1 B KI RST RST}
        Q0  knv_maj3_1  {A Q0a B Q0b C Q0c}
        Q1  knv_maj3_1  {A Q1a B Q1b C Q1c}
        KO  nor         {Q0 Q1}
    }
