# Liberty library of one corner from the characteriser's results

namespace eval liberty {
    variable flow [file dirname [file normalize [info script]]]
    variable root [file dirname $flow]

    variable arc_keys {cell corner pin input_edge output_edge related_output sense
        slews loads delay transition energy sides swept transients}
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
        foreach key {pin input_edge output_edge related_output sense} {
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
    # A cell without state leaks by its inputs alone, so its conditions
    # leave the output out
    set states {}
    foreach state [ncl::states $cell] {
        lassign $state vector nodes
        set when [ncl::condition $cell $vector $nodes]
        if {![dict exists $leakage $when]} {
            error "$path has no leakage for the stable state $when"
        }
        set written [expr {[ncl::has_state $cell] ? $when : [ncl::condition $cell $vector]}]
        lappend states $written [dict get $leakage $when]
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

# Statetable nodes: IQ for one node, and I before each node's name for several
proc liberty::node_names {cell} {
    variable node
    set nodes [ncl::nodes $cell]
    if {[llength $nodes] == 1} {
        return [list $node]
    }
    lmap name $nodes {string cat I $name}
}

proc liberty::levels {values} {
    join [lmap value $values {lindex {L H} $value}]
}

# Statetable rows. The last pin that sets every node to one level whatever
# the rest holds takes one row with every other input and node as -, and the
# rows below have it low. Every other legal vector
# gets its rows with the nodes split only where a next value depends on
# them, so each legal vector matches exactly one row from every node level.
# A vector that asserts both inputs of a legal pair matches no row, because
# the model gives it no next state; OpenSTA and Yosys read the table without
# a warning either way.
proc liberty::node_rows {cell} {
    set pins [ncl::pins $cell]
    set states [ncl::combinations [llength [ncl::nodes $cell]]]
    set vectors [ncl::vectors $cell]

    set forcing ""
    for {set index 0} {$index < [llength $pins]} {incr index} {
        set levels {}
        foreach vector $vectors {
            if {[lindex $vector $index]} {
                foreach state $states {
                    lappend levels [ncl::next $cell $vector $state]
                }
            }
        }
        if {[llength [lsort -unique $levels]] == 1} {
            set forcing $index
            set forced [lindex $levels 0]
        }
    }

    set rows {}
    if {$forcing ne ""} {
        set inputs [lreplace [lrepeat [llength $pins] -] $forcing $forcing H]
        lappend rows "[join $inputs] : [join [lrepeat [llength [ncl::nodes $cell]] -]] : [levels $forced]"
    }
    foreach vector $vectors {
        if {$forcing ne "" && [lindex $vector $forcing]} {
            continue
        }
        foreach row [cube_rows $cell $vector [lrepeat [llength [ncl::nodes $cell]] -]] {
            lassign $row cube next
            lappend rows "[levels $vector] : [join $cube] : [levels $next]"
        }
    }
    return $rows
}

# Rows {cube next} that cover a cube of node values (each L, H or -) for one
# vector, split on the first free node on which a next value depends
proc liberty::cube_rows {cell vector cube} {
    set states {}
    foreach state [ncl::combinations [llength $cube]] {
        set inside 1
        foreach symbol $cube value $state {
            if {$symbol ne "-" && $symbol ne [lindex {L H} $value]} {
                set inside 0
            }
        }
        if {$inside} {
            lappend states $state
        }
    }
    set nexts [lsort -unique [lmap state $states {ncl::next $cell $vector $state}]]
    if {[llength $nexts] == 1} {
        return [list [list $cube [lindex $nexts 0]]]
    }
    for {set index 0} {$index < [llength $cube]} {incr index} {
        if {[lindex $cube $index] ne "-"} {
            continue
        }
        foreach state $states {
            set other [lreplace $state $index $index [expr {1 - [lindex $state $index]}]]
            if {[ncl::next $cell $vector $state] ne [ncl::next $cell $vector $other]} {
                return [concat [cube_rows $cell $vector [lreplace $cube $index $index L]] \
                    [cube_rows $cell $vector [lreplace $cube $index $index H]]]
            }
        }
    }
    error "the model of $cell gives several next states for $vector that no node explains"
}

# Function of each output over the statetable's nodes, from the stable
# states: the node that the output follows, or else the sum of the node
# levels that assert it
proc liberty::state_functions {cell} {
    set names [node_names $cell]
    set outputs [ncl::outputs $cell]
    set seen [dict create]
    foreach entry [ncl::states $cell] {
        lassign $entry vector state
        foreach output $outputs value [ncl::values $cell $vector $state] {
            if {[dict exists $seen $output $state] && [dict get $seen $output $state] != $value} {
                error "the model's $output of $cell is no function of the nodes [join [ncl::nodes $cell]]"
            }
            dict set seen $output $state $value
        }
    }
    set functions [dict create]
    foreach output $outputs {
        set levels [dict get $seen $output]
        set function ""
        for {set index 0} {$index < [llength $names]} {incr index} {
            set follows 1
            dict for {state value} $levels {
                if {[lindex $state $index] != $value} {
                    set follows 0
                }
            }
            if {$follows} {
                set function [lindex $names $index]
                break
            }
        }
        if {$function eq ""} {
            set terms {}
            foreach state [lsort [dict keys $levels]] {
                if {[dict get $levels $state]} {
                    lappend terms [join [lmap name $names value $state {
                        expr {$value ? $name : "!$name"}
                    }] &]
                }
            }
            if {![llength $terms]} {
                error "the model's $output of $cell is never asserted"
            }
            set function [expr {[llength $terms] == 1 ? [lindex $terms 0] : "([join $terms )|(])"}]
        }
        dict set functions $output $function
    }
    return $functions
}

# Function of an output of a cell without state: the sum of the smallest
# sets of asserted inputs that assert it, those with the first inputs first.
# NCL gates are monotone, and a model that is not fails here.
proc liberty::function_text {cell output} {
    set index [lsearch -exact [ncl::outputs $cell] $output]
    set pins [ncl::pins $cell]
    set stored [lrepeat [llength [ncl::nodes $cell]] 0]
    set asserted [dict create]
    foreach vector [ncl::vectors $cell] {
        dict set asserted $vector [lindex [ncl::values $cell $vector $stored] $index]
    }
    set terms {}
    dict for {vector value} $asserted {
        set smallest $value
        for {set bit 0} {$bit < [llength $pins]} {incr bit} {
            set other [lreplace $vector $bit $bit [expr {1 - [lindex $vector $bit]}]]
            if {![dict exists $asserted $other]} {
                continue
            }
            if {[lindex $vector $bit] == 0 && $value && ![dict get $asserted $other]} {
                error "the model's $output of $cell falls when [lindex $pins $bit] rises from $vector"
            }
            if {[lindex $vector $bit] == 1 && [dict get $asserted $other]} {
                set smallest 0
            }
        }
        if {$smallest} {
            set names {}
            foreach pin $pins bit $vector {
                if {$bit} {
                    lappend names $pin
                }
            }
            lappend terms [join $names &]
        }
    }
    if {![llength $terms]} {
        error "the model's $output of $cell is never asserted"
    }
    set terms [lreverse $terms]
    expr {[llength $terms] == 1 ? [lindex $terms 0] : "([join $terms )|(])"}
}

proc liberty::gate_lines {cell size results} {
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

    # Function
    set nodes [node_names $cell]
    set functions [dict create]
    if {[ncl::has_state $cell]} {
        set rows [node_rows $cell]
        lappend lines "    statetable (\"[join [ncl::pins $cell]]\", \"[join $nodes]\") \{"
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
        foreach node $nodes {
            lappend lines "    pin ($node) \{"
            lappend lines "      direction : internal;"
            lappend lines "      internal_node : \"$node\";"
            lappend lines "    \}"
        }
        dict for {output function} [state_functions $cell] {
            dict set functions $output "state_function : \"$function\";"
        }
    } else {
        foreach output [ncl::outputs $cell] {
            dict set functions $output "function : \"[function_text $cell $output]\";"
        }
    }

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

    foreach output [ncl::outputs $cell] {
        lappend lines {*}[output_lines $cell $output [dict get $functions $output] $arcs]
    }
    lappend lines "  \}"
    return $lines
}

# Output pin with its timing and internal power, one group of each for every
# input pin that moves it. Each arc's energy is the whole cell's for that
# edge, so where one input edge moves two outputs (D0 rising moves Q0 and
# KO) a power tool that sums the groups of every output counts it twice.
proc liberty::output_lines {cell output function arcs} {
    namespace upvar ::char loads loads
    set lines {}
    lappend lines "    pin ($output) \{"
    lappend lines "      direction : output;"
    lappend lines "      $function"
    lappend lines "      min_capacitance : [format_number [lindex $loads 0]];"
    lappend lines "      max_capacitance : [format_number [lindex $loads end]];"
    set arcs [lmap arc $arcs {
        if {[dict get $arc related_output] ne $output} {
            continue
        }
        set arc
    }]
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
