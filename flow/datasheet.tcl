# Datasheet of one cell from the model, the LEF, the Liberty of every corner and a composite cell's layout

namespace eval datasheet {
    variable flow [file dirname [file normalize [info script]]]
    variable root [file dirname $flow]

    # Loads of the delay tables (pF), besides the template's nominal load
    variable loads {0.001 0.0234 0.0648}
}

source [file join $datasheet::root model ncl.tcl]
source [file join $datasheet::root flow checks.tcl]
source [file join $datasheet::root flow liberty_reader.tcl]
source [file join $datasheet::root flow library.tcl]

proc datasheet::words {number} {
    set names {zero one two three four five six seven eight nine}
    expr {$number < [llength $names] ? [lindex $names $number] : $number}
}

proc datasheet::series {items} {
    if {[llength $items] <= 2} {
        return [join $items " and "]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc datasheet::description {cell} {
    set model [ncl::cell $cell]
    set inputs [dict get $model inputs]
    set threshold [dict get $model threshold]
    set weights [dict get $model weights]
    set output [ncl::output $cell]
    set weighted [expr {[lsort -unique $weights] ne "1"}]
    if {$weighted} {
        set text "$output is asserted once the weighted count of the asserted inputs\
            [series $inputs] reaches [words $threshold]"
    } elseif {$threshold == [llength $inputs] && $threshold == 2} {
        set text "$output is asserted once both inputs [series $inputs] are asserted"
    } elseif {$threshold == [llength $inputs]} {
        set text "$output is asserted once all [words $threshold] inputs [series $inputs] are asserted"
    } else {
        set text "$output is asserted once at least [words $threshold] of the\
            [words [llength $inputs]] inputs [series $inputs] are asserted"
    }
    if {[ncl::has_state $cell]} {
        append text ", and it stays asserted until every input is de-asserted\
            again. In between the gate holds its output, which is its hysteresis."
    } else {
        append text ", and de-asserted otherwise."
    }
    if {$weighted} {
        set counts {}
        foreach weight [lsort -integer -decreasing -unique $weights] {
            set named {}
            foreach input $inputs other $weights {
                if {$other == $weight} {
                    lappend named $input
                }
            }
            lappend counts "[series $named] [times $weight [llength $named]]"
        }
        append text " In that count [series $counts], so the smallest sets of\
            asserted inputs that assert $output are [series [set_terms $cell]]."
    }
    if {[dict get $model reset] ne ""} {
        append text " [dict get $model reset] forces $output low while it is high."
    }
    regsub -all {\s+} $text " " text
    return $text
}

# How often an input of a weight counts, for one input or several
proc datasheet::times {weight count} {
    set verb [expr {$count == 1 ? "counts" : "count"}]
    switch -- $weight {
        1 { return "$verb once[expr {$count > 1 ? " each" : ""}]" }
        2 { return "$verb twice" }
        default { return "$verb [words $weight] times" }
    }
}

# Smallest sets of asserted data inputs that assert the output, each as a
# term such as A&B, those with the first inputs first
proc datasheet::set_terms {cell} {
    set data [llength [ncl::data_pins $cell]]
    set threshold [dict get [ncl::cell $cell] threshold]
    set terms {}
    foreach vector [ncl::vectors $cell] {
        if {[ncl::reset_value $cell $vector] || [ncl::count $cell $vector] < $threshold} {
            continue
        }
        set smallest 1
        for {set index 0} {$index < $data} {incr index} {
            if {[lindex $vector $index] && [ncl::count $cell [ncl::flip $vector $index]] >= $threshold} {
                set smallest 0
            }
        }
        if {$smallest} {
            set names {}
            foreach pin [ncl::data_pins $cell] value $vector {
                if {$value} {
                    lappend names $pin
                }
            }
            lappend terms [join $names &]
        }
    }
    return [lreverse $terms]
}

# Data inputs whose falling edge races the release of the reset: the inputs
# assert the output as RST falls, and the input's fall leaves a state that
# holds the output. Each is a pair of the input and the other asserted ones.
proc datasheet::release_races {cell} {
    set data [ncl::data_pins $cell]
    set races {}
    foreach vector [ncl::vectors $cell] {
        if {[ncl::reset_value $cell $vector] || ![ncl::next $cell $vector 0]} {
            continue
        }
        for {set index 0} {$index < [llength $data]} {incr index} {
            if {![lindex $vector $index]} {
                continue
            }
            set after [ncl::flip $vector $index]
            if {[ncl::next $cell $after 0] == 0 && [ncl::next $cell $after 1] == 1} {
                set others {}
                foreach pin $data value $vector {
                    if {$value && $pin ne [lindex $data $index]} {
                        lappend others $pin
                    }
                }
                lappend races [list [lindex $data $index] $others]
            }
        }
    }
    return $races
}

# Reset section: release, the races of the release, and the reset's delay,
# transition and energy
proc datasheet::reset_lines {cell groups names slew table_loads nominal_load} {
    set reset [dict get [ncl::cell $cell] reset]
    set output [ncl::output $cell]
    set data [ncl::data_pins $cell]
    set lines [list "## Reset" ""]
    lappend lines "$reset is active high and holds $output low whatever [series $data] do.\
        When $reset falls, the gate goes on from $output low, so $output rises if\
        [join [set_terms $cell] { or }] holds and stays low otherwise." ""

    set races [release_races $cell]
    if {[llength $races]} {
        set cases [lmap race $races {
            lassign $race pin others
            string cat "$pin falls while [series $others] " [expr {[llength $others] == 1 ? "is" : "are"}] " asserted"
        }]
        set text "$reset must not fall at the same time as [join $cases {, or as }].\
            Released first, $reset lets $output rise, and the hysteresis keeps it high after the fall.\
            Released after the fall, it leaves $output low. In between, $output can end at either level\
            after a runt pulse. The window grows with the load on $output, because $output drives the hold\
            devices, so the Liberty carries no recovery or removal constraint for it. It cannot arise while\
            the data inputs stay de-asserted with $reset high."
        regsub -all {\s+} $text " " text
        lappend lines $text ""
    }

    lappend lines [format "Delays and transitions from %s at an input slew of %s ps, each in the slowest state of %s." \
        $reset [picoseconds $slew] [series $data]] ""
    set load_header [lmap load $table_loads {format "%s fF" [format %g [expr {$load * 1000.0}]]}]
    set edges [list "$reset rise, $output fall" fall "$reset fall, $output rise" rise]
    foreach {title kind} {Delay cell Transition transition} {
        lappend lines "### Reset [string tolower $title] (ps)" ""
        lappend lines [row [concat {Corner Edges} $load_header]] [rule [expr {[llength $table_loads] + 2}]]
        foreach name $names {
            foreach {label edge} $edges {
                set table_kind [expr {$kind eq "cell" ? "cell_$edge" : "${edge}_transition"}]
                set cells [list $name $label]
                foreach load $table_loads {
                    lassign [worst [dict get $groups $name] $cell [list $reset] $table_kind $slew $load] value
                    lappend cells [picoseconds $value]
                }
                lappend lines [row $cells]
            }
        }
        lappend lines ""
    }

    lappend lines "### Reset energy (fJ)" ""
    lappend lines [format "Internal energy of the edges of %s that %s makes, in fJ, at an input slew of %s ps and a load of %s fF." \
        $output $reset [picoseconds $slew] [format %g [expr {$nominal_load * 1000.0}]]] ""
    lappend lines [row [list Corner "$output rise" "$output fall"]] [rule 3]
    foreach name $names {
        set cells [list $name]
        foreach edge {rise fall} {
            lassign [worst [dict get $groups $name] $cell [list $reset] ${edge}_power $slew $nominal_load] value
            lappend cells [femto $value]
        }
        lappend lines [row $cells]
    }
    return $lines
}

# Libraries of every corner, each checked against its corner's voltage and
# temperature, so that a file of another corner is never taken
proc datasheet::libraries {folder corners} {
    set libraries [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set path [file join $folder knevra_$name.lib]
        set library [libreader::read $path]
        if {[lindex [dict get $library args] 0] ne "knevra_$name"} {
            error "$path holds the library [lindex [dict get $library args] 0], not knevra_$name"
        }
        foreach {attribute key} {nom_voltage vdd nom_temperature temp} {
            set value [libreader::number $library $attribute]
            if {abs($value - [dict get $corner $key]) > 1e-9} {
                error "$path has $attribute $value, and the corner $name has $key [dict get $corner $key]"
            }
        }
        dict set libraries $name $library
    }
    return $libraries
}

# Greatest value over some input pins of one table kind at one point, with
# the pin that gives it (the first pin on a tie), on the cell's only output
# unless another is given
proc datasheet::worst {cell_group cell pins kind slew load {output ""}} {
    if {$output eq ""} {
        set output [ncl::output $cell]
    }
    set type [expr {[string match *_power $kind] ? "internal_power" : "timing"}]
    set best ""
    set best_pin ""
    foreach pin $pins {
        set group [libreader::related $cell_group $output $type $pin]
        if {[catch {libreader::lookup [libreader::table [libreader::group $group $kind]] $slew $load} value]} {
            error "cell $cell, pin $pin: $value"
        }
        if {$best eq "" || $value > $best} {
            set best $value
            set best_pin $pin
        }
    }
    list $best $best_pin
}

# Mean, least and greatest leakage with the states of the least and greatest
proc datasheet::leakage {cell_group} {
    set groups [libreader::groups $cell_group leakage_power]
    if {![llength $groups]} {
        error "cell [lindex [dict get $cell_group args] 0] has no leakage_power"
    }
    set sum 0.0
    set least ""
    set greatest ""
    foreach group $groups {
        set value [libreader::number $group value]
        set when [libreader::attribute $group when]
        set sum [expr {$sum + $value}]
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $when]
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value $when]
        }
    }
    list [expr {$sum / [llength $groups]}] $least $greatest
}

