# Liberty library of one corner from the characteriser's results

namespace eval liberty {
    variable flow [file dirname [file normalize [info script]]]
    variable root [file dirname $flow]

    variable arc_keys {cell corner pin input_edge output_edge sense slews loads
        delay transition energy sides swept transients}
    variable static_keys {cell corner capacitance leakage transients}

    # Statetable node of every gate
    variable node IQ
}

source [file join $liberty::root model ncl.tcl]
source [file join $liberty::root flow checks.tcl]
source [file join $liberty::root flow library.tcl]
source [file join $liberty::root flow liberty_reader.tcl]

# The characteriser's grid and arc names
source [file join $liberty::root flow characterise.tcl]

# Result files

proc liberty::read_result {path keys} {
    if {![file isfile $path]} {
        error "the result file $path is missing"
    }
    char::parse_dict $path [char::read_text $path] $keys
}

proc liberty::number {value what} {
    if {![libreader::finite $value]} {
        error "$what is '$value', which is not a number"
    }
    return $value
}

# The result's grid must be the kit's, which every table of the library carries
proc liberty::check_grid {result path} {
    namespace upvar ::char slews slews loads loads
    foreach key {slews loads} expected [list $slews $loads] {
        set values [dict get $result $key]
        if {[llength $values] != [llength $expected]} {
            error "$path has [llength $values] $key, not [llength $expected]"
        }
        foreach value $values want $expected {
            number $value "a value of $key in $path"
            if {abs($value - $want) > 1e-9} {
                error "$path has $key [join $values {, }], not the kit's [join $expected {, }]"
            }
        }
    }
}

# A 7 x 7 table of numbers, one row per slew
proc liberty::grid_table {result key path {positive 0}} {
    namespace upvar ::char slews slews loads loads
    set rows [dict get $result $key]
    if {[catch {llength $rows}] || [llength $rows] != [llength $slews]} {
        error "$path: $key has not [llength $slews] rows, one for each slew"
    }
    set index 0
    foreach row $rows {
        if {[catch {llength $row}] || [llength $row] != [llength $loads]} {
            error "$path: row [expr {$index + 1}] of $key has not [llength $loads] values, one for each load"
        }
        foreach value $row {
            number $value "a value of $key in $path"
            if {$positive && $value <= 0} {
                error "$path: $key holds $value, which is not positive"
            }
        }
        incr index
    }
    return $rows
}

proc liberty::check_field {result key expected path} {
    if {[dict get $result $key] ne $expected} {
        error "$path has $key [dict get $result $key], not $expected"
    }
}

# Results of one cell at one corner: a dict of arcs (each the model's arc
# with its tables) and static
proc liberty::collect {folder cell corner} {
    variable arc_keys
    variable static_keys
    set arcs {}
    dict for {name arc} [char::arcs $cell] {
        set path [file join $folder $cell $corner $name result.tcl]
        set result [read_result $path $arc_keys]
        check_field $result cell $cell $path
        check_field $result corner $corner $path
        foreach key {pin input_edge output_edge sense} {
            check_field $result $key [dict get $arc $key] $path
        }
        check_grid $result $path
        foreach key {delay transition energy} positive {0 1 0} {
            dict set arc $key [grid_table $result $key $path $positive]
        }
        lappend arcs $arc
    }

    set path [file join $folder $cell $corner static result.tcl]
    set result [read_result $path $static_keys]
    check_field $result cell $cell $path
    check_field $result corner $corner $path

    set capacitance [dict get $result capacitance]
    if {[catch {dict size $capacitance}]} {
        error "$path is garbled: its capacitance is not a dict"
    }
    set pins [dict create]
    foreach pin [ncl::pins $cell] {
        if {![dict exists $capacitance $pin]} {
            error "$path has no capacitance of pin $pin"
        }
        set edges [dict get $capacitance $pin]
        if {[catch {dict size $edges}]} {
            error "$path is garbled: the capacitance of pin $pin is not a dict"
        }
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                error "$path has no $edge capacitance of pin $pin"
            }
            set value [number [dict get $edges $edge] "the $edge capacitance of pin $pin in $path"]
            if {$value <= 0} {
                error "$path has a $edge capacitance of pin $pin of $value pF, which is not positive"
            }
            dict set pins $pin $edge $value
        }
    }

    # One leakage figure for each stable state of the model, in its order
    set leakage [dict create]
    foreach entry [dict get $result leakage] {
        if {[catch {dict size $entry}] || ![dict exists $entry when] || ![dict exists $entry power_pw]} {
            error "$path is garbled: the leakage entry '$entry' is not a dict of when and power_pw"
        }
        set when [dict get $entry when]
        if {[dict exists $leakage $when]} {
            error "$path has two leakage figures for $when"
        }
        set value [number [dict get $entry power_pw] "the leakage for $when in $path"]
        if {$value <= 0} {
            error "$path has a leakage of $value pW for $when, which is not positive"
        }
        dict set leakage $when $value
    }
    set states {}
    foreach state [ncl::states $cell] {
        lassign $state vector output
        set when [ncl::condition $cell $vector $output]
        if {![dict exists $leakage $when]} {
            error "$path has no leakage for the stable state $when"
        }
        lappend states $when [dict get $leakage $when]
        dict unset leakage $when
    }
    if {[dict size $leakage]} {
        error "$path has leakage for [join [dict keys $leakage] {, }], which is no stable state of the model"
    }
    dict create arcs $arcs capacitance $pins leakage $states
}

