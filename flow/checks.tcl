# Consistency checks of the template and of the LEF views

namespace eval checks {
    # Metal1 minimum width and spacing of the kit (rules M1.a and M1.b)
    variable metal1_width 0.16
    variable metal1_space 0.18
    variable tolerance 1e-6

    variable required_keys {
        row_height site_name site_width site_symmetry
        rail_layer rail_width vss_y vdd_y
        htrack_offset htrack_pitch htrack_layers
        vtrack_offset vtrack_pitch vtrack_layers
        pin_layer pin_track_first pin_track_last
        nwell_bottom nwell_top psd_bottom psd_top
        tap_cell tap_spacing tap_max_distance tap_cell_width
        gap_cell slice_pitch
        nominal_slew_ns nominal_load_pf
    }
    variable numeric_keys {
        row_height site_width rail_width vss_y vdd_y
        htrack_offset htrack_pitch vtrack_offset vtrack_pitch
        pin_track_first pin_track_last
        nwell_bottom nwell_top psd_bottom psd_top
        tap_spacing tap_max_distance tap_cell_width
        nominal_slew_ns nominal_load_pf
    }
    variable positive_keys {
        row_height site_width rail_width htrack_pitch vtrack_pitch
        tap_spacing tap_max_distance tap_cell_width
    }
}

proc checks::same {a b} {
    variable tolerance
    expr {abs($a - $b) < $tolerance}
}

proc checks::at_least {value limit} {
    variable tolerance
    expr {$value > $limit - $tolerance}
}

proc checks::whole {length unit} {
    variable tolerance
    set count [expr {double($length) / $unit}]
    expr {abs($count - round($count)) < $tolerance}
}

proc load_template {path arrayName} {
    upvar 1 $arrayName template
    if {![file isfile $path]} {
        error "template $path does not exist"
    }

    # A child interpreter keeps the template's variables out of ours
    set child [interp create]
    try {
        $child eval [list source $path]
        set values [$child eval {array get template}]
    } on error message {
        error "template $path cannot be sourced: $message"
    } finally {
        interp delete $child
    }

    array set loaded $values
    set missing {}
    foreach key $checks::required_keys {
        if {![info exists loaded($key)]} {
            lappend missing $key
        }
    }
    if {[llength $missing]} {
        error "template $path lacks [join $missing {, }]\
               (the required keys are [join $checks::required_keys {, }])"
    }

    array unset template
    array set template $values
    return $path
}

# Worst Manhattan distance from a point of a row to a tie, for the tapcell
# checkerboard. Own ties sit at 0 and S, the neighbouring rows' ties at S/2,
# one row height away. The distance to the own tie grows with x while that to
# the neighbour's falls, so the worst point is where the two meet, at
# x = S/4 + H/2, unless the row height alone or the half spacing limits it.
proc tap_worst_distance {arrayName} {
    upvar 1 $arrayName template
    set spacing [expr {double($template(tap_spacing))}]
    set height $template(row_height)
    set half_tap [expr {$template(tap_cell_width) / 2.0}]
    expr {max(0.0, min($spacing / 2.0 - $half_tap,
                       max($height, $spacing / 4.0 + $height / 2.0 - $half_tap)))}
}