# Leakage section, one row for each corner
proc datasheet::leakage_lines {groups names} {
    set lines [list "## Leakage" ""]
    lappend lines "Leakage in pW over the stable states of the cell, with the state of the least and the greatest."
    lappend lines ""
    lappend lines [row {Corner Mean Least Greatest}] [rule 4]
    foreach name $names {
        lassign [leakage [dict get $groups $name]] mean least greatest
        lappend lines [row [list $name [format %.1f $mean] \
            [format "%.1f (%s)" {*}$least] [format "%.1f (%s)" {*}$greatest]]]
    }
    return $lines
}

proc datasheet::row {cells} {
    return "| [join $cells { | }] |"
}

proc datasheet::rule {count} {
    return "|[string repeat ---| $count]"
}

proc datasheet::picoseconds {value} {
    format %.1f [expr {$value * 1000.0}]
}

proc datasheet::femto {value} {
    format %.2f [expr {$value * 1000.0}]
}

# Text of the datasheet. Options: -lib folder of the Liberty files, -lef
# and -layout folders, -template and -limits file, each relative to the root
# by default. Only a composite cell's datasheet reads its layout, for its
# taps.
proc datasheet::text {cell args} {
    variable root
    variable loads
    set options [dict create \
        -lib [file join $root build lib] \
        -lef [file join $root lef] \
        -layout [file join $root cells] \
        -template [file join $root template.tcl] \
        -limits [file join $root signoff knevra.limits.toml]]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    if {$cell ni [ncl::cells]} {
        error "the model has no cell $cell"
    }

    load_template [dict get $options -template] template
    foreach key {nominal_slew_ns nominal_load_pf site_width} {
        if {![libreader::finite $template($key)] || $template($key) <= 0} {
            error "the template's $key is '$template($key)', which is no positive number"
        }
    }
    set slew $template(nominal_slew_ns)
    set nominal_load $template(nominal_load_pf)
    set table_loads [lsort -real -unique [concat $loads [list $nominal_load]]]

    set corners [corners::read [dict get $options -limits]]
    set libraries [libraries [dict get $options -lib] $corners]
    set names [lmap corner $corners {dict get $corner name}]
    lassign [library::size [file join [dict get $options -lef] $cell.lef] $cell] width height
    set sites [expr {round($width / $template(site_width))}]

    set groups [dict create]
    dict for {name library} $libraries {
        dict set groups $name [libreader::cell $library $cell]
    }
    if {[ncl::kind $cell] eq "composite"} {
        foreach key {tap_cell_width tap_max_distance} {
            if {![libreader::finite $template($key)] || $template($key) <= 0} {
                error "the template's $key is '$template($key)', which is no positive number"
            }
        }
        return [composite_text $cell [dict create options $options groups $groups names $names \
            slew $slew nominal_load $nominal_load table_loads $table_loads width $width height $height \
            sites $sites tap_cell $template(tap_cell) tap_width $template(tap_cell_width) \
            tie_distance $template(tap_max_distance)]]
    }
    set output [ncl::output $cell]
    set pins [ncl::pins $cell]
    set data [ncl::data_pins $cell]
    set reset [dict get [ncl::cell $cell] reset]

    set lines [list "<!-- Generated by flow/datasheet.tcl from model/ncl.tcl, lef/$cell.lef and the Liberty of every corner. Do not edit. -->"]
    lappend lines "# $cell" ""
    lappend lines [description $cell] ""
    if {[ncl::kind $cell] eq "majority"} {
        lappend lines [voter_text $cell] ""
    }

    # Function
    lappend lines "## Function" ""
    lappend lines [row [concat $pins [list $output]]] [rule [expr {[llength $pins] + 1}]]
    foreach entry [ncl::table $cell] {
        lassign $entry vector low high
        if {[ncl::reset_value $cell $vector]} {
            continue
        }
        if {$low == $high} {
            set next $low
        } elseif {$low == 0 && $high == 1} {
            set next held
        } else {
            error "the model of $cell inverts its stored output for inputs $vector"
        }
        lappend lines [row [concat $vector [list $next]]]
    }
    if {$reset ne ""} {
        lappend lines [row [concat [lrepeat [llength $data] any] [list 1 [ncl::reset_level $cell]]]]
    }
    lappend lines ""

    # Pins
    lappend lines "## Pins" ""
    lappend lines "The input capacitance is the mean of the rising and the falling capacitance in the Liberty of each corner."
    lappend lines ""
    set header [list Pin Direction]
    foreach name $names {
        lappend header "$name (fF)"
    }
    lappend lines [row $header] [rule [llength $header]]
    foreach pin $pins {
        set cells [list $pin input]
        foreach name $names {
            lappend cells [femto [libreader::number [libreader::group [dict get $groups $name] pin $pin] capacitance]]
        }
        lappend lines [row $cells]
    }
    lappend lines [row [concat [list $output output] [lrepeat [llength $names] ""]]] ""

    # Size
    lappend lines "## Size" ""
    lappend lines [format "The cell is %.2f \u00b5m wide (%d sites) and %.2f \u00b5m high, %.2f \u00b5m\u00b2 in all." \
        $width $sites $height [expr {$width * $height}]]
    lappend lines ""

    # Timing
    lappend lines "## Timing" ""
    set over "the input pins"
    if {$reset ne ""} {
        set over "the data inputs [series $data]"
    }
    lappend lines [format "Delays run from 50%% of the input to 50%% of %s, and transitions from 20%% to 80%%,\
        with an input slew of %s ps. Each figure is the largest over %s, and the pin that gives it is named in parentheses." \
        $output [picoseconds $slew] $over]
    if {$reset ne ""} {
        lappend lines "" "$reset has its own tables under Reset."
    }
    lappend lines ""
    set load_header [lmap load $table_loads {format "%s fF" [format %g [expr {$load * 1000.0}]]}]
    foreach {title kind} {Delay cell Transition transition} {
        lappend lines "### $title (ps)" ""
        lappend lines [row [concat [list Corner "Edge of $output"] $load_header]] \
            [rule [expr {[llength $table_loads] + 2}]]
        foreach name $names {
            foreach edge {rise fall} {
                set table_kind [expr {$kind eq "cell" ? "cell_$edge" : "${edge}_transition"}]
                set cells [list $name $edge]
                foreach load $table_loads {
                    lassign [worst [dict get $groups $name] $cell $data $table_kind $slew $load] value pin
                    lappend cells "[picoseconds $value] ($pin)"
                }
                lappend lines [row $cells]
            }
        }
        lappend lines ""
    }

    # Energy
    lappend lines "## Energy" ""
    lappend lines [format "Internal energy of one edge of %s, in fJ, at an input slew of %s ps and a load of %s fF.\
        The energy that charges the load is left out, and each figure is the largest over %s." \
        $output [picoseconds $slew] [format %g [expr {$nominal_load * 1000.0}]] $over]
    lappend lines ""
    lappend lines [row [list Corner "$output rise" "$output fall"]] [rule 3]
    foreach name $names {
        set cells [list $name]
        foreach edge {rise fall} {
            lassign [worst [dict get $groups $name] $cell $data ${edge}_power $slew $nominal_load] value pin
            lappend cells "[femto $value] ($pin)"
        }
        lappend lines [row $cells]
    }
    lappend lines ""

    lappend lines {*}[leakage_lines $groups $names]

    if {$reset ne ""} {
        lappend lines "" {*}[reset_lines $cell $groups $names $slew $table_loads $nominal_load]
    }
    return "[join $lines \n]\n"
}

