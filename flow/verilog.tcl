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
# with ? in the state column also resolves the unset initial state.
proc verilog::primitive_lines {cell} {
    set pins [ncl::pins $cell]
    set output [ncl::output $cell]
    set lines [list "primitive [primitive_name $cell] ([join [concat [list $output] $pins] {, }]);"]
    lappend lines "    output $output;"
    lappend lines "    input [join $pins {, }];"
    lappend lines "    reg $output;"
    lappend lines ""
    lappend lines "    table"
    lappend lines "    // [join $pins { }] : $output : $output+"
    foreach vector [ncl::vectors $cell] {
        set low [ncl::next $cell $vector 0]
        set high [ncl::next $cell $vector 1]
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
    set output [libreader::group $cell_group pin [ncl::output $cell]]
    set delays [dict create]
    foreach pin [ncl::pins $cell] {
        set timing ""
        foreach group [libreader::groups $output timing] {
            if {[libreader::attribute $group related_pin] eq $pin} {
                if {$timing ne ""} {
                    error "cell $cell has two timing groups of pin $pin"
                }
                set timing $group
            }
        }
        if {$timing eq ""} {
            error "cell $cell has no timing group of pin $pin"
        }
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

proc verilog::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc verilog::main {argv} {
    variable root
    if {[llength $argv] % 2} {
        puts stderr "usage: tclsh flow/verilog.tcl ?-output FILE? ?-liberty FILE? ?-config FILE? ?-template FILE?"
        return 2
    }
    set options $argv
    set output [file join $root build verilog knevra.v]
    if {[dict exists $options -output]} {
        set output [dict get $options -output]
        dict unset options -output
    }
    try {
        write_file $output [models {*}$options]
    } on error message {
        puts stderr "verilog: $message"
        return 1
    }
    puts "wrote $output"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [verilog::main $argv]
}
