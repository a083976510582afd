# Verilog models of the library from the reference model and the typical Liberty

namespace eval verilog {
    variable flow [file dirname [file normalize [info script]]]
    variable root [file dirname $flow]
    variable corner typ_1p20V_25C
}

source [file join $verilog::root model ncl.tcl]
source [file join $verilog::root flow checks.tcl]
source [file join $verilog::root flow library.tcl]
source [file join $verilog::root flow liberty_reader.tcl]

# Primitive of a gate: a sequential UDP for a gate with state, a
# combinational one for a gate without
proc verilog::primitive_name {cell} {
    if {[ncl::has_state $cell]} {
        return ${cell}_state
    }
    return ${cell}_logic
}

# Gates of the model whose primitives the listed cells need, each once, in
# the order of first use: a gate needs its own, a composite cell those of
# its gates
proc verilog::primitive_cells {cells} {
    set needed {}
    foreach cell $cells {
        if {[ncl::kind $cell] eq "composite"} {
            set types [lmap gate [dict get [ncl::cell $cell] gates] {dict get $gate type}]
        } else {
            set types [list $cell]
        }
        foreach type $types {
            if {$type in [ncl::cells] && $type ni $needed} {
                lappend needed $type
            }
        }
    }
    return $needed
}

proc verilog::primitive_lines {cell} {
    if {[ncl::has_state $cell]} {
        return [state_lines $cell]
    }
    logic_lines $cell
}

# UDP rows: an explicit row where the vector sets or clears the output
# whatever it holds, and a kept output (-) where the model holds it. A row
# with ? in the state column also resolves the unset initial state. A reset
# takes one row with ? on every data input, so that it clears the output
# while the data inputs are still x, and the rows below have it low.
proc verilog::state_lines {cell} {
    set pins [ncl::pins $cell]
    set output [ncl::output $cell]
    set reset [expr {[dict get [ncl::cell $cell] reset] ne ""}]
    set lines [list "primitive [primitive_name $cell] ([join [concat [list $output] $pins] {, }]);"]
    lappend lines "    output $output;"
    lappend lines "    input [join $pins {, }];"
    lappend lines "    reg $output;"
    lappend lines ""
    lappend lines "    table"
    lappend lines "    // [join $pins { }] : $output : $output+"
    if {$reset} {
        set data [llength [ncl::data_pins $cell]]
        lappend lines "       [join [lrepeat $data ?]] 1 : ? : [ncl::reset_level $cell];"
    }
    foreach row [ncl::table $cell] {
        lassign $row vector low high
        if {[ncl::reset_value $cell $vector]} {
            continue
        }
        set inputs [join $vector " "]
        if {$low == $high} {
            lappend lines "       $inputs : ? : $low;"
        } elseif {$low == 0 && $high == 1} {
            lappend lines "       $inputs : ? : -;"
        } else {
            lappend lines "       $inputs : 0 : $low;"
            lappend lines "       $inputs : 1 : $high;"
        }
    }
    lappend lines "    endtable"
    lappend lines "endprimitive"
    return $lines
}

# Combinational UDP rows: each smallest set of asserted inputs that asserts
# the output, and each smallest set of de-asserted inputs that de-asserts
# it, with ? on the other inputs. An input that is still x then leaves the
# output known wherever the others decide it, as a gate of transistors does.
proc verilog::logic_lines {cell} {
    set pins [ncl::pins $cell]
    set output [ncl::output $cell]
    set lines [list "primitive [primitive_name $cell] ([join [concat [list $output] $pins] {, }]);"]
    lappend lines "    output $output;"
    lappend lines "    input [join $pins {, }];"
    lappend lines ""
    lappend lines "    table"
    lappend lines "    // [join $pins { }] : $output"
    foreach level {1 0} {
        foreach vector [deciding $cell $level] {
            lappend lines "       [join [lmap value $vector {expr {$value == $level ? $level : "?"}}]] : $level;"
        }
    }
    lappend lines "    endtable"
    lappend lines "endprimitive"
    return $lines
}

# Vectors whose inputs at the level, and no fewer, give the output that
# level whatever the other inputs do, those with the first inputs first
proc verilog::deciding {cell level} {
    set values [dict create]
    foreach vector [ncl::vectors $cell] {
        dict set values $vector [lindex [ncl::values $cell $vector 0] 0]
    }
    set found {}
    dict for {vector value} $values {
        if {$value != $level} {
            continue
        }
        set smallest 1
        set positions [lsearch -all $vector $level]
        foreach position $positions {
            set other [lreplace $vector $position $position [expr {1 - $level}]]
            if {[dict get $values $other] == $level} {
                set smallest 0
            }
        }
        if {!$smallest} {
            continue
        }

        # Every way of setting the other inputs must keep the level
        foreach candidate [dict keys $values] {
            set covers 1
            foreach position $positions {
                if {[lindex $candidate $position] != $level} {
                    set covers 0
                }
            }
            if {$covers && [dict get $values $candidate] != $level} {
                error "the model of $cell is not monotone: $vector gives $level and $candidate does not"
            }
        }
        lappend found $vector
    }
    if {$level} {
        return [lreverse $found]
    }
    return $found
}