# Voter paragraph of a majority gate, with the composite cells that use it
proc datasheet::voter_text {cell} {
    set output [ncl::output $cell]
    set users {}
    foreach other [ncl::cells] {
        if {[ncl::kind $other] ne "composite"} {
            continue
        }
        foreach gate [dict get [ncl::cell $other] gates] {
            if {[dict get $gate type] eq $cell && $other ni $users} {
                lappend users $other
            }
        }
    }
    set text "Unlike the threshold gates, $cell has no hysteresis and holds no state."
    if {[llength $users]} {
        append text " It is the voter of [series $users], where it reads the three copies of one rail."
    }
    append text " A TH23 voter would release only once all three copies are de-asserted, so one copy\
        that stays asserted through NULL, stuck or upset, would hold the voted rail in DATA and stall\
        the handshake. The majority gate sets on two asserted copies and releases on two de-asserted\
        ones, so one wrong copy in either direction never moves $output. An upset of the voter itself\
        lasts only as long as the strike, because there is no state to flip."
    regsub -all {\s+} $text " " text
    return $text
}

# Level of each node that a vector leaves from every stored level, as 0, 1
# or held
proc datasheet::node_levels {cell vector} {
    set nodes [ncl::nodes $cell]
    set states [ncl::combinations [llength $nodes]]
    set nexts [lmap state $states {ncl::next $cell $vector $state}]
    set levels {}
    for {set index 0} {$index < [llength $nodes]} {incr index} {
        set values [lmap next $nexts {lindex $next $index}]
        if {[llength [lsort -unique $values]] == 1} {
            lappend levels [lindex $values 0]
        } elseif {$values eq [lmap state $states {lindex $state $index}]} {
            lappend levels held
        } else {
            error "the model of $cell gives [lindex $nodes $index] no level of its own for inputs $vector"
        }
    }
    return $levels
}

