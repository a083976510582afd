# Verilog writer: specify delays, and every walk of the model in Icarus

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root flow liberty.tcl]
source [file join $root flow verilog.tcl]

set verilog_cases [file join $root tests cases liberty]

proc verilog_folder {} {
    set folder [temporary_folder verilog]
    return $folder
}

proc verilog_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc verilog_save {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc verilog_replace {text old new} {
    set first [string first $old $text]
    if {$first < 0 || [string first $old $text [expr {$first + 1}]] >= 0} {
        error "'$old' is not in the text exactly once"
    }
    string replace $text $first [expr {$first + [string length $old] - 1}] $new
}

# Delays of each pin's specify line, as a dict pin -> {rise fall}
proc verilog_specify {text cell} {
    if {![regexp "module $cell \\(.*?endmodule" $text module]} {
        error "no module $cell"
    }
    set delays [dict create]
    foreach {line pin rise fall} [regexp -all -inline {\((\w+) => Y\) = \(([^,]+), ([^)]+)\);} $module] {
        dict set delays $pin [list $rise $fall]
    }
    return $delays
}

# A testbench that drives every walk into one instance, a step every 10 ns,
# and prints the outputs at the end of each step
proc verilog_bench {cell walks} {
    set pins [ncl::pins $cell]
    set outputs [ncl::outputs $cell]
    set connections [lmap pin [concat $pins $outputs] {string cat . $pin ( $pin )}]
    set formats [join [lrepeat [llength $outputs] %b]]
    set lines [list "`timescale 1ns/1ps" "module walks;" \
        "    reg [join $pins {, }];" "    wire [join $outputs {, }];" \
        "    $cell dut ([join $connections {, }]);" "    initial begin" \
        "        #1 \$display(\"start $formats\", [join $outputs {, }]);"]
    set index 0
    foreach walk $walks {
        set number 0
        foreach step $walk {
            set vector [lindex $step 0]
            lappend lines "        \{[join $pins {, }]\} = [llength $pins]'b[join $vector {}];\
                #10 \$display(\"step $index $number $formats\", [join $outputs {, }]);"
            incr number
        }
        incr index
    }
    lappend lines "        \$display(\"done\");" "        \$finish;" "    end" "endmodule"
    return "[join $lines \n]\n"
}

