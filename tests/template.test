# Template checks

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow checks.tcl]
load_template [file join $root template.tcl] template

# Problems of a copy of the template with one value changed
proc template_with {key value} {
    global template
    array set changed [array get template]
    set changed($key) $value
    template_problems changed
}

proc mentions {problems pattern} {
    expr {[lsearch -glob $problems $pattern] >= 0}
}

proc tech_case {name} {
    global root template
    kit_track_problems template [file join $root tests cases $name]
}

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

test template-tap-gap-at-limit {a cell exactly as wide as the 54.72 um gap fits} -body {
    tap_gap_problems template 54.72
} -result {}

test template-tap-gap-past-limit {a cell 0.01 um wider than the gap is reported} -body {
    mentions [tap_gap_problems template 54.73] "*54.72 um gap between taps*"
} -result 1

test template-tap-gap-garbled-width {a gap cell width that is not a number} -body {
    mentions [tap_gap_problems template 5l.0] "*not a positive number*"
} -result 1

# Gap cell and bit-slice pitch against a drawn register
proc gap_case {lef mag args} {
    global root template
    array set changed [array get template]
    set changed(gap_cell) knv_regtmr_1
    set changed(slice_pitch) 40.32
    array set changed $args
    set folder [file join $root tests cases gap_cell]
    gap_cell_problems changed [file join $folder $lef] [file join $folder $mag]
}

test template-gap-cell-committed {the committed register fits the tap gap, its pitch is its width and its own taps reach every point} -body {
    gap_cell_problems template [file join $root lef knv_regtmr_1.lef] [file join $root cells knv_regtmr_1.mag]
} -result {}

test template-gap-cell-clean {a 40.32 um register with its taps at 9.60 and 29.76 um} -body {
    gap_case register.lef two_taps.mag
} -result {}

test template-gap-cell-first-gap-at-limit {its left edge 20.00 um from the first tap} -body {
    gap_case register.lef first_gap_at_limit.mag
} -result {}

test template-gap-cell-first-gap-past-limit {its left edge 20.01 um from the first tap} -body {
    gap_case register.lef first_gap_past_limit.mag
} -result {{knv_regtmr_1: x = 0.000 um is 20.010 um from its own nearest tie, more than 20.00 um}}

test template-gap-cell-last-gap-at-limit {its right edge 20.00 um from a mirrored tap listed first} -body {
    gap_case register.lef last_gap_at_limit.mag
} -result {}

test template-gap-cell-last-gap-past-limit {its right edge 20.01 um from a mirrored tap listed first} -body {
    gap_case register.lef last_gap_past_limit.mag
} -result {{knv_regtmr_1: x = 40.320 um is 20.010 um from its own nearest tie, more than 20.00 um}}

test template-gap-cell-no-taps {a register without taps of its own} -body {
    gap_case register.lef no_taps.mag
} -result {{knv_regtmr_1 has no knv_tap_1 of its own}}

test template-gap-cell-at-gap {a register as wide as the 54.72 um gap fits, and its taps leave the right edge 24 um away} -body {
    gap_case register_at_gap.lef two_taps.mag slice_pitch 54.72
} -match glob -result {{knv_regtmr_1: x = 54.720 um is 24.* um from its own nearest tie*}}

test template-gap-cell-past-gap {a register 55.20 um wide does not fit the gap} -body {
    gap_case register_past_gap.lef two_taps.mag slice_pitch 55.20
} -match glob -result {{the 54.72 um gap between taps cannot hold knv_regtmr_1 (55.20 um wide)} *}

test template-gap-cell-pitch-over {a slice pitch one site over the register's width} -body {
    gap_case register.lef two_taps.mag slice_pitch 40.80
} -result {{slice pitch 40.80 um is not the width of knv_regtmr_1 (40.32 um) in whole sites, 40.32 um}}

test template-gap-cell-pitch-under {a slice pitch one site under the register's width} -body {
    gap_case register.lef two_taps.mag slice_pitch 39.84
} -result {{slice pitch 39.84 um is not the width of knv_regtmr_1 (40.32 um) in whole sites, 40.32 um}}