proc template_problems {arrayName} {
    upvar 1 $arrayName template
    set tolerance $checks::tolerance
    set problems {}

    # Presence and form
    foreach key $checks::required_keys {
        if {![info exists template($key)]} {
            lappend problems "key $key is missing"
        }
    }
    foreach key $checks::numeric_keys {
        if {[info exists template($key)]
                && ![string is double -strict $template($key)]} {
            lappend problems "$key is not a number: '$template($key)'"
        }
    }
    foreach key {pin_track_first pin_track_last} {
        if {[info exists template($key)]
                && ![string is integer -strict $template($key)]} {
            lappend problems "$key is not a track index: '$template($key)'"
        }
    }
    if {[llength $problems]} {
        return $problems
    }
    foreach key $checks::positive_keys {
        if {$template($key) <= 0} {
            lappend problems "$key must be positive, not $template($key)"
        }
    }
    if {[llength $problems]} {
        return $problems
    }

    # Row, site and tracks
    if {![checks::whole $template(row_height) $template(htrack_pitch)]} {
        lappend problems "row height $template(row_height) is not a whole\
            number of horizontal track pitches ($template(htrack_pitch))"
    }
    if {![checks::same $template(site_width) $template(vtrack_pitch)]} {
        lappend problems "site width $template(site_width) differs from the\
            vertical track pitch $template(vtrack_pitch)"
    }
    foreach direction {htrack vtrack} {
        set half [expr {$template(${direction}_pitch) / 2.0}]
        if {![checks::same $template(${direction}_offset) $half]} {
            lappend problems "${direction}_offset $template(${direction}_offset)\
                is not half the pitch ($half)"
        }
    }
    if {$template(slice_pitch) ne ""
            && ![checks::whole $template(slice_pitch) $template(site_width)]} {
        lappend problems "slice pitch $template(slice_pitch) is not a whole\
            number of sites"
    }

    # Rails against tracks
    if {![checks::same $template(vss_y) 0.0]} {
        lappend problems "VSS rail is centred on y = $template(vss_y), not 0"
    }
    if {![checks::same $template(vdd_y) $template(row_height)]} {
        lappend problems "VDD rail is centred on y = $template(vdd_y), not on\
            the row height $template(row_height)"
    }
    set tracks [expr {round($template(row_height) / $template(htrack_pitch))}]
    set first $template(pin_track_first)
    set last $template(pin_track_last)
    if {$first < 0 || $last >= $tracks || $first > $last} {
        lappend problems "pin tracks $first to $last do not lie within\
            tracks 0 to [expr {$tracks - 1}]"
    }
    set half_rail [expr {$template(rail_width) / 2.0}]
    set half_wire [expr {$checks::metal1_width / 2.0}]
    set vss_edge [expr {$template(vss_y) + $half_rail}]
    set vdd_edge [expr {$template(vdd_y) - $half_rail}]
    for {set track 0} {$track < $tracks} {incr track} {
        set y [expr {$template(htrack_offset) + $track * $template(htrack_pitch)}]
        if {$track >= $first && $track <= $last} {
            set clearance [expr {min($y - $half_wire - $vss_edge,
                                     $vdd_edge - $y - $half_wire)}]
            if {![checks::at_least $clearance $checks::metal1_space]} {
                lappend problems [format "a pin on track %d (y = %.3f) is\
                    %.3f um from a rail, less than the Metal1 spacing of %.2f um" \
                    $track $y $clearance $checks::metal1_space]
            }
        } elseif {abs($y - $template(vss_y)) > $half_rail + $tolerance
                && abs($y - $template(vdd_y)) > $half_rail + $tolerance} {
            lappend problems [format "track %d (y = %.3f) is neither a pin\
                track nor covered by a rail" $track $y]
        }
    }

    # Wells and implants
    if {!($template(nwell_top) > $template(nwell_bottom))} {
        lappend problems "NWell top $template(nwell_top) is not above its\
            bottom $template(nwell_bottom)"
    }
    if {!($template(nwell_top) > $template(vdd_y))} {
        lappend problems "NWell top $template(nwell_top) does not pass the\
            top edge of the row"
    }
    if {!($template(psd_top) > $template(psd_bottom))} {
        lappend problems "pSD top $template(psd_top) is not above its\
            bottom $template(psd_bottom)"
    }
    if {![checks::at_least $template(psd_bottom) $template(nwell_bottom)]} {
        lappend problems "pSD bottom $template(psd_bottom) lies below the\
            NWell bottom $template(nwell_bottom)"
    }

    # Taps
    if {!($template(tap_spacing) > $template(tap_cell_width))} {
        lappend problems "tap spacing $template(tap_spacing) is not wider than\
            the tap cell ($template(tap_cell_width))"
    }
    # tapcell snaps to sites, so the spacing and the row offset must be whole sites
    if {![checks::whole [expr {$template(tap_spacing) / 2.0}] $template(site_width)]} {
        lappend problems "half the tap spacing ($template(tap_spacing) / 2) is not\
            a whole number of $template(site_width) um sites"
    }
    set worst [tap_worst_distance template]
    if {$worst > $template(tap_max_distance) + $tolerance} {
        lappend problems [format "a point of a row can be %.3f um from the\
            nearest tie, more than the %.1f um of rules LU.a and LU.b" \
            $worst $template(tap_max_distance)]
    }

    return $problems
}