# Gates of a composite cell, each a dict of net, type and reads
proc datasheet::gates {cell} {
    dict get [ncl::cell $cell] gates
}

# Connections of a gate of the model as "A on D0" phrases
proc datasheet::connections {gate} {
    lmap pin [ncl::pins [dict get $gate type]] net [dict get $gate reads] {
        string cat $pin " on " $net
    }
}

# Sentences on how the gates make up the cell: each voter with the copies
# that it votes, then every other gate
proc datasheet::composition {cell} {
    set gates [gates $cell]
    set copies {}
    set sentences {}
    foreach gate $gates {
        set type [dict get $gate type]
        if {$type ni [ncl::cells] || [ncl::kind $type] ne "majority"} {
            continue
        }
        set voted [lmap read [dict get $gate reads] {
            set found ""
            foreach other $gates {
                if {[dict get $other net] eq $read} {
                    set found $other
                }
            }
            if {$found eq ""} {
                break
            }
            set found
        }]
        set types [lsort -unique [lmap other $voted {dict get $other type}]]
        set wirings [lsort -unique [lmap other $voted {connections $other}]]
        if {[llength $voted] != [llength [dict get $gate reads]] || [llength $types] != 1
                || [llength $wirings] != 1} {
            continue
        }
        lappend sentences "[dict get $gate net] is the majority of the [words [llength $voted]] $types copies\
            [series [lmap other $voted {dict get $other net}]], each with [series [lindex $wirings 0]]."
        lappend copies {*}[lmap other $voted {dict get $other net}] [dict get $gate net]
    }
    foreach gate $gates {
        set net [dict get $gate net]
        if {$net in $copies} {
            continue
        }
        set type [dict get $gate type]
        if {$type in [ncl::cells]} {
            lappend sentences "$net is a $type with [series [connections $gate]]."
        } else {
            lappend sentences "$net is the [string toupper $type] of [series [dict get $gate reads]]."
        }
    }
    return $sentences
}

