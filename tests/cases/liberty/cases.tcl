# Case results of knv_maj3_1 and knv_regtmr_1 for the writers' tests: tclsh tests/cases/liberty/cases.tcl tests/cases/liberty/char
source [file join [file dirname [file normalize [info script]]] .. .. .. model ncl.tcl]
set slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
set out [lindex $argv 0]
set corners {typ_1p20V_25C 1.0 slow_1p08V_125C 1.5 fast_1p32V_m40C 0.7}

proc table {base per_slew per_load} {
    global slews loads
    lmap slew $slews {
        lmap load $loads {format %.5f [expr {$base + $per_slew * $slew + $per_load * $load}]}
    }
}

proc write {path header lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Case figures for the writers' tests, written by tests/cases/liberty/cases.tcl, not from a characterisation"
    foreach line $header { puts $channel "# $line" }
    puts -nonewline $channel [join $lines \n]
    puts $channel ""
    close $channel
}

proc arc_name {cell arc} {
    if {[llength [ncl::outputs $cell]] > 1} {
        return [dict get $arc pin]_[dict get $arc related_output]_[dict get $arc output_edge]
    }
    return [dict get $arc pin]_[dict get $arc output_edge]
}

set notes {
    knv_maj3_1 {{Delays grow with the pin (A, B, C) by 0.02 ns and with the edge (rise, fall) by 0.001 ns,} {so C is the slowest pin. The slow corner scales the delays and transitions by 1.5 and the fast one by 0.7.}}
    knv_regtmr_1 {{Delays grow with the pin (D0, D1, KI, RST) by 0.02 ns, the output (Q0, Q1, KO) by 0.005 ns} {and the edge (rise, fall) by 0.001 ns, so RST is the slowest pin and KO the slowest output.} {The slow corner scales the delays and transitions by 1.5 and the fast one by 0.7.}}
}
foreach cell {knv_maj3_1 knv_regtmr_1} {
    set pins [ncl::pins $cell]
    set outputs [ncl::outputs $cell]
    foreach {corner scale} $corners {
        foreach arc [ncl::arcs $cell] {
            set pin_digit [expr {[lsearch $pins [dict get $arc pin]] + 1}]
            set output_digit [expr {[lsearch $outputs [dict get $arc related_output]] + 1}]
            set edge_digit [expr {[dict get $arc output_edge] eq "rise" ? 1 : 2}]
            set base [expr {$scale * (0.05 + 0.02 * $pin_digit + 0.005 * $output_digit + 0.001 * $edge_digit)}]
            set per_slew [expr {$scale * 0.4}]
            set per_load [expr {$scale * 4.0}]
            set lines [list "cell $cell" "corner $corner"]
            foreach key {pin input_edge output_edge sense related_output} {
                lappend lines [list $key [dict get $arc $key]]
            }
            lappend lines [list slews $slews] [list loads $loads]
            foreach {key table} [list delay [table $base $per_slew $per_load] \
                    transition [table [expr {$base / 2}] [expr {$per_slew / 2}] [expr {$per_load * 2}]] \
                    energy [table [expr {0.002 + 0.0001 * $pin_digit + 0.00002 * $output_digit + 0.000005 * $edge_digit}] 0.0001 0.001]] {
                lappend lines "$key \{"
                foreach row $table { lappend lines "    [list $row]" }
                lappend lines "\}"
            }
            lappend lines [list sides [dict get $arc sides]] [list swept [lindex [dict get $arc sides] 0]] "transients 49"
            write [file join $out $cell $corner [arc_name $cell $arc] result.tcl] [dict get $notes $cell] $lines
        }
        set capacitance {}
        set digit 0
        foreach pin $pins {
            incr digit
            lappend capacitance $pin [list rise [format %.5f [expr {$scale * (0.002 + 0.0001 * $digit)}]] \
                fall [format %.5f [expr {$scale * (0.00205 + 0.0001 * $digit)}]]]
        }
        set leakage {}
        set power 100.0
        foreach state [ncl::states $cell] {
            lappend leakage [list when [ncl::condition $cell {*}$state] power_pw [format %.3f [expr {$scale * $power}]]]
            set power [expr {$power + 5}]
        }
        write [file join $out $cell $corner static result.tcl] {{Leakage rises by 5 pW from state to state, scaled as the delays at the other corners}} \
            [list "cell $cell" "corner $corner" [list capacitance $capacitance] [list leakage $leakage] "transients [expr {[llength $pins] * 2 + [llength $leakage]}]"]
    }
}
