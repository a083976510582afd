# LEF checks

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root flow checks.tcl]
load_template [file join $root template.tcl] template

proc case_problems {name} {
    global root template
    lef_problems [file join $root tests cases $name] template
}

proc mentions {problems pattern} {
    expr {[lsearch -glob $problems $pattern] >= 0}
}

# Cells
test lef-good-cell {a cell 2.40 um wide with every pin on a track} -body {
    case_problems good.lef
} -result {}

test lef-origin-applied {a cell shifted by ORIGIN 0.48 0 is still on the tracks} -body {
    case_problems origin_offset.lef
} -result {}

test lef-width-not-whole-sites {2.41 um is not a whole number of 0.48 um sites} -body {
    mentions [case_problems width_not_whole_sites.lef] "*2.410 wide, not a whole number*"
} -result 1

test lef-height-not-row-height {a cell 3.77 um high does not fit the row} -body {
    mentions [case_problems height_not_row.lef] "*3.770 high, not the row height*"
} -result 1

test lef-pin-misses-track {a pin from x 0.57 to 0.87 reaches neither 0.48 nor 0.96} -body {
    case_problems pin_misses_track.lef
} -result {{pin_misses_track.lef: pin A of knv_case_1 has no Metal1 RECT that covers a track intersection by 0.08 um}}

test lef-pin-covers-track {the same pin widened to 1.04 holds x 0.96 by 0.08} -body {
    case_problems pin_covers_track.lef
} -result {}

test lef-pin-side-short-of-track {widened to 1.03 it holds x 0.96 by only 0.07} -body {
    mentions [case_problems pin_side_short_of_track.lef] "*pin A *no Metal1 RECT*"
} -result 1

test lef-pin-short-of-track {a pin from y 1.61 holds track 4 at 1.68 by only 0.07} -body {
    mentions [case_problems pin_short_of_track.lef] "*pin A *no Metal1 RECT*"
} -result 1

test lef-pin-bottom-at-margin {a pin from y 1.60 holds track 4 at 1.68 by 0.08} -body {
    case_problems pin_bottom_at_margin.lef
} -result {}

test lef-pin-on-cell-side {pins whose only intersections lie on the cell's sides, x = 0 and x = 2.40} -body {
    set problems [case_problems pin_on_cell_side.lef]
    list [mentions $problems "*pin A *no Metal1 RECT*"] [mentions $problems "*pin Y *no Metal1 RECT*"]
} -result {1 1}

test lef-pin-on-track-1 {a pin on y = 0.42 only, where track 1 is not a pin track} -body {
    mentions [case_problems pin_on_track_1.lef] "*pin A *no Metal1 RECT*"
} -result 1

test lef-pin-two-rects-cover {two rectangles that hold x 0.96, y 1.68 only together} -body {
    case_problems pin_two_rects_cover.lef
} -result {}

test lef-pin-two-rects-gap {the same two rectangles 0.01 um apart} -body {
    mentions [case_problems pin_two_rects_gap.lef] "*pin A *no Metal1 RECT*"
} -result 1

# Metal2 kept 0.355 um from a pin's intersection, the 0.29 um Via1 pad's
# half length and 0.21 um of spacing
test lef-pin-metal2-at-keepout-x {OBS Metal2 from x 1.315, 0.355 um right of the intersection at 0.96} -body {
    case_problems pin_metal2_at_keepout_x.lef
} -result {}