# Meaning of each pin of a composite cell from its part in the model
proc datasheet::meanings {cell} {
    set reset [dict get [ncl::cell $cell] reset]
    set pairs [dict get [ncl::cell $cell] legal]
    set completion [dict get [ncl::cell $cell] completion]
    set meanings [dict create]
    foreach pin [ncl::data_pins $cell] {
        dict set meanings $pin "request from the stage after, high for DATA and low for NULL"
        foreach pair $pairs {
            set rail [lsearch -exact $pair $pin]
            if {$rail >= 0} {
                dict set meanings $pin "rail $rail of the data from the stage before"
            }
        }
    }
    if {$reset ne ""} {
        dict set meanings $reset "reset to NULL, active high"
    }
    foreach output [ncl::outputs $cell] {
        if {$output eq $completion} {
            dict set meanings $output "completion, high while [series [ncl::nodes $cell]] are low"
            continue
        }
        dict set meanings $output ""
        foreach gate [gates $cell] {
            if {[dict get $gate net] ne $output} {
                continue
            }
            foreach read [dict get $gate reads] {
                foreach other [gates $cell] {
                    if {[dict get $other net] ne $read} {
                        continue
                    }
                    foreach net [dict get $other reads] {
                        foreach pair $pairs {
                            set rail [lsearch -exact $pair $net]
                            if {$rail >= 0} {
                                dict set meanings $output "voted rail $rail of the data"
                            }
                        }
                    }
                }
            }
        }
    }
    return $meanings
}

# Release races of the gates inside a composite cell, each as a pair of the
# falling input and the asserted ones, by the nets of the cell
proc datasheet::gate_races {cell} {
    set races {}
    foreach gate [gates $cell] {
        set type [dict get $gate type]
        if {$type ni [ncl::cells] || [dict get [ncl::cell $type] reset] eq ""} {
            continue
        }
        set nets [dict create]
        foreach pin [ncl::pins $type] net [dict get $gate reads] {
            dict set nets $pin $net
        }
        foreach race [release_races $type] {
            lassign $race pin others
            set race [list [dict get $nets $pin] [lmap other $others {dict get $nets $other}]]
            if {$race ni $races} {
                lappend races $race
            }
        }
    }
    return $races
}