test template-gap-cell-unset {a template without a gap cell} -body {
    gap_case register.lef two_taps.mag gap_cell {}
} -result {{the template gives no gap cell or no slice pitch}}

test template-gap-cell-missing-lef {a register LEF that does not exist} -body {
    gap_case missing.lef two_taps.mag
} -match glob -result {{the LEF */missing.lef of knv_regtmr_1 does not exist}}

test template-gap-cell-garbled-lef {a register LEF with a garbled SIZE} -body {
    gap_case register_garbled.lef two_taps.mag
} -match glob -result {*register_garbled.lef*}

test template-gap-cell-missing-layout {a register layout that does not exist} -body {
    gap_case register.lef missing.mag
} -returnCodes error -match glob -result {the layout */missing.mag does not exist}

test template-gap-cell-garbled-transform {a tap whose transform is not six whole numbers} -body {
    gap_case register.lef garbled_transform.mag
} -returnCodes error -match glob -result {*line 8: garbled transform*}

test template-gap-cell-turned-tap {a tap turned by 90 degrees} -body {
    gap_case register.lef turned_tap.mag
} -returnCodes error -match glob -result {*knv_tap_1 is turned*}

test template-gap-cell-no-magscale {a layout without magscale} -body {
    gap_case register.lef no_magscale.mag
} -returnCodes error -match glob -result {*has no magscale before its first knv_tap_1}

# Row, site and tracks
test template-row-height-not-whole-tracks {3.79 is not nine track pitches} -body {
    mentions [template_with row_height 3.79] "row height*track pitches*"
} -result 1

test template-site-width-not-track-pitch {a 0.47 site misses the 0.48 track pitch} -body {
    mentions [template_with site_width 0.47] "site width*"
} -result 1

test template-htrack-offset-off-grid {horizontal tracks half a pitch up are off the kit's grid} -body {
    mentions [template_with htrack_offset 0.21] "htrack_offset 0.21 is off the kit's grid*"
} -result 1

test template-vtrack-offset-off-grid {vertical tracks half a pitch over are off the kit's grid} -body {
    mentions [template_with vtrack_offset 0.24] "vtrack_offset 0.24 is off the kit's grid*"
} -result 1

test template-ten-tracks {a row holds tracks 0 to 9 from rail to rail} -body {
    checks::row_tracks template
} -result {0.0 0.42 0.84 1.26 1.68 2.1 2.52 2.94 3.36 3.78}

# Pin tracks against the rails
test template-pin-track-1 {a Via1 pad on track 1 comes 0.095 um from VSS} -body {
    mentions [template_with pin_track_first 1] "*pin track 1 (y = 0.420) is 0.095 um from a rail*"
} -result 1

test template-pin-track-8 {a Via1 pad on track 8 comes 0.095 um from VDD} -body {
    mentions [template_with pin_track_last 8] "*pin track 8 (y = 3.360) is 0.095 um from a rail*"
} -result 1

test template-pin-tracks-past-row {track 10 is not a track of the row} -body {
    mentions [template_with pin_track_last 10] "pin tracks 2 to 10 do not lie within tracks 0 to 9"
} -result 1

test template-rail-too-near-pin-track {a 1.12 rail leaves the pad on track 2 at 0.175 um} -body {
    mentions [template_with rail_width 1.12] "*pin track 2 (y = 0.840) is 0.175 um from a rail*"
} -result 1

test template-rail-at-spacing-limit {a 1.11 rail leaves the pads on tracks 2 and 7 at exactly 0.18 um} -body {
    template_with rail_width 1.11
} -result {}

test template-narrow-rail-frees-track-1 {a 0.26 rail leaves track 1's pad 0.185 um clear, yet it is no pin track} -body {
    set problems [template_with rail_width 0.26]
    list [mentions $problems "track 1 (y = 0.420) keeps a Via1 pad 0.185 um from the rails but is not a pin track"] \
         [mentions $problems "track 8 (y = 3.360) keeps a Via1 pad 0.185 um*"]
} -result {1 1}

