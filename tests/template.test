# Template checks

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow checks.tcl]
load_template [file join $root template.tcl] template

# Problems of a copy of the template with one number changed
proc template_with {key value} {
    global template
    array set changed [array get template]
    set changed($key) $value
    template_problems changed
}

proc mentions {problems pattern} {
    expr {[lsearch -glob $problems $pattern] >= 0}
}

# Worst distance to a tie, sampled every nanometre along half a tap spacing
proc sampled_tap_distance {spacing} {
    global template
    set height $template(row_height)
    set half_tap [expr {$template(tap_cell_width) / 2.0}]
    set worst 0.0
    set steps [expr {int(round($spacing / 2.0 / 0.001))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set x [expr {$step * 0.001}]
        set own [expr {max(0.0, $x - $half_tap)}]
        set neighbour [expr {$height + max(0.0, $spacing / 2.0 - $x - $half_tap)}]
        set worst [expr {max($worst, min($own, $neighbour))}]
    }
    return $worst
}

# The first spacing that breaks LU.a and LU.b, where S/4 + H/2 - w/2 reaches
# the limit
set tap_limit [expr {4.0 * ($template(tap_max_distance) - $template(row_height) / 2.0
                            + $template(tap_cell_width) / 2.0)}]

# Real template
test template-real-has-no-problems {the committed template is consistent} -body {
    template_problems template
} -result {}

test template-tap-gap-holds-cell {a cell narrower than the gap between taps fits} -body {
    tap_gap_problems template 10.08
} -result {}

test template-tap-gap-too-narrow {a cell wider than the gap between taps is reported} -body {
    mentions [tap_gap_problems template 55.05] "*gap between taps*"
} -result 1

# Limits
test template-row-height-not-whole-tracks {3.79 is not nine track pitches} -body {
    mentions [template_with row_height 3.79] "row height*track pitches*"
} -result 1

test template-site-width-not-track-pitch {a 0.47 site misses the 0.48 track pitch} -body {
    mentions [template_with site_width 0.47] "site width*"
} -result 1

test template-track-offset-not-half-pitch {tracks sit half a pitch from the edge} -body {
    mentions [template_with vtrack_offset 0.20] "vtrack_offset*"
} -result 1

test template-rail-too-near-pin-track {a 0.76 rail leaves a pin on track 1 0.17 from it} -body {
    mentions [template_with rail_width 0.76] "*track 1 *0.170 um from a rail*"
} -result 1

test template-rail-at-spacing-limit {a 0.74 rail leaves exactly the Metal1 spacing} -body {
    template_with rail_width 0.74
} -result {}

test template-rail-leaves-track-uncovered {a narrow rail leaves track 0 neither pin nor rail} -body {
    mentions [template_with rail_width 0.40] "track 0 *neither a pin track nor covered*"
} -result 1

test template-psd-below-nwell {pSD must not start below the NWell} -body {
    mentions [template_with psd_bottom 1.74] "pSD bottom*NWell bottom*"
} -result 1

test template-psd-at-nwell-bottom {pSD may start where the NWell starts} -body {
    template_with psd_bottom 1.75
} -result {}

# Tap spacing
test template-tap-bound-matches-sampling {closed form against a sampled row} -body {
    set differences {}
    foreach spacing {4.0 8.0 20.0 56.0 74.36 100.0} {
        array set changed [array get template]
        set changed(tap_spacing) $spacing
        set difference [expr {abs([tap_worst_distance changed] - [sampled_tap_distance $spacing])}]
        if {$difference > 0.002} {
            lappend differences $spacing $difference
        }
    }
    return $differences
} -result {}

test template-tap-spacing-limit-value {the spacing limit for this row height and tap} -body {
    format %.2f $tap_limit
} -result 74.36

test template-tap-spacing-past-limit {0.01 um past the limit breaks the 20 um rule} -body {
    mentions [template_with tap_spacing [expr {$tap_limit + 0.01}]] "*nearest tie*LU.a and LU.b*"
} -result 1

test template-tap-spacing-within-limit {0.01 um short of the limit keeps the 20 um rule} -body {
    mentions [template_with tap_spacing [expr {$tap_limit - 0.01}]] "*nearest tie*"
} -result 0

test template-tap-spacing-below-limit-on-sites {154 sites, the widest even count under the limit, gives no problem} -body {
    template_with tap_spacing 73.92
} -result {}

test template-tap-spacing-off-sites {a spacing whose half is not whole sites cannot be snapped} -body {
    mentions [template_with tap_spacing 55.69] "*half the tap spacing*whole number*"
} -result 1

test template-tap-spacing-odd-sites {an odd number of sites leaves the row offset off the grid} -body {
    mentions [template_with tap_spacing 55.20] "*half the tap spacing*whole number*"
} -result 1

# Loading
test template-missing-file {a template that does not exist cannot be loaded} -body {
    load_template [file join $root tests cases no_such_template.tcl] missing
} -returnCodes error -match glob -result "*does not exist*"

test template-not-a-number {a row height that is not a number is a problem} -body {
    mentions [template_with row_height 3.7x] "row_height is not a number*"
} -result 1

test template-garbled-file {a template that Tcl cannot read does not load} -body {
    load_template [file join $root tests cases template_garbled.tcl] garbled
} -returnCodes error -match glob -result "*cannot be sourced*"

test template-missing-key {a template without row_height names the key and the required set} -setup {
    set channel [open [file join $root template.tcl]]
    set text [read $channel]
    close $channel
    set channel [file tempfile path knevra_template.tcl]
    puts $channel [regsub -line {^set template\(row_height\).*$} $text {}]
    close $channel
} -body {
    load_template $path partial
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "*lacks row_height (the required keys are row_height, site_name,*"

cleanupTests