# Reset section of a composite cell: levels under reset, the condition on
# the data rails with the races it excludes, then RST's tables
proc datasheet::composite_reset_lines {cell groups names slew table_loads nominal_load} {
    set reset [dict get [ncl::cell $cell] reset]
    set pins [ncl::pins $cell]
    set outputs [ncl::outputs $cell]
    set data [ncl::data_pins $cell]
    set lines [list "## Reset" ""]

    # Levels under reset
    set levels {}
    foreach vector [ncl::vectors $cell] {
        if {![lindex $vector [lsearch -exact $pins $reset]]} {
            continue
        }
        foreach state [ncl::combinations [llength [ncl::nodes $cell]]] {
            lappend levels [ncl::values $cell $vector $state]
        }
    }
    set levels [lsort -unique $levels]
    if {[llength $levels] != 1} {
        error "the model of $cell does not give one level to each output while $reset is high"
    }
    set low {}
    set high {}
    foreach output $outputs level [lindex $levels 0] {
        lappend [expr {$level ? "high" : "low"}] $output
    }
    set text "$reset is active high. While it is high"
    if {[llength $low]} {
        append text " [series $low] [expr {[llength $low] == 1 ? "is" : "are"}] low"
    }
    if {[llength $high]} {
        append text "[expr {[llength $low] ? " and" : ""}] [series $high] [expr {[llength $high] == 1 ? "is" : "are"}] high"
    }
    lappend lines "$text, whatever [series $data] do." ""

    # The data rails stay NULL
    set rails [concat {*}[dict get [ncl::cell $cell] legal]]
    set races [gate_races $cell]
    foreach race $races {
        lassign $race pin others
        set held 0
        foreach net [concat [list $pin] $others] {
            if {$net in $rails} {
                set held 1
            }
        }
        if {!$held} {
            error "the release race of $pin with [series $others] of $cell needs no data rail"
        }
    }
    set text "[series $rails] must stay NULL while $reset is high."
    if {[llength $races]} {
        set falls [dict create]
        foreach race $races {
            lassign $race pin others
            dict lappend falls $pin {*}$others
        }
        set cases {}
        foreach pin $pins {
            if {[dict exists $falls $pin]} {
                set others [lsort -command [list datasheet::pin_order $pins] -unique [dict get $falls $pin]]
                lappend cases "$pin falls while [join $others { or }] is asserted"
            }
        }
        set types [lsort -unique [lmap gate [gates $cell] {
            set type [dict get $gate type]
            if {$type ni [ncl::cells] || [dict get [ncl::cell $type] reset] eq ""} {
                continue
            }
            set type
        }]]
        append text " Every copy is a [series $types], whose own datasheet describes how its release\
            races a data input, so $reset must not fall at the same time as [join $cases {, or as }].\
            A copy can come out of such a race high, and where two copies of a rail do, the cell\
            leaves reset holding DATA. With [series $rails] NULL at the release no copy can rise,\
            whatever the other inputs do, and no race can arise."
    }
    set constraints [reset_constraints [dict get $groups [lindex $names 0]] $reset]
    if {[llength $constraints]} {
        append text " The Liberty carries the [series $constraints] [expr {[llength $constraints] == 1 ? "constraint" : "constraints"}] of $reset."
    } else {
        append text " The Liberty carries no recovery or removal constraint for $reset."
    }
    regsub -all {\s+} $text " " text
    lappend lines $text ""

    # Edges of the release, which need a data rail asserted
    set releases {}
    set asserted 1
    foreach arc [ncl::arcs $cell] {
        if {[dict get $arc pin] ne $reset || [dict get $arc input_edge] ne "fall"} {
            continue
        }
        lappend releases [dict get $arc related_output]
        foreach side [dict get $arc sides] {
            set vector [dict get $side vector]
            set any 0
            foreach rail $rails {
                set any [expr {$any || [lindex $vector [lsearch -exact $pins $rail]]}]
            }
            set asserted [expr {$asserted && $any}]
        }
    }
    if {[llength $releases] && $asserted} {
        set releases [lsort -command [list datasheet::pin_order $outputs] -unique $releases]
        lappend lines "The fall of $reset moves [series $releases] only while [join $rails { or }] is asserted,\
            which the condition above forbids. Its tables below describe that release." ""
    }

    # RST's own arcs
    set rows {}
    foreach input_edge {rise fall} {
        foreach output $outputs {
            foreach output_edge {rise fall} {
                set group [libreader::related [dict get $groups [lindex $names 0]] $output timing $reset]
                set sense [libreader::attribute $group timing_sense]
                set moves [expr {$sense eq "positive_unate" ? $input_edge eq $output_edge : $input_edge ne $output_edge}]
                if {$moves && [llength [libreader::groups $group cell_$output_edge]]} {
                    lappend rows [list $output $input_edge $output_edge]
                }
            }
        }
    }
    lappend lines [format "Delays and transitions from %s at an input slew of %s ps, each in the slowest state of %s." \
        $reset [picoseconds $slew] [series $data]] ""
    set load_header [lmap load $table_loads {format "%s fF" [format %g [expr {$load * 1000.0}]]}]
    foreach {title kind} {Delay cell Transition transition} {
        lappend lines "### Reset [string tolower $title] (ps)" ""
        lappend lines [row [concat {Corner Edges} $load_header]] [rule [expr {[llength $table_loads] + 2}]]
        foreach name $names {
            foreach entry $rows {
                lassign $entry output input_edge output_edge
                set table_kind [expr {$kind eq "cell" ? "cell_$output_edge" : "${output_edge}_transition"}]
                set cells [list $name "$reset $input_edge, $output $output_edge"]
                foreach load $table_loads {
                    lassign [worst [dict get $groups $name] $cell [list $reset] $table_kind $slew $load $output] value
                    lappend cells [picoseconds $value]
                }
                lappend lines [row $cells]
            }
        }
        lappend lines ""
    }

    lappend lines "### Reset energy (fJ)" ""
    lappend lines [format "Internal energy of the output edges that %s makes, in fJ, at an input slew of %s ps and a load of %s fF." \
        $reset [picoseconds $slew] [format %g [expr {$nominal_load * 1000.0}]]] ""
    lappend lines [row [concat [list Corner] [lmap entry $rows {
        lassign $entry output input_edge output_edge
        string cat "$reset $input_edge, $output $output_edge"
    }]]] [rule [expr {[llength $rows] + 1}]]
    foreach name $names {
        set cells [list $name]
        foreach entry $rows {
            lassign $entry output input_edge output_edge
            lassign [worst [dict get $groups $name] $cell [list $reset] ${output_edge}_power $slew $nominal_load $output] value
            lappend cells [femto $value]
        }
        lappend lines [row $cells]
    }
    return $lines
}