# The gap between two taps of a row must hold the widest cell
proc tap_gap_problems {arrayName width} {
    upvar 1 $arrayName template
    if {![string is double -strict $width] || $width <= 0} {
        return [list "gap cell width '$width' is not a positive number"]
    }
    set cell [expr {$template(gap_cell) eq "" ? "the gap cell" : $template(gap_cell)}]
    set gap [expr {$template(tap_spacing) - $template(tap_cell_width)}]
    if {![checks::at_least $gap $width]} {
        return [list [format "the %.2f um gap between taps cannot hold %s\
            (%.2f um wide)" $gap $cell $width]]
    }
    return {}
}

# Reads one LEF file one statement a line, in the form Magic writes. Returns a
# list of the problems found and the contents as array get pairs.
proc checks::read_lef {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set problems {}
    set lef(macros) {}
    set lef(sites) {}
    set stack {}
    set layer ""
    set number 0

    foreach line $lines {
        incr number
        regsub {#.*} $line {} line
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set keyword [lindex $words 0]
        set count [llength $words]
        set statement [expr {[lindex $words end] eq ";"}]
        set context [lindex $stack end 0]
        set owner [lindex $stack end 1]
        set macro [lindex $stack 0 1]
        set here "line $number"

        # Block ends
        if {$keyword eq "END"} {
            if {$context eq ""} {
                if {$words ne {END LIBRARY}} {
                    lappend problems "$here: '$line' closes no block"
                }
            } elseif {$context in {PORT OBS}} {
                if {$count != 1} {
                    lappend problems "$here: $context must be closed by a bare END"
                }
                set stack [lrange $stack 0 end-1]
            } else {
                if {$count != 2 || [lindex $words 1] ne $owner} {
                    lappend problems "$here: '$line' does not close $context $owner"
                }
                set stack [lrange $stack 0 end-1]
            }
            continue
        }

        # Block starts
        switch -- $context {
            ""      {set opens {MACRO SITE UNITS PROPERTYDEFINITIONS}}
            MACRO   {set opens {PIN OBS}}
            PIN     {set opens {PORT}}
            default {set opens {}}
        }
        if {$keyword in $opens && !$statement} {
            if {$keyword in {PORT OBS}} {
                if {$count != 1} {
                    lappend problems "$here: '$line' is not a $keyword line"
                }
                lappend stack [list $keyword $owner]
                set layer ""
            } elseif {$keyword in {UNITS PROPERTYDEFINITIONS}} {
                lappend stack [list $keyword $keyword]
            } elseif {$count != 2} {
                lappend problems "$here: $keyword needs exactly one name"
            } else {
                set name [lindex $words 1]
                lappend stack [list $keyword $name]
                switch $keyword {
                    MACRO {
                        lappend lef(macros) $name
                        set lef(macro,$name,pins) {}
                    }
                    SITE {
                        lappend lef(sites) $name
                    }
                    PIN {
                        lappend lef(macro,$macro,pins) $name
                        set lef(pin,$macro,$name,rects) {}
                    }
                }
            }
            continue
        }

        # Statements
        if {!$statement} {
            lappend problems "$here: '$line' does not end with ;"
            continue
        }
        set values [lrange $words 1 end-1]
        set known [dict get {
            ""    {VERSION NAMESCASESENSITIVE NOWIREEXTENSIONATPIN DIVIDERCHAR
                   BUSBITCHARS MANUFACTURINGGRID}
            MACRO {CLASS FOREIGN ORIGIN SIZE SYMMETRY SITE SOURCE EEQ PROPERTY}
            PIN   {DIRECTION USE SHAPE MUSTJOIN NETEXPR SUPPLYSENSITIVITY
                   GROUNDSENSITIVITY TAPERRULE PROPERTY}
            PORT  {LAYER RECT POLYGON WIDTH VIA CLASS}
            OBS   {LAYER RECT POLYGON WIDTH VIA}
            SITE  {CLASS SYMMETRY SIZE ROWPATTERN}
            UNITS {DATABASE TIME CAPACITANCE RESISTANCE POWER CURRENT VOLTAGE
                   FREQUENCY}
            PROPERTYDEFINITIONS {LIBRARY MACRO PIN LAYER VIA}
        } $context]
        if {$keyword ni $known
                && !($context eq "PIN" && [string match ANTENNA* $keyword])} {
            set where [expr {$context eq "" ? "the library" : "$context $owner"}]
            lappend problems "$here: '$line' is not a statement of $where"
            continue
        }

        switch -- $context,$keyword {
            MACRO,CLASS - MACRO,SITE - MACRO,SYMMETRY -
            SITE,CLASS - SITE,SYMMETRY {
                set lef([string tolower $context],$owner,[string tolower $keyword]) $values
            }
            MACRO,ORIGIN {
                if {[llength $values] != 2 || ![checks::numbers $values]} {
                    lappend problems "$here: ORIGIN needs two numbers"
                } else {
                    set lef(macro,$owner,origin) $values
                }
            }
            MACRO,SIZE - SITE,SIZE {
                lassign $values width by height
                if {[llength $values] != 3 || $by ne "BY"
                        || ![checks::numbers [list $width $height]]} {
                    lappend problems "$here: SIZE must read SIZE width BY height ;"
                } else {
                    set lef([string tolower $context],$owner,size) [list $width $height]
                }
            }
            PIN,USE {
                set lef(pin,$macro,$owner,use) [lindex $values 0]
            }
            PORT,LAYER - OBS,LAYER {
                if {![llength $values]} {
                    lappend problems "$here: LAYER needs a name"
                }
                set layer [lindex $values 0]
            }
            PORT,RECT - OBS,RECT {
                if {[lindex $values 0] eq "MASK"} {
                    set values [lrange $values 2 end]
                }
                if {[llength $values] != 4 || ![checks::numbers $values]} {
                    lappend problems "$here: RECT needs four numbers"
                } elseif {$layer eq ""} {
                    lappend problems "$here: RECT comes before any LAYER"
                } elseif {$context eq "PORT"} {
                    lappend lef(pin,$macro,$owner,rects) [list $layer {*}$values]
                }
            }
            PORT,POLYGON - OBS,POLYGON {
                if {[llength $values] < 6 || [llength $values] % 2
                        || ![checks::numbers $values]} {
                    lappend problems "$here: POLYGON needs pairs of numbers"
                }
            }
        }
    }

    foreach block [lreverse $stack] {
        lassign $block kind name
        if {$kind in {PORT OBS}} {
            lappend problems "the file ends inside $kind of $name"
        } else {
            lappend problems "the file ends inside $kind $name"
        }
    }
    return [list $problems [array get lef]]
}

proc checks::numbers {values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            return 0
        }
    }
    return 1
}

