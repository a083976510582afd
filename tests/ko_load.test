# KO load bench: setting, Liberty, judging, report, runs and one arc by hand

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root bench ko_load.tcl]
set ko_cases [file join $root tests cases ko_load]
set ko_fixtures [file join $root tests fixtures characterise]
set ko_typ [corners::find [corners::read [file join $root signoff knevra.limits.toml]] typ_1p20V_25C]
set ko_small_path [file join $ko_cases small.lib]

proc ko_arc {name} {
    dict get [ko_load::arcs] $name
}

# The small library read from its text with each old string, found exactly
# once, replaced by the new one
proc ko_small_with {args} {
    set text [char::read_text $::ko_small_path]
    foreach {old new} $args {
        set at [string first $old $text]
        if {$at < 0 || $at != [string last $old $text]} {
            error "'$old' is not in the small library exactly once"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set folder [temporary_folder ko_load]
    try {
        char::write_text [file join $folder small.lib] $text
        ko_load::read_liberty [file join $folder small.lib]
    } finally {
        file delete -force $folder
    }
}

# Delay and transition of both D0 arcs in the library at 18.6 ps and 12.2 fF
proc ko_small_figures {library} {
    set values {}
    foreach arc {D0_KO_fall D0_KO_rise} {
        foreach figure {delay transition} {
            lappend values [format %.6g [ko_load::liberty_figure $library [ko_arc $arc] $figure 0.0186 0.0122]]
        }
    }
    return $values
}

# A header of the typical corner as signoff writes one, in the folder
proc ko_header {folder} {
    set path [file join $folder header.spice]
    char::write_text $path ".lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n"
    return $path
}

# Runs a script with only the given SIGNOFF_ variables set, and restores them
proc ko_with_setting {values script} {
    set saved [dict create]
    foreach name $ko_load::settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} $values {
        set ::env($name) $value
    }
    try {
        uplevel 1 $script
    } finally {
        foreach name $ko_load::settings {
            unset -nocomplain ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
}

# SIGNOFF_ variables of the typical corner on files in the folder
proc ko_typ_setting {folder} {
    dict create SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25 \
        SIGNOFF_DIR $folder SIGNOFF_HEADER [ko_header $folder] \
        SIGNOFF_NETLIST [file join $::ko_fixtures knv_regtmr_1.spice]
}

# Judging
test ko-load-holds-large {at 400 ps the 5% share bounds a figure, 19.9 ps off holds and 20.1 ps misses on both sides} -body {
    lmap simulated {0.4199 0.4201 0.3801 0.3799} {ko_load::holds $simulated 0.4}
} -result {1 0 1 0}

test ko-load-holds-small {at 20 ps the 2 ps floor bounds a figure, 1.9 ps off holds and 2.1 ps misses on both sides} -body {
    lmap simulated {0.0219 0.0221 0.0181 0.0179} {ko_load::holds $simulated 0.02}
} -result {1 0 1 0}

test ko-load-slowest {the side of the larger delay is taken with its transition, in either order} -body {
    set fast {delay 0.29 transition 0.09 energy 2}
    set slow {delay 0.31 transition 0.05 energy 1}
    list [ko_load::slowest [list $fast $slow]] [ko_load::slowest [list $slow $fast]]
} -result {{delay 0.31 transition 0.05 energy 1} {delay 0.31 transition 0.05 energy 1}}

test ko-load-slowest-equal {of equal delays the first side is taken} -body {
    ko_load::slowest {{delay 0.3 transition 0.05} {delay 0.3 transition 0.09}}
} -result {delay 0.3 transition 0.05}

test ko-load-slowest-none {an arc without side states} -body {
    ko_load::slowest {}
} -returnCodes error -result {there are no side states to choose from}

# Report
proc ko_records {} {
    set loads {others 0.001 ko 0.00405}
    set adder {others 0.01213 ko 0.00405}
    concat \
        [ko_load::judge typ_1p20V_25C reference D0_KO_fall $loads {delay 0.2443 transition 0.03} {delay 0.2428 transition 0.0261}] \
        [ko_load::judge typ_1p20V_25C adder D0_KO_fall $adder {delay 0.2926 transition 0.0262} {delay 0.2428 transition 0.0261}]
}

test ko-load-report {one line per figure, a reference miss counted twice and an adder miss once} -body {
    set lines [ko_load::report [ko_records]]
    list [llength $lines] [lindex $lines 2] [lrange $lines end-2 end] \
        [llength [lsearch -all -regexp [lrange $lines 0 end-3] { = |^\s*error|Error}]]
} -result {8 {typ_1p20V_25C    reference  D0_KO_fall       1.00   4.05  transition      30.0      26.1     +14.9  misses} {{misses = 2} {compared = 4} {reference_misses = 1}} 0}

test ko-load-report-holds {a figure 0.6% off holds, one 20.5% off misses} -body {
    lmap record [ko_records] {list [dict get $record condition] [dict get $record figure] [dict get $record holds]}
} -result {{reference delay 1} {reference transition 0} {adder delay 0} {adder transition 1}}

# Liberty
test ko-load-loads-typ {each condition's loads at the typical corner, in fF} -body {
    set loads [ko_load::loads [ko_load::read_liberty [ko_load::liberty_path typ_1p20V_25C]]]
    dict map {name load} $loads {
        dict map {key value} $load {format %.2f [expr {$value * 1e3}]}
    }
} -result {reference {others 1.00 ko 4.05} adder {others 12.13 ko 4.05} alike_23f {others 23.40 ko 23.40} alike_108f {others 108.00 ko 108.00}}

test ko-load-loads-small {the adder's rails take knv_th23_1's A and knv_th34w2_1's B, and KO knv_th22_1's A} -body {
    dict get [ko_load::loads [ko_load::read_liberty $ko_small_path]] adder
} -result {others 0.0121 ko 0.004}

test ko-load-liberty-typ {KO falls 251.2 ps after D0 rises into 4.05 fF at the typical corner} -body {
    set library [ko_load::read_liberty [ko_load::liberty_path typ_1p20V_25C]]
    format %.1f [expr {1e3 * [ko_load::liberty_figure $library [ko_arc D0_KO_fall] delay 0.0186 0.00405137]}]
} -result 251.2

test ko-load-liberty-small {cell_fall, fall_transition, cell_rise and rise_transition halfway along the loads} -body {
    ko_small_figures [ko_load::read_liberty $ko_small_path]
} -result {0.25 0.05 0.3 0.125}

test ko-load-liberty-swapped {a template with the load first gives the same figures} -body {
    set text [string map {index_1 index_2 index_2 index_1 variable_1 variable_2 variable_2 variable_1} \
        [char::read_text $ko_small_path]]
    regsub -all {values \("([^,]+), ([^"]+)", "([^,]+), ([^"]+)"\)} $text {values ("\1, \3", "\2, \4")} text
    set folder [temporary_folder ko_load]
    char::write_text [file join $folder swapped.lib] $text
    ko_small_figures [ko_load::read_liberty [file join $folder swapped.lib]]
} -cleanup {
    file delete -force $folder
} -result {0.25 0.05 0.3 0.125}

test ko-load-liberty-template {a template that indexes the slew twice} -body {
    ko_small_figures [ko_small_with "variable_2 : total_output_net_capacitance" "variable_2 : input_net_transition"]
} -returnCodes error -result {the template delay_2x2 indexes input_net_transition and input_net_transition, not the slew and the load}

test ko-load-liberty-outside {a load past the table} -body {
    ko_load::liberty_figure [ko_load::read_liberty $ko_small_path] [ko_arc D0_KO_fall] delay 0.0186 0.0235
} -returnCodes error -result {index_2 0.0235 lies outside the table, 0.001 to 0.0234}

test ko-load-liberty-two-groups {a second timing group of KO from D0} -body {
    ko_small_figures [ko_small_with "    pin (KO) \{\n      direction : output;\n" \
        "    pin (KO) \{\n      direction : output;\n      timing () \{\n        related_pin : \"D0\";\n      \}\n"]
} -returnCodes error -result {cell knv_regtmr_1 has 2 timing groups of pin D0, not one}

test ko-load-liberty-sense {a positive unate group for D0, whose tables describe other edges, and a non-unate one} -body {
    set positive [ko_small_with "timing_sense : negative_unate;" "timing_sense : positive_unate;"]
    set non_unate [ko_small_with "timing_sense : negative_unate;" "timing_sense : non_unate;"]
    list [catch {ko_small_figures $positive} message] $message [ko_small_figures $non_unate]
} -result {1 {knv_regtmr_1: the timing of KO from D0 is positive_unate, and the model's arc negative_unate} {0.25 0.05 0.3 0.125}}

test ko-load-liberty-no-table {KO without its cell_fall from D0} -body {
    ko_small_figures [ko_small_with "cell_fall (delay_2x2)" "cell_fell (delay_2x2)"]
} -returnCodes error -result {timing has 0 groups cell_fall, not one}

test ko-load-liberty-no-pin {knv_th22_1 without its pin A} -body {
    ko_load::loads [ko_small_with "pin (A) \{\n      direction : input;\n      capacitance : 0.004;" \
        "pin (Y) \{\n      direction : input;\n      capacitance : 0.004;"]
} -returnCodes error -result {cell knv_th22_1 has 0 groups pin A, not one}

test ko-load-liberty-no-ko {knv_regtmr_1 without KO} -body {
    ko_small_figures [ko_small_with "pin (KO)" "pin (KQ)"]
} -returnCodes error -result {cell knv_regtmr_1 has 0 groups pin KO, not one}

test ko-load-liberty-garbled-capacitance {a letter in a capacitance, and a capacitance of zero} -body {
    list [catch {ko_load::loads [ko_small_with "capacitance : 0.008;" "capacitance : 0.0O8;"]} message] $message \
        [catch {ko_load::loads [ko_small_with "capacitance : 0.008;" "capacitance : 0;"]} message] $message
} -result {1 {pin B has capacitance '0.0O8', which is not a number} 1 {pin B of knv_th34w2_1 has capacitance 0, not a positive one}}

test ko-load-liberty-missing {a corner without a Liberty file} -body {
    ko_load::read_liberty [ko_load::liberty_path typ_1p10V_25C]
} -returnCodes error -match glob -result {the Liberty file */lib/knevra_typ_1p10V_25C.lib does not exist}

test ko-load-liberty-units {a library in ps, and one without its load unit} -body {
    list [catch {ko_small_with {time_unit : "1ns";} {time_unit : "1ps";}} message] $message \
        [catch {ko_small_with "capacitive_load_unit (1,pf);" ""} message] $message
} -match glob -result {1 {*/small.lib does not give time_unit as 1ns} 1 {*/small.lib does not give capacitive_load_unit as 1,pf}}

# Setting
test ko-load-setting {the typical corner and the files from signoff's variables} -setup {
    set folder [temporary_folder ko_load]
} -body {
    set values [ko_typ_setting $folder]
    ko_with_setting $values {
        set setting [ko_load::setting]
    }
    list [dict get $setting corner] [expr {[dict get $setting header] eq [dict get $values SIGNOFF_HEADER]}] \
        [file tail [dict get $setting netlist]]
} -cleanup {
    file delete -force $folder
} -result {{name typ_1p20V_25C process tt vdd 1.2 temp 25} 1 knv_regtmr_1.spice}

test ko-load-setting-missing {each variable left out in turn} -setup {
    set folder [temporary_folder ko_load]
} -body {
    set values [ko_typ_setting $folder]
    lmap name $ko_load::settings {
        ko_with_setting [dict remove $values $name] {
            catch {ko_load::setting} message
        }
        set message
    }
} -cleanup {
    file delete -force $folder
} -result {{SIGNOFF_CORNER is not set} {SIGNOFF_PROCESS is not set} {SIGNOFF_VDD is not set} {SIGNOFF_TEMP is not set} {SIGNOFF_DIR is not set} {SIGNOFF_HEADER is not set} {SIGNOFF_NETLIST is not set}}

test ko-load-setting-garbled {garbled values, a corner that the specification lacks or gives otherwise, and missing files} -setup {
    set folder [temporary_folder ko_load]
} -body {
    set values [ko_typ_setting $folder]
    lmap {name value} [list SIGNOFF_VDD 1.2V SIGNOFF_VDD 0 SIGNOFF_TEMP hot SIGNOFF_CORNER "typ 1p20V" \
            SIGNOFF_PROCESS TT SIGNOFF_CORNER typ_1p10V_25C SIGNOFF_VDD 1.1 SIGNOFF_TEMP 27 SIGNOFF_PROCESS ss \
            SIGNOFF_DIR [file join $folder none] SIGNOFF_HEADER [file join $folder none.spice] \
            SIGNOFF_NETLIST $folder] {
        ko_with_setting [dict replace $values $name $value] {
            catch {ko_load::setting} message
        }
        string map [list $folder FOLDER] $message
    }
} -cleanup {
    file delete -force $folder
} -result {{SIGNOFF_VDD is '1.2V', which cannot be read} {SIGNOFF_VDD is 0, not a positive voltage} {SIGNOFF_TEMP is 'hot', which cannot be read} {SIGNOFF_CORNER is 'typ 1p20V', which cannot be read} {SIGNOFF_PROCESS is 'TT', which cannot be read} {the specification has no corner typ_1p10V_25C} {signoff's corner typ_1p20V_25C is tt, 1.1 V, 25 C, and the specification's tt, 1.2 V, 25 C} {signoff's corner typ_1p20V_25C is tt, 1.2 V, 27 C, and the specification's tt, 1.2 V, 25 C} {signoff's corner typ_1p20V_25C is ss, 1.2 V, 25 C, and the specification's tt, 1.2 V, 25 C} {SIGNOFF_DIR FOLDER/none is not a folder} {SIGNOFF_HEADER FOLDER/none.spice is not a file} {SIGNOFF_NETLIST FOLDER is not a file}}

test ko-load-main-missing {the bench fails when a variable is missing} -setup {
    set folder [temporary_folder ko_load]
} -body {
    ko_with_setting [dict remove [ko_typ_setting $folder] SIGNOFF_HEADER] {
        ko_load::main
    }
} -cleanup {
    file delete -force $folder
} -errorOutput "ko_load: FAIL: SIGNOFF_HEADER is not set\n" -result 1

# Runs
test ko-load-plans {one plan for each of the 16 side states, named by the arc} -body {
    set plans [ko_load::plans $ko_typ [ko_load::arcs] 0.00405]
    list [dict size $plans] [lrange [dict keys $plans] 12 15] [dict get $plans RST_KO_fall_1 describe] \
        [lsort -unique [lmap {id plan} $plans {dict get $plan load}]]
} -result {16 {RST_KO_rise_4 RST_KO_rise_5 RST_KO_fall_0 RST_KO_fall_1} {RST_KO_fall, slew 0.0186 ns, load 0.00405 pF, state D0&!D1&KI&RST&!Q0&!Q1} 4.05e-15}

# The output of one transient of the plan with the given values, the
# values of an arc that holds every check
proc ko_log {id plan values} {
    set lines [list "knevra transient $id begin"]
    dict for {name value} $values {
        lappend lines "$name = $value"
    }
    lappend lines "knevra transient $id end"
    join $lines \n
}

proc ko_good_values {plan} {
    set vdd [dict get $plan vdd]
    set values [dict create delay 2.4e-10 transition 3e-11 charge -3.5e-14 current -2e-10 \
        crossing [expr {$vdd / 2}] start $vdd end 0.0 load [expr {-[dict get $plan load] * $vdd}] \
        load_q0 1.2e-15 end_q0 $vdd]
    foreach pin [dict get $plan pins] value [dict get $plan vector] {
        dict set values in_[string tolower $pin] [char::level $value $vdd]
    }
    foreach part {input output} {
        lassign [dict get $plan grid $part] start step
        dict set values grid_${part}_start $start
        dict set values grid_${part}_step $step
    }
    return $values
}

test ko-load-collect {a good output, one with a garbled delay and none at all} -setup {
    set folder [temporary_folder ko_load]
} -body {
    set arcs [dict create D0_KO_fall [ko_arc D0_KO_fall]]
    set plans [ko_load::plans $ko_typ $arcs 0.00405]
    set plan [dict get $plans D0_KO_fall_0]
    set values [ko_good_values $plan]
    char::write_text [file join $folder good.log] [ko_log D0_KO_fall_0 $plan $values]
    char::write_text [file join $folder garbled.log] [ko_log D0_KO_fall_0 $plan [dict replace $values delay 2.4x-10]]
    set good [ko_load::collect $folder good "" $plans $arcs]
    list [dict keys $good] [format %.6g [dict get [lindex [dict get $good D0_KO_fall] 0] delay]] \
        [catch {ko_load::collect $folder garbled "" $plans $arcs} message] $message \
        [catch {ko_load::collect $folder none "ngspice exited with status 1" $plans $arcs} message] \
        [string map [list $folder FOLDER] $message]
} -cleanup {
    file delete -force $folder
} -result {D0_KO_fall 0.24 1 {D0_KO_fall, slew 0.0186 ns, load 0.00405 pF, state !D0&!D1&KI&!RST&!Q0&!Q1: delay is '2.4x-10', not a number} 1 {ngspice exited with status 1 (output FOLDER/none.log)
ngspice left no output FOLDER/none.log}}

test ko-load-run-failing {ngspice that exits 1 fails every condition} -setup {
    set folder [temporary_folder ko_load]
    set saved $env(PATH)
} -body {
    set env(PATH) [file join $root tests cases characterise failing]:$saved
    set loads [dict create reference {others 0.001 ko 0.00405} alike_23f {others 0.0234 ko 0.0234}]
    list [catch {ko_load::run $folder [file join $ko_fixtures knv_regtmr_1.spice] [ko_header $folder] $ko_typ \
        $loads [dict create D0_KO_fall [ko_arc D0_KO_fall]]} message] [string map [list $folder FOLDER] $message]
} -cleanup {
    set env(PATH) $saved
    file delete -force $folder
} -result {1 {reference: ngspice exited with status 1 (output FOLDER/reference/reference.log)
the ngspice output FOLDER/reference/reference.log is empty
ngspice: Error: unknown model sg13_lv_nmos
alike_23f: ngspice exited with status 1 (output FOLDER/alike_23f/alike_23f.log)
the ngspice output FOLDER/alike_23f/alike_23f.log is empty
ngspice: Error: unknown model sg13_lv_nmos}}

# D0 rises with KI high into the stand-in register of the characteriser's
# cases, with the adder's loads: the bench's figures against a deck by hand
# that starts from the operating point with every copy held low
test ko-load-by-hand {KO falling as D0 rises, Q0 and Q1 at 12.13 fF and KO at 4.05 fF, at the typical corner} -setup {
    set ours [temporary_folder ko_load]
    set hand [temporary_folder ko_load]
    set netlist [file join $ko_fixtures knv_regtmr_1.spice]
    spice::prepare $hand $netlist
    file copy [file join $ko_cases by_hand_adder_ko_fall.sp] $hand
} -body {
    set arcs [dict create D0_KO_fall [ko_arc D0_KO_fall]]
    set loads [dict create adder {others 0.01213 ko 0.00405}]
    set channel [spice::start $hand by_hand_adder_ko_fall.sp > by_hand_adder_ko_fall.log 2> by_hand_adder_ko_fall.err]
    set figures [ko_load::run $ours $netlist [ko_header $ours] $ko_typ $loads $arcs]
    set problem [spice::finish $channel]
    if {$problem ne ""} {
        error $problem
    }
    set figure [ko_load::slowest [dict get $figures adder D0_KO_fall]]
    set by_hand [dict create]
    foreach line [split [char::read_text [file join $hand by_hand_adder_ko_fall.log]] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set by_hand $key $value
        }
    }
    set problems {}
    foreach name {delay transition} {
        set expected [expr {[dict get $by_hand $name] * 1e9}]
        if {abs([dict get $figure $name] - $expected) > 0.01 * $expected} {
            lappend problems "$name is [dict get $figure $name] ns, by hand $expected ns"
        }
    }
    list [expr {abs([dict get $by_hand end]) < 0.012}] $problems
} -cleanup {
    file delete -force $ours $hand
} -result {1 {}}

cleanupTests