# Writing

proc liberty::format_number {value} {
    format %.6g $value
}

proc liberty::quoted_list {values} {
    string cat \" [join [lmap value $values {format_number $value}] ", "] \"
}

proc liberty::table_lines {name template rows indent} {
    namespace upvar ::char slews slews loads loads
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  index_1 ([quoted_list $slews]);"
    lappend lines "$pad  index_2 ([quoted_list $loads]);"
    lappend lines "$pad  values ( \\"
    set last [expr {[llength $rows] - 1}]
    set index 0
    foreach row $rows {
        set separator [expr {$index < $last ? ", \\" : " \\"}]
        lappend lines "$pad    [quoted_list $row]$separator"
        incr index
    }
    lappend lines "$pad  );"
    lappend lines "$pad\}"
    return $lines
}

proc liberty::header_lines {corner} {
    namespace upvar ::char slews slews loads loads
    set name knevra_[dict get $corner name]
    set voltage [format_number [dict get $corner vdd]]
    set temperature [format_number [dict get $corner temp]]
    set lines [list \
        "/* Generated by flow/liberty.tcl for [dict get $corner name]. Do not edit. */" \
        "library ($name) \{" \
        "  comment : \"knevra NCL cells for IHP SG13G2\";" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_max_capacitance : [format_number [lindex $loads end]];" \
        "  default_max_transition : [format_number [lindex $slews end]];" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temperature;" \
        "  nom_voltage : $voltage;" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : $temperature;" \
        "    voltage : $voltage;" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  lu_table_template (delay_7x7) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([quoted_list $slews]);" \
        "    index_2 ([quoted_list $loads]);" \
        "  \}" \
        "  power_lut_template (energy_7x7) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([quoted_list $slews]);" \
        "    index_2 ([quoted_list $loads]);" \
        "  \}"]
    return $lines
}

proc liberty::area {width height} {
    format %.4f [expr {$width * $height}]
}

# Statetable rows: one row with the node as - where the vector sets the
# output whatever it holds, and a row for each held value otherwise. A reset
# takes one row of its own with every data input as -, and the rows below
# have it low.
proc liberty::statetable_rows {cell} {
    set rows {}
    set reset [expr {[dict get [ncl::cell $cell] reset] ne ""}]
    set data [llength [ncl::data_pins $cell]]
    if {$reset} {
        lappend rows "[join [lrepeat $data -]] H : - : [lindex {L H} [ncl::reset_level $cell]]"
    }
    foreach row [ncl::table $cell] {
        lassign $row vector low high
        if {[ncl::reset_value $cell $vector]} {
            continue
        }
        set inputs [join [lmap value $vector {lindex {L H} $value}]]
        if {$low == $high} {
            lappend rows "$inputs : - : [lindex {L H} $low]"
        } else {
            lappend rows "$inputs : L : [lindex {L H} $low]" "$inputs : H : [lindex {L H} $high]"
        }
    }
    return $rows
}