# Steps where Icarus disagrees with the walks, each as walk, step, vector,
# expected and simulated output. Fails when a tool is missing, when the
# output is not X before the first walk, or when the output cannot be read.
proc verilog_walk_differences {verilog cell {iverilog iverilog} {vvp vvp}} {
    foreach tool [list $iverilog $vvp] {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {![file isfile $verilog]} {
        error "$verilog does not exist"
    }
    set walks [ncl::walks $cell]
    set folder [verilog_folder]
    try {
        verilog_save [file join $folder walks.v] [verilog_bench $cell $walks]
        if {[catch {exec $iverilog -gspecify -o [file join $folder walks.vvp] \
                [file join $folder walks.v] $verilog 2>@1} message]} {
            error "iverilog failed: $message"
        }
        if {[catch {exec $vvp -n [file join $folder walks.vvp] 2>@1} output]} {
            error "vvp failed: $output"
        }
    } finally {
        file delete -force $folder
    }
    verilog_compare $walks $output
}

proc verilog_compare {walks output} {
    set simulated [dict create]
    set start ""
    set done 0
    foreach line [split [string trim $output] \n] {
        if {[regexp {^step (\d+) (\d+) ([01xz](?: [01xz])*)$} $line -> walk step value]} {
            dict set simulated $walk,$step $value
        } elseif {[regexp {^start ([01xz](?: [01xz])*)$} $line -> start]} {
        } elseif {$line eq "done"} {
            set done 1
        } elseif {![regexp {\$finish called at} $line]} {
            error "unread line in the simulation output: '$line'"
        }
    }
    if {[lsort -unique $start] ne "x"} {
        error "the output before the first walk is '$start', not x"
    }
    if {!$done} {
        error "the simulation output ends early"
    }
    set differences {}
    set index 0
    foreach walk $walks {
        set number 0
        foreach step $walk {
            lassign $step vector expected
            if {![dict exists $simulated $index,$number]} {
                error "the simulation output lacks step $number of walk $index"
            }
            set value [dict get $simulated $index,$number]
            if {$value ne $expected} {
                lappend differences [list $index $number $vector $expected $value]
            }
            incr number
        }
        incr index
    }
    return $differences
}

# Case library and Verilog
set verilog_built [verilog_folder]
file mkdir [file join $verilog_built lib]
set verilog_case_lib [file join $verilog_built lib knevra_typ_1p20V_25C.lib]
library::write_file $verilog_case_lib [liberty::library typ_1p20V_25C \
    -results [file join $verilog_cases char] -config [file join $verilog_cases knevra.toml]]
set verilog_case_v [file join $verilog_built knevra.v]
library::write_file $verilog_case_v [verilog::models -liberty $verilog_case_lib \
    -config [file join $verilog_cases knevra.toml]]

proc verilog_failure {args} {
    if {[catch {verilog::models {*}$args -config [file join $::verilog_cases knevra.toml]} message]} {
        return $message
    }
    return "no error"
}

test verilog-header-1 {the first line names the generator} -body {
    lindex [split [verilog_text $verilog_case_v] \n] 0
} -result {// Generated by flow/verilog.tcl from model/ncl.tcl and knevra_typ_1p20V_25C.lib. Do not edit.}

# The case tables at the first two slews and loads, as the files
# tests/cases/liberty/char/knv_th23_1/typ_1p20V_25C/*/result.tcl hold them
set verilog_hand {
    A rise {0.1017 0.2182 0.1290 0.2455}
    A fall {0.1906 0.2824 0.2179 0.3097}
    C rise {0.1217 0.2382 0.1490 0.2655}
    C fall {0.1706 0.2624 0.1979 0.2898}
}

test verilog-specify-1 {the four hand values are those of the case library} -body {
    set cell [libreader::cell [libreader::read $verilog_case_lib] knv_th23_1]
    set problems {}
    foreach {pin edge values} $verilog_hand {
        foreach timing [libreader::groups [libreader::group $cell pin Y] timing] {
            if {[libreader::attribute $timing related_pin] eq $pin} {
                set table [dict get [libreader::table [libreader::group $timing cell_$edge]] values]
                set found [list [lindex $table 0 0] [lindex $table 0 1] [lindex $table 1 0] [lindex $table 1 1]]
                foreach value $values other $found {
                    if {abs($value - $other) > 1e-9} {
                        lappend problems "$pin $edge: $found"
                        break
                    }
                }
            }
        }
    }
    set problems
} -result {}

# Slew 18.6 ps is the first index, so only the first row counts. Load 5 fF
# lies 4/22.4 of the way from 1 fF to 23.4 fF.
test verilog-specify-2 {specify delays are the hand interpolation of cell_rise and cell_fall at the nominal point} -body {
    set specify [verilog_specify [verilog_text $verilog_case_v] knv_th23_1]
    set slew_fraction [expr {(0.0186 - 0.0186) / (0.0966 - 0.0186)}]
    set load_fraction [expr {(0.005 - 0.001) / (0.0234 - 0.001)}]
    set problems {}
    foreach {pin edge values} $verilog_hand {
        lassign $values v00 v01 v10 v11
        set expected [expr {(1 - $slew_fraction) * ((1 - $load_fraction) * $v00 + $load_fraction * $v01)
            + $slew_fraction * ((1 - $load_fraction) * $v10 + $load_fraction * $v11)}]
        set written [lindex [dict get $specify $pin] [expr {$edge eq "rise" ? 0 : 1}]]
        if {abs($written - $expected) > 0.0006} {
            lappend problems "$pin $edge: $written, by hand [format %.4f $expected]"
        }
    }
    list [dict keys $specify] $problems
} -result {{A B C} {}}

test verilog-specify-3 {the template's nominal point is the one taken} -body {
    load_template [file join $root template.tcl] verilog_template
    list $verilog_template(nominal_slew_ns) $verilog_template(nominal_load_pf)
} -result {0.0186 0.005}

# An interior point: a quarter of the way from the second to the third
# slew, and half way from 23.4 fF to 39 fF
test verilog-lookup-1 {bilinear interpolation inside the grid equals the hand value} -body {
    set table [dict create index_1 {0.0186 0.0966 0.174} index_2 {0.001 0.0234 0.039} \
        values {{1 2 3} {4 5 7} {8 9 15}}]
    set slew [expr {0.0966 + 0.25 * (0.174 - 0.0966)}]
    set load [expr {(0.0234 + 0.039) / 2}]
    set hand [expr {0.75 * (5 + 7) / 2.0 + 0.25 * (9 + 15) / 2.0}]
    expr {abs([libreader::lookup $table $slew $load] - $hand) < 1e-12}
} -result 1

test verilog-lookup-2 {the last index is inside the table, and a little past it is outside} -body {
    set table [dict create index_1 {0.0186 0.0966} index_2 {0.001 0.0234} values {{1 2} {3 4}}]
    list [libreader::lookup $table 0.0966 0.0234] \
        [catch {libreader::lookup $table 0.0966 0.023401} message] $message \
        [catch {libreader::lookup $table 0.018599 0.001} message] $message
} -result {4.0 1 {index_2 0.023401 lies outside the table, 0.001 to 0.0234} 1 {index_1 0.018599 lies outside the table, 0.0186 to 0.0966}}

test verilog-physical-1 {tap and fill cells are empty modules} -body {
    regexp -all {module knv_(tap|fill)_1 \(\);\n    specify\n    endspecify\nendmodule} [verilog_text $verilog_case_v]
} -result 2

# Walks in Icarus
test verilog-walks-1 {every walk of the model agrees in Icarus with the case Verilog} -body {
    verilog_walk_differences $verilog_case_v knv_th23_1
} -result {}

test verilog-walks-2 {a UDP that clears a held output is caught} -body {
    set path [file join $verilog_built cleared.v]
    verilog_save $path [verilog_replace [verilog_text $verilog_case_v] "1 0 0 : ? : -;" "1 0 0 : ? : 0;"]
    lsort -unique [lmap difference [verilog_walk_differences $path knv_th23_1] {lrange $difference 2 4}]
} -result {{{1 0 0} 1 0}}

test verilog-walks-3 {a UDP that sets its initial state is caught} -body {
    set path [file join $verilog_built initial.v]
    verilog_save $path [verilog_replace [verilog_text $verilog_case_v] "    reg Y;\n" "    reg Y;\n    initial Y = 0;\n"]
    verilog_walk_differences $path knv_th23_1
} -returnCodes error -result {the output before the first walk is '0', not x}

test verilog-walks-4 {a missing simulator fails} -body {
    verilog_walk_differences $verilog_case_v knv_th23_1 nokit-iverilog
} -returnCodes error -result {nokit-iverilog is not installed}

test verilog-walks-5 {an output with a missing step or an unread line fails} -body {
    set walks {{{{0 0 0} 0} {{1 0 0} 0}}}
    list [catch {verilog_compare $walks "start x\nstep 0 0 0\ndone"} message] $message \
        [catch {verilog_compare $walks "start x\nstep 0 0 0\nstep 0 1 O\ndone"} message] $message \
        [catch {verilog_compare $walks "start x\nstep 0 0 0\nstep 0 1 0"} message] $message \
        [verilog_compare $walks "start x\nstep 0 0 0\nstep 0 1 0\ndone"]
} -result {1 {the simulation output lacks step 1 of walk 0} 1 {unread line in the simulation output: 'step 0 1 O'} 1 {the simulation output ends early} {}}

test verilog-walks-6 {a Verilog file that does not compile fails} -body {
    set path [file join $verilog_built broken.v]
    verilog_save $path [verilog_replace [verilog_text $verilog_case_v] "endprimitive" ""]
    verilog_walk_differences $path knv_th23_1
} -returnCodes error -match glob -result {iverilog failed: *}

# Bad libraries
test verilog-bad-1 {a missing library fails} -body {
    verilog_failure -liberty [file join $verilog_built lib nokit.lib]
} -match glob -result {the Liberty file */nokit.lib does not exist}

test verilog-bad-2 {a pin without its timing group fails} -body {
    set path [file join $verilog_built lib no_b.lib]
    verilog_save $path [verilog_replace [verilog_text $verilog_case_lib] {related_pin : "B";
        timing_sense} {related_pin : "nokit";
        timing_sense}]
    verilog_failure -liberty $path
} -result {cell knv_th23_1 has 0 timing groups of pin B, not one}

test verilog-bad-3 {a table with a missing point fails} -body {
    set path [file join $verilog_built lib short_row.lib]
    verilog_save $path [verilog_replace [verilog_text $verilog_case_lib] \
        {"0.1017, 0.2182, 0.2993, 0.4335, 0.6581, 1.0325, 1.6565"} {"0.1017, 0.2182, 0.2993, 0.4335, 0.6581, 1.0325"}]
    verilog_failure -liberty $path
} -result {cell knv_th23_1, pin A: cell_rise delay_7x7 has a row of 6 values for 7 values of index_2}

test verilog-bad-4 {a garbled number fails} -body {
    set path [file join $verilog_built lib garbled.lib]
    verilog_save $path [verilog_replace [verilog_text $verilog_case_lib] \
        {"0.1906, 0.2824} {"0.1906, 0.28x4}]
    verilog_failure -liberty $path
} -result {cell knv_th23_1, pin A: a row of cell_fall delay_7x7 holds '0.28x4', which is not a number}

test verilog-bad-5 {a file that ends inside the library fails} -body {
    set path [file join $verilog_built lib cut.lib]
    set text [verilog_text $verilog_case_lib]
    verilog_save $path [string range $text 0 [expr {[string length $text] / 2}]]
    verilog_failure -liberty $path
} -match glob -result {*cut.lib cannot be read: *}

test verilog-bad-6 {a library of another corner fails} -body {
    set path [file join $verilog_built lib other.lib]
    verilog_save $path [string map {knevra_typ_1p20V_25C knevra_slow_1p08V_125C} [verilog_text $verilog_case_lib]]
    verilog_failure -liberty $path
} -match glob -result {*other.lib holds the library knevra_slow_1p08V_125C, not knevra_typ_1p20V_25C}

test verilog-bad-7 {a cell missing from the library fails} -body {
    set path [file join $verilog_built lib no_cell.lib]
    verilog_save $path [string map {"cell (knv_th23_1)" "cell (nokit_th23_1)"} [verilog_text $verilog_case_lib]]
    verilog_failure -liberty $path
} -result {library knevra_typ_1p20V_25C has 0 groups cell knv_th23_1, not one}

test verilog-bad-8 {a delay of zero at the nominal point fails} -body {
    set path [file join $verilog_built lib zero.lib]
    verilog_save $path [verilog_replace [verilog_text $verilog_case_lib] \
        {"0.1017, 0.2182} {"0, 0}]
    verilog_failure -liberty $path
} -result {cell knv_th23_1: the rise delay of pin A at 0.0186 ns and 0.005 pF is 0.0 ns}

# Reset gate from its own case results
set verilog_reset_lib [file join $verilog_built lib reset_typ.lib]
library::write_file $verilog_reset_lib [liberty::library typ_1p20V_25C -results [file join $verilog_cases char] \
    -config [file join $verilog_cases reset.toml] -lef [file join $verilog_cases lef]]
set verilog_reset_v [file join $verilog_built reset.v]
library::write_file $verilog_reset_v [verilog::models -liberty $verilog_reset_lib \
    -config [file join $verilog_cases reset.toml]]

# Rows of a primitive's table
proc verilog_rows {text cell} {
    if {![regexp "primitive ${cell}_state .*?table\\n(.*?)\\n\\s*endtable" $text -> table]} {
        error "no table of ${cell}_state"
    }
    lmap line [lrange [split $table \n] 1 end] {string trim $line}
}

# Outputs after each of a list of input vectors, which may hold x
proc verilog_steps {verilog cell vectors} {
    set pins [ncl::pins $cell]
    set outputs [ncl::outputs $cell]
    set connections [lmap pin [concat $pins $outputs] {string cat . $pin ( $pin )}]
    set folder [verilog_folder]
    set lines [list "`timescale 1ns/1ps" "module steps;" "    reg [join $pins {, }];" \
        "    wire [join $outputs {, }];" "    $cell dut ([join $connections {, }]);" "    initial begin"]
    foreach vector $vectors {
        lappend lines "        \{[join $pins {, }]\} = [llength $pins]'b[join $vector {}];\
            #10 \$display(\"[join [lrepeat [llength $outputs] %b] {}]\", [join $outputs {, }]);"
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    try {
        verilog_save [file join $folder steps.v] "[join $lines \n]\n"
        exec iverilog -gspecify -o [file join $folder steps.vvp] [file join $folder steps.v] $verilog 2>@1
        set output [exec vvp -n [file join $folder steps.vvp] 2>@1]
    } finally {
        file delete -force $folder
    }
    regexp -all -inline -line {^[01xz]+$} $output
}

test verilog-reset-1 {one reset row with every data input as ?, then the rows with RST low} -body {
    verilog_rows [verilog_text $verilog_reset_v] knv_th22n_1
} -result {{? ? 1 : ? : 0;} {0 0 0 : ? : 0;} {0 1 0 : ? : -;} {1 0 0 : ? : -;} {1 1 0 : ? : 1;}}

test verilog-reset-2 {every walk of knv_th22n_1 agrees in Icarus} -body {
    list [llength [ncl::walks knv_th22n_1]] [verilog_walk_differences $verilog_reset_v knv_th22n_1]
} -result {34 {}}

test verilog-reset-3 {RST clears Y while A and B are x, and Y follows A and B once they are known} -body {
    verilog_steps $verilog_reset_v knv_th22n_1 {xx1 xx0 111 110 100 000 010 011 110}
} -result {0 x 0 1 1 0 0 0 1}

test verilog-reset-4 {a UDP without the reset row is caught by the walks} -body {
    set path [file join $verilog_built no_reset_row.v]
    verilog_save $path [verilog_replace [verilog_text $verilog_reset_v] "       ? ? 1 : ? : 0;\n" ""]
    lsort -unique [lmap difference [verilog_walk_differences $path knv_th22n_1] {lindex $difference 4}]
} -result x

test verilog-reset-5 {a reset row that sets Y is caught by the walks} -body {
    set path [file join $verilog_built reset_sets.v]
    verilog_save $path [verilog_replace [verilog_text $verilog_reset_v] "? ? 1 : ? : 0;" "? ? 1 : ? : 1;"]
    lsort -unique [lmap difference [verilog_walk_differences $path knv_th22n_1] {lrange $difference 2 4}]
} -result {{{0 0 1} 0 1} {{0 1 0} 0 1} {{0 1 1} 0 1} {{1 0 0} 0 1} {{1 0 1} 0 1} {{1 1 1} 0 1}}

test verilog-reset-6 {a garbled RST entry does not compile} -body {
    set path [file join $verilog_built garbled_reset.v]
    verilog_save $path [verilog_replace [verilog_text $verilog_reset_v] "? ? 1 : ? : 0;" "? ? 2 : ? : 0;"]
    verilog_walk_differences $path knv_th22n_1
} -returnCodes error -match glob -result {iverilog failed: *}

# The case delays grow by 0.4 ns per ns of slew and 4 ns per pF, from
# 0.05 ns plus 0.01 ns for each pin (A 1, B 2, RST 3) and 0.005 ns for
# each edge (rise 1, fall 2)
test verilog-reset-specify {RST's specify delays are the Y rise and fall of its tables at the nominal point} -body {
    set specify [verilog_specify [verilog_text $verilog_reset_v] knv_th22n_1]
    set problems {}
    foreach pin {A B RST} digit {1 2 3} {
        foreach edge {rise fall} edge_digit {1 2} position {0 1} {
            set expected [expr {0.05 + 0.01 * $digit + 0.005 * $edge_digit + 0.4 * 0.0186 + 4.0 * 0.005}]
            set written [lindex [dict get $specify $pin] $position]
            if {abs($written - $expected) > 0.0006} {
                lappend problems "$pin $edge: $written, by hand [format %.4f $expected]"
            }
        }
    }
    list [dict keys $specify] $problems
} -result {{A B RST} {}}

# Voter and register bit from their own case results
set verilog_register_lib [file join $verilog_built lib register_typ.lib]
library::write_file $verilog_register_lib [liberty::library typ_1p20V_25C -results [file join $verilog_cases char] \
    -config [file join $verilog_cases register.toml] -lef [file join $verilog_cases lef]]
set verilog_register_v [file join $verilog_built register.v]
library::write_file $verilog_register_v [verilog::models -liberty $verilog_register_lib \
    -config [file join $verilog_cases register.toml]]

# Delays of every specify path, as a dict "pin output" -> {rise fall}
proc verilog_paths {text cell} {
    if {![regexp "module $cell \\(.*?endmodule" $text module]} {
        error "no module $cell"
    }
    set delays [dict create]
    foreach {line pin output rise fall} [regexp -all -inline {\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);} $module] {
        dict set delays "$pin $output" [list $rise $fall]
    }
    return $delays
}

test verilog-maj3-udp {the voter's UDP sets on any two asserted inputs and clears on any two de-asserted ones} -body {
    set text [verilog_text $verilog_register_v]
    if {![regexp {primitive knv_maj3_1_logic .*?table\n(.*?)\n\s*endtable} $text -> table]} {
        error "no table of knv_maj3_1_logic"
    }
    list [lmap line [lrange [split $table \n] 1 end] {string trim $line}] \
        [regexp {knv_maj3_1_logic gate \(Y, A, B, C\);} $text]
} -result {{{1 1 ? : 1;} {1 ? 1 : 1;} {? 1 1 : 1;} {0 0 ? : 0;} {0 ? 0 : 0;} {? 0 0 : 0;}} 1}

test verilog-maj3-walks {every walk of the voter agrees in Icarus} -body {
    list [llength [ncl::walks knv_maj3_1]] [verilog_walk_differences $verilog_register_v knv_maj3_1]
} -result {60 {}}

test verilog-maj3-x {two known inputs decide Y while the third is x, and one does not} -body {
    verilog_steps $verilog_register_v knv_maj3_1 {11x 0x0 x11 10x x00 0x1}
} -result {1 0 1 x 0 x}

test verilog-maj3-release {a UDP without the row that releases on A and B is caught by the walks} -body {
    set path [file join $verilog_built no_release.v]
    verilog_save $path [verilog_replace [verilog_text $verilog_register_v] "       0 0 ? : 0;\n" ""]
    lsort -unique [lmap difference [verilog_walk_differences $path knv_maj3_1] {lrange $difference 2 4}]
} -result {{{0 0 1} 0 x}}

# The register's gates are the model's, each instance named after its net
test verilog-regtmr-module {the register instantiates six TH22N copies, two voters and the NOR} -body {
    set text [verilog_text $verilog_register_v]
    if {![regexp {module knv_regtmr_1 \((.*?)\);\n(.*?)\n\n(.*?)\n\n    specify} $text -> ports head body]} {
        error "no module knv_regtmr_1"
    }
    list $ports [lmap line [split $head \n] {string trim $line}] [lmap line [split $body \n] {string trim $line}]
} -result {{D0, D1, KI, RST, Q0, Q1, KO} {{input D0, D1, KI, RST;} {output Q0, Q1, KO;} {wire Q0a, Q0b, Q0c, Q1a, Q1b, Q1c;}} {{knv_th22n_1_state Q0a_gate (Q0a, D0, KI, RST);} {knv_th22n_1_state Q0b_gate (Q0b, D0, KI, RST);} {knv_th22n_1_state Q0c_gate (Q0c, D0, KI, RST);} {knv_th22n_1_state Q1a_gate (Q1a, D1, KI, RST);} {knv_th22n_1_state Q1b_gate (Q1b, D1, KI, RST);} {knv_th22n_1_state Q1c_gate (Q1c, D1, KI, RST);} {knv_maj3_1_logic Q0_gate (Q0, Q0a, Q0b, Q0c);} {knv_maj3_1_logic Q1_gate (Q1, Q1a, Q1b, Q1c);} {nor KO_gate (KO, Q0, Q1);}}}

test verilog-regtmr-primitives {each primitive is written once, the gates' before the modules} -body {
    regexp -all -inline {(?:primitive|module) \w+} [verilog_text $verilog_register_v]
} -result {{primitive knv_maj3_1_logic} {primitive knv_th22n_1_state} {module knv_maj3_1} {module knv_regtmr_1}}

test verilog-regtmr-walks {every walk of the register agrees in Icarus on Q0, Q1 and KO} -body {
    list [llength [ncl::walks knv_regtmr_1]] [verilog_walk_differences $verilog_register_v knv_regtmr_1]
} -result {52 {}}

test verilog-regtmr-reset {RST clears the register while D0, D1 and KI are x, and DATA passes once they are known} -body {
    verilog_steps $verilog_register_v knv_regtmr_1 {xxx1 xxx0 0001 1001 1000 1010 0010 0000 0100 0110}
} -result {001 xxx 001 001 001 100 100 001 001 010}

test verilog-regtmr-completion {a completion that is an OR is caught by the walks} -body {
    set path [file join $verilog_built completion_or.v]
    verilog_save $path [verilog_replace [verilog_text $verilog_register_v] "nor KO_gate" "or KO_gate"]
    set differences [verilog_walk_differences $path knv_regtmr_1]
    list [expr {[llength $differences] > 0}] \
        [lsort -unique [lmap difference $differences {
            lassign $difference walk step vector expected value
            expr {[lrange $expected 0 1] eq [lrange $value 0 1] && [lindex $expected 2] != [lindex $value 2]}
        }]]
} -result {1 1}

# One wrong copy is out-voted, so the walks still pass
test verilog-regtmr-masked {a copy wired to the other rail is masked by the voter} -body {
    set path [file join $verilog_built wrong_copy.v]
    verilog_save $path [verilog_replace [verilog_text $verilog_register_v] \
        "Q0a_gate (Q0a, D0, KI, RST)" "Q0a_gate (Q0a, D1, KI, RST)"]
    verilog_walk_differences $path knv_regtmr_1
} -result {}

# The case delays grow by 0.4 ns per ns of slew and 4 ns per pF, from
# 0.05 ns plus 0.02 ns for each pin (D0 1 to RST 4), 0.005 ns for each
# output (Q0 1, Q1 2, KO 3) and 0.001 ns for each edge (rise 1, fall 2)
test verilog-regtmr-specify {a path for every pin and output that the model's arcs join, with the case delays} -body {
    set paths [verilog_paths [verilog_text $verilog_register_v] knv_regtmr_1]
    set problems {}
    dict for {path values} $paths {
        lassign $path pin output
        set pin_digit [expr {[lsearch {D0 D1 KI RST} $pin] + 1}]
        set output_digit [expr {[lsearch {Q0 Q1 KO} $output] + 1}]
        foreach edge_digit {1 2} written $values {
            set expected [expr {0.05 + 0.02 * $pin_digit + 0.005 * $output_digit + 0.001 * $edge_digit \
                + 0.4 * 0.0186 + 4.0 * 0.005}]
            if {abs($written - $expected) > 0.0006} {
                lappend problems "$pin $output: $written, by hand [format %.4f $expected]"
            }
        }
    }
    list [dict keys $paths] $problems
} -result {{{D0 Q0} {KI Q0} {RST Q0} {D1 Q1} {KI Q1} {RST Q1} {D0 KO} {D1 KO} {KI KO} {RST KO}} {}}

test verilog-regtmr-no-timing {a library without the KI to KO timing group fails} -body {
    set path [file join $verilog_built lib no_ki_ko.lib]
    set text [verilog_text $verilog_register_lib]
    set start [string first "pin (KO)" $text]
    set first [string first {related_pin : "KI";} $text $start]
    verilog_save $path [string replace $text $first [expr {$first + 18}] {related_pin : "D0";}]
    verilog::models -liberty $path -config [file join $verilog_cases register.toml]
} -returnCodes error -result {cell knv_regtmr_1 has 2 timing groups of pin D0, not one}

test verilog-regtmr-no-fall {a register path without its cell_fall fails} -body {
    set path [file join $verilog_built lib no_fall.lib]
    set text [verilog_text $verilog_register_lib]
    set start [string first {related_pin : "RST";} $text [string first "pin (Q1)" $text]]
    set first [string first "cell_fall (delay_7x7)" $text $start]
    verilog_save $path [string replace $text $first [expr {$first + 8}] "cell_none"]
    verilog::models -liberty $path -config [file join $verilog_cases register.toml]
} -returnCodes error -result {cell knv_regtmr_1, pin RST: timing has 0 groups cell_fall, not one}

# Committed model
test verilog-committed-1 {every walk of every gate agrees in Icarus with the committed verilog/knevra.v} -body {
    set gates {}
    foreach entry [library::cells [file join $root signoff knevra.toml]] {
        if {[dict get $entry kind] eq "gate"} {
            lappend gates [dict get $entry name]
        }
    }
    if {![llength $gates]} {
        error "signoff/knevra.toml lists no gate"
    }
    set differences {}
    foreach cell $gates {
        foreach difference [verilog_walk_differences [file join $root verilog knevra.v] $cell] {
            lappend differences [list $cell {*}$difference]
        }
    }
    set differences
} -result {}

file delete -force $verilog_built

cleanupTests
