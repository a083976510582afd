# Invariant checker: hand-written traces, an ngspice table and every walk in Icarus

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root model ncl.tcl]
source [file join $root flow library.tcl]
source [file join $root model invariants.tcl]

set invariants_cases [file join $root tests cases invariants]

proc invariants_folder {} {
    set folder [temporary_folder invariants]
    return $folder
}

proc invariants_case {name} {
    file join $::invariants_cases $name
}

proc invariants_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc invariants_save {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Report lines of a case trace with a case description file or a dict
proc invariants_report {trace description} {
    if {[file extension $description] eq ".desc"} {
        set description [invariants::description [invariants_case $description]]
    }
    invariants::lines [invariants::check [invariants_case $trace] $description]
}

proc invariants_failure {trace description} {
    if {[catch {invariants_report $trace $description} message]} {
        return $message
    }
    return "no error"
}

# Exit code and output of the command-line form
proc invariants_command {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root model invariants.tcl] {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "the checker did not run: $output"
        }
        set code [lindex $status 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}

set invariants_gates {
    hysteresis {gates {{output P inputs {A B}} {output Q inputs {C D}}}}
    completeness {reason {the case has no rail pairs}}
    exclusion {reason {the case has no rail pairs}}
}
set invariants_outputs {
    hysteresis {reason {the case has no threshold gate}}
    completeness {groups {{inputs {{a0 a1} {b0 b1}} outputs {{y0 y1} {z0 z1}}}}}
    exclusion {reason {the case checks completeness alone}}
}
set invariants_pairs {
    hysteresis {reason {the case has no threshold gate}}
    completeness {reason {the case has no output}}
    exclusion {pairs {{a0 a1} {b0 b1}}}
}
set invariants_reset {
    hysteresis {reason {the case has no threshold gate}}
    completeness {groups {{inputs {{a0 a1}} outputs {{y0 y1}} reset rst}}}
    exclusion {pairs {{a0 a1} {y0 y1}}}
}

# Hysteresis at its limit, in a VCD. Changes at one time are applied
# together, so a fall at the same time as the last input passes.
test invariants-hysteresis-1 {Y falls one unit before the last input B} -body {
    lindex [invariants_report hysteresis_early.vcd th22.desc] 0
} -result {hysteresis: violation at 39.0000 ns: Y falls while B is asserted}

test invariants-hysteresis-2 {Y falls at the same time as B, written before B} -body {
    invariants_report hysteresis_equal.vcd th22.desc
} -result {{hysteresis: none} {completeness: does not apply: a single gate has no rail pairs} {exclusion: does not apply: a single gate has no rail pairs}}

test invariants-hysteresis-3 {Y falls one unit after B} -body {
    lindex [invariants_report hysteresis_late.vcd th22.desc] 0
} -result {hysteresis: none}

# Hysteresis at its limit, in a wrdata table of 1 ns samples
test invariants-hysteresis-4 {Y crosses 0.6 V one sample before B} -body {
    lindex [invariants_report hysteresis_early.data th22.desc] 0
} -result {hysteresis: violation at 5.5000 ns: Y falls while B is asserted}

test invariants-hysteresis-5 {Y and B cross 0.6 V between the same samples, at the same time} -body {
    lindex [invariants_report hysteresis_equal.data th22.desc] 0
} -result {hysteresis: none}

# Between the same two samples Y falls from 1.2 V to 0 and B to 0.5 V, so
# Y crosses at 6.5 ns and B at 6.857 ns, and the other way round
test invariants-hysteresis-6 {crossings between samples are interpolated, Y first} -body {
    lindex [invariants_report interpolated_early.data th22.desc] 0
} -result {hysteresis: violation at 6.5000 ns: Y falls while B is asserted}

test invariants-hysteresis-7 {crossings between samples are interpolated, B first} -body {
    lindex [invariants_report interpolated_late.data th22.desc] 0
} -result {hysteresis: none}

test invariants-hysteresis-8 {Y that is x before its first value is not asserted} -body {
    lindex [invariants_report x_start.vcd th22.desc] 0
} -result {hysteresis: none}

# Reset
test invariants-reset-1 {RST clears Y while A and B are asserted} -body {
    lindex [invariants_report reset_cleared.vcd th22n.desc] 0
} -result {hysteresis: none}

test invariants-reset-2 {the same fall with RST low} -body {
    lindex [invariants_report reset_missing.vcd th22n.desc] 0
} -result {hysteresis: violation at 31.0000 ns: Y falls while A and B are asserted and RST is de-asserted}

test invariants-reset-3 {a group's reset returns y to NULL while a is DATA, and without it that is a violation} -body {
    set without $invariants_reset
    dict set without completeness groups {{inputs {{a0 a1}} outputs {{y0 y1}}}}
    list [lindex [invariants_report completeness_reset.vcd $invariants_reset] 1] \
        [lindex [invariants_report completeness_reset.vcd $without] 1]
} -result {{completeness: none} {completeness: violation at 21.0000 ns: y0/y1 returns to NULL while a0/a1 is DATA}}

# Completeness at its limits
test invariants-completeness-1 {y leaves NULL one unit before b is DATA} -body {
    invariants_report completeness_early_data.vcd dual.desc
} -result {{hysteresis: does not apply: the case has no threshold gate} {completeness: violation at 19.0000 ns: y0/y1 leaves NULL while b0/b1 is NULL} {exclusion: none}}

test invariants-completeness-2 {y returns to NULL one unit before b is NULL} -body {
    lindex [invariants_report completeness_early_null.vcd dual.desc] 1
} -result {completeness: violation at 39.0000 ns: y0/y1 returns to NULL while b0/b1 is DATA}

test invariants-completeness-3 {y leaves and returns to NULL at the same times as b} -body {
    lindex [invariants_report completeness_equal.vcd dual.desc] 1
} -result {completeness: none}

# Mutual exclusion at its limits, in wrdata tables of 1 ns samples
test invariants-exclusion-1 {a0 and a1 both asserted for one sample} -body {
    lindex [invariants_report exclusion_overlap.data exclusion.desc] 2
} -result {exclusion: violation at 1.5000 ns: a0 and a1 are both asserted}

test invariants-exclusion-2 {a0 falls as a1 rises between the same samples} -body {
    lindex [invariants_report exclusion_handover.data exclusion.desc] 2
} -result {exclusion: none}

test invariants-exclusion-3 {a1 held exactly at the level is de-asserted, and just over it asserted} -body {
    set lower [dict replace [invariants::description [invariants_case exclusion.desc]] level 0.5999]
    list [lindex [invariants_report exclusion_level.data exclusion.desc] 2] \
        [lindex [invariants_report exclusion_level.data $lower] 2]
} -result {{exclusion: none} {exclusion: violation at 1.9998 ns: a0 and a1 are both asserted}}

# The earlier of two violations, in both orders
test invariants-first-1 {P falls before Q} -body {
    lindex [invariants_report order_hysteresis_p.vcd $invariants_gates] 0
} -result {hysteresis: violation at 30.0000 ns: P falls while A is asserted}

test invariants-first-2 {Q falls before P} -body {
    lindex [invariants_report order_hysteresis_q.vcd $invariants_gates] 0
} -result {hysteresis: violation at 30.0000 ns: Q falls while C is asserted}

test invariants-first-3 {y leaves NULL before z} -body {
    lindex [invariants_report order_completeness_y.vcd $invariants_outputs] 1
} -result {completeness: violation at 15.0000 ns: y0/y1 leaves NULL while b0/b1 is NULL}

test invariants-first-4 {z leaves NULL before y} -body {
    lindex [invariants_report order_completeness_z.vcd $invariants_outputs] 1
} -result {completeness: violation at 15.0000 ns: z0/z1 leaves NULL while b0/b1 is NULL}

test invariants-first-5 {a has both rails asserted before b} -body {
    lindex [invariants_report order_exclusion_a.vcd $invariants_pairs] 2
} -result {exclusion: violation at 11.0000 ns: a0 and a1 are both asserted}

test invariants-first-6 {b has both rails asserted before a} -body {
    lindex [invariants_report order_exclusion_b.vcd $invariants_pairs] 2
} -result {exclusion: violation at 11.0000 ns: b0 and b1 are both asserted}

# Traces that cannot be checked
test invariants-bad-1 {a missing trace} -body {
    invariants_failure nokit.vcd th22.desc
} -match glob -result {the trace */nokit.vcd does not exist}

test invariants-bad-2 {a missing description} -body {
    invariants::description [invariants_case nokit.desc]
} -returnCodes error -match glob -result {the description */nokit.desc does not exist}

test invariants-bad-3 {a VCD with a value change of 2} -body {
    invariants_failure garbled.vcd th22.desc
} -match glob -result {the VCD */garbled.vcd line 16: '2!' is not a value change}

test invariants-bad-4 {a VCD that ends inside its header} -body {
    invariants_failure cut_header.vcd th22.desc
} -match glob -result {the VCD */cut_header.vcd ends inside its header, so it is cut off}

test invariants-bad-5 {a VCD that ends inside a value change line} -body {
    invariants_failure cut_value.vcd th22.desc
} -match glob -result {the VCD */cut_value.vcd ends inside a line, so it is cut off}

test invariants-bad-6 {a VCD that ends inside $dumpvars} -body {
    invariants_failure cut_dumpvars.vcd th22.desc
} -match glob -result {the VCD */cut_dumpvars.vcd ends inside $dumpvars, so it is cut off}

test invariants-bad-7 {a VCD whose time goes back} -body {
    invariants_failure time_back.vcd th22.desc
} -match glob -result {the VCD */time_back.vcd line 21: the time goes back from 21 to 9}

test invariants-bad-8 {an input that turns x after holding 1} -body {
    invariants_failure x_after.vcd th22.desc
} -match glob -result {A is x at 30.0000 ns after holding 0 or 1 in the VCD */x_after.vcd}

test invariants-bad-9 {a table with a letter in a number} -body {
    invariants_failure garbled.data th22.desc
} -match glob -result {the table */garbled.data line 5 holds '1.2O000000e+00', which is not a number}

test invariants-bad-10 {a table row with a missing column} -body {
    invariants_failure short_row.data th22.desc
} -match glob -result {the table */short_row.data line 6 has 3 columns, not 4}

test invariants-bad-11 {a table without the header of set wr_vecnames} -body {
    invariants_failure no_header.data th22.desc
} -match glob -result {the table */no_header.data has no header of vector names that begins with time at line 1}

test invariants-bad-12 {a table that ends inside a line} -body {
    invariants_failure cut.data th22.desc
} -match glob -result {the table */cut.data ends inside a line, so it is cut off}

test invariants-bad-13 {a signal of the description that is not in the VCD, or in the table} -body {
    set description [invariants::description [invariants_case th22.desc]]
    dict set description hysteresis gates {{output Y inputs {A B nokit}}}
    list [invariants_failure hysteresis_equal.vcd $description] \
        [invariants_failure hysteresis_equal.data $description]
} -match glob -result {{the trace */hysteresis_equal.vcd has no signal nokit} {the trace */hysteresis_equal.data has no signal nokit}}

test invariants-bad-14 {a table whose description gives no level} -body {
    invariants_failure hysteresis_equal.data [dict remove [invariants::description [invariants_case th22.desc]] vdd]
} -match glob -result {the description gives neither vdd nor level, which the table */hysteresis_equal.data needs}

test invariants-bad-15 {a trace that ends before the description's end} -body {
    set description [invariants::description [invariants_case th22.desc]]
    list [invariants_failure hysteresis_equal.vcd [dict replace $description end 50e-9]] \
        [invariants_failure hysteresis_equal.vcd [dict replace $description end 50.001e-9]]
} -match glob -result {{no error} {the trace */hysteresis_equal.vcd ends at 50.0000 ns, before 50.0010 ns}}

test invariants-bad-16 {descriptions that leave an invariant out, empty or unknown} -body {
    set description [invariants::description [invariants_case th22.desc]]
    list [catch {invariants::validate [dict remove $description exclusion]} message] $message \
        [catch {invariants::validate [dict replace $description hysteresis {gates {}}]} message] $message \
        [catch {invariants::validate [dict replace $description exclusion {reason {}}]} message] $message \
        [catch {invariants::validate [dict replace $description hysteresis {gate {output Y}}]} message] $message \
        [catch {invariants::validate [dict replace $description nokit 1]} message] $message \
        [catch {invariants::validate [dict replace $description exclusion {pairs {{a0 a1 a2}}}]} message] $message
} -result {1 {the description does not say whether exclusion applies} 1 {the description's hysteresis has no gates} 1 {the description's exclusion gives an empty reason} 1 {the description's hysteresis must hold either gates or reason} 1 {the description has an unknown key 'nokit'} 1 {the description's exclusion pairs holds 'a0 a1 a2', which is not a pair of rails}}

test invariants-bad-17 {a description file that is not a dict} -setup {
    set folder [invariants_folder]
    invariants_save [file join $folder odd.desc] "# odd\nhysteresis {gates {}} completeness\n"
} -body {
    invariants::description [file join $folder odd.desc]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {the description */odd.desc is not a dict}

test invariants-bad-18 {an empty trace} -setup {
    set folder [invariants_folder]
    invariants_save [file join $folder empty.vcd] ""
} -body {
    invariants::check [file join $folder empty.vcd] [invariants::description [invariants_case th22.desc]]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {the trace */empty.vcd is empty}

test invariants-bad-19 {an all-low table never asserts Y, so hysteresis cannot be shown} -body {
    invariants::check [invariants_case never_asserted.data] [invariants::description [invariants_case th22.desc]]
} -returnCodes error -match glob -result {the trace */never_asserted.data never asserts Y, so it cannot show hysteresis}

test invariants-bad-20 {a dual-rail output that never leaves NULL, and a pair never asserted} -setup {
    set folder [invariants_folder]
    set lines [list {$timescale 1ns $end} {$scope module dual $end}]
    set names {a0 a1 b0 b1 y0 y1}
    foreach name $names code {! \" # $ % &} {
        lappend lines "\$var wire 1 $code $name \$end"
    }
    lappend lines {$upscope $end} {$enddefinitions $end} #0 {$dumpvars} 0! 0\" 0# 0$ 0% 0& {$end} #5 1! 1# #10 0! 0# #20
    invariants_save [file join $folder quiet.vcd] "[join $lines \n]\n"
} -body {
    set description [invariants::description [invariants_case dual.desc]]
    set completeness [catch {invariants::check [file join $folder quiet.vcd] $description} message]
    dict set description completeness {reason {the case checks exclusion alone}}
    set exclusion [catch {invariants::check [file join $folder quiet.vcd] $description} second]
    list $completeness [string match {*never takes y0/y1 out of NULL*} $message] \
        $exclusion [string match {*never asserts a rail of y0/y1*} $second]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1}

test invariants-bad-21 {a table whose time goes back by one row} -setup {
    set folder [invariants_folder]
    set text [invariants_text [invariants_case hysteresis_equal.data]]
    regsub { 2\.00000000e-09 } $text { 0.50000000e-09 } text
    invariants_save [file join $folder back.data] $text
} -body {
    invariants::check [file join $folder back.data] [invariants::description [invariants_case th22.desc]]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {the table */back.data: time column 1 goes back from 1.00000000e-09 to 0.50000000e-09}

test invariants-bad-22 {a VCD that holds Y in two scopes} -setup {
    set folder [invariants_folder]
    set lines [list {$timescale 1ns $end} {$scope module top $end} {$var wire 1 ! A $end} {$var wire 1 " B $end}]
    lappend lines {$var wire 1 # Y $end} {$scope module inner $end} {$var wire 1 $ Y $end} {$upscope $end}
    lappend lines {$upscope $end} {$enddefinitions $end} #0 {$dumpvars} 0! 0\" 0# 0$ {$end} #5 1! 1\" 1# 1$ #10
    invariants_save [file join $folder twice.vcd] "[join $lines \n]\n"
} -body {
    invariants::check [file join $folder twice.vcd] [invariants::description [invariants_case th22.desc]]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {the name Y is ambiguous in the VCD */twice.vcd: *}

test invariants-bad-23 {a VCD that holds Y as two bits} -setup {
    set folder [invariants_folder]
    set lines [list {$timescale 1ns $end} {$scope module top $end} {$var wire 1 ! A $end} {$var wire 1 " B $end}]
    lappend lines {$var wire 2 # Y $end} {$upscope $end} {$enddefinitions $end} #0 {$dumpvars} 0! 0\" {b00 #} {$end} #10
    invariants_save [file join $folder wide.vcd] "[join $lines \n]\n"
} -body {
    invariants::check [file join $folder wide.vcd] [invariants::description [invariants_case th22.desc]]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {the VCD */wide.vcd holds * as 2 bits, not one}

test invariants-bad-24 {a description whose vdd is zero, negative or a word} -body {
    set messages {}
    foreach vdd {0 -1.2 one} {
        set description [invariants::description [invariants_case th22.desc]]
        dict set description vdd $vdd
        catch {invariants::check [invariants_case hysteresis_equal.data] $description} message
        lappend messages $message
    }
    set messages
} -result {{the description's vdd is '0', not a positive number} {the description's vdd is '-1.2', not a positive number} {the description's vdd is 'one', not a positive number}}

test invariants-exercised-once {Y asserted in one sample only is enough to judge hysteresis} -setup {
    set folder [invariants_folder]
    set text [invariants_text [invariants_case never_asserted.data]]
    regsub { 1\.00000000e-09  0\.00000000e\+00  0\.00000000e\+00  0\.00000000e\+00 } $text \
        { 1.00000000e-09  0.00000000e+00  0.00000000e+00  1.20000000e+00 } text
    invariants_save [file join $folder once.data] $text
} -body {
    dict get [invariants::check [file join $folder once.data] [invariants::description [invariants_case th22.desc]]] hysteresis
} -cleanup {
    file delete -force $folder
} -result none

# Command-line form
test invariants-command-1 {a clean trace exits 0 with one line for each invariant} -body {
    invariants_command [invariants_case hysteresis_equal.data] [invariants_case th22.desc]
} -result {0 {hysteresis: none
completeness: does not apply: a single gate has no rail pairs
exclusion: does not apply: a single gate has no rail pairs}}

test invariants-command-2 {a violation exits 1} -body {
    invariants_command [invariants_case completeness_early_null.vcd] [invariants_case dual.desc]
} -result {1 {hysteresis: does not apply: the case has no threshold gate
completeness: violation at 39.0000 ns: y0/y1 returns to NULL while b0/b1 is DATA
exclusion: none}}

test invariants-command-3 {a cut trace, a missing description and a missing argument exit 2} -body {
    list [invariants_command [invariants_case cut_value.vcd] [invariants_case th22.desc]] \
        [invariants_command [invariants_case hysteresis_equal.vcd] [invariants_case nokit.desc]] \
        [invariants_command [invariants_case hysteresis_equal.vcd]]
} -match glob -result {{2 {invariants: error: the VCD */cut_value.vcd ends inside a line, so it is cut off}} {2 {invariants: error: the description */nokit.desc does not exist}} {2 {usage: tclsh model/invariants.tcl TRACE DESCRIPTION}}}

# Descriptions from the model
test invariants-model-1 {knv_th22n_1's description names its reset} -body {
    invariants::gate_description knv_th22n_1
} -result {hysteresis {gates {{output Y inputs {A B} reset RST}}} completeness {reason {a single gate has no rail pairs}} exclusion {reason {a single gate has no rail pairs}}}

test invariants-model-2 {a majority voter's description says why hysteresis does not apply} -setup {
    ncl::define test_voter -kind majority -inputs {A B C} -threshold 2
} -body {
    lindex [invariants_report hysteresis_equal.vcd [invariants::gate_description test_voter]] 0
} -cleanup {
    dict unset ncl::cells test_voter
} -result {hysteresis: does not apply: releasing on two de-asserted inputs is its purpose, because a voter that sets on two asserted copies and releases on two de-asserted copies never lets one wrong copy move Q}

# The register bit at its ports. A trace is written from events {time
# signal value} in ns, with every signal low and KO high at 0 ns.
set invariants_register_signals {D0 D1 KI RST Q0 Q1 KO}

proc invariants_register_vcd {events} {
    set ids [dict create]
    set lines [list {$timescale 100ps $end} {$scope module register $end}]
    set index 0
    foreach name $::invariants_register_signals {
        set id [format %c [expr {33 + $index}]]
        dict set ids $name $id
        lappend lines "\$var wire 1 $id $name \$end"
        incr index
    }
    lappend lines {$upscope $end} {$enddefinitions $end} #0 {$dumpvars}
    foreach name $::invariants_register_signals {
        lappend lines [expr {$name eq "KO" ? 1 : 0}][dict get $ids $name]
    }
    lappend lines {$end}
    set time 0
    foreach event [lsort -real -index 0 $events] {
        lassign $event at name value
        set at [expr {round(10 * $at)}]
        if {$at != $time} {
            lappend lines #$at
            set time $at
        }
        lappend lines $value[dict get $ids $name]
    }
    return "[join $lines \n]\n"
}

# A DATA0 and a DATA1 cycle after reset, with Q one ns behind its inputs
set invariants_register_cycles {
    {0 RST 1} {5 RST 0} {10 KI 1}
    {20 D0 1} {21 Q0 1} {21 KO 0} {30 KI 0} {40 D0 0} {41 Q0 0} {41 KO 1} {50 KI 1}
    {60 D1 1} {61 Q1 1} {61 KO 0} {70 KI 0} {80 D1 0} {81 Q1 0} {81 KO 1} {90 KI 1}
}

# The cycles with the events of a signal at a time moved to another time
proc invariants_register_moved {args} {
    set events $::invariants_register_cycles
    foreach {name from to} $args {
        set index [lsearch -exact $events [list $from $name [lindex [lsearch -inline -index 1 \
            [lsearch -all -inline -index 0 $events $from] $name] 2]]]
        if {$index < 0} {
            error "no event of $name at $from ns"
        }
        lset events $index 0 $to
    }
    return $events
}

proc invariants_register_check {events {description ""}} {
    if {$description eq ""} {
        set description [invariants::gate_description knv_regtmr_1]
    }
    set folder [invariants_folder]
    try {
        set path [file join $folder register.vcd]
        invariants_save $path [invariants_register_vcd $events]
        set result [invariants::lines [invariants::check $path $description]]
    } finally {
        file delete -force $folder
    }
    return $result
}

test invariants-register-description {the register's description from the model: two TH22N-like rails, D against Q} -body {
    invariants::gate_description knv_regtmr_1 1e-7
} -result {hysteresis {gates {{output Q0 inputs {D0 KI} reset RST} {output Q1 inputs {D1 KI} reset RST}}} completeness {groups {{inputs {{D0 D1}} outputs {{Q0 Q1}} reset RST}}} exclusion {pairs {{D0 D1} {Q0 Q1}}} end 1e-7}

test invariants-register-unlike-copies {copies of a node on different inputs have no hysteresis of their own} -setup {
    ncl::composite test_unlike -inputs {A B C} -outputs {Y} -gates {
        Ya knv_th22_1 {A A B B} Yb knv_th22_1 {A A B B} Yc knv_th22_1 {A A B C} Y knv_maj3_1 {A Ya B Yb C Yc}
    }
} -body {
    invariants::gate_description test_unlike
} -cleanup {
    dict unset ncl::cells test_unlike
} -returnCodes error -result {test_unlike: the copies of Y are no threshold gates on the same inputs and the cell's reset}

test invariants-register-no-pairs {a composite without a legal pair has no rail pairs to judge} -setup {
    ncl::composite test_single -inputs {A B} -outputs {Y} -gates {Y knv_th22_1 {A A B B}}
} -body {
    invariants::gate_description test_single
} -cleanup {
    dict unset ncl::cells test_single
} -result {hysteresis {gates {{output Y inputs {A B}}}} completeness {reason {the cell has no legal pair of inputs}} exclusion {reason {the cell has no legal pair of inputs}}}

test invariants-register-cycles {a DATA0 and a DATA1 cycle keep every invariant} -body {
    invariants_register_check $invariants_register_cycles
} -result {{hysteresis: none} {completeness: none} {exclusion: none}}

test invariants-register-hysteresis-equal {Q0 falls at the same time as D0, with KI already low} -body {
    lindex [invariants_register_check [invariants_register_moved Q0 41 40 KO 41 40]] 0
} -result {hysteresis: none}

test invariants-register-hysteresis-early {Q0 falls a nanosecond before D0} -body {
    lindex [invariants_register_check [invariants_register_moved Q0 41 39 KO 41 39]] 0
} -result {hysteresis: violation at 39.0000 ns: Q0 falls while D0 is asserted and RST is de-asserted}

test invariants-register-completeness-equal {Q1 leaves NULL at the same time as D1} -body {
    lindex [invariants_register_check [invariants_register_moved Q1 61 60 KO 61 60]] 1
} -result {completeness: none}

test invariants-register-completeness-early {Q1 leaves NULL a nanosecond before D1} -body {
    lindex [invariants_register_check [invariants_register_moved Q1 61 59 KO 61 59]] 1
} -result {completeness: violation at 59.0000 ns: Q0/Q1 leaves NULL while D0/D1 is NULL}

test invariants-register-exclusion-handover {Q1 rises at the same time as Q0 falls} -body {
    lindex [invariants_register_check [invariants_register_moved Q0 41 61 KO 41 61]] 2
} -result {exclusion: none}

test invariants-register-exclusion-overlap {Q0 falls a nanosecond after Q1 rises} -body {
    lindex [invariants_register_check [invariants_register_moved Q0 41 62 KO 41 62]] 2
} -result {exclusion: violation at 61.0000 ns: Q0 and Q1 are both asserted}

test invariants-register-reset {RST clears Q0 while D0 and KI are asserted, and Q0 sets again on its release} -body {
    invariants_register_check [concat $invariants_register_cycles {{25 RST 1} {25.5 Q0 0} {25.5 KO 1} {27 RST 0} {27.5 Q0 1} {27.5 KO 0}}]
} -result {{hysteresis: none} {completeness: none} {exclusion: none}}

test invariants-register-garbled {a trace cut inside its last value change} -setup {
    set folder [invariants_folder]
    set path [file join $folder register.vcd]
    invariants_save $path [string range [invariants_register_vcd $invariants_register_cycles] 0 end-2]
} -body {
    invariants::check $path [invariants::gate_description knv_regtmr_1]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {the VCD */register.vcd ends inside a line, so it is cut off}

# Every walk of the model, one step every 10 ns with the outputs a
# nanosecond behind. Walks that keep the handshake keep every invariant;
# without the handshake a producer that presents DATA1 while Q0 is held
# asserts both rails of Q.
proc invariants_walk_events {walks} {
    set events {}
    set time 0
    set outputs {Q0 Q1 KO}
    foreach walk $walks {
        foreach step $walk {
            lassign $step vector expected
            foreach pin {D0 D1 KI RST} value $vector {
                lappend events [list $time $pin $value]
            }
            foreach output $outputs value $expected {
                lappend events [list [expr {$time + 1}] $output $value]
            }
            incr time 10
        }
    }
    return $events
}

test invariants-register-walks {the register's walks keep the invariants, and those without the handshake do not} -body {
    list [invariants_register_check [invariants_walk_events [ncl::walks knv_regtmr_1]]] \
        [lindex [invariants_register_check [invariants_walk_events [ncl::walks knv_regtmr_1 1]]] 2]
} -result {{{hysteresis: none} {completeness: none} {exclusion: none}} {exclusion: violation at 361.0000 ns: Q0 and Q1 are both asserted}}

# A second simulation: the ngspice transient of knv_th22_1. Y falls
# through 0.6 V between the rows at 4.125 ns (0.711434393 V) and 4.135 ns
# (0.535839810 V), at 4.131346 ns by hand, and B falls at 4.010 ns. With
# Y's time column 0.5 ns earlier, Y falls at 3.631346 ns, while B is asserted.
test invariants-ngspice-1 {the knv_th22_1 transient has no violation} -body {
    lindex [invariants_report th22_walk.data th22.desc] 0
} -result {hysteresis: none}

test invariants-ngspice-2 {the same transient with Y 0.5 ns earlier} -setup {
    set folder [invariants_folder]
} -body {
    set lines {}
    foreach line [split [string trimright [invariants_text [invariants_case th22_walk.data]] \n] \n] {
        set row [regexp -all -inline {\S+} $line]
        if {[string is double -strict [lindex $row 0]]} {
            lset row 4 [format %.8e [expr {[lindex $row 4] - 0.5e-9}]]
            set line " [join $row {  }]"
        }
        lappend lines $line
    }
    set path [file join $folder shifted.data]
    invariants_save $path "[join $lines \n]\n"
    lassign [dict get [invariants::check $path [invariants::description [invariants_case th22.desc]]] hysteresis] \
        kind time sentence
    list $kind [expr {abs($time - 3.631346e-9) < 1e-15}] $sentence
} -cleanup {
    file delete -force $folder
} -result {violation 1 {Y falls while B is asserted}}

# Every walk in Icarus. The bench drives one step every 10 ns after 1 ns,
# so the VCD must reach 1 + 10 ns times the count of steps.
proc invariants_bench {cell walks vcd} {
    set pins [ncl::pins $cell]
    set outputs [ncl::outputs $cell]
    set connections [lmap pin [concat $pins $outputs] {string cat . $pin ( $pin )}]
    set lines [list "`timescale 1ns/1ps" "module walks;" \
        "    reg [join $pins {, }];" "    wire [join $outputs {, }];" \
        "    $cell dut ([join $connections {, }]);" "    initial begin" \
        "        \$dumpfile(\"$vcd\");" "        \$dumpvars(1, walks);" "        #1;"]
    foreach step [concat {*}$walks] {
        lappend lines "        \{[join $pins {, }]\} = [llength $pins]'b[join [lindex $step 0] {}]; #10;"
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    return "[join $lines \n]\n"
}

proc invariants_walks {verilog cell} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    set walks [ncl::walks $cell]
    set folder [invariants_folder]
    set vcd [file join $folder walks.vcd]
    try {
        invariants_save [file join $folder walks.v] [invariants_bench $cell $walks $vcd]
        if {[catch {exec iverilog -gspecify -o [file join $folder walks.vvp] \
                [file join $folder walks.v] $verilog 2>@1} message]} {
            error "iverilog failed: $message"
        }
        if {[catch {exec vvp -n [file join $folder walks.vvp] 2>@1} message]} {
            error "vvp failed: $message"
        }
        set end [expr {(1 + 10 * [llength [concat {*}$walks]]) * 1e-9}]
        set result [invariants::check $vcd [invariants::gate_description $cell $end]]
    } finally {
        file delete -force $folder
    }
    return $result
}

test invariants-walks-1 {every walk of every gate of the configuration keeps the invariants in Icarus} -body {
    set gates {}
    foreach entry [library::cells [file join $root signoff knevra.toml]] {
        if {[dict get $entry kind] eq "gate"} {
            lappend gates [dict get $entry name]
        }
    }
    if {![llength $gates]} {
        error "signoff/knevra.toml lists no gate"
    }
    set problems {}
    foreach cell $gates {
        dict for {invariant outcome} [invariants_walks [file join $root verilog knevra.v] $cell] {
            if {[lindex $outcome 0] ni {none not_applicable}} {
                lappend problems "$cell: $invariant $outcome"
            }
        }
    }
    set problems
} -result {}

test invariants-walks-2 {a UDP that clears knv_th23_1's output held by A alone is caught} -setup {
    set folder [invariants_folder]
} -body {
    set text [invariants_text [file join $root verilog knevra.v]]
    set path [file join $folder cleared.v]
    invariants_save $path [string map {"1 0 0 : ? : -;" "1 0 0 : ? : 0;"} $text]
    if {$text eq [invariants_text $path]} {
        error "the UDP row 1 0 0 is not in verilog/knevra.v"
    }
    lassign [dict get [invariants_walks $path knv_th23_1] hysteresis] kind time sentence
    list $kind $sentence
} -cleanup {
    file delete -force $folder
} -result {violation {Y falls while A is asserted}}

cleanupTests
