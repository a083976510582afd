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
    set output [ncl::output $cell]
    set text "$output is asserted once at least [words $threshold] of the\
        [words [llength $inputs]] inputs [series $inputs] are asserted"
    if {[ncl::has_state $cell]} {
        append text ", and it stays asserted until every input is de-asserted\
            again. In between the gate holds its output, which is its hysteresis."
    } else {
        append text ", and de-asserted otherwise."
    }
    set weighted {}
    foreach input $inputs weight [dict get $model weights] {
        if {$weight != 1} {
            lappend weighted "$input counts [words $weight] times"
        }
    }
    if {[llength $weighted]} {
        append text " In that count [series $weighted]."
    }
    if {[dict get $model reset] ne ""} {
        append text " [dict get $model reset] forces $output low while it is high."
    }
    regsub -all {\s+} $text " " text
    return $text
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

# Greatest value over the input pins of one table kind at one point, with
# the pin that gives it (the first pin on a tie)
proc datasheet::worst {cell_group cell kind slew load} {
    set output [ncl::output $cell]
    set type [expr {[string match *_power $kind] ? "internal_power" : "timing"}]
    set best ""
    set best_pin ""
    foreach pin [ncl::pins $cell] {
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

    set lines [list "<!-- Generated by flow/datasheet.tcl from model/ncl.tcl, lef/$cell.lef and the Liberty of every corner. Do not edit. -->"]
    lappend lines "# $cell" ""
    lappend lines [description $cell] ""

    # Function
    lappend lines "## Function" ""
    lappend lines [row [concat $pins [list $output]]] [rule [expr {[llength $pins] + 1}]]
    foreach entry [ncl::table $cell] {
        lassign $entry vector low high
        if {$low == $high} {
            set next $low
        } elseif {$low == 0 && $high == 1} {
            set next held
        } else {
            error "the model of $cell inverts its stored output for inputs $vector"
        }
        lappend lines [row [concat $vector [list $next]]]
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
    lappend lines [format "Delays run from 50%% of the input to 50%% of %s, and transitions from 20%% to 80%%,\
        with an input slew of %s ps. Each figure is the largest over the input pins, and the pin that gives it is named in parentheses." \
        $output [picoseconds $slew]]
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
                    lassign [worst [dict get $groups $name] $cell $table_kind $slew $load] value pin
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
        The energy that charges the load is left out, and each figure is the largest over the input pins." \
        $output [picoseconds $slew] [format %g [expr {$nominal_load * 1000.0}]]]
    lappend lines ""
    lappend lines [row [list Corner "$output rise" "$output fall"]] [rule 3]
    foreach name $names {
        set cells [list $name]
        foreach edge {rise fall} {
            lassign [worst [dict get $groups $name] $cell ${edge}_power $slew $nominal_load] value pin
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