# Delays (ns) of each arc's input pin to its output at one slew and load: a
# dict output -> pin -> {rise fall}, from cell_rise and cell_fall of the
# timing group of every pin that the model's arcs relate to the output
proc verilog::delays {library cell slew load} {
    set cell_group [libreader::cell $library $cell]
    set related [dict create]
    foreach arc [ncl::arcs $cell] {
        dict set related [dict get $arc related_output] [dict get $arc pin] 1
    }
    set delays [dict create]
    foreach output [ncl::outputs $cell] {
        foreach pin [ncl::pins $cell] {
            if {![dict exists $related $output $pin]} {
                continue
            }
            set timing [libreader::related $cell_group $output timing $pin]
            foreach edge {rise fall} {
                if {[catch {libreader::lookup [libreader::table [libreader::group $timing cell_$edge]] \
                        $slew $load} value]} {
                    error "cell $cell, pin $pin: $value"
                }
                if {$value <= 0} {
                    error "cell $cell: the $edge delay of pin $pin at $slew ns and $load pF is $value ns"
                }
                dict set delays $output $pin $edge $value
            }
        }
    }
    return $delays
}

proc verilog::specify_lines {delays} {
    set lines [list "    specify"]
    dict for {output pins} $delays {
        dict for {pin edges} $pins {
            lappend lines [format "        (%s => %s) = (%.3f, %.3f);" $pin $output \
                [dict get $edges rise] [dict get $edges fall]]
        }
    }
    lappend lines "    endspecify"
    return $lines
}

proc verilog::gate_lines {cell delays} {
    set pins [ncl::pins $cell]
    set output [ncl::output $cell]
    set lines [list "`celldefine" "module $cell ([join [concat $pins [list $output]] {, }]);"]
    lappend lines "    input [join $pins {, }];"
    lappend lines "    output $output;"
    lappend lines ""
    set instance [expr {[ncl::has_state $cell] ? "state" : "gate"}]
    lappend lines "    [primitive_name $cell] $instance ([join [concat [list $output] $pins] {, }]);"
    lappend lines ""
    lappend lines {*}[specify_lines $delays]
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    return $lines
}

# A composite cell instantiates its gates' primitives, and Verilog's own
# gate for a primitive of the model, with the nets of its gates as wires.
# Each instance is named after the net it drives.
proc verilog::composite_lines {cell delays} {
    set pins [ncl::pins $cell]
    set outputs [ncl::outputs $cell]
    set gates [dict get [ncl::cell $cell] gates]
    set lines [list "`celldefine" "module $cell ([join [concat $pins $outputs] {, }]);"]
    lappend lines "    input [join $pins {, }];"
    lappend lines "    output [join $outputs {, }];"
    set wires {}
    foreach gate $gates {
        if {[dict get $gate net] ni $outputs} {
            lappend wires [dict get $gate net]
        }
    }
    if {[llength $wires]} {
        lappend lines "    wire [join $wires {, }];"
    }
    lappend lines ""
    foreach gate $gates {
        set type [dict get $gate type]
        set net [dict get $gate net]
        set primitive [expr {$type in [ncl::cells] ? [primitive_name $type] : $type}]
        lappend lines "    $primitive ${net}_gate ([join [concat [list $net] [dict get $gate reads]] {, }]);"
    }
    lappend lines ""
    lappend lines {*}[specify_lines $delays]
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    return $lines
}

# Tap and fill cells are empty modules, as the kit writes its fill
proc verilog::physical_lines {cell} {
    list "`celldefine" "module $cell ();" "    specify" "    endspecify" "endmodule" "`endcelldefine"
}

# Text of the models. Options: -liberty (the typical library), -config and
# -template, each relative to the project's root by default.
proc verilog::models {args} {
    variable root
    variable corner
    set options [dict create \
        -liberty [file join $root build lib knevra_$corner.lib] \
        -config [file join $root signoff knevra.toml] \
        -template [file join $root template.tcl]]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }

    load_template [dict get $options -template] template
    foreach key {nominal_slew_ns nominal_load_pf} {
        if {![libreader::finite $template($key)] || $template($key) <= 0} {
            error "the template's $key is '$template($key)', which is no positive number"
        }
    }
    set library [libreader::read [dict get $options -liberty]]
    set name [lindex [dict get $library args] 0]
    if {$name ne "knevra_$corner"} {
        error "[dict get $options -liberty] holds the library $name, not knevra_$corner"
    }

    set lines [list "// Generated by flow/verilog.tcl from model/ncl.tcl and knevra_$corner.lib. Do not edit." \
        "`timescale 1ns/1ps"]
    set cells [library::cells [dict get $options -config]]
    set models {}
    foreach entry $cells {
        if {[dict get $entry kind] eq "gate"} {
            lappend models [dict get $entry name]
        }
    }
    foreach cell [primitive_cells $models] {
        lappend lines "" {*}[primitive_lines $cell]
    }
    foreach entry $cells {
        set cell [dict get $entry name]
        if {[dict get $entry kind] eq "gate"} {
            set delays [delays $library $cell $template(nominal_slew_ns) $template(nominal_load_pf)]
            if {[ncl::kind $cell] eq "composite"} {
                lappend lines "" {*}[composite_lines $cell $delays]
            } else {
                lappend lines "" {*}[gate_lines $cell $delays]
            }
        } else {
            lappend lines "" {*}[physical_lines $cell]
        }
    }
    return "[join $lines \n]\n"
}

# The built models
proc verilog::output {} {
    variable root
    file join $root build verilog knevra.v
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [library::main verilog \
        "tclsh flow/verilog.tcl ?-output FILE? ?-liberty FILE? ?-config FILE? ?-template FILE?" \
        0 verilog::output verilog::models $argv]
}
