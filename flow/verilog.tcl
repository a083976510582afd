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

proc verilog::primitive_name {cell} {
    return ${cell}_state
}

# UDP rows: an explicit row where the vector sets or clears the output
# whatever it holds, and a kept output (-) where the model holds it. A row
# with ? in the state column also resolves the unset initial state. A reset
# takes one row with ? on every data input, so that it clears the output
# while the data inputs are still x, and the rows below have it low.
proc verilog::primitive_lines {cell} {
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

# Delays (ns) of each input pin to the output at one slew and load: a dict
# pin -> {rise fall}, from cell_rise and cell_fall of the pin's timing group
proc verilog::delays {library cell slew load} {
    set cell_group [libreader::cell $library $cell]
    set delays [dict create]
    foreach pin [ncl::pins $cell] {
        set timing [libreader::related $cell_group [ncl::output $cell] timing $pin]
        foreach edge {rise fall} {
            if {[catch {libreader::lookup [libreader::table [libreader::group $timing cell_$edge]] \
                    $slew $load} value]} {
                error "cell $cell, pin $pin: $value"
            }
            if {$value <= 0} {
                error "cell $cell: the $edge delay of pin $pin at $slew ns and $load pF is $value ns"
            }
            dict set delays $pin $edge $value
        }
    }
    return $delays
}

proc verilog::gate_lines {cell delays} {
    set pins [ncl::pins $cell]
    set output [ncl::output $cell]
    set lines [list "`celldefine" "module $cell ([join [concat $pins [list $output]] {, }]);"]
    lappend lines "    input [join $pins {, }];"
    lappend lines "    output $output;"
    lappend lines ""
    lappend lines "    [primitive_name $cell] state ([join [concat [list $output] $pins] {, }]);"
    lappend lines ""
    lappend lines "    specify"
    foreach pin $pins {
        lappend lines [format "        (%s => %s) = (%.3f, %.3f);" $pin $output \
            [dict get $delays $pin rise] [dict get $delays $pin fall]]
    }
    lappend lines "    endspecify"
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
    foreach entry $cells {
        if {[dict get $entry kind] eq "gate"} {
            lappend lines "" {*}[primitive_lines [dict get $entry name]]
        }
    }
    foreach entry $cells {
        set cell [dict get $entry name]
        if {[dict get $entry kind] eq "gate"} {
            set delays [delays $library $cell $template(nominal_slew_ns) $template(nominal_load_pf)]
            lappend lines "" {*}[gate_lines $cell $delays]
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
