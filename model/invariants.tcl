# Invariant checker of NCL traces: hysteresis, completeness of input and mutual exclusion

# A description is a dict, given as it is or as a file that holds it (lines
# that begin with # are comments). Each invariant is present, either with its
# signals or with the reason it does not apply:
#
#   vdd 1.2
#   end 40e-9
#   hysteresis {gates {{output Y inputs {A B} reset RST}}}
#   completeness {groups {{inputs {{a0 a1} {b0 b1}} outputs {{s0 s1}} reset rst}}}
#   exclusion {pairs {{a0 a1} {b0 b1} {s0 s1}}}
#   completeness {reason {a single gate has no rail pairs}}
#
# A wrdata table needs vdd or level (V), and a signal is asserted above level,
# which is vdd/2 unless given. The optional end (s) is the time that every
# signal of the trace must reach, which catches a trace cut at a line end.
# A reset is optional. While it is asserted, and at the times it rises and
# falls, the outputs of its gate or group may change freely.
#
# A VCD gives exact event times. A signal that is x or z before its first 0
# or 1 is de-asserted, and an x or z after that is an error. A wrdata table
# must carry the header line of set wr_vecnames, with or without set
# wr_singlescale, and comment lines that begin with # may precede the header.
# Each signal of a table crosses its level at the time interpolated
# linearly between the two samples around the crossing, and a sample at the
# level is de-asserted. Every signal is de-asserted before its first value.
#
# The changes at one time are applied together before the invariants are
# judged, so an output that falls at the same time as its last input passes.

namespace eval invariants {
    variable invariants {hysteresis completeness exclusion}

