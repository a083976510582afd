# Cell layout checks

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root flow checks.tcl]
load_template [file join $root template.tcl] template

# One unit of an ihp-sg13g2 .mag without magscale is 10 nm
set mag_tech ihp-sg13g2
set mag_lambda_um 0.01

# Tech, unit in um and properties of a .mag, or an error
proc read_mag {path} {
    global mag_lambda_um
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    if {[lindex $lines 0] ne "magic"} {
        error "does not begin with the line magic"
    }
    set tech ""
    set unit $mag_lambda_um
    set section ""
    set sections {}
    set properties [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            lappend sections $section
            continue
        }
        if {$section eq ""} {
            switch -- [lindex [split $line] 0] {
                tech {
                    set tech [lindex [split $line] 1]
                }
                magscale {
                    if {![regexp {^magscale ([1-9][0-9]*) ([1-9][0-9]*)$} $line -> up down]} {
                        error "line $number: '$line' is not magscale with two whole numbers"
                    }
                    set unit [expr {$mag_lambda_um * $up / $down}]
                }
            }
        } elseif {$section eq "properties"} {
            if {![regexp {^string (\S+) ?(.*)$} $line -> key value]} {
                error "line $number: '$line' is not a string property"
            }
            dict set properties $key $value
        }
    }
    return [dict create tech $tech unit $unit sections $sections properties $properties]
}

# Whole numbers of a property, in groups of four
proc mag_rectangles {name key value} {
    set words [regexp -all -inline {\S+} $value]
    foreach word $words {
        if {![string is integer -strict $word]} {
            error "$name: $key value '$word' is not a whole number"
        }
    }
    if {![llength $words] || [llength $words] % 4} {
        error "$name: $key has [llength $words] values, not a positive multiple of four"
    }
    set rectangles {}
    foreach {x1 y1 x2 y2} $words {
        lappend rectangles [list $x1 $y1 $x2 $y2]
    }
    return $rectangles
}

proc template_psd_problems {arrayName} {
    upvar 1 $arrayName template
    set problems {}
    foreach key {psd_bands psd_overhang} {
        if {![info exists template($key)]} {
            lappend problems "the template has no $key"
        }
    }
    if {[llength $problems]} {
        return $problems
    }
    if {![string is double -strict $template(psd_overhang)] || $template(psd_overhang) < 0} {
        lappend problems "psd_overhang '$template(psd_overhang)' is not a length"
    }
    if {[catch {llength $template(psd_bands)} count] || $count == 0} {
        lappend problems "psd_bands '$template(psd_bands)' is not a list of bands"
        return $problems
    }
    foreach band $template(psd_bands) {
        if {[llength $band] != 2 || ![checks::numbers $band]
                || !([lindex $band 1] > [lindex $band 0])} {
            lappend problems "psd_bands entry '$band' is not a bottom and a top above it"
        }
    }
    return $problems
}

# The pSD bands that a .mag must carry as MASKHINTS_PSD, in the file's units
proc mag_psd_problems {path arrayName} {
    global mag_tech
    upvar 1 $arrayName template
    set name [file tail $path]
    if {![file isfile $path]} {
        return [list "$name does not exist"]
    }
    set problems [template_psd_problems template]
    if {[llength $problems]} {
        return $problems
    }
    if {[catch {read_mag $path} mag]} {
        return [list "$name: $mag"]
    }
    if {[dict get $mag tech] ne $mag_tech} {
        return [list "$name: tech '[dict get $mag tech]' is not $mag_tech"]
    }
    if {"properties" ni [dict get $mag sections]} {
        return [list "$name has no properties"]
    }
    set properties [dict get $mag properties]
    foreach key {FIXED_BBOX MASKHINTS_PSD} {
        if {![dict exists $properties $key]} {
            lappend problems "$name has no $key"
        }
    }
    if {[llength $problems]} {
        return $problems
    }
    if {[catch {
        set box [mag_rectangles $name FIXED_BBOX [dict get $properties FIXED_BBOX]]
        set found [mag_rectangles $name MASKHINTS_PSD [dict get $properties MASKHINTS_PSD]]
    } message]} {
        return [list $message]
    }
    if {[llength $box] != 1} {
        return [list "$name: FIXED_BBOX holds [llength $box] rectangles, not one"]
    }

    # Expected bands in file units
    set unit [dict get $mag unit]
    set overhang [expr {$template(psd_overhang) / $unit}]
    if {![checks::whole $overhang 1]} {
        return [list "$name: the pSD overhang of $template(psd_overhang) um is off the file's grid of $unit um"]
    }
    set overhang [expr {round($overhang)}]
    lassign [lindex $box 0] left bottom right top
    set expected {}
    foreach band $template(psd_bands) {
        set edges {}
        foreach y $band {
            if {![checks::whole [expr {$y / $unit}] 1]} {
                return [list "$name: the pSD edge at $y um is off the file's grid of $unit um"]
            }
            lappend edges [expr {round($y / $unit)}]
        }
        lappend expected [list [expr {$left - $overhang}] [lindex $edges 0] \
                               [expr {$right + $overhang}] [lindex $edges 1]]
    }

    # Each expected band matches one rectangle, and no rectangle is left over
    foreach band $expected {
        set index [lsearch -exact $found $band]
        if {$index < 0} {
            lappend problems "$name: MASKHINTS_PSD lacks the pSD band [mag_um $band $unit] um"
        } else {
            set found [lreplace $found $index $index]
        }
    }
    foreach rectangle $found {
        lappend problems "$name: MASKHINTS_PSD holds [mag_um $rectangle $unit] um, which is no pSD band"
    }
    return $problems
}

