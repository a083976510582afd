# Characteriser: targets, stimulus, ngspice output, checks, side states, tables, results and one point by hand

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root flow characterise.tcl]
set char_cases [file join $root tests cases characterise]
set char_fixtures [file join $root tests fixtures characterise]
set char_typ [corners::find [corners::read [file join $root signoff knevra.limits.toml]] typ_1p20V_25C]

proc char_case {name} {
    char::read_text [file join $::char_cases $name]
}

proc char_arc {name} {
    dict get [char::arcs knv_th23_1] $name
}

proc char_folder {} {
    temporary_folder char
}

# The text with one line matching the pattern replaced
proc char_with {text pattern replacement} {
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "'$pattern' does not match exactly one line"
    }
    return $text
}

# Plans of the corner points of A_rise at the typical corner, as the log
# in the cases was written from
proc char_a_rise_plans {} {
    char::corner_plans knv_th23_1 $::char_typ [char_arc A_rise]
}

# Values that pass every check of a plan, with the delay, transition and
# charge given. The transition is by default the one that the plan's step
# was sized for.
proc char_ideal {plan {delay 1e-10} {transition ""} {charge -6e-15}} {
    set vdd [dict get $plan vdd]
    set values [dict create]
    foreach pin [dict get $plan pins] value [dict get $plan vector] {
        dict set values in_[string tolower $pin] [char::level $value $vdd]
    }
    foreach part {input output} {
        lassign [dict get $plan grid $part] start step
        dict set values grid_${part}_start $start
        dict set values grid_${part}_step $step
    }
    switch [dict get $plan kind] {
        arc {
            set from [char::level [dict get $plan from] $vdd]
            set to [expr {$vdd - $from}]
            dict set values delay $delay
            if {$transition eq ""} {
                set transition [expr {6 * [lindex [dict get $plan grid output] 1]}]
            }
            dict set values transition $transition
            dict set values charge $charge
            dict set values load [expr {[dict get $plan load] * ($to - $from)}]
            dict set values current -2e-10
            dict set values crossing [expr {$vdd / 2}]
            dict set values start $from
            dict set values end $to
        }
        leakage {
            dict set values early -2e-10
            dict set values late -2e-10
            dict set values level [char::level [dict get $plan output] $vdd]
        }
        capacitance {
            set rail [char::level [dict get $plan output] $vdd]
            dict set values start $rail
            dict set values end $rail
            dict set values charge $charge
            dict set values pin [char::level [expr {[dict get $plan input_edge] eq "rise"}] $vdd]
        }
    }
    return $values
}

# The plan of A_rise at the first grid point, side B high
proc char_rise_plan {} {
    char::arc_plan knv_th23_1 $::char_typ [char_arc A_rise] [lindex [dict get [char_arc A_rise] sides] 1] 0.0186 0.0234
}

proc char_fall_plan {} {
    char::arc_plan knv_th23_1 $::char_typ [char_arc A_fall] [lindex [dict get [char_arc A_fall] sides] 0] 0.0186 0.0234
}

# Runs one target on the fixture netlist in a fresh folder, with the given
# folder first on PATH, and returns the folder and the error
proc char_run_with {path_first cell corner arc} {
    set folder [char_folder]
    set saved [list $::env(PATH) $char::base $char::extracted]
    set ::env(PATH) $path_first:$::env(PATH)
    set char::base $folder
    set char::extracted $::char_fixtures
    try {
        set status [catch {char::run $cell $corner $arc} message]
    } finally {
        lassign $saved ::env(PATH) char::base char::extracted
    }
    list $folder $status $message
}

# Figures of every point for a side, with the delays given by a command
proc char_figures {side delay_of} {
    set figures [dict create]
    foreach row {0 1 2 3 4 5 6} {
        foreach column {0 1 2 3 4 5 6} {
            dict set figures [list $side $row $column] [dict create \
                delay [{*}$delay_of $row $column] transition [expr {10 * $side + 1}] energy [expr {100 * $side + 2}]]
        }
    }
    return $figures
}