test lef-pin-metal2-in-keepout-x {the same Metal2 from x 1.310} -body {
    case_problems pin_metal2_in_keepout_x.lef
} -result {{pin_metal2_in_keepout_x.lef: pin A of knv_case_1 covers track intersections only where the cell's other Metal2 comes within 0.355 um: (0.960,1.680)}}

test lef-pin-metal2-at-keepout-y {OBS Metal2 from y 2.035, 0.355 um above the intersection at 1.68} -body {
    case_problems pin_metal2_at_keepout_y.lef
} -result {}

test lef-pin-metal2-in-keepout-y {the same Metal2 from y 2.030} -body {
    mentions [case_problems pin_metal2_in_keepout_y.lef] "*pin A * other Metal2 comes within 0.355 um: (0.960,1.680)"
} -result 1

test lef-pin-metal2-over-one-of-two {Metal2 over y 2.10 leaves the intersection at y 1.68 free} -body {
    case_problems pin_metal2_over_one_of_two.lef
} -result {}

test lef-pin-own-metal2 {a pin's own Metal2 over its intersection} -body {
    case_problems pin_own_metal2.lef
} -result {}

test lef-pin-metal3 {pin A with a Metal3 RECT beside its own Metal2} -body {
    case_problems pin_metal3.lef
} -result {{pin_metal3.lef: pin A of knv_case_1 has a Metal3 RECT, above the Metal1 and Metal2 that the router reaches it on}}

test lef-pin-other-pin-metal2 {pin B's Metal2 over pin A's only intersection} -body {
    mentions [case_problems pin_other_pin_metal2.lef] "*pin A * other Metal2 comes within*"
} -result 1

test lef-wrong-site {a cell on another site} -body {
    mentions [case_problems wrong_site.lef] "*SITE CoreSite, not KnevraSite*"
} -result 1

test lef-missing-vdd {a row cell without its VDD pin} -body {
    mentions [case_problems no_vdd.lef] "*no pin VDD*"
} -result 1

test lef-no-macro {a file with a header only} -body {
    mentions [case_problems no_macro.lef] "*no MACRO*"
} -result 1

# Files that cannot be read as LEF
test lef-missing-file {a LEF that does not exist} -body {
    mentions [case_problems no_such_cell.lef] "*does not exist*"
} -result 1

test lef-truncated-in-port {a file cut in the middle of a PORT} -body {
    set problems [case_problems truncated_in_port.lef]
    list [mentions $problems "*does not end with ;*"] \
         [mentions $problems "*ends inside PORT of B*"]
} -result {1 1}

test lef-nonsense-line-in-pin {a line that is no PIN statement} -body {
    mentions [case_problems nonsense_in_pin.lef] "*line 34: 'GLITTER 0.300 ;' is not a statement of PIN Y*"
} -result 1

# Sites
test lef-site-case-good {a site LEF with the template's site} -body {
    case_problems site_good.lef
} -result {}

test lef-site-case-wrong-symmetry {a site with symmetry X Y} -body {
    mentions [case_problems site_wrong_symmetry.lef] "*SYMMETRY Y*"
} -result 1

# Committed views
test lef-committed-cells {every committed cell LEF passes} -body {
    set files [lsearch -all -inline -not [lsort [glob -nocomplain -directory [file join $root lef] *.lef]] */knevra_site.lef]
    if {![llength $files]} {
        return "no cell LEF under lef/"
    }
    set problems {}
    foreach file $files {
        lappend problems {*}[lef_problems $file template]
    }
    return $problems
} -result {}

test lef-every-listed-cell {every cell of the sign-off configuration has a committed LEF} -body {
    set cells [listed_cells [file join $root signoff knevra.toml]]
    if {![llength $cells]} {
        return "no cells list in signoff/knevra.toml"
    }
    set missing {}
    foreach cell $cells {
        if {![file isfile [file join $root lef $cell.lef]]} {
            lappend missing $cell
        }
    }
    return $missing
} -result {}

# Lines from the one that starts a block to the one that ends it, or an
# empty list
proc lef_block {path first last} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines $first]
    set end [lsearch -exact $lines $last]
    if {$start < 0 || $end < $start} {
        return {}
    }
    lrange $lines $start $end
}

test lef-library-holds-each-view {lef/knevra.lef holds the site and each listed cell as their own files do, and nothing else} -body {
    set cells [listed_cells [file join $root signoff knevra.toml]]
    if {![llength $cells]} {
        return "no cells list in signoff/knevra.toml"
    }
    set library [file join $root lef knevra.lef]
    set problems {}
    set site [lef_block [file join $root lef knevra_site.lef] "SITE KnevraSite" "END KnevraSite"]
    if {![llength $site] || [lef_block $library "SITE KnevraSite" "END KnevraSite"] ne $site} {
        lappend problems "site"
    }
    foreach cell $cells {
        set block [lef_block [file join $root lef $cell.lef] "MACRO $cell" "END $cell"]
        if {![llength $block] || [lef_block $library "MACRO $cell" "END $cell"] ne $block} {
            lappend problems $cell
        }
    }
    set channel [open $library]
    set macros [regexp -all -inline -line {^MACRO \S+$} [read $channel]]
    close $channel
    if {[llength $macros] != [llength $cells]} {
        lappend problems "[llength $macros] macros for [llength $cells] cells"
    }
    return $problems
} -result {}

test lef-committed-site {the committed site LEF matches the template} -body {
    lef_problems [file join $root lef knevra_site.lef] template
} -result {}

cleanupTests