# True when the rectangle holds a track intersection of a pin track with the
# half width of a Metal1 wire to spare on every side
proc checks::covers_intersection {rect width arrayName} {
    upvar 1 $arrayName template
    variable metal1_width
    variable tolerance
    lassign $rect left bottom right top
    set margin [expr {$metal1_width / 2.0 - $tolerance}]
    for {set track $template(pin_track_first)} {$track <= $template(pin_track_last)} {incr track} {
        set y [expr {$template(htrack_offset) + $track * $template(htrack_pitch)}]
        if {$y - $bottom < $margin || $top - $y < $margin} {
            continue
        }
        for {set column 0} {1} {incr column} {
            set x [expr {$template(vtrack_offset) + $column * $template(vtrack_pitch)}]
            if {$x > $width + $tolerance} {
                break
            }
            if {$x - $left >= $margin && $right - $x >= $margin} {
                return 1
            }
        }
    }
    return 0
}

proc checks::site_problems {lefName site arrayName} {
    upvar 1 $lefName lef
    upvar 1 $arrayName template
    set problems {}
    if {$site ne $template(site_name)} {
        lappend problems "SITE $site is not $template(site_name)"
    }
    if {![info exists lef(site,$site,class)] || $lef(site,$site,class) ne "CORE"} {
        lappend problems "SITE $site is not of CLASS CORE"
    }
    if {![info exists lef(site,$site,symmetry)]
            || $lef(site,$site,symmetry) ne $template(site_symmetry)} {
        lappend problems "SITE $site does not have SYMMETRY $template(site_symmetry)"
    }
    if {![info exists lef(site,$site,size)]} {
        lappend problems "SITE $site has no SIZE"
    } else {
        lassign $lef(site,$site,size) width height
        if {![checks::same $width $template(site_width)]
                || ![checks::same $height $template(row_height)]} {
            lappend problems "SITE $site is $width by $height, not\
                $template(site_width) by $template(row_height)"
        }
    }
    return $problems
}