    # Why hysteresis does not apply to a majority voter
    variable voter_reason "releasing on two de-asserted inputs is its purpose, because a voter that sets on two asserted copies and releases on two de-asserted copies never lets one wrong copy move Q"
    variable items {hysteresis gates completeness groups exclusion pairs}
    variable units {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
}

if {![namespace exists ::ncl]} {
    source [file join [file dirname [file normalize [info script]]] ncl.tcl]
}

proc invariants::read_text {path what} {
    if {![file isfile $path]} {
        error "the $what $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Description
proc invariants::description {path} {
    set lines {}
    foreach line [split [read_text $path description] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        error "the description $path is not a dict"
    }
    validate $text
}

proc invariants::pair {value where} {
    if {[catch {llength $value} length] || $length != 2} {
        error "the description's $where holds '$value', which is not a pair of rails"
    }
    return $value
}

proc invariants::fields {value where required optional} {
    if {[catch {dict size $value}]} {
        error "the description's $where is not a dict: '$value'"
    }
    foreach key [dict keys $value] {
        if {$key ni [concat $required $optional]} {
            error "the description's $where has an unknown key '$key'"
        }
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            error "the description's $where has no $key"
        }
    }
    foreach key $optional {
        if {![dict exists $value $key]} {
            dict set value $key ""
        }
    }
    return $value
}

# Checks a description and fills in its optional keys
proc invariants::validate {description} {
    variable invariants
    variable items
    if {[catch {dict size $description}]} {
        error "the description is not a dict"
    }
    foreach key [dict keys $description] {
        if {$key ni [concat $invariants {vdd level end}]} {
            error "the description has an unknown key '$key'"
        }
    }
    foreach key {vdd level end} {
        if {![dict exists $description $key] || [dict get $description $key] eq ""} {
            dict set description $key ""
            continue
        }
        set value [dict get $description $key]
        if {![string is double -strict $value] || $value != $value || $value <= 0 || $value == Inf} {
            error "the description's $key is '$value', not a positive number"
        }
    }

    foreach invariant $invariants {
        if {![dict exists $description $invariant]} {
            error "the description does not say whether $invariant applies"
        }
        set entry [dict get $description $invariant]
        set members [dict get $items $invariant]
        if {[catch {dict size $entry}] || [dict size $entry] != 1 || [lindex $entry 0] ni [list reason $members]} {
            error "the description's $invariant must hold either $members or reason"
        }
        if {[dict exists $entry reason]} {
            if {[string trim [dict get $entry reason]] eq ""} {
                error "the description's $invariant gives an empty reason"
            }
            continue
        }
        set values [dict get $entry $members]
        if {[catch {llength $values} length] || $length == 0} {
            error "the description's $invariant has no $members"
        }
        set checked {}
        foreach value $values {
            switch $invariant {
                hysteresis {
                    set gate [fields $value "hysteresis gate" {output inputs} reset]
                    if {[llength [dict get $gate output]] != 1 || [llength [dict get $gate inputs]] == 0
                            || [llength [dict get $gate reset]] > 1} {
                        error "the description's hysteresis gate needs one output, some inputs and at most one reset: '$value'"
                    }
                    lappend checked $gate
                }
                completeness {
                    set group [fields $value "completeness group" {inputs outputs} reset]
                    foreach key {inputs outputs} {
                        if {[llength [dict get $group $key]] == 0} {
                            error "the description's completeness group has no $key"
                        }
                        foreach rails [dict get $group $key] {
                            pair $rails "completeness $key"
                        }
                    }
                    if {[llength [dict get $group reset]] > 1} {
                        error "the description's completeness group has more than one reset"
                    }
                    lappend checked $group
                }
                exclusion {
                    lappend checked [pair $value "exclusion pairs"]
                }
            }
        }
        dict set description $invariant [dict create $members $checked]
    }
    return $description
}

# Signals that the description names, each once
proc invariants::signals {description} {
    set names {}
    if {[dict exists $description hysteresis gates]} {
        foreach gate [dict get $description hysteresis gates] {
            lappend names [dict get $gate output] {*}[dict get $gate inputs] {*}[dict get $gate reset]
        }
    }
    if {[dict exists $description completeness groups]} {
        foreach group [dict get $description completeness groups] {
            lappend names {*}[concat {*}[dict get $group inputs]] {*}[concat {*}[dict get $group outputs]] \
                {*}[dict get $group reset]
        }
    }
    if {[dict exists $description exclusion pairs]} {
        lappend names {*}[concat {*}[dict get $description exclusion pairs]]
    }
    lsort -unique $names
}

# VCD, as a dict of unit (s per tick), vars ({path id size} each), changes
# (id to a list of time and value) and last (the last time)
proc invariants::read_vcd {path text} {
    variable units
    if {[string index $text end] ne "\n"} {
        error "the VCD $path ends inside a line, so it is cut off"
    }
    set scopes {}
    set vars {}
    set sizes [dict create]
    set changes [dict create]
    set unit ""
    set header 1
    set open ""
    set words {}
    set block ""
    set pending ""
    set time ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "the VCD $path line $number"
        foreach word [regexp -all -inline {\S+} $line] {
            # Header commands and body comments run to their $end
            if {$open ne ""} {
                if {$word ne "\$end"} {
                    lappend words $word
                    continue
                }
                switch -- $open {
                    \$timescale {
                        if {![regexp {^(1|10|100)(s|ms|us|ns|ps|fs)$} [join $words ""] -> scale name]} {
                            error "$where: the timescale '$words' is not understood"
                        }
                        set unit [expr {$scale * [dict get $units $name]}]
                    }
                    \$scope {
                        if {[llength $words] != 2} {
                            error "$where: the scope '$words' is not a type and a name"
                        }
                        lappend scopes [lindex $words 1]
                    }
                    \$upscope {
                        if {![llength $scopes]} {
                            error "$where: \$upscope outside any scope"
                        }
                        set scopes [lrange $scopes 0 end-1]
                    }
                    \$var {
                        lassign $words type size id reference
                        if {[llength $words] < 4 || [llength $words] > 5 || ![string is digit -strict $size]} {
                            error "$where: the variable '$words' is not understood"
                        }
                        lappend vars [list [join [concat $scopes [list $reference]] .] $id $size]
                        dict set sizes $id $size
                    }
                    \$enddefinitions {
                        if {$unit eq ""} {
                            error "$where: the header has no timescale"
                        }
                        set header 0
                    }
                }
                set open ""
                continue
            }

            # Identifier of a vector or real value
            if {$pending ne ""} {
                if {![dict exists $sizes $word]} {
                    error "$where: the identifier '$word' is not declared"
                }
                set pending ""
                continue
            }

            if {$header} {
                if {$word ni {$date $version $timescale $scope $upscope $var $comment $enddefinitions}} {
                    error "$where: '$word' is not a header command"
                }
                set open $word
                set words {}
                continue
            }

            switch -glob -- $word {
                \$comment {
                    set open $word
                    set words {}
                }
                \$dumpvars - \$dumpall - \$dumpon - \$dumpoff {
                    if {$block ne ""} {
                        error "$where: $word inside $block"
                    }
                    set block $word
                }
                \$end {
                    if {$block eq ""} {
                        error "$where: \$end outside any block"
                    }
                    set block ""
                }
                #* {
                    if {![regexp {^#(\d+)$} $word -> next]} {
                        error "$where: '$word' is not a time"
                    }
                    scan $next %lld next
                    if {$time ne "" && $next < $time} {
                        error "$where: the time goes back from $time to $next"
                    }
                    set time $next
                }
                default {
                    if {$time eq ""} {
                        error "$where: the value change '$word' comes before the first time"
                    }
                    if {[regexp {^([01xzXZ])(.+)$} $word -> value id]} {
                        if {![dict exists $sizes $id]} {
                            error "$where: the identifier '$id' is not declared"
                        }
                        dict lappend changes $id [list $time [string tolower $value]]
                    } elseif {[regexp {^[bB][01xzXZ]+$} $word] || [regexp {^[rR](.+)$} $word -> real]
                            && [string is double -strict $real]} {
                        set pending $word
                    } else {
                        error "$where: '$word' is not a value change"
                    }
                }
            }
        }
    }
    foreach {state problem} [list $open "inside $open" $header "inside its header" $block "inside $block" \
            $pending "inside the value change '$pending'"] {
        if {$state ne "" && $state ne "0"} {
            error "the VCD $path ends $problem, so it is cut off"
        }
    }
    if {$time eq ""} {
        error "the VCD $path has no time"
    }
    dict create unit $unit vars $vars changes $changes last $time
}

# Events {time value ...} of a named scalar of a VCD, from de-asserted
proc invariants::vcd_events {trace path name} {
    set ids {}
    set paths {}
    foreach var [dict get $trace vars] {
        lassign $var full id size
        if {$full eq $name || [string range $full end-[string length $name] end] eq ".$name"} {
            if {$size != 1} {
                error "the VCD $path holds $full as $size bits, not one"
            }
            lappend ids $id
            lappend paths $full
        }
    }
    set ids [lsort -unique $ids]
    if {[llength $ids] == 0} {
        error "the trace $path has no signal $name"
    }
    if {[llength $ids] > 1} {
        error "the name $name is ambiguous in the VCD $path: [join $paths {, }]"
    }
    set changes {}
    if {[dict exists $trace changes [lindex $ids 0]]} {
        set changes [dict get $trace changes [lindex $ids 0]]
    }

    # The last value at each time counts
    set last [dict create]
    foreach change $changes {
        dict set last [lindex $change 0] [lindex $change 1]
    }
    set events {}
    set state 0
    set known 0
    dict for {time value} $last {
        if {$value in {x z}} {
            if {$known} {
                error "$name is $value at [time_text [expr {$time * [dict get $trace unit]}]] after holding 0 or 1 in the VCD $path"
            }
            continue
        }
        set known 1
        if {$value != $state} {
            lappend events $time $value
            set state $value
        }
    }
    if {!$known} {
        error "$name is never 0 or 1 in the VCD $path"
    }
    return $events
}

# wrdata table, as a dict of each column's header name and its list of
# values, in columns, of the scale column of each value column, in scales,
# and of the earliest last time of any scale column, in last
proc invariants::read_wrdata {path text} {
    if {[string index $text end] ne "\n"} {
        error "the table $path ends inside a line, so it is cut off"
    }
    set lines [split [string range $text 0 end-1] \n]

    # Comment lines that begin with # may precede the header
    set number 1
    while {[string index [lindex $lines 0] 0] eq "#"} {
        set lines [lrange $lines 1 end]
        incr number
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        error "the table $path has no header of vector names that begins with time at line $number"
    }
    set width [llength $header]
    if {$width < 2} {
        error "the table $path has no vector"
    }

    # With set wr_singlescale one time column leads, and without it each
    # vector has a time column of its own
    set scales [dict create]
    if {[lsearch -exact [lrange $header 1 end] time] >= 0} {
        if {$width % 2} {
            error "the table $path has [llength $header] columns, not time and value pairs"
        }
        for {set column 0} {$column < $width} {incr column 2} {
            if {[lindex $header $column] ne "time" || [lindex $header $column+1] eq "time"} {
                error "the table $path has the header '[lindex $lines 0]', which is neither one time column nor time and value pairs"
            }
            dict set scales [expr {$column + 1}] $column
        }
    } else {
        for {set column 1} {$column < $width} {incr column} {
            dict set scales $column 0
        }
    }

    set columns [lrepeat $width {}]
    set rows 0
    foreach line [lrange $lines 1 end] {
        incr rows
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $width} {
            error "the table $path line $number has [llength $row] columns, not $width"
        }
        set column 0
        foreach value $row {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "the table $path line $number holds '$value', which is not a number"
            }
            lset columns $column end+1 $value
            incr column
        }
    }
    if {$rows == 0} {
        error "the table $path has no rows"
    }
    set ends {}
    foreach scale [lsort -unique [dict values $scales]] {
        set previous ""
        foreach time [lindex $columns $scale] {
            if {$previous ne "" && $time < $previous} {
                error "the table $path: time column [expr {$scale + 1}] goes back from $previous to $time"
            }
            set previous $time
        }
        lappend ends $previous
    }
    dict create header $header columns $columns scales $scales last [tcl::mathfunc::min {*}$ends]
}