# Recovery and removal groups of a pin, each as its timing type and the
# pin it is related to
proc datasheet::reset_constraints {cell_group pin} {
    set constraints {}
    foreach group [libreader::groups [libreader::group $cell_group pin $pin] timing] {
        set type [libreader::attribute $group timing_type]
        if {[string match recovery_* $type] || [string match removal_* $type]} {
            lappend constraints "$type against [libreader::attribute $group related_pin]"
        }
    }
    return $constraints
}

# Tap subcells of a composite cell's layout and the farthest point from them
proc datasheet::tap_lines {cell layout width tap tap_width tie_distance} {
    set instances [checks::mag_instances $layout $tap $tap_width]
    set lines [list "## Taps" ""]
    if {![llength $instances]} {
        lappend lines "The cell carries no $tap, so it needs the row's taps within [format %g $tie_distance] \u00b5m."
        return $lines
    }
    set farthest [lindex [taps::row_worst [lmap instance $instances {list {*}$instance 0.0}] $width] 0]
    set places [lmap instance $instances {
        format "%.2f to %.2f \u00b5m" {*}$instance
    }]
    set text [format "The cell carries %s %s subcells, from x = %s. No point of it is more than %.2f \u00b5m\
        from one of its own taps, within the %s \u00b5m that rules LU.a and LU.b allow, so it is clean\
        wherever it stands, also beside another %s." \
        [words [llength $instances]] $tap [series $places] $farthest [format %g $tie_distance] $cell]
    if {$farthest > $tie_distance} {
        set text [format "The cell carries %s %s subcells, from x = %s. A point of it lies %.2f \u00b5m\
            from its nearest tap, past the %s \u00b5m that rules LU.a and LU.b allow, so it needs the row's taps." \
            [words [llength $instances]] $tap [series $places] $farthest [format %g $tie_distance]]
    }
    regsub -all {\s+} $text " " text
    lappend lines $text
    return $lines
}