proc mag_um {rectangle unit} {
    join [lmap value $rectangle {format %.3f [expr {$value * $unit}]}]
}

proc case_problems {name} {
    global root template
    mag_psd_problems [file join $root tests cases mag $name] template
}

proc mentions {problems pattern} {
    expr {[lsearch -glob $problems $pattern] >= 0}
}

# Template
test cells-template-psd {the template gives the pSD bands and their overhang} -body {
    template_psd_problems template
} -result {}

# Cases
test cells-psd-good {a 0.96 um cell with both bands 0.07 um past its sides} -body {
    case_problems good.mag
} -result {}

test cells-psd-good-half-units {the same bands in a magscale 1 2 file, bottom band first} -body {
    case_problems good_half_units.mag
} -result {}

test cells-psd-overhang-short {a top band that ends 0.06 um past the right side} -body {
    mentions [case_problems overhang_short.mag] "*lacks the pSD band -0.070 1.760 1.030 3.600 um*"
} -result 1

test cells-psd-overhang-long {a bottom band that starts 0.075 um past the left side} -body {
    mentions [case_problems overhang_long.mag] "*holds -0.075 -0.180 1.030 0.180 um, which is no pSD band*"
} -result 1

test cells-psd-band-missing {only the band under VSS} -body {
    mentions [case_problems band_missing.mag] "*lacks the pSD band -0.070 1.760 1.030 3.600 um*"
} -result 1

test cells-psd-no-properties {a .mag with no properties section} -body {
    case_problems no_properties.mag
} -result {{no_properties.mag has no properties}}

test cells-psd-no-maskhints {a .mag with FIXED_BBOX alone} -body {
    case_problems no_maskhints.mag
} -result {{no_maskhints.mag has no MASKHINTS_PSD}}

test cells-psd-garbled-number {a letter O in place of a zero} -body {
    case_problems garbled_number.mag
} -result {{garbled_number.mag: MASKHINTS_PSD value '1O3' is not a whole number}}

test cells-psd-values-not-fours {seven values in MASKHINTS_PSD} -body {
    mentions [case_problems seven_values.mag] "*7 values, not a positive multiple of four*"
} -result 1

test cells-psd-garbled-magscale {a magscale without its second number} -body {
    mentions [case_problems garbled_magscale.mag] "*is not magscale with two whole numbers*"
} -result 1

test cells-psd-wrong-tech {a .mag of another kit} -body {
    case_problems wrong_tech.mag
} -result {{wrong_tech.mag: tech 'nokit' is not ihp-sg13g2}}

test cells-psd-missing-file {a .mag that does not exist} -body {
    case_problems no_such_cell.mag
} -result {{no_such_cell.mag does not exist}}

test cells-psd-template-lacks-bands {a template without psd_bands fails every cell} -body {
    array set changed [array get template]
    unset -nocomplain changed(psd_bands)
    mag_psd_problems [file join $root tests cases mag good.mag] changed
} -result {{the template has no psd_bands}}

# Cells of the sign-off configuration
set cells [listed_cells [file join $root signoff knevra.toml]]

test cells-listed {signoff/knevra.toml lists the cells} -body {
    expr {[llength $cells] > 0}
} -result 1

foreach cell $cells {
    test cells-psd-$cell "$cell carries the template's pSD bands" -body {
        mag_psd_problems [file join $root cells $cell.mag] template
    } -result {}
}

cleanupTests