# Events {time value ...} of a named column of a wrdata table, from
# de-asserted
proc invariants::wrdata_events {trace path name level} {
    set found {}
    set wanted [string tolower $name]
    set column 0
    foreach title [dict get $trace header] {
        if {[dict exists $trace scales $column]
                && [string tolower $title] in [list $wanted "v($wanted)"]} {
            lappend found $column
        }
        incr column
    }
    if {[llength $found] == 0} {
        error "the trace $path has no signal $name"
    }
    if {[llength $found] > 1} {
        error "the name $name is ambiguous in the table $path: columns [join [lmap column $found {expr {$column + 1}}] {, }]"
    }
    set times [lindex [dict get $trace columns] [dict get $trace scales $found]]
    set values [lindex [dict get $trace columns] $found]

    set events {}
    set state 0
    set previous ""
    foreach time $times value $values {
        set asserted [expr {$value > $level}]
        if {$asserted != $state} {
            if {$previous eq ""} {
                set crossing $time
            } else {
                lassign $previous before_time before_value
                set crossing [expr {$before_time + ($before_value - $level) / double($before_value - $value)
                    * ($time - $before_time)}]
            }
            lappend events $crossing $asserted
            set state $asserted
        }
        set previous [list $time $value]
    }
    return $events
}

proc invariants::time_text {seconds} {
    format "%.4f ns" [expr {$seconds * 1e9}]
}