proc liberty::gate_lines {cell size results} {
    variable node
    namespace upvar ::char slews slews loads loads
    set lines {}
    set arcs [dict get $results arcs]
    set leakage [dict get $results leakage]
    set values [dict values $leakage]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set footprint [regsub {^knv_(.*)_[0-9]+$} $cell {\1}]

    lappend lines "  cell ($cell) \{"
    lappend lines "    area : [area {*}$size];"
    lappend lines "    cell_footprint : \"$footprint\";"
    lappend lines "    cell_leakage_power : [format_number $mean];"
    foreach {when value} $leakage {
        lappend lines "    leakage_power () \{"
        lappend lines "      value : [format_number $value];"
        lappend lines "      when : \"$when\";"
        lappend lines "    \}"
    }

    set rows [statetable_rows $cell]
    lappend lines "    statetable (\"[join [ncl::pins $cell]]\", \"$node\") \{"
    set first "      table : \""
    set last [expr {[llength $rows] - 1}]
    set index 0
    foreach row $rows {
        set prefix [expr {$index == 0 ? $first : [string repeat " " [string length $first]]}]
        set suffix [expr {$index < $last ? " ,\\" : "\";"}]
        lappend lines "$prefix$row$suffix"
        incr index
    }
    lappend lines "    \}"
    lappend lines "    pin ($node) \{"
    lappend lines "      direction : internal;"
    lappend lines "      internal_node : \"$node\";"
    lappend lines "    \}"

    foreach pin [ncl::pins $cell] {
        set rise [dict get $results capacitance $pin rise]
        set fall [dict get $results capacitance $pin fall]
        lappend lines "    pin ($pin) \{"
        lappend lines "      direction : input;"
        lappend lines "      max_transition : [format_number [lindex $slews end]];"
        lappend lines "      capacitance : [format_number [expr {($rise + $fall) / 2.0}]];"
        lappend lines "      rise_capacitance : [format_number $rise];"
        lappend lines "      fall_capacitance : [format_number $fall];"
        lappend lines "    \}"
    }

    lappend lines "    pin ([ncl::output $cell]) \{"
    lappend lines "      direction : output;"
    lappend lines "      state_function : \"$node\";"
    lappend lines "      min_capacitance : [format_number [lindex $loads 0]];"
    lappend lines "      max_capacitance : [format_number [lindex $loads end]];"
    foreach pin [ncl::pins $cell] {
        set by_edge [dict create]
        set senses {}
        foreach arc $arcs {
            if {[dict get $arc pin] eq $pin} {
                dict set by_edge [dict get $arc output_edge] $arc
                lappend senses [dict get $arc sense]
            }
        }
        if {![dict size $by_edge]} {
            continue
        }
        set senses [lsort -unique $senses]
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        lappend lines "      timing () \{"
        lappend lines "        related_pin : \"$pin\";"
        lappend lines "        timing_sense : $sense;"
        lappend lines "        timing_type : combinational;"
        foreach edge {rise fall} {
            if {[dict exists $by_edge $edge]} {
                set arc [dict get $by_edge $edge]
                lappend lines {*}[table_lines cell_$edge delay_7x7 [dict get $arc delay] 8]
                lappend lines {*}[table_lines ${edge}_transition delay_7x7 [dict get $arc transition] 8]
            }
        }
        lappend lines "      \}"
    }
    foreach pin [ncl::pins $cell] {
        set tables {}
        foreach edge {rise fall} {
            foreach arc $arcs {
                if {[dict get $arc pin] eq $pin && [dict get $arc output_edge] eq $edge} {
                    lappend tables {*}[table_lines ${edge}_power energy_7x7 [dict get $arc energy] 8]
                }
            }
        }
        if {[llength $tables]} {
            lappend lines "      internal_power () \{"
            lappend lines "        related_pin : \"$pin\";"
            lappend lines {*}$tables
            lappend lines "      \}"
        }
    }
    lappend lines "    \}"
    lappend lines "  \}"
    return $lines
}

# Tap and fill cells carry no signal pin, as the kit writes its fill
proc liberty::physical_lines {cell kind size} {
    set lines [list "  cell ($cell) \{"]
    lappend lines "    area : [area {*}$size];"
    lappend lines "    cell_footprint : \"[dict get {tap tap filler fill} $kind]\";"
    lappend lines "    cell_leakage_power : 0;"
    lappend lines "    dont_touch : true;"
    lappend lines "    dont_use : true;"
    if {$kind eq "filler"} {
        lappend lines "    is_filler_cell : true;"
    }
    lappend lines "  \}"
    return $lines
}

# Text of the library. Options: -results folder, -config file, -lef folder
# and -limits file, each relative to the project's root by default.
proc liberty::library {corner_name args} {
    variable root
    set options [dict create \
        -results [file join $root build char] \
        -config [file join $root signoff knevra.toml] \
        -lef [file join $root lef] \
        -limits [file join $root signoff knevra.limits.toml]]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }

    set corner [corners::find [corners::read [dict get $options -limits]] $corner_name]

    set lines [header_lines $corner]
    foreach entry [library::cells [dict get $options -config]] {
        set cell [dict get $entry name]
        set size [library::size [file join [dict get $options -lef] $cell.lef] $cell]
        if {[dict get $entry kind] eq "gate"} {
            set results [collect [dict get $options -results] $cell $corner_name]
            lappend lines {*}[gate_lines $cell $size $results]
        } else {
            lappend lines {*}[physical_lines $cell [dict get $entry kind] $size]
        }
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# The built library of a corner
proc liberty::output {corner} {
    variable root
    file join $root build lib knevra_$corner.lib
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [library::main liberty \
        "tclsh flow/liberty.tcl CORNER ?-output FILE? ?-results DIR? ?-config FILE? ?-lef DIR? ?-limits FILE?" \
        1 liberty::output liberty::library $argv]
}