# Targets and arcs
# Targets of a configuration with the four gates, so that the list does not
# follow the cells drawn so far
test char-targets {the cells of the configuration that the model defines, at every corner} -setup {
    set saved $char::configuration
    set char::configuration [file join $char_cases four_gates.toml]
} -body {
    set targets [char::targets]
    set counts [lmap cell {knv_th23_1 knv_th22_1 knv_th22n_1 knv_th34w2_1} {
        llength [lsearch -all -glob $targets $cell/*]
    }]
    list [llength $targets] $counts [lrange $targets 0 6] \
        [lsearch -all -inline -glob $targets knv_th22n_1/slow_1p08V_125C/*] [lindex $targets end]
} -cleanup {
    set char::configuration $saved
} -result {84 {21 15 21 27} {knv_th23_1/typ_1p20V_25C/A_rise knv_th23_1/typ_1p20V_25C/A_fall knv_th23_1/typ_1p20V_25C/B_rise knv_th23_1/typ_1p20V_25C/B_fall knv_th23_1/typ_1p20V_25C/C_rise knv_th23_1/typ_1p20V_25C/C_fall knv_th23_1/typ_1p20V_25C/static} {knv_th22n_1/slow_1p08V_125C/A_rise knv_th22n_1/slow_1p08V_125C/A_fall knv_th22n_1/slow_1p08V_125C/B_rise knv_th22n_1/slow_1p08V_125C/B_fall knv_th22n_1/slow_1p08V_125C/RST_rise knv_th22n_1/slow_1p08V_125C/RST_fall knv_th22n_1/slow_1p08V_125C/static} knv_th34w2_1/fast_1p32V_m40C/static}

test char-cells-no-list {a configuration without a cells list} -body {
    library::cells [file join $char_cases no_cells.toml]
} -returnCodes error -match glob -result {*no_cells.toml has no \[library\] cells list}

test char-cells-garbled {a cell name without quotes} -body {
    library::cells [file join $char_cases garbled_cells.toml]
} -returnCodes error -match glob -result {*garbled_cells.toml line 5: 'knv_tap_1' is not a quoted string}

test char-cells-missing {a configuration that does not exist} -body {
    library::cells [file join $char_cases nokit.toml]
} -returnCodes error -match glob -result {the configuration *nokit.toml does not exist}

test char-arcs {one arc for each pin and output edge, with 2 side states rising and 1 falling} -body {
    lmap {name arc} [char::arcs knv_th23_1] {list $name [llength [dict get $arc sides]]}
} -result {{A_rise 2} {A_fall 1} {B_rise 2} {B_fall 1} {C_rise 2} {C_fall 1}}

# RST_rise is Y rising as RST falls, and RST_fall is Y falling as RST rises
test char-arcs-reset {knv_th22n_1: RST lowers Y from three side states and raises it from one} -body {
    set arcs [char::arcs knv_th22n_1]
    list [lmap {name arc} $arcs {list $name [dict get $arc input_edge] [llength [dict get $arc sides]]}] \
        [lmap side [dict get $arcs RST_fall sides] {list [dict get $side vector] [dict get $side output]}] \
        [lmap side [dict get $arcs RST_rise sides] {list [dict get $side vector] [dict get $side output]}]
} -result {{{A_rise rise 1} {A_fall fall 1} {B_rise rise 1} {B_fall fall 1} {RST_rise fall 1} {RST_fall rise 3}} {{{0 1 0} 1} {{1 0 0} 1} {{1 1 0} 1}} {{{1 1 1} 0}}}

test char-arcs-weighted {knv_th34w2_1: A rises into Y from six side states, B, C and D from two each} -body {
    lmap {name arc} [char::arcs knv_th34w2_1] {list $name [llength [dict get $arc sides]]}
} -result {{A_rise 6} {A_fall 1} {B_rise 2} {B_fall 1} {C_rise 2} {C_fall 1} {D_rise 2} {D_fall 1}}

test char-stimulus-reset {RST falls from A and B high with Y cleared: A, B and RST rise first} -body {
    set arc [dict get [char::arcs knv_th22n_1] RST_rise]
    set plan [char::arc_plan knv_th22n_1 $char_typ $arc [lindex [dict get $arc sides] 0] 0.0186 0.001]
    list [lmap pin {A B RST} {lindex [dict get $plan waves $pin] end}] [dict get $plan from] [dict get $plan describe] \
        [regexp {^trig v\(rst\) val=0.6 fall=1 td=\S+ targ v\(y\) val=0.6 rise=1 td=\S+$} [dict get $plan measures delay]]
} -result {{1.2 1.2 0.0} 0 {slew 0.0186 ns, load 0.001 pF, state A&B&RST&!Y} 1}

# Stimulus and measures
test char-stimulus-fall {A falls from A alone with Y high: A and B rise, B falls, each followed by the rest} -body {
    set plan [char_fall_plan]
    set rest $char::rest
    set second [expr {100e-12 + 50e-12 + $rest}]
    set third [expr {$second + 50e-12 + $rest}]
    set edge [expr {$third + 50e-12 + $rest}]
    set expected [dict create \
        A [list 0 0.0 100e-12 0.0 150e-12 1.2 $edge 1.2 [expr {$edge + 0.0186e-9 / 0.6}] 0.0] \
        B [list 0 0.0 $second 0.0 [expr {$second + 50e-12}] 1.2 $third 1.2 [expr {$third + 50e-12}] 0.0] \
        C {0 0.0}]
    set problems {}
    dict for {pin wave} $expected {
        foreach planned [dict get $plan waves $pin] value $wave {
            if {abs($planned - $value) > 1e-18} {
                lappend problems "$pin: [dict get $plan waves $pin]"
                break
            }
        }
    }
    list $problems [expr {abs([dict get $plan edge] - $edge) < 1e-18}] [dict get $plan describe]
} -result {{} 1 {slew 0.0186 ns, load 0.0234 pF, state A&!B&!C&Y}}

test char-stimulus-not-low {a path that starts with B high} -body {
    char::stimulus knv_th23_1 1.2 {{0 1 0} {1 1 0}}
} -returnCodes error -result {knv_th23_1: a path must start with every input low, not 0 1 0}

test char-stimulus-two-inputs {a step that changes A and B at once, and one that changes nothing} -body {
    list [catch {char::stimulus knv_th23_1 1.2 {{0 0 0} {1 1 0}}} message] $message \
        [catch {char::stimulus knv_th23_1 1.2 {{0 0 0} {1 0 0} {1 0 0}}} message] $message
} -result {1 {knv_th23_1: 0 0 0 to 1 1 0 changes 2 inputs, not one} 1 {knv_th23_1: 1 0 0 to 1 0 0 changes 0 inputs, not one}}

test char-measures-fall {a falling arc triggers on the falling input and times Y from 80% to 20%} -body {
    set measures [dict get [char_fall_plan] measures]
    list [regexp {^trig v\(a\) val=0.6 fall=1 td=\S+ targ v\(y\) val=0.6 fall=1 td=\S+$} [dict get $measures delay]] \
        [regexp {^trig v\(y\) val=0.96 fall=1 td=\S+ targ v\(y\) val=0.24 fall=1 td=\S+$} [dict get $measures transition]]
} -result {1 1}

test char-measures-rise {a rising arc triggers on the rising input and times Y from 20% to 80%} -body {
    set measures [dict get [char_rise_plan] measures]
    list [regexp {^trig v\(a\) val=0.6 rise=1 td=\S+ targ v\(y\) val=0.6 rise=1 td=\S+$} [dict get $measures delay]] \
        [regexp {^trig v\(y\) val=0.24 rise=1 td=\S+ targ v\(y\) val=0.96 rise=1 td=\S+$} [dict get $measures transition]]
} -result {1 1}

test char-grid {a third of a 30 ps ramp for 60 ps, then a 20 ps step to the end of 1 ns} -body {
    char::grid 0 30e-12 1e-9 10e-12 20e-12
} -result {input {0 1e-11 2} output {8e-11 2e-11 12}}

test char-grid-output-finer {the input's step is never coarser than the output's} -body {
    char::grid 0 3e-9 10e-9 1e-9 20e-12
} -result {input {0 2e-11 75} output {6e-9 2e-11 50}}

test char-number-decimal {numbers for ngspice have twelve digits and no exponent} -body {
    lmap value {3.00002655e-05 0.0003000002655 2.0516666666666e-12 0.0234e-12 0.96 -2.5e-10 0} {
        char::number $value
    }
} -result {0.0000300002655 0.0003000002655 0.00000000000205166666667 0.0000000000000234 0.96 -0.00000000025 0}

test char-deck-no-exponent {no number of the deck's control block has an exponent} -body {
    set deck [char::deck test knv_th23_1 $char_typ {A B C Y VDD VSS} [char_a_rise_plans]]
    set control [string range $deck [string first .control $deck] end]
    regexp -all -inline {[0-9.]+[eE][-+]?[0-9]+} $control
} -result {}

# Ports of the netlist
test char-ports-fixture {the extracted cell's ports} -body {
    char::ports [file join $char_fixtures knv_th23_1.spice] knv_th23_1
} -result {A B C Y VDD VSS}

test char-ports-extra {a port that the model does not know} -body {
    char::ports [file join $char_cases extra_port.spice] knv_th23_1
} -returnCodes error -match glob -result {port D of knv_th23_1 in *extra_port.spice is neither a pin of the model nor a supply}

test char-ports-no-output {a cell without its output} -body {
    char::ports [file join $char_cases no_output_port.spice] knv_th23_1
} -returnCodes error -match glob -result {knv_th23_1 in *no_output_port.spice has no port Y}

# Reading the output
test char-parse-good {the corner points of A_rise at the typical corner} -body {
    set values [char::parse_log [char_case a_rise_corners.log] "" [char_a_rise_plans]]
    list [dict size $values] [dict get $values 0_0_0 delay] [dict get $values 1_6_6 transition] \
        [dict get $values 0_0_0 delay.trig] [dict get $values 1_0_6 in_b]
} -result {8 8.818224e-11 1.222531e-9 0.0001000002 1.2}

test char-parse-garbled {a letter in the exponent of a delay} -body {
    set text [char_with [char_case a_rise_corners.log] {^delay += +8.818224e-11 } "delay               =  8.818224l-11 "]
    char::parse_log $text "" [char_a_rise_plans]
} -returnCodes error -result {slew 0.0186 ns, load 0.001 pF, state !A&!B&C&!Y: delay is '8.818224l-11', not a number}

test char-parse-split {a space inside a transition} -body {
    set text [char_with [char_case a_rise_corners.log] {^transition += +1.222531e-09 } "transition          =  1.22 2531e-09 "]
    char::parse_log $text "" [char_a_rise_plans]
} -returnCodes error -match glob -result {slew 2.5074 ns, load 0.3 pF, state !A&B&!C&!Y: transition is '1.22 2531e-09 targ=*', not a number}

# ngspice 45 prints a failed measure on its output and the reason on its
# error output
test char-parse-failed {a transition that found no crossing} -body {
    set text [char_with [char_case a_rise_corners.log] {^transition += +1.222531e-09 .*$} \
        " meas tran transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1 failed!"]
    char::parse_log $text "\nError: measure  transition  trig(TARG) : out of interval\n" [char_a_rise_plans]
} -returnCodes error -result "slew 2.5074 ns, load 0.3 pF, state !A&B&!C&!Y: transition failed\nngspice: Error: measure  transition  trig(TARG) : out of interval"

test char-parse-missing {a transient without its end level} -body {
    set text [char_with [char_case a_rise_corners.log] {^end += +1.199999e\+00$} ""]
    char::parse_log $text "" [char_a_rise_plans]
} -returnCodes error -result {slew 0.0186 ns, load 0.001 pF, state !A&!B&C&!Y: end is missing}

test char-parse-no-transient {a transient that never began} -body {
    set text [char_with [char_case a_rise_corners.log] {^knevra transient 1_6_0 begin$} ""]
    char::parse_log $text "" [char_a_rise_plans]
} -returnCodes error -result {slew 2.5074 ns, load 0.001 pF, state !A&B&!C&!Y: no output}

test char-parse-twice {a value printed twice} -body {
    set text [char_with [char_case a_rise_corners.log] {^(delay += +8.818224e-11 .*)$} "\\1\n\\1"]
    char::parse_log $text "" [char_a_rise_plans]
} -returnCodes error -result {slew 0.0186 ns, load 0.001 pF, state !A&!B&C&!Y: delay is printed twice}

test char-parse-error-line {every value present and an Error line in the error output} -body {
    char::parse_log [char_case a_rise_corners.log] "Error: no such vector vload#branch\n" [char_a_rise_plans]
} -returnCodes error -result {ngspice: Error: no such vector vload#branch}

test char-output-missing {a folder without the output} -setup {
    set folder [char_folder]
} -body {
    char::output $folder corners
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {ngspice left no output */corners.log}

test char-output-empty {an empty output} -setup {
    set folder [char_folder]
    char::write_text [file join $folder corners.log] ""
} -body {
    char::output $folder corners
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {the ngspice output */corners.log is empty}

# Run folders
test spice-prepare {a folder that held an earlier run keeps only the kit's .spiceinit and the cell} -setup {
    set folder [char_folder]
    char::write_text [file join $folder corners.log] "earlier run\n"
} -body {
    spice::prepare $folder [file join $char_fixtures knv_th23_1.spice]
    lsort [concat [glob -directory $folder -tails -types {f hidden} *] [glob -directory $folder -tails *]]
} -cleanup {
    file delete -force $folder
} -result {.spiceinit dut.spice}

test spice-prepare-no-kit {PDK_ROOT unset, and naming a folder without the kit} -setup {
    set saved $env(PDK_ROOT)
    set folder [char_folder]
} -body {
    set outcomes {}
    unset env(PDK_ROOT)
    lappend outcomes [catch {spice::prepare $folder [file join $char_fixtures knv_th23_1.spice]} message] $message
    set env(PDK_ROOT) $folder
    lappend outcomes [catch {spice::prepare $folder [file join $char_fixtures knv_th23_1.spice]} message] $message
} -cleanup {
    set env(PDK_ROOT) $saved
    file delete -force $folder
} -match glob -result {1 {PDK_ROOT is not set} 1 {the kit's */ihp-sg13g2/libs.tech/ngspice/.spiceinit does not exist}}

test spice-run {a command runs in the folder with PDK naming the kit, and both are restored} -setup {
    set folder [char_folder]
    set saved [expr {[info exists env(PDK)] ? [list $env(PDK)] : {}}]
    set here [pwd]
} -body {
    set env(PDK) nokit
    set inside [spice::run $folder apply {{} {list [pwd] $::env(PDK)}}]
    set after [list [expr {[pwd] eq $here}] $env(PDK)]
    unset env(PDK)
    catch {spice::run $folder error failed}
    list [expr {[lindex $inside 0] eq [file normalize $folder]}] [lindex $inside 1] $after \
        [info exists env(PDK)] [expr {[pwd] eq $here}]
} -cleanup {
    if {[llength $saved]} {
        set env(PDK) [lindex $saved 0]
    }
    file delete -force $folder
} -result {1 ihp-sg13g2 {1 nokit} 0 1}

test spice-failure {an exit status, a signal and any other error} -body {
    list [spice::failure "child process exited abnormally" {-errorcode {CHILDSTATUS 4242 1}}] \
        [spice::failure "child killed: segmentation violation" {-errorcode {CHILDKILLED 4242 SIGSEGV {segmentation violation}}}] \
        [spice::failure {couldn't execute "ngspice"} {-errorcode {POSIX ENOENT {no such file or directory}}}]
} -result {{ngspice exited with status 1} {ngspice was killed by SIGSEGV} {ngspice failed: couldn't execute "ngspice"}}

test spice-error-lines {only lines that start with Error are kept} -body {
    spice::error_lines "Note: no errors here\n  Error: unknown model\nerror on line 3\nwarning: error later"
} -result {{ngspice: Error: unknown model} {ngspice: error on line 3}}

# Runs that cannot give a result leave none
test char-run-no-output {ngspice that exits 0 and leaves no output} -body {
    lassign [char_run_with [file join $char_cases no_output] knv_th23_1 typ_1p20V_25C A_rise] folder status message
    list $status $message [glob -nocomplain -directory $folder -tails */*/*/result.tcl]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {knv_th23_1 typ_1p20V_25C A_rise: ngspice left no output */knv_th23_1/typ_1p20V_25C/A_rise/corners.log} {}}

test char-run-failing {ngspice that exits 1 with an error} -body {
    lassign [char_run_with [file join $char_cases failing] knv_th23_1 slow_1p08V_125C static] folder status message
    list $status $message [glob -nocomplain -directory $folder -tails */*/*/result.tcl]
} -cleanup {
    file delete -force $folder
} -match glob -result "1 {knv_th23_1 slow_1p08V_125C static: ngspice exited with status 1 (output */static/static.log)\nthe ngspice output */static/static.log is empty\nngspice: Error: unknown model sg13_lv_nmos} {}"

test char-run-no-ngspice {no ngspice on PATH} -setup {
    set saved $env(PATH)
    set empty [char_folder]
} -body {
    set env(PATH) $empty
    try {
        lassign [char_run_with $empty knv_th23_1 fast_1p32V_m40C C_fall] folder status message
    } finally {
        set env(PATH) $saved
    }
    list $status $message [glob -nocomplain -directory $folder -tails */*/*/result.tcl]
} -cleanup {
    file delete -force $folder $empty
} -match glob -result {1 {knv_th23_1 fast_1p32V_m40C C_fall: ngspice failed: couldn't execute "ngspice"*} {}}

test char-run-no-arc {an arc that the cell does not have} -body {
    lassign [char_run_with [file join $char_cases failing] knv_th23_1 typ_1p20V_25C D_rise] folder status message
    list $status $message
} -cleanup {
    file delete -force $folder
} -result {1 {knv_th23_1 typ_1p20V_25C D_rise: knv_th23_1 has no arc D_rise (it has A_rise, A_fall, B_rise, B_fall, C_rise, C_fall)}}

test char-run-no-corner {a corner that the specification does not have} -body {
    char::run knv_th23_1 typ_1p00V_25C A_rise
} -returnCodes error -result {the specification has no corner typ_1p00V_25C}

test char-run-no-model {a cell without a model} -body {
    char::run knv_tap_1 typ_1p20V_25C static
} -returnCodes error -result {there is no model of knv_tap_1}

# Checks of an arc's point, at and just past each limit
test char-arc-ideal {values inside every limit give the figures, energy less the load's charge} -body {
    set plan [char_rise_plan]
    set values [char_ideal $plan 1.5e-10 4e-11 -3.5e-14]
    set figures [char::arc_figures $plan $values]
    set window [expr {[dict get $plan end] - [dict get $plan edge]}]
    set expected [expr {1e12 * (1.2 * (3.5e-14 - 2e-10 * $window) - 1.2 * 0.0234e-12 * 1.2)}]
    list [dict get $figures delay] [dict get $figures transition] [expr {abs([dict get $figures energy] - $expected) < 1e-12}]
} -result {0.15 0.04 1}

test char-arc-fall-energy {a falling output keeps the supply's energy, less leakage} -body {
    set plan [char_fall_plan]
    set figures [char::arc_figures $plan [char_ideal $plan 3e-10 1.2e-10 -1.9e-14]]
    set window [expr {[dict get $plan end] - [dict get $plan edge]}]
    expr {abs([dict get $figures energy] - 1e12 * 1.2 * (1.9e-14 - 2e-10 * $window)) < 1e-12}
} -result 1

test char-arc-start-inside-limit {Y 0.99% of VDD from its rail at the edge} -body {
    set plan [char_rise_plan]
    set values [char_ideal $plan]
    dict set values start 0.01188
    dict set values load [expr {0.0234e-12 * (1.2 - 0.01188)}]
    dict get [char::arc_figures $plan $values] delay
} -result 0.1

test char-arc-start-past-limit {Y 1.01% of VDD from its rail at the edge} -body {
    set plan [char_rise_plan]
    set values [char_ideal $plan]
    dict set values start 0.01212
    dict set values load [expr {0.0234e-12 * (1.2 - 0.01212)}]
    char::arc_figures $plan $values
} -returnCodes error -result {the output is 0.01212 V at the input edge, not settled at 0.0 V}

test char-arc-end-past-limit {Y 1.01% of VDD short of its rail at the end of the window} -body {
    set plan [char_fall_plan]
    set values [char_ideal $plan]
    dict set values end 0.01212
    dict set values load [expr {0.0234e-12 * (0.01212 - 1.2)}]
    char::arc_figures $plan $values
} -returnCodes error -match glob -result {the output is 0.01212 V at the end of the window (* ns), short of 0.0 V}

test char-arc-end-inside-limit {Y 0.99% of VDD short of its rail at the end of the window} -body {
    set plan [char_fall_plan]
    set values [char_ideal $plan]
    dict set values end 0.01188
    dict set values load [expr {0.0234e-12 * (0.01188 - 1.2)}]
    dict get [char::arc_figures $plan $values] delay
} -result 0.1

test char-arc-crossing-inside-limit {the input 0.099% of VDD off 50% halfway along its ramp} -body {
    set plan [char_rise_plan]
    dict get [char::arc_figures $plan [dict replace [char_ideal $plan] crossing 0.601188]] delay
} -result 0.1

test char-arc-crossing-past-limit {the input 0.101% of VDD off 50% halfway along its ramp} -body {
    set plan [char_rise_plan]
    char::arc_figures $plan [dict replace [char_ideal $plan] crossing 0.601212]
} -returnCodes error -result {the input is 0.601212 V halfway along its ramp, not 0.6 V}

test char-arc-load-inside-limit {the load's charge 0.99% of C_load * VDD off its swing} -body {
    set plan [char_rise_plan]
    set values [char_ideal $plan]
    dict set values load [expr {[dict get $values load] + 0.0099 * 0.0234e-12 * 1.2}]
    dict get [char::arc_figures $plan $values] delay
} -result 0.1

test char-arc-load-past-limit {the load's charge 1.01% of C_load * VDD off its swing} -body {
    set plan [char_rise_plan]
    set values [char_ideal $plan]
    dict set values load [expr {[dict get $values load] + 0.0101 * 0.0234e-12 * 1.2}]
    char::arc_figures $plan $values
} -returnCodes error -match glob -result {the load takes * C, not the 2.808e-14 C of its swing}

test char-arc-input {an input that is not in its side state at the edge} -body {
    set plan [char_rise_plan]
    char::arc_figures $plan [dict replace [char_ideal $plan] in_b 0.0]
} -returnCodes error -result {input B is 0.0 V at the edge, not 1.2 V}

test char-arc-grid {a grid that ngspice did not take} -body {
    set plan [char_rise_plan]
    char::arc_figures $plan [dict replace [char_ideal $plan] grid_output_step 1e-12]
} -returnCodes error -match glob -result {the output grid's step is 1e-12 s, not * s}

# ngspice prints the grid to 12 digits, so the step it took must agree with
# the plan within 1e-9 of itself
test char-arc-grid-inside-limit {the output grid's step 0.5e-9 of itself off the plan} -body {
    set plan [char_rise_plan]
    set step [lindex [dict get $plan grid output] 1]
    dict get [char::arc_figures $plan [dict replace [char_ideal $plan] grid_output_step [expr {$step * (1 + 0.5e-9)}]]] delay
} -result 0.1

test char-arc-grid-past-limit {the output grid's step 2e-9 of itself off the plan} -body {
    set plan [char_rise_plan]
    set step [lindex [dict get $plan grid output] 1]
    char::arc_figures $plan [dict replace [char_ideal $plan] grid_output_step [expr {$step * (1 + 2e-9)}]]
} -returnCodes error -match glob -result {the output grid's step is * s, not * s}

test char-arc-transition {a transition of zero} -body {
    set plan [char_rise_plan]
    char::arc_figures $plan [char_ideal $plan 1e-10 0.0]
} -returnCodes error -result {the transition is 0.0 s, not positive}

test char-arc-step-inside-limit {a transition 4.04 times the output's step} -body {
    set plan [char_rise_plan]
    set step [lindex [dict get $plan grid output] 1]
    dict get [char::arc_figures $plan [char_ideal $plan 1e-10 [expr {4.04 * $step}]]] delay
} -result 0.1

test char-arc-step-past-limit {a transition 3.96 times the output's step} -body {
    set plan [char_rise_plan]
    set step [lindex [dict get $plan grid output] 1]
    char::arc_figures $plan [char_ideal $plan 1e-10 [expr {3.96 * $step}]]
} -returnCodes error -match glob -result {the output's step of * s is coarse for a transition of * s}

test char-arc-figures-name-points {every point that fails is named} -body {
    set plans [char_a_rise_plans]
    set values [dict create]
    dict for {id plan} $plans {
        dict set values $id [char_ideal $plan]
    }
    dict set values 0_6_6 transition -1e-12
    dict set values 1_0_0 start 0.5
    dict set values 1_0_0 load [expr {1e-15 * (1.2 - 0.5)}]
    char::figures $plans $values
} -returnCodes error -result "slew 2.5074 ns, load 0.3 pF, state !A&!B&C&!Y: the transition is -1e-12 s, not positive\nslew 0.0186 ns, load 0.001 pF, state !A&B&!C&!Y: the output is 0.5 V at the input edge, not settled at 0.0 V"

# Leakage and capacitance
test char-leakage {a settled current} -body {
    set plan [char::leakage_plan knv_th23_1 $char_typ {1 0 0} 1]
    char::leakage_figure $plan [char_ideal $plan]
} -result 2.4e-10

test char-leakage-inside-limit {two readings 0.99% apart} -body {
    set plan [char::leakage_plan knv_th23_1 $char_typ {1 0 0} 1]
    expr {[char::leakage_figure $plan [dict replace [char_ideal $plan] early -2.0198e-10]] * 1e12}
} -result 240.0

test char-leakage-past-limit {two readings 1.01% apart} -body {
    set plan [char::leakage_plan knv_th23_1 $char_typ {1 0 0} 1]
    char::leakage_figure $plan [dict replace [char_ideal $plan] early -2.0202e-10]
} -returnCodes error -result {the supply current moved from 2.0202e-10 A to 2e-10 A, more than 1.0%, so it has not settled}

test char-leakage-sign {a current into VDD} -body {
    set plan [char::leakage_plan knv_th23_1 $char_typ {1 0 0} 1]
    char::leakage_figure $plan [dict replace [char_ideal $plan] late 2e-10]
} -returnCodes error -result {the supply current is 2e-10 A, not drawn from VDD}

test char-leakage-wrong-state {Y low in a state that holds it high} -body {
    set plan [char::leakage_plan knv_th23_1 $char_typ {1 0 0} 1]
    char::leakage_figure $plan [dict replace [char_ideal $plan] level 0.0]
} -returnCodes error -result {the output is 0.0 V, not settled at 1.2 V}

test char-capacitance-rise-fall {4 fF from the charge of either edge} -body {
    set rise [char::capacitance_plan knv_th23_1 $char_typ B rise]
    set fall [char::capacitance_plan knv_th23_1 $char_typ B fall]
    list [dict get $rise describe] [dict get $fall describe] \
        [expr {[char::capacitance_figure $rise [char_ideal $rise 0 0 -4.8e-15]] * 1e15}] \
        [expr {[char::capacitance_figure $fall [char_ideal $fall 0 0 4.8e-15]] * 1e15}]
} -result {{capacitance of B, rise, state !A&!B&!C&!Y} {capacitance of B, fall, state !A&B&!C&!Y} 4.0 4.0}

test char-capacitance-wrong-sign {charge returned to the source on a rising pin} -body {
    set plan [char::capacitance_plan knv_th23_1 $char_typ B rise]
    char::capacitance_figure $plan [char_ideal $plan 0 0 4.8e-15]
} -returnCodes error -result {the charge 4.8e-15 C gives no positive capacitance}

test char-capacitance-output-moved {Y rising while the pin moves} -body {
    set plan [char::capacitance_plan knv_th23_1 $char_typ A rise]
    char::capacitance_figure $plan [dict replace [char_ideal $plan 0 0 -4.8e-15] end 1.2]
} -returnCodes error -result {the output is 1.2 V at the end, not held at 0.0 V}

test char-capacitance-reset {RST moves with A and B low and Y low, and Y stays low} -body {
    lmap edge {rise fall} {
        dict get [char::capacitance_plan knv_th22n_1 $char_typ RST $edge] describe
    }
} -result {{capacitance of RST, rise, state !A&!B&!RST&!Y} {capacitance of RST, fall, state !A&!B&RST&!Y}}

test char-leakage-reset {one leakage plan for each stable state, four of them with RST high} -body {
    set plans [char::static_plans knv_th22n_1 $char_typ]
    set states {}
    dict for {id plan} $plans {
        if {[dict get $plan kind] eq "leakage"} {
            lappend states [string range [dict get $plan describe] 17 end]
        }
    }
    list [llength $states] [lsearch -all -inline -glob $states *&RST&*]
} -result {10 {!A&!B&RST&!Y !A&B&RST&!Y A&!B&RST&!Y A&B&RST&!Y}}

# Leakage that settles slowly
test char-settled-inside-limit {two readings 0.99% apart have settled, and a current into VDD is left to the figure} -body {
    list [char::settled {early -2.0198e-10 late -2e-10}] [char::settled {early -1.9802e-10 late -2e-10}] \
        [char::settled {early -1e-10 late 2e-10}]
} -result {1 1 1}

test char-settled-past-limit {two readings 1.01% apart have not settled, in either order} -body {
    list [char::settled {early -2.0202e-10 late -2e-10}] [char::settled {early -1.9798e-10 late -2e-10}]
} -result {0 0}

proc char_static_values {plans} {
    set values [dict create]
    dict for {id plan} $plans {
        dict set values $id [char_ideal $plan]
    }
    return $values
}

test char-unsettled-one {of two leakage states 1.01% and 0.99% apart the first is run again, and no capacitance} -body {
    set plans [char::static_plans knv_th23_1 $char_typ]
    set values [char_static_values $plans]
    dict set values leakage2 early -2.0202e-10
    dict set values leakage3 early -2.0198e-10
    dict set values A_rise early -3e-10
    char::unsettled $plans $values
} -result leakage2

test char-unsettled-reversed {the same with the two states' readings exchanged} -body {
    set plans [char::static_plans knv_th23_1 $char_typ]
    set values [char_static_values $plans]
    dict set values leakage2 early -2.0198e-10
    dict set values leakage3 early -2.0202e-10
    char::unsettled $plans $values
} -result leakage3

test char-leakage-longer {the longer rest reads the current 1 ms after the last change} -body {
    set short [char::leakage_plan knv_th34w2_1 $char_typ {1 0 0 1} 1]
    set long [char::leakage_plan knv_th34w2_1 $char_typ {1 0 0 1} 1 1e-3]
    list [dict get $short measures late] [dict get $long measures early] [dict get $long measures late] \
        [dict get $long describe] [expr {[dict get $long waves] eq [dict get $short waves]}]
} -result {{find i(vdd) at=0.0002000002} {find i(vdd) at=0.0010800002} {find i(vdd) at=0.0011000002} {leakage in state A&!B&!C&D&Y, rest 1000 us} 1}

# The schematic of knv_th34w2_1 at the fast corner: with A and D high and Y
# high the current still moves by 1.4% over the last 20 us of the rest, so
# that state alone is run again, and its figure agrees with a deck by hand
# that reads the current 1 ms after D rose
test char-static-longer-rest {knv_th34w2_1 at the fast corner, one state run again with the longer rest} -setup {
    set folder [char_folder]
    set hand [char_folder]
    set saved [list $char::base $char::extracted]
    set char::base $folder
    set char::extracted $char_cases
    spice::prepare $hand [file join $char_cases knv_th34w2_1.spice]
    file copy [file join $char_cases by_hand_leakage.sp] $hand
} -body {
    lassign [char::run knv_th34w2_1 fast_1p32V_m40C static] transients
    set static [file join $folder knv_th34w2_1 fast_1p32V_m40C static]
    set again [regexp -all -inline {knevra transient (\S+) begin} [char::read_text [file join $static settle.sp]]]
    set leakage [dict create]
    foreach entry [dict get [char::read_result [file join $static result.tcl]] leakage] {
        dict set leakage [dict get $entry when] [dict get $entry power_pw]
    }
    set problem [char::ngspice $hand by_hand_leakage]
    if {$problem ne ""} {
        error $problem
    }
    regexp -line {^current\s+=\s+(\S+)} [char::read_text [file join $hand by_hand_leakage.log]] -> current
    set by_hand [expr {-1.32 * $current * 1e12}]
    list $transients [lmap {line id} $again {set id}] [dict size $leakage] \
        [expr {abs([dict get $leakage A&!B&!C&D&Y] - $by_hand) <= 0.001 * $by_hand}]
} -cleanup {
    lassign $saved char::base char::extracted
    file delete -force $folder $hand
} -result {32 leakage17 23 1}

# The slowest side state, from delays at the four corner points
test char-slowest-first {the first side slower everywhere} -body {
    char::slowest_sides {{0.2 0.9 0.5 1.3} {0.1 0.8 0.4 1.2}}
} -result 0

test char-slowest-last {the second side slower everywhere} -body {
    char::slowest_sides {{0.1 0.8 0.4 1.2} {0.2 0.9 0.5 1.3}}
} -result 1

test char-slowest-equal {equal delays keep the first side} -body {
    char::slowest_sides {{0.2 0.9 0.5 1.3} {0.2 0.9 0.5 1.3}}
} -result 0

test char-slowest-disagree {the first side slower at one corner point only} -body {
    char::slowest_sides {{0.1 0.8 0.4 1.3} {0.2 0.9 0.5 1.2}}
} -result {0 1}

test char-slowest-disagree-reversed {the second side slower at one corner point only} -body {
    char::slowest_sides {{0.2 0.9 0.5 1.2} {0.1 0.8 0.4 1.3}}
} -result {0 1}

test char-slowest-three {the last of three sides slower everywhere} -body {
    char::slowest_sides {{1 1 1 1} {2 0.5 2 2} {3 3 3 3}}
} -result 2

test char-slowest-short {a side with three corner delays} -body {
    char::slowest_sides {{1 1 1 1} {2 2 2}}
} -returnCodes error -result {side 1 has 3 corner delays, not 4}

# Tables from the swept sides
test char-tables-one-side {one swept side fills the tables} -body {
    set figures [char_figures 0 {apply {{row column} {expr {$row + 0.1 * $column}}}}]
    set tables [char::tables 0 $figures]
    list [lindex [dict get $tables delay] 6 6] [lindex [dict get $tables transition] 0 0] [lindex [dict get $tables energy] 3 4]
} -result {6.6 1 2}

# Side 1 is slower in the lower left half of the grid and side 0 elsewhere,
# so the transition and energy show which side each point came from
test char-tables-each-side-slower {every point keeps the slower side's figures} -body {
    set figures [dict merge \
        [char_figures 0 {apply {{row column} {expr {1.0}}}}] \
        [char_figures 1 {apply {{row column} {expr {$row > $column ? 2.0 : 0.5}}}}]]
    set tables [char::tables {0 1} $figures]
    list [lindex [dict get $tables delay] 6 0] [lindex [dict get $tables transition] 6 0] [lindex [dict get $tables energy] 6 0] \
        [lindex [dict get $tables delay] 0 6] [lindex [dict get $tables transition] 0 6] [lindex [dict get $tables energy] 0 6]
} -result {2.0 11 102 1.0 1 2}

test char-tables-each-side-slower-reversed {the same with the sides' roles exchanged} -body {
    set figures [dict merge \
        [char_figures 0 {apply {{row column} {expr {$row > $column ? 2.0 : 0.5}}}}] \
        [char_figures 1 {apply {{row column} {expr {1.0}}}}]]
    set tables [char::tables {0 1} $figures]
    list [lindex [dict get $tables delay] 6 0] [lindex [dict get $tables transition] 6 0] [lindex [dict get $tables energy] 6 0] \
        [lindex [dict get $tables delay] 0 6] [lindex [dict get $tables transition] 0 6] [lindex [dict get $tables energy] 0 6]
} -result {2.0 1 2 1.0 11 102}

# knv_th22n_1's RST_fall has three side states: A alone, B alone, and both
test char-reset-slowest-middle {of RST_fall's three sides the second slower everywhere} -body {
    char::slowest_sides {{0.1 0.5 0.3 0.9} {0.2 0.6 0.4 1.0} {0.15 0.55 0.35 0.95}}
} -result 1

test char-reset-slowest-first {the same delays with the second and first sides exchanged} -body {
    char::slowest_sides {{0.2 0.6 0.4 1.0} {0.1 0.5 0.3 0.9} {0.15 0.55 0.35 0.95}}
} -result 0

test char-reset-slowest-last {the same delays in the reverse order} -body {
    char::slowest_sides {{0.15 0.55 0.35 0.95} {0.1 0.5 0.3 0.9} {0.2 0.6 0.4 1.0}}
} -result 2

test char-reset-slowest-spread {the last side slower at one corner point and the first at the others} -body {
    list [char::slowest_sides {{0.3 0.7 0.5 1.0} {0.1 0.5 0.3 0.9} {0.2 0.6 0.4 1.1}}] \
        [char::slowest_sides {{0.2 0.6 0.4 1.1} {0.1 0.5 0.3 0.9} {0.3 0.7 0.5 1.0}}]
} -result {{0 1 2} {0 1 2}}

# Side 2 is slowest below the diagonal, side 0 above it and side 1 nowhere
test char-reset-tables-three {every point keeps the slowest of three sides} -body {
    set figures [dict merge \
        [char_figures 0 {apply {{row column} {expr {$row < $column ? 2.0 : 1.0}}}}] \
        [char_figures 1 {apply {{row column} {expr {1.5}}}}] \
        [char_figures 2 {apply {{row column} {expr {$row > $column ? 3.0 : 0.5}}}}]]
    set tables [char::tables {0 1 2} $figures]
    lmap point {{6 0} {0 6} {3 3}} {
        lassign $point row column
        lmap name {delay transition energy} {lindex [dict get $tables $name] $row $column}
    }
} -result {{3.0 21 202} {2.0 1 2} {1.5 11 102}}

test char-reset-tables-three-reversed {the same with the first and last sides' roles exchanged} -body {
    set figures [dict merge \
        [char_figures 0 {apply {{row column} {expr {$row > $column ? 3.0 : 0.5}}}}] \
        [char_figures 1 {apply {{row column} {expr {1.5}}}}] \
        [char_figures 2 {apply {{row column} {expr {$row < $column ? 2.0 : 1.0}}}}]]
    set tables [char::tables {0 1 2} $figures]
    lmap point {{6 0} {0 6} {3 3}} {
        lassign $point row column
        lmap name {delay transition energy} {lindex [dict get $tables $name] $row $column}
    }
} -result {{3.0 1 2} {2.0 21 202} {1.5 11 102}}

test char-tables-missing-point {a swept side without one point} -body {
    set figures [char_figures 0 {apply {{row column} {expr {1.0}}}}]
    dict unset figures {0 3 4}
    char::tables 0 $figures
} -returnCodes error -result {no figures at slew 0.3294 ns, load 0.108 pF for side 0}

test char-estimate {corner points as they are, and the middle of the grid between them} -body {
    set figures [dict create \
        {0 0 0} {delay 0.1 transition 0.03} {0 0 6} {delay 1.0 transition 1.2} \
        {0 6 0} {delay 0.5 transition 0.09} {0 6 6} {delay 1.4 transition 1.3}]
    set corner [char::estimate $figures 0 6 6]
    set middle [char::estimate $figures 0 3 3]
    set u [expr {(0.3294 - 0.0186) / (2.5074 - 0.0186)}]
    set v [expr {(0.0648 - 0.001) / 0.299}]
    set delay [expr {1e-9 * (0.1 * (1 - $u) * (1 - $v) + 1.0 * (1 - $u) * $v + 0.5 * $u * (1 - $v) + 1.4 * $u * $v)}]
    list $corner [expr {abs([dict get $middle delay] - $delay) < 1e-18}]
} -result {{delay 1.4e-9 transition 1.3e-9} 1}

# Result files
test char-result-round-trip {a result written and read back} -setup {
    set folder [char_folder]
} -body {
    set result [char::read_result [file join $char_cases a_rise_result.tcl]]
    char::write_result [file join $folder result.tcl] $result
    set again [char::read_result [file join $folder result.tcl]]
    list [expr {[char::read_text [file join $folder result.tcl]] eq [char_case a_rise_result.tcl]}] \
        [dict get $again transients] [lindex [dict get $again delay] 0 0] [llength [dict get $again energy]] \
        [glob -nocomplain -directory $folder -tails *]
} -cleanup {
    file delete -force $folder
} -result {1 53 0.103697 7 result.tcl}

test char-result-no-generator {a result without the generator's line} -setup {
    set folder [char_folder]
    char::write_text [file join $folder result.tcl] [join [lrange [split [char_case a_rise_result.tcl] \n] 1 end] \n]
} -body {
    char::read_result [file join $folder result.tcl]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*result.tcl does not begin with the line of flow/characterise.tcl}

test char-result-no-key {a result without its energy} -setup {
    set folder [char_folder]
    set text [char_case a_rise_result.tcl]
    char::write_text [file join $folder result.tcl] [regsub {\nenergy \{.*?\n\}} $text ""]
} -body {
    char::read_result [file join $folder result.tcl]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*result.tcl has no key energy}

test char-result-twice {a result that gives its transients twice} -setup {
    set folder [char_folder]
    char::write_text [file join $folder result.tcl] "[char_case a_rise_result.tcl]\ntransients 1\n"
} -body {
    char::read_result [file join $folder result.tcl]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*result.tcl is garbled: it holds the key transients twice}

test char-result-garbled {a result cut short inside the delay table} -setup {
    set folder [char_folder]
    set text [char_case a_rise_result.tcl]
    char::write_text [file join $folder result.tcl] [string range $text 0 [string first "transition \{" $text]-20]
} -body {
    char::read_result [file join $folder result.tcl]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*result.tcl is garbled: it is not a Tcl dict}

# Points against decks written by hand. Those start from the operating
# point with Y held, so they show that the rest settles the cell. B falls at
# the smallest and at the largest slew, where taking the ramp's 0 to 100%
# time as its slew moves the delay by 12%. A rises with B high into 23.4 fF,
# where the load's C_load * VDD^2 is five times the internal energy, so a
# load term left out or taken twice moves the energy several times over.
test char-by-hand {B falling at 18.6 ps and 2.51 ns, Y rising, and A's rising capacitance at the typical corner} -setup {
    set ours [char_folder]
    set hand [char_folder]
    set netlist [file join $char_fixtures knv_th23_1.spice]
    spice::prepare $ours $netlist
    spice::prepare $hand $netlist
    set decks {by_hand_b_fall by_hand_b_fall_slow by_hand_y_rise by_hand_a_rise}
    foreach name $decks {
        file copy [file join $char_cases $name.sp] $hand
    }
} -body {
    set b_fall [char_arc B_fall]
    set a_rise [char_arc A_rise]
    set plans [dict create \
        0_0_1 [char::arc_plan knv_th23_1 $char_typ $b_fall [lindex [dict get $b_fall sides] 0] 0.0186 0.0234] \
        0_6_1 [char::arc_plan knv_th23_1 $char_typ $b_fall [lindex [dict get $b_fall sides] 0] 2.5074 0.0234] \
        1_0_1 [char::arc_plan knv_th23_1 $char_typ $a_rise [lindex [dict get $a_rise sides] 1] 0.0186 0.0234] \
        A_rise [char::capacitance_plan knv_th23_1 $char_typ A rise]]
    set values [char::simulate $ours point "by hand" knv_th23_1 $char_typ \
        [char::ports $netlist knv_th23_1] $plans]
    set capacitance [char::capacitance_figure [dict get $plans A_rise] [dict get $values A_rise]]

    set by_hand [dict create]
    foreach name $decks {
        set problem [char::ngspice $hand $name]
        if {$problem ne ""} {
            error $problem
        }
        foreach line [split [char::read_text [file join $hand $name.log]] \n] {
            if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value] && [string is double -strict $value]} {
                dict set by_hand $name.$key $value
            }
        }
    }

    # The hand energy is the supply's, less C_load * VDD^2 where Y rises
    set pairs {}
    foreach {id name load_energy} [list 0_0_1 by_hand_b_fall 0 0_6_1 by_hand_b_fall_slow 0 \
            1_0_1 by_hand_y_rise [expr {0.0234e-12 * 1.2 * 1.2}]] {
        set figures [char::arc_figures [dict get $plans $id] [dict get $values $id]]
        lappend pairs \
            "$name delay" [dict get $figures delay] [expr {[dict get $by_hand $name.delay] * 1e9}] 0.01 \
            "$name transition" [dict get $figures transition] [expr {[dict get $by_hand $name.transition] * 1e9}] 0.01 \
            "$name energy" [dict get $figures energy] \
                [expr {(-1.2 * [dict get $by_hand $name.charge] - $load_energy) * 1e12}] 0.02
    }
    lappend pairs capacitance $capacitance [expr {-[dict get $by_hand by_hand_a_rise.charge] / 1.2}] 0.01
    set problems {}
    foreach {name value expected tolerance} $pairs {
        if {abs($value - $expected) > $tolerance * abs($expected)} {
            lappend problems "$name is $value, by hand $expected"
        }
    }
    set problems
} -cleanup {
    file delete -force $ours $hand
} -result {}

# Make
test char-make-dry-run {make runs every target of the four gates at three corners and then the time of each cell and corner} -body {
    set saved [dict create]
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    try {
        set output [exec make -C $root --no-print-directory -n -B characterise-targets 2>@1]
    } finally {
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
    set targets [char::targets]
    set runs [lmap line [regexp -all -line -inline {^tclsh flow/characterise.tcl run \S+ \S+ \S+$} $output] {
        join [lrange $line 3 end] /
    }]
    set groups [lsort -unique [lmap target $targets {join [lrange [split $target /] 0 1]}]]
    set summaries [regexp -all -line -inline {^tclsh flow/characterise.tcl summary .*$} $output]
    list [llength $targets] [expr {[lsort $runs] eq [lsort $targets]}] \
        [expr {$summaries eq [lmap group $groups {string cat "tclsh flow/characterise.tcl summary " $group}]}]
} -result {84 1 1}

cleanupTests