proc invariants::phrase {names} {
    if {[llength $names] < 2} {
        return [lindex $names 0]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc invariants::rails {state pair} {
    lassign $pair zero one
    switch [dict get $state $zero][dict get $state $one] {
        00 { return NULL }
        11 { return both }
        default { return DATA }
    }
}

proc invariants::reset_active {before after reset} {
    expr {$reset ne "" && ([dict get $before $reset] || [dict get $after $reset])}
}

# Judging one time: a sentence naming the first violation, or nothing
proc invariants::judge_hysteresis {entry before after} {
    foreach gate [dict get $entry gates] {
        set output [dict get $gate output]
        if {![dict get $before $output] || [dict get $after $output]} {
            continue
        }
        set reset [dict get $gate reset]
        if {[reset_active $before $after $reset]} {
            continue
        }
        set asserted {}
        foreach input [dict get $gate inputs] {
            if {[dict get $after $input]} {
                lappend asserted $input
            }
        }
        if {[llength $asserted]} {
            set sentence "$output falls while [phrase $asserted] [expr {[llength $asserted] > 1 ? "are" : "is"}] asserted"
            if {$reset ne ""} {
                append sentence " and $reset is de-asserted"
            }
            return $sentence
        }
    }
}

proc invariants::judge_completeness {entry before after} {
    foreach group [dict get $entry groups] {
        if {[reset_active $before $after [dict get $group reset]]} {
            continue
        }
        foreach pair [dict get $group outputs] {
            set was [rails $before $pair]
            set now [rails $after $pair]
            if {$was eq "NULL" && $now ne "NULL"} {
                set action "leaves NULL"
                set wanted DATA
            } elseif {$was ne "NULL" && $now eq "NULL"} {
                set action "returns to NULL"
                set wanted NULL
            } else {
                continue
            }
            set states {}
            foreach input [dict get $group inputs] {
                set state [rails $after $input]
                if {$state ne $wanted} {
                    set name [join $input /]
                    lappend states [expr {$state eq "both" ? "$name has both rails asserted" : "$name is $state"}]
                }
            }
            if {[llength $states]} {
                return "[join $pair /] $action while [phrase $states]"
            }
        }
    }
}

proc invariants::judge_exclusion {entry before after} {
    foreach pair [dict get $entry pairs] {
        if {[rails $after $pair] eq "both"} {
            lassign $pair zero one
            return "$zero and $one are both asserted"
        }
    }
}

# A trace in which an invariant's outputs or rails are never asserted cannot
# show a violation of it, for example a table of a run whose sources failed,
# so such a trace is an error rather than a pass
proc invariants::exercised {description signals path} {
    set asserted [dict create]
    dict for {name events} $signals {
        dict set asserted $name [expr {1 in [lmap {time value} $events {set value}]}]
    }
    set entry [dict get $description hysteresis]
    if {[dict exists $entry gates]} {
        foreach gate [dict get $entry gates] {
            set output [dict get $gate output]
            if {![dict get $asserted $output]} {
                error "the trace $path never asserts $output, so it cannot show hysteresis"
            }
        }
    }
    set entry [dict get $description completeness]
    if {[dict exists $entry groups]} {
        foreach group [dict get $entry groups] {
            foreach pair [dict get $group outputs] {
                lassign $pair zero one
                if {![dict get $asserted $zero] && ![dict get $asserted $one]} {
                    error "the trace $path never takes [join $pair /] out of NULL, so it cannot show completeness"
                }
            }
        }
    }
    set entry [dict get $description exclusion]
    if {[dict exists $entry pairs]} {
        foreach pair [dict get $entry pairs] {
            lassign $pair zero one
            if {![dict get $asserted $zero] && ![dict get $asserted $one]} {
                error "the trace $path never asserts a rail of [join $pair /], so it cannot show mutual exclusion"
            }
        }
    }
}

# Result of each invariant: none, {violation SECONDS SENTENCE} or
# {not_applicable REASON}
proc invariants::check {path description} {
    variable invariants
    set description [validate $description]
    set text [read_text $path trace]
    if {[string trim $text] eq ""} {
        error "the trace $path is empty"
    }
    set names [signals $description]

    set signals [dict create]
    if {[string index [string trimleft $text] 0] eq "\$"} {
        set trace [read_vcd $path $text]
        set unit [dict get $trace unit]
        foreach name $names {
            dict set signals $name [vcd_events $trace $path $name]
        }
    } else {
        set unit 1
        set level [dict get $description level]
        if {$level eq ""} {
            if {[dict get $description vdd] eq ""} {
                error "the description gives neither vdd nor level, which the table $path needs"
            }
            set level [expr {[dict get $description vdd] / 2.0}]
        }
        set trace [read_wrdata $path $text]
        foreach name $names {
            dict set signals $name [wrdata_events $trace $path $name $level]
        }
    }
    set end [dict get $description end]
    if {$end ne ""} {
        set reached [expr {[dict get $trace last] * $unit}]
        if {$reached < $end * (1 - 1e-9)} {
            error "the trace $path ends at [time_text $reached], before [time_text $end]"
        }
    }

    set result [dict create]
    set open {}
    foreach invariant $invariants {
        set entry [dict get $description $invariant]
        if {[dict exists $entry reason]} {
            dict set result $invariant [list not_applicable [dict get $entry reason]]
        } else {
            dict set result $invariant none
            lappend open $invariant
        }
    }
    exercised $description $signals $path

    set timeline {}
    dict for {name events} $signals {
        foreach {time value} $events {
            lappend timeline [list $time $name $value]
        }
    }
    set timeline [lsort -real -index 0 $timeline]

    set state [dict create]
    foreach name $names {
        dict set state $name 0
    }
    set count [llength $timeline]
    set index 0
    while {$index < $count && [llength $open]} {
        set time [lindex $timeline $index 0]
        set before $state
        while {$index < $count && [lindex $timeline $index 0] == $time} {
            dict set state {*}[lrange [lindex $timeline $index] 1 2]
            incr index
        }
        foreach invariant $open {
            set sentence [judge_$invariant [dict get $description $invariant] $before $state]
            if {$sentence ne ""} {
                dict set result $invariant [list violation [expr {$time * $unit}] $sentence]
                set open [lsearch -all -inline -not -exact $open $invariant]
            }
        }
    }
    return $result
}

# Description of one cell's walk, from the model
proc invariants::gate_description {cell {end ""}} {
    variable voter_reason
    set model [ncl::cell $cell]
    if {[dict get $model kind] eq "composite"} {
        return [composite_description $cell $end]
    }
    if {[dict get $model kind] eq "majority"} {
        set hysteresis [dict create reason $voter_reason]
    } else {
        set gate [dict create output [ncl::output $cell] inputs [dict get $model inputs]]
        if {[dict get $model reset] ne ""} {
            dict set gate reset [dict get $model reset]
        }
        set hysteresis [dict create gates [list $gate]]
    }
    set single [dict create reason "a single gate has no rail pairs"]
    set description [dict create hysteresis $hysteresis completeness $single exclusion $single]
    if {$end ne ""} {
        dict set description end $end
    }
    return $description
}

# Description of a composite cell at its ports. Each stored node whose
# copies are threshold gates keeps their hysteresis over the copies' inputs.
# Each legal pair of inputs is a dual-rail input, and the nodes that its two
# rails set form the dual-rail output that completeness judges against it.
proc invariants::composite_description {cell {end ""}} {
    set model [ncl::cell $cell]
    set reset [dict get $model reset]
    set gates {}
    set rails [dict create]
    foreach node [ncl::nodes $cell] {
        set copies {}
        dict for {net held} [dict get $model holds] {
            if {$held eq $node} {
                lappend copies $net
            }
        }
        set inputs ""
        foreach gate [dict get $model gates] {
            if {[dict get $gate net] ni $copies} {
                continue
            }
            set type [dict get $gate type]
            set reads [dict get $gate reads]
            set count [llength [ncl::data_pins $type]]
            set data [lrange $reads 0 $count-1]
            set resets [lrange $reads $count end]
            if {[ncl::kind $type] ne "threshold" || ($inputs ne "" && $data ne $inputs)
                    || ([llength $resets] && $resets ne [list $reset])} {
                error "$cell: the copies of $node are no threshold gates on the same inputs and the cell's reset"
            }
            set inputs $data
        }
        set entry [dict create output $node inputs $inputs]
        if {$reset ne ""} {
            dict set entry reset $reset
        }
        lappend gates $entry
        foreach input $inputs {
            dict lappend rails $input $node
        }
    }
    set hysteresis [dict create gates $gates]

    set inputs {}
    set outputs {}
    foreach pair [dict get $model legal] {
        set nodes {}
        foreach rail $pair {
            if {![dict exists $rails $rail] || [llength [dict get $rails $rail]] != 1} {
                error "$cell: rail $rail of the pair [join $pair /] sets no single node"
            }
            lappend nodes [dict get $rails $rail]
        }
        lappend inputs $pair
        lappend outputs $nodes
    }
    if {[llength $inputs]} {
        set group [dict create inputs $inputs outputs $outputs]
        if {$reset ne ""} {
            dict set group reset $reset
        }
        set completeness [dict create groups [list $group]]
        set exclusion [dict create pairs [concat $inputs $outputs]]
    } else {
        set completeness [dict create reason "the cell has no legal pair of inputs"]
        set exclusion $completeness
    }
    set description [dict create hysteresis $hysteresis completeness $completeness exclusion $exclusion]
    if {$end ne ""} {
        dict set description end $end
    }
    return $description
}

# One line for each invariant
proc invariants::lines {result} {
    set lines {}
    dict for {invariant outcome} $result {
        switch [lindex $outcome 0] {
            none {
                lappend lines "$invariant: none"
            }
            not_applicable {
                lappend lines "$invariant: does not apply: [lindex $outcome 1]"
            }
            violation {
                lappend lines "$invariant: violation at [time_text [lindex $outcome 1]]: [lindex $outcome 2]"
            }
        }
    }
    return $lines
}

# Exit code 0 when no invariant is violated, 1 on a violation, 2 on an error
proc invariants::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh model/invariants.tcl TRACE DESCRIPTION"
        return 2
    }
    lassign $arguments trace path
    if {[catch {check $trace [description $path]} result]} {
        puts stderr "invariants: error: $result"
        return 2
    }
    set code 0
    foreach line [lines $result] {
        puts $line
    }
    dict for {invariant outcome} $result {
        if {[lindex $outcome 0] eq "violation"} {
            set code 1
        }
    }
    return $code
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [invariants::main $::argv]
}