test template-narrow-rail-short-of-track-1 {a 0.28 rail leaves track 1's pad 0.175 um, so track 1 stays unusable} -body {
    template_with rail_width 0.28
} -result {}

# Wells and implants
test template-psd-below-nwell {the upper pSD band must not start below the NWell} -body {
    mentions [template_with psd_bands {{1.74 3.60} {-0.18 0.18}}] "the upper pSD band starts at 1.74, below the NWell*"
} -result 1

test template-psd-at-nwell-bottom {the upper pSD band may start where the NWell starts} -body {
    template_with psd_bands {{1.75 3.60} {-0.18 0.18}}
} -result {}

test template-psd-near-flipped-row {a band up to 3.63 leaves 0.30 um to its mirror above VDD} -body {
    mentions [template_with psd_bands {{1.76 3.63} {-0.18 0.18}}] "*leaves 0.300 um to its mirror*pSD spacing of 0.31 um"
} -result 1

test template-psd-at-pitch-from-flipped-row {a band up to 3.625 leaves exactly the pSD spacing} -body {
    template_with psd_bands {{1.76 3.625} {-0.18 0.18}}
} -result {}

test template-psd-merges-at-vdd {a band up to the VDD rail's centre merges with its mirror} -body {
    template_with psd_bands {{1.76 3.78} {-0.18 0.18}}
} -result {}

test template-psd-past-vdd {a band past the VDD rail's centre overlaps the flipped row's own} -body {
    mentions [template_with psd_bands {{1.76 3.79} {-0.18 0.18}}] "*reaches 3.79, past the VDD rail's centre*"
} -result 1

test template-psd-lower-off-centre {a strip from -0.18 to 0.17 misses its mirror below VSS} -body {
    mentions [template_with psd_bands {{1.76 3.60} {-0.18 0.17}}] "the lower pSD band*not centred on the VSS rail*"
} -result 1

test template-psd-upside-down {a band given top first} -body {
    mentions [template_with psd_bands {{3.60 1.76} {-0.18 0.18}}] "pSD band 3.60 to 1.76 has its top below its bottom"
} -result 1

test template-psd-one-band {the strip under VSS is missing} -body {
    mentions [template_with psd_bands {{1.76 3.60}}] "psd_bands is not two bands*"
} -result 1

test template-psd-garbled-band {a band edge that is not a number} -body {
    mentions [template_with psd_bands {{1.76 3.6O} {-0.18 0.18}}] "pSD band '1.76 3.6O' is not {bottom top}"
} -result 1

test template-psd-unbalanced-braces {a band list that is no Tcl list} -body {
    mentions [template_with psd_bands "\{1.76 3.60\} \{-0.18"] "psd_bands is not two bands*"
} -result 1

test template-psd-overhang-negative {bands that stop short of the sides leave a gap} -body {
    mentions [template_with psd_overhang -0.01] "psd_overhang -0.01 leaves a gap*"
} -result 1

test template-psd-overhang-flush {bands that end at the sides still meet} -body {
    template_with psd_overhang 0.0
} -result {}

test template-diffusion-inset-short {an inset of 0.10 leaves 0.20 um between diffusions} -body {
    mentions [template_with diffusion_inset 0.10] "*0.200 um apart, less than the 0.21 um of rule Act.b"
} -result 1

test template-diffusion-inset-at-limit {an inset of 0.105 leaves exactly 0.21 um} -body {
    template_with diffusion_inset 0.105
} -result {}

# Taps
test template-tap-method-tapcell {tapcell's pattern is not the one the checks model} -body {
    mentions [template_with tap_method tapcell] "tap_method 'tapcell' is not one of place*"
} -result 1

test template-tap-spacing-off-sites {a spacing whose half is not whole sites cannot be placed} -body {
    mentions [template_with tap_spacing 55.69] "*half the tap spacing*whole number*"
} -result 1