# Text of a composite cell's datasheet, from the values that text gathered
proc datasheet::composite_text {cell context} {
    dict with context {}
    set pins [ncl::pins $cell]
    set outputs [ncl::outputs $cell]
    set nodes [ncl::nodes $cell]
    set data [ncl::data_pins $cell]
    set reset [dict get [ncl::cell $cell] reset]
    set pairs [dict get [ncl::cell $cell] legal]
    set completion [dict get [ncl::cell $cell] completion]
    set layout [file join [dict get $options -layout] $cell.mag]

    set lines [list "<!-- Generated by flow/datasheet.tcl from model/ncl.tcl, lef/$cell.lef, cells/$cell.mag and the Liberty of every corner. Do not edit. -->"]
    lappend lines "# $cell" ""
    set bit [expr {[llength $pairs] ? "dual-rail register bit" : "register bit"}]
    set votes [lmap gate [gates $cell] {
        set type [dict get $gate type]
        if {$type ni [ncl::cells] || [ncl::kind $type] ne "majority"} {
            continue
        }
        llength [dict get $gate reads]
    }]
    set text ""
    if {[llength [lsort -unique $votes]] == 1} {
        set text "$cell holds [words [lindex $votes 0]] copies of a $bit and votes them. "
    }
    append text [join [composition $cell] " "]
    if {$completion ne ""} {
        append text " While $completion is high it asks the stage before for DATA."
    }
    regsub -all {\s+} $text " " text
    lappend lines $text ""

    # Pins
    lappend lines "## Pins" ""
    lappend lines "The input capacitance is the mean of the rising and the falling capacitance in the Liberty of each corner."
    lappend lines ""
    set header [list Pin Direction Meaning]
    foreach name $names {
        lappend header "$name (fF)"
    }
    lappend lines [row $header] [rule [llength $header]]
    set meanings [meanings $cell]
    foreach pin $pins {
        set cells [list $pin input [dict get $meanings $pin]]
        foreach name $names {
            lappend cells [femto [libreader::number [libreader::group [dict get $groups $name] pin $pin] capacitance]]
        }
        lappend lines [row $cells]
    }
    foreach output $outputs {
        lappend lines [row [concat [list $output output [dict get $meanings $output]] [lrepeat [llength $names] ""]]]
    }
    lappend lines ""

    # Function
    lappend lines "## Function" ""
    set text "Each row gives the level that the inputs leave each of [series $nodes] at, where held\
        means that it keeps its level."
    if {[llength $pairs]} {
        append text " [join [lmap pair $pairs {series $pair}] {, }] are never asserted together, so such inputs have no row."
    }
    if {$completion ne ""} {
        append text " $completion is high exactly while [series $nodes] are [all_of $nodes] low."
    }
    regsub -all {\s+} $text " " text
    lappend lines $text ""
    lappend lines [row [concat $pins $nodes]] [rule [expr {[llength $pins] + [llength $nodes]}]]
    foreach vector [ncl::vectors $cell] {
        if {$reset ne "" && [lindex $vector end]} {
            continue
        }
        lappend lines [row [concat $vector [node_levels $cell $vector]]]
    }
    if {$reset ne ""} {
        set vector [concat [lrepeat [llength $data] 0] 1]
        lappend lines [row [concat [lrepeat [llength $data] any] 1 [node_levels $cell $vector]]]
    }
    lappend lines ""

    # Size and taps
    lappend lines "## Size" ""
    lappend lines [format "The cell is %.2f \u00b5m wide (%d sites) and %.2f \u00b5m high, %.2f \u00b5m\u00b2 in all." \
        $width $sites $height [expr {$width * $height}]]
    lappend lines ""
    lappend lines {*}[tap_lines $cell $layout $width $tap_cell $tap_width $tie_distance] ""

    # Timing
    set moving [moving $cell]
    set edges {}
    foreach output $outputs {
        foreach edge {rise fall} {
            lappend edges $output $edge
        }
    }
    lappend lines "## Timing" ""
    lappend lines [format "Delays run from 50%% of the input to 50%% of the output, and transitions from 20%% to 80%%,\
        with an input slew of %s ps. Each figure is the largest over the data inputs %s that move the output,\
        and the pin that gives it is named in parentheses. %s has its own tables under Reset." \
        [picoseconds $slew] [series $data] $reset]
    lappend lines ""
    set load_header [lmap load $table_loads {format "%s fF" [format %g [expr {$load * 1000.0}]]}]
    foreach {title kind} {Delay cell Transition transition} {
        lappend lines "### $title (ps)" ""
        lappend lines [row [concat [list Corner Edge] $load_header]] [rule [expr {[llength $table_loads] + 2}]]
        foreach name $names {
            foreach {output edge} $edges {
                set table_kind [expr {$kind eq "cell" ? "cell_$edge" : "${edge}_transition"}]
                set cells [list $name "$output $edge"]
                foreach load $table_loads {
                    lassign [worst [dict get $groups $name] $cell [dict get $moving $output] $table_kind $slew $load $output] value pin
                    lappend cells "[picoseconds $value] ($pin)"
                }
                lappend lines [row $cells]
            }
        }
        lappend lines ""
    }

    # Energy
    lappend lines "## Energy" ""
    lappend lines [format "Internal energy of one output edge, in fJ, at an input slew of %s ps and a load of %s fF.\
        The energy that charges the load is left out, and each figure is the largest over the data inputs that move the output.\
        An input edge that moves several outputs counts its whole energy in the figure of each." \
        [picoseconds $slew] [format %g [expr {$nominal_load * 1000.0}]]]
    lappend lines ""
    lappend lines [row [concat [list Corner] [lmap {output edge} $edges {string cat "$output $edge"}]]] \
        [rule [expr {[llength $edges] / 2 + 1}]]
    foreach name $names {
        set cells [list $name]
        foreach {output edge} $edges {
            lassign [worst [dict get $groups $name] $cell [dict get $moving $output] ${edge}_power $slew $nominal_load $output] value pin
            lappend cells "[femto $value] ($pin)"
        }
        lappend lines [row $cells]
    }
    lappend lines ""

    lappend lines {*}[leakage_lines $groups $names]

    if {$reset ne ""} {
        lappend lines "" {*}[composite_reset_lines $cell $groups $names $slew $table_loads $nominal_load]
    }
    return "[join $lines \n]\n"
}

# Data inputs of the model's arcs to each output, as a dict
proc datasheet::moving {cell} {
    set moving [dict create]
    foreach output [ncl::outputs $cell] {
        dict set moving $output {}
    }
    foreach arc [ncl::arcs $cell] {
        set pin [dict get $arc pin]
        set output [dict get $arc related_output]
        if {$pin in [ncl::data_pins $cell] && $pin ni [dict get $moving $output]} {
            dict lappend moving $output $pin
        }
    }
    dict map {output pins} $moving {
        lsort -command [list datasheet::pin_order [ncl::pins $cell]] $pins
    }
}

proc datasheet::pin_order {pins left right} {
    expr {[lsearch -exact $pins $left] - [lsearch -exact $pins $right]}
}

proc datasheet::all_of {items} {
    expr {[llength $items] == 2 ? "both" : "all"}
}

# The built datasheet of a cell
proc datasheet::output {cell} {
    variable root
    file join $root build datasheets $cell.md
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [library::main datasheet \
        "tclsh flow/datasheet.tcl CELL ?-output FILE? ?-lib DIR? ?-lef DIR? ?-layout DIR? ?-template FILE? ?-limits FILE?" \
        1 datasheet::output datasheet::text $argv]
}