proc checks::macro_problems {lefName macro arrayName} {
    upvar 1 $lefName lef
    upvar 1 $arrayName template
    set problems {}

    # Class, site and size
    set class ""
    if {[info exists lef(macro,$macro,class)]} {
        set class [lindex $lef(macro,$macro,class) 0]
    } else {
        lappend problems "MACRO $macro has no CLASS"
    }
    if {![info exists lef(macro,$macro,site)]} {
        lappend problems "MACRO $macro has no SITE"
    } elseif {$lef(macro,$macro,site) ne $template(site_name)} {
        lappend problems "MACRO $macro is on SITE $lef(macro,$macro,site),\
            not $template(site_name)"
    }
    set width 0.0
    if {![info exists lef(macro,$macro,size)]} {
        lappend problems "MACRO $macro has no SIZE"
    } else {
        lassign $lef(macro,$macro,size) width height
        if {![checks::same $height $template(row_height)]} {
            lappend problems "MACRO $macro is $height high, not the row\
                height $template(row_height)"
        }
        if {$width <= 0 || ![checks::whole $width $template(site_width)]} {
            lappend problems "MACRO $macro is $width wide, not a whole\
                number of $template(site_width) um sites"
        }
    }
    lassign {0.0 0.0} origin_x origin_y
    if {[info exists lef(macro,$macro,origin)]} {
        lassign $lef(macro,$macro,origin) origin_x origin_y
    }

    # Signal pins on track intersections
    foreach pin $lef(macro,$macro,pins) {
        set use SIGNAL
        if {[info exists lef(pin,$macro,$pin,use)]} {
            set use $lef(pin,$macro,$pin,use)
        }
        if {$use in {POWER GROUND}} {
            continue
        }
        set reached 0
        foreach rect $lef(pin,$macro,$pin,rects) {
            lassign $rect layer left bottom right top
            if {$layer ne $template(pin_layer)} {
                continue
            }
            set placed [list [expr {$left + $origin_x}] [expr {$bottom + $origin_y}] \
                             [expr {$right + $origin_x}] [expr {$top + $origin_y}]]
            if {[checks::covers_intersection $placed $width template]} {
                set reached 1
                break
            }
        }
        if {!$reached} {
            lappend problems "pin $pin of $macro has no $template(pin_layer)\
                RECT that covers a track intersection by\
                [expr {$checks::metal1_width / 2.0}] um"
        }
    }

    # Supply pins of row cells
    if {$class eq "CORE"} {
        foreach {pin use} {VDD POWER VSS GROUND} {
            if {$pin ni $lef(macro,$macro,pins)} {
                lappend problems "MACRO $macro has no pin $pin"
            } elseif {![info exists lef(pin,$macro,$pin,use)]
                    || $lef(pin,$macro,$pin,use) ne $use} {
                lappend problems "pin $pin of $macro is not USE $use"
            }
        }
    }
    return $problems
}

proc lef_problems {lefFile arrayName} {
    upvar 1 $arrayName template
    if {![file isfile $lefFile]} {
        return [list "$lefFile does not exist"]
    }
    if {[catch {checks::read_lef $lefFile} parsed]} {
        return [list "$lefFile cannot be read: $parsed"]
    }
    lassign $parsed problems contents
    array set lef $contents

    if {![llength $lef(macros)] && ![llength $lef(sites)]} {
        lappend problems "no MACRO"
    }
    foreach site $lef(sites) {
        lappend problems {*}[checks::site_problems lef $site template]
    }
    foreach macro $lef(macros) {
        lappend problems {*}[checks::macro_problems lef $macro template]
    }

    set name [file tail $lefFile]
    return [lmap problem $problems {string cat $name ": " $problem}]
}

# Run as a script: check the template and every LEF named on the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    load_template [file join $root template.tcl] template
    set problems [template_problems template]
    foreach lefFile $argv {
        lappend problems {*}[lef_problems $lefFile template]
    }
    foreach problem $problems {
        puts stderr $problem
    }
    exit [expr {[llength $problems] > 0}]
}
