# Reference model of the knevra cells
#
# A threshold gate asserts Y once the weighted count of its asserted inputs
# reaches the threshold, and de-asserts it only when every input is
# de-asserted. A reset input forces Y low while it is high. The model is a
# function of the input vector and the stored output, and every other view
# (walks, arcs, hold states, statetable, UDP) is enumerated from it.

namespace eval ncl {
    variable cells [dict create]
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

# Output while the reset is asserted, whatever the data inputs and the
# stored output
proc ncl::reset_level {name} {
    set data [llength [data_pins $name]]
    if {[dict get [cell $name] reset] eq ""} {
        error "ncl: $name has no reset"
    }
    next $name [concat [lrepeat $data 0] 1] 0
}

proc ncl::output {name} {
    dict get [cell $name] output
}

proc ncl::has_state {name} {
    expr {[dict get [cell $name] kind] eq "threshold"}
}

# Weighted count of the asserted data inputs; a vector is a list of 0 and 1
# in the order of ncl::pins
proc ncl::count {name vector} {
    set cell [cell $name]
    set pins [pins $name]
    if {[llength $vector] != [llength $pins]} {
        error "ncl: $name takes [llength $pins] inputs, not [llength $vector]: $vector"
    }
    set count 0
    foreach value [lrange $vector 0 [llength [dict get $cell inputs]]-1] weight [dict get $cell weights] {
        if {$value ni {0 1}} {
            error "ncl: $name: input value $value is not 0 or 1"
        }
        incr count [expr {$value * $weight}]
    }
    return $count
}

proc ncl::reset_value {name vector} {
    if {[dict get [cell $name] reset] eq ""} {
        return 0
    }
    lindex $vector end
}

# Next output from an input vector and the stored output
proc ncl::next {name vector state} {
    set cell [cell $name]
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

# Every input vector, in counting order with the first pin as the high bit
proc ncl::vectors {name} {
    set width [llength [pins $name]]
    set vectors {}
    for {set code 0} {$code < (1 << $width)} {incr code} {
        set vector {}
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            lappend vector [expr {($code >> $bit) & 1}]
        }
        lappend vectors $vector
    }
    return $vectors
}

# Rows {vector low high} of every vector, with the next output when the
# stored output is 0 and when it is 1
proc ncl::table {name} {
    lmap vector [vectors $name] {
        list $vector [next $name $vector 0] [next $name $vector 1]
    }
}

# Stable states {vector output}: the output that the vector keeps
proc ncl::states {name} {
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

# Stable states that only a hold network keeps: both outputs are stable
proc ncl::hold_states {name} {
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

# Shortest sequence of single-input changes from all inputs low to a stable
# state, as a list of vectors that ends with the state's vector
proc ncl::reach {name vector state} {
    set start [lrepeat [llength [pins $name]] 0]
    set begin [list $start [next $name $start 0]]
    set target [list $vector $state]
    if {$target ni [states $name]} {
        error "ncl: $name: state $target is not stable"
    }
    set paths [dict create $begin [list $start]]
    set queue [list $begin]
    while {[llength $queue] > 0} {
        set queue [lassign $queue current]
        if {$current eq $target} {
            return [dict get $paths $current]
        }
        lassign $current from stored
        for {set index 0} {$index < [llength $from]} {incr index} {
            set to [flip $from $index]
            set key [list $to [next $name $to $stored]]
            if {![dict exists $paths $key]} {
                dict set paths $key [concat [dict get $paths $current] [list $to]]
                lappend queue $key
            }
        }
    }
    error "ncl: $name: state $target cannot be reached from all inputs low"
}

# Walks: lists of steps {vector expected}, each from all inputs low. One walk
# for each edge of the state graph, then one for each order of asserting the
# data inputs one by one and de-asserting them one by one.
proc ncl::walks {name} {
    set walks {}
    foreach state [states $name] {
        lassign $state vector stored
        set prefix {}
        set output 0
        foreach step [reach $name $vector $stored] {
            set output [next $name $step $output]
            lappend prefix [list $step $output]
        }
        for {set index 0} {$index < [llength $vector]} {incr index} {
            set to [flip $vector $index]
            lappend walks [concat $prefix [list [list $to [next $name $to $stored]]]]
        }
    }
    set data [llength [dict get [cell $name] inputs]]
    set indices {}
    for {set index 0} {$index < $data} {incr index} {
        lappend indices $index
    }
    set orders [permutations $indices]
    foreach up $orders {
        foreach down $orders {
            set vector [lrepeat [llength [pins $name]] 0]
            set output [next $name $vector 0]
            set walk [list [list $vector $output]]
            foreach index [concat $up $down] {
                set vector [flip $vector $index]
                set output [next $name $vector $output]
                lappend walk [list $vector $output]
            }
            lappend walks $walk
        }
    }
    return $walks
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

# Timing arcs. Each arc is a dict: pin, input edge, output edge, sense and
# its side states, each a dict of the other pins' values, with the vector and
# output before the edge.
proc ncl::arcs {name} {
    set pins [pins $name]
    set arcs [dict create]
    foreach state [states $name] {
        lassign $state vector stored
        for {set index 0} {$index < [llength $pins]} {incr index} {
            set to [flip $vector $index]
            set output [next $name $to $stored]
            if {$output == $stored} {
                continue
            }
            set pin [lindex $pins $index]
            set input_edge [expr {[lindex $to $index] ? "rise" : "fall"}]
            set output_edge [expr {$output ? "rise" : "fall"}]
            set side [dict create]
            foreach other $pins value $vector {
                if {$other ne $pin} {
                    dict set side $other $value
                }
            }
            set key [list $pin $input_edge $output_edge]
            dict lappend arcs $key [dict create side $side vector $vector output $stored]
        }
    }
    set result {}
    foreach key [lsort -command [list ncl::arc_order $pins] [dict keys $arcs]] {
        set sides [dict get $arcs $key]
        lassign $key pin input_edge output_edge
        set sense [expr {$input_edge eq $output_edge ? "positive_unate" : "negative_unate"}]
        lappend result [dict create pin $pin input_edge $input_edge output_edge $output_edge \
            sense $sense sides $sides]
    }
    return $result
}

# Pins in their order, the rising output first
proc ncl::arc_order {pins left right} {
    set left_key [list [lsearch $pins [lindex $left 0]] [expr {[lindex $left 2] eq "rise" ? 0 : 1}]]
    set right_key [list [lsearch $pins [lindex $right 0]] [expr {[lindex $right 2] eq "rise" ? 0 : 1}]]
    foreach a $left_key b $right_key {
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

# Boolean condition of a state over the pins and, where given, the output
proc ncl::condition {name vector {output ""}} {
    set terms {}
    foreach pin [pins $name] value $vector {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    if {$output ne ""} {
        lappend terms [expr {$output ? [ncl::output $name] : "![ncl::output $name]"}]
    }
    join $terms &
}

# Cells of the library
ncl::define knv_th23_1 -inputs {A B C} -threshold 2
ncl::define knv_th22_1 -inputs {A B} -threshold 2
ncl::define knv_th22n_1 -inputs {A B} -threshold 2 -reset RST
ncl::define knv_th34w2_1 -inputs {A B C D} -weights {2 1 1 1} -threshold 3