test template-tap-spacing-odd-sites {an odd number of sites leaves the row offset off the grid} -body {
    mentions [template_with tap_spacing 55.20] "*half the tap spacing*whole number*"
} -result 1

test template-tap-width-off-sites {a tap 0.90 um wide is not whole sites} -body {
    mentions [template_with tap_cell_width 0.90] "the tap cell width 0.90 is not a whole number*"
} -result 1

test template-tap-spacing-not-a-number {a spacing that is not a number} -body {
    mentions [template_with tap_spacing 55,68] "tap_spacing is not a number*"
} -result 1

test template-tap-spacing-zero {a spacing of zero} -body {
    mentions [template_with tap_spacing 0] "tap_spacing must be positive*"
} -result 1

test template-tap-spacing-within-tap {a spacing no wider than the tap} -body {
    mentions [template_with tap_spacing 0.96] "tap spacing 0.96 is not wider than the tap cell*"
} -result 1

test template-tap-rows-even {the tap check sweeps even row counts only, as the block's core has} -body {
    lmap rows $checks::tap_rows {taps::row_count_problems $rows}
} -result {{} {}}

test template-tap-spacing-too-wide-to-check {a spacing of 960 um asks for 6000 core widths} -body {
    mentions [template_with tap_spacing 960.0] "the tap spacing 960.0 needs more than 5000 core widths to check"
} -result 1

# The kit's tracks
test template-kit-tracks {Metal1 to Metal5 of the kit's technology LEF have the template's direction, pitch and offset} -body {
    set layers [lsort [concat $template(htrack_layers) $template(vtrack_layers)]]
    if {$layers ne {Metal1 Metal2 Metal3 Metal4 Metal5}} {
        return "the template's track layers are $layers"
    }
    kit_track_problems template [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref \
        sg13g2_stdcell lef sg13g2_tech.lef]
} -result {}

test template-kit-case-good {a small technology LEF on the template's grid} -body {
    tech_case tech_good.lef
} -result {}

test template-kit-case-no-pitch {Metal3 without PITCH} -body {
    tech_case tech_no_pitch.lef
} -result {{tech_no_pitch.lef: layer Metal3 has no PITCH}}

test template-kit-case-half-pitch-offset {tracks half a pitch from the origin, as the template had them} -body {
    set problems [tech_case tech_half_pitch_offset.lef]
    list [llength $problems] \
         [mentions $problems "*OFFSET of layer Metal1 is 0.21, the template's htrack_offset is 0.0"] \
         [mentions $problems "*OFFSET of layer Metal4 is 0.24, the template's vtrack_offset is 0.0"]
} -result {5 1 1}

test template-kit-case-wrong-direction {Metal2 horizontal} -body {
    tech_case tech_wrong_direction.lef
} -result {{tech_wrong_direction.lef: layer Metal2 runs HORIZONTAL, not VERTICAL}}

test template-kit-case-garbled-pitch {a PITCH of 0.4B} -body {
    tech_case tech_garbled_pitch.lef
} -result {{tech_garbled_pitch.lef: PITCH of layer Metal4 is not one or two numbers: '0.4B'}}

test template-kit-case-truncated {a file cut inside Metal4} -body {
    set problems [tech_case tech_truncated.lef]
    list [mentions $problems "*ends inside LAYER Metal4*"] \
         [mentions $problems "*layer Metal5 is missing"]
} -result {1 1}

test template-kit-case-missing {a technology LEF that does not exist} -body {
    mentions [tech_case no_such_tech.lef] "*does not exist"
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

test template-missing-psd-bands {a template that still has psd_bottom and psd_top in place of the bands} -setup {
    set channel [open [file join $root template.tcl]]
    set text [read $channel]
    close $channel
    set channel [file tempfile path knevra_template.tcl]
    puts $channel [regsub -line {^set template\(psd_bands\).*$} $text \
        "set template(psd_bottom) 1.76\nset template(psd_top) 3.60"]
    close $channel
} -body {
    load_template $path partial
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "*lacks psd_bands (*"

cleanupTests
