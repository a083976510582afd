# Datasheet of one threshold gate from the model, the LEF and the Liberty of every corner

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
# the pin that gives it (the first pin on a tie)
proc datasheet::worst {cell_group cell pins kind slew load} {
    set output [ncl::output $cell]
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
# folder, -template and -limits file, each relative to the root by default.
proc datasheet::text {cell args} {
    variable root
    variable loads
    set options [dict create \
        -lib [file join $root build lib] \
        -lef [file join $root lef] \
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
    set output [ncl::output $cell]
    set pins [ncl::pins $cell]
    set data [ncl::data_pins $cell]
    set reset [dict get [ncl::cell $cell] reset]

    set lines [list "<!-- Generated by flow/datasheet.tcl from model/ncl.tcl, lef/$cell.lef and the Liberty of every corner. Do not edit. -->"]
    lappend lines "# $cell" ""
    lappend lines [description $cell] ""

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

    # Leakage
    lappend lines "## Leakage" ""
    lappend lines "Leakage in pW over the stable states of the cell, with the state of the least and the greatest."
    lappend lines ""
    lappend lines [row {Corner Mean Least Greatest}] [rule 4]
    foreach name $names {
        lassign [leakage [dict get $groups $name]] mean least greatest
        lappend lines [row [list $name [format %.1f $mean] \
            [format "%.1f (%s)" {*}$least] [format "%.1f (%s)" {*}$greatest]]]
    }

    if {$reset ne ""} {
        lappend lines "" {*}[reset_lines $cell $groups $names $slew $table_loads $nominal_load]
    }
    return "[join $lines \n]\n"
}

# The built datasheet of a cell
proc datasheet::output {cell} {
    variable root
    file join $root build datasheets $cell.md
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [library::main datasheet \
        "tclsh flow/datasheet.tcl CELL ?-output FILE? ?-lib DIR? ?-lef DIR? ?-template FILE? ?-limits FILE?" \
        1 datasheet::output datasheet::text $argv]
}
