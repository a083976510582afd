# Invariants at the ports of the tmr bench's registers, from the trace of one run

namespace eval tmr_post {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable trace tmr_trace.data
    variable usage "usage: tclsh bench/tmr_post.tcl ?TRACE? ?DESCRIPTION? (vdd from SIGNOFF_VDD)"
}

source [file join $tmr_post::root model invariants.tcl]

# Description of the ports with the corner's supply
proc tmr_post::description {path vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "the supply '$vdd' is not a positive voltage"
    }
    set description [invariants::description $path]
    dict set description vdd $vdd
    return $description
}

# Lines of the result, then the figure: the number of invariants violated
proc tmr_post::report {result} {
    set violated 0
    dict for {invariant outcome} $result {
        if {[lindex $outcome 0] eq "violation"} {
            incr violated
        }
    }
    lappend lines {*}[invariants::lines $result] "invariants_violated = $violated"
    return $lines
}

# Exit code 0 once the trace is judged, whatever the figure, and 2 when it
# cannot be judged, so that a missing or garbled trace fails the run
proc tmr_post::main {arguments} {
    variable root
    variable trace
    variable usage
    if {[llength $arguments] > 2} {
        puts stderr $usage
        return 2
    }
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
    set path [file join $folder $trace]
    set described [file join $root bench tmr.desc]
    if {[llength $arguments] > 0} {
        set path [lindex $arguments 0]
    }
    if {[llength $arguments] > 1} {
        set described [lindex $arguments 1]
    }
    if {![info exists ::env(SIGNOFF_VDD)]} {
        puts stderr "tmr_post: SIGNOFF_VDD is not set, so the trace's level is unknown"
        return 2
    }
    if {[catch {
        invariants::check $path [description $described $::env(SIGNOFF_VDD)]
    } result]} {
        puts stderr "tmr_post: $result"
        return 2
    }
    foreach line [report $result] {
        puts $line
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [tmr_post::main $argv]
}
