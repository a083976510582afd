# Pin access of the row cells in OpenROAD

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases pin_access]
set config [file join $root signoff knevra.toml]
source [file join $root flow pin_access_check.tcl]

proc run_folder {} {
    temporary_folder pin_access
}

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc mentions {problems pattern} {
    expr {[lsearch -glob $problems $pattern] >= 0}
}

# Two tests read the run on the committed LEF, so it is made once
set committed_pin_access {}
proc committed_run {} {
    global committed_pin_access
    if {$committed_pin_access eq ""} {
        set folder [run_folder]
        try {
            set committed_pin_access [pin_access::check_library $::config [file join $::root lef] $folder]
        } finally {
            file delete -force $folder
        }
    }
    return $committed_pin_access
}

# Committed views
test pin-access-committed {every signal pin of every row cell has an access point in R0, MY, MX and R180} -body {
    lindex [committed_run] 0
} -result {}

test pin-access-no-signal-pins {every tap and filler of the configuration is named as having no signal pins} -body {
    set names {}
    foreach cell [library::cells $config] {
        if {[dict get $cell kind] in {tap filler}} {
            lappend names [dict get $cell name]
        }
    }
    if {![llength $names]} {
        return "no tap or filler in $config"
    }
    set named [regexp -all -inline -line {^pin_access: cell (\S+) no signal pins$} [lindex [committed_run] 1]]
    set missing {}
    foreach name $names {
        if {"pin_access: cell $name no signal pins" ni $named} {
            lappend missing $name
        }
    }
    return $missing
} -result {}

# Planted OBS
test pin-access-case-files {the two case cells differ in their name and one Metal2 OBS RECT} -body {
    set blocked [lrange [split [string map {knv_case_1 knv_case_2} [case_text knv_case_1.lef]] \n] 1 end]
    set clean [lrange [split [case_text knv_case_2.lef] \n] 1 end]
    set index 0
    while {$index < [llength $blocked] && [lindex $blocked $index] eq [lindex $clean $index]} {
        incr index
    }
    list [lindex $blocked [expr {$index - 1}]] [lindex $blocked $index] \
        [expr {[lreplace $blocked $index $index] eq $clean}]
} -result {{      LAYER Metal2 ;} {        RECT 1.320 1.060 4.320 1.650 ;} 1}

test pin-access-planted-obs {a Metal2 OBS over the tracks of pin A takes its every access point, the copy without it keeps them} -setup {
    set folder [run_folder]
} -body {
    set lefs [list [file join $root lef knevra_site.lef] [file join $cases knv_case_1.lef] [file join $cases knv_case_2.lef]]
    lindex [pin_access::check $lefs {knv_case_1 {A B C Y} knv_case_2 {A B C Y}} $folder] 0
} -cleanup {
    file delete -force $folder
} -result {{pin A of knv_case_1 in MX has no access point} {pin A of knv_case_1 in MY has no access point} {pin A of knv_case_1 in R0 has no access point} {pin A of knv_case_1 in R180 has no access point}}

# Runs that cannot finish
test pin-access-missing-lef {a cell of the list without its LEF fails the run} -setup {
    set folder [run_folder]
    set lef [file join $folder lef]
    file mkdir $folder
    file copy [file join $root lef] $lef
    set cell [dict get [lindex [library::cells $config] end] name]
    file delete [file join $lef $cell.lef]
} -body {
    set problems [lindex [pin_access::check_library $config $lef [file join $folder run]] 0]
    list [mentions $problems "OpenROAD exited with status 1"] \
        [mentions $problems "stopped: LEF */$cell.lef does not exist"] \
        [mentions $problems "the output ends before 'pin_access: finished'"] \
        [mentions $problems "$cell is not in the output"]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1}

test pin-access-no-openroad {a PATH without OpenROAD fails the run} -setup {
    set folder [run_folder]
    file mkdir [file join $folder bin]
    set saved $::env(PATH)
    set ::env(PATH) [file join $folder bin]
} -body {
    lindex [pin_access::check [list [file join $cases knv_case_2.lef]] {knv_case_2 {A B C Y}} [file join $folder run]] 0
} -cleanup {
    set ::env(PATH) $saved
    file delete -force $folder
} -result {{openroad is not on PATH} {knv_case_2 is not in the output} {the output ends before 'pin_access: finished'}}

# Reader
test pin-access-reader-good {a finished run with a tap and every pin accessible} -body {
    pin_access::problems [case_text good.txt] {knv_case_2 {A B C Y} knv_tap_1 {}}
} -result {}

test pin-access-reader-no-last-line {the same output without its finished line} -body {
    pin_access::problems [case_text no_last_line.txt] {knv_case_2 {A B C Y} knv_tap_1 {}}
} -result {{the output ends before 'pin_access: finished'}}

test pin-access-reader-unparsed-line {a count that is not a number} -body {
    pin_access::problems [case_text unparsed_line.txt] {knv_case_2 {A B C Y} knv_tap_1 {}}
} -result {{line 15 is not understood: pin_access: pin knv_case_2 MY B one} {pin B of knv_case_2 in MY has no result}}

test pin-access-reader-cell-not-read {a cell of the list whose LEF was not read} -body {
    pin_access::problems [case_text good.txt] {knv_case_2 {A B C Y} knv_tap_1 {} knv_fill_1 {}}
} -result {{knv_fill_1 is not in the output}}

test pin-access-reader-other-pins {a LEF whose signal pins differ from the configuration} -body {
    pin_access::problems [case_text good.txt] {knv_case_2 {A B C D Y} knv_tap_1 {}}
} -result {{knv_case_2 has the LEF signal pins {A B C Y}, not {A B C D Y}}}

cleanupTests
