# Consistency checks of the template and of the LEF views

namespace eval checks {
    # Kit rules M1.a, M1.b, M2.b, V1.a, V1.c, Act.b and pSD.b, and the
    # long side of the Metal2 pad of the kit's Via1 vias
    variable metal1_width 0.16
    variable metal1_space 0.18
    variable metal2_space 0.21
    variable via1_size 0.19
    variable via1_enclosure 0.01
    variable via1_metal2_pad 0.29
    variable active_space 0.21
    variable psd_space 0.31
    variable tolerance 1e-6

    variable required_keys {
        row_height site_name site_width site_symmetry
        rail_layer rail_width vss_y vdd_y
        htrack_offset htrack_pitch htrack_layers
        vtrack_offset vtrack_pitch vtrack_layers
        pin_layer pin_track_first pin_track_last
        nwell_bottom nwell_top nwell_overhang psd_bands psd_overhang
        diffusion_inset
        tap_method tap_cell tap_spacing tap_max_distance tap_cell_width
        gap_cell slice_pitch
        nominal_slew_ns nominal_load_pf
    }
    variable numeric_keys {
        row_height site_width rail_width vss_y vdd_y
        htrack_offset htrack_pitch vtrack_offset vtrack_pitch
        pin_track_first pin_track_last
        nwell_bottom nwell_top nwell_overhang psd_overhang diffusion_inset
        tap_spacing tap_max_distance tap_cell_width
        nominal_slew_ns nominal_load_pf
    }
    variable positive_keys {
        row_height site_width rail_width htrack_pitch vtrack_pitch
        diffusion_inset tap_spacing tap_max_distance tap_cell_width
    }

    # The only method that flow/taps.tcl models
    variable tap_methods {place}

    # Core widths that the tap check sweeps at most, and its row counts. The
    # block's core has an even number of rows (taps::row_count_problems).
    variable tap_sweep_limit 5000
    variable tap_rows {2 4}
}

source [file join [file dirname [file normalize [info script]]] taps.tcl]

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

# Horizontal tracks of one row, from the bottom edge to the top edge
proc checks::row_tracks {arrayName} {
    upvar 1 $arrayName template
    variable tolerance
    set tracks {}
    for {set track 0} {1} {incr track} {
        set y [expr {$template(htrack_offset) + $track * $template(htrack_pitch)}]
        if {$y > $template(row_height) + $tolerance} {
            return $tracks
        }
        lappend tracks $y
    }
}

# Closest approach of a Via1 pad centred on y to either rail, negative when
# the pad runs into a rail. Along a horizontal track the pad takes the 0.05 um
# endcap enclosure (rule V1.c1) at its ends, so its height is the cut plus the
# 0.01 um side enclosure twice.
proc checks::pad_clearance {arrayName y} {
    upvar 1 $arrayName template
    variable via1_size
    variable via1_enclosure
    set half_pad [expr {$via1_size / 2.0 + $via1_enclosure}]
    set half_rail [expr {$template(rail_width) / 2.0}]
    expr {min($y - $half_pad - ($template(vss_y) + $half_rail),
              ($template(vdd_y) - $half_rail) - $y - $half_pad)}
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
    if {[info exists template(psd_bands)]} {
        if {[catch {llength $template(psd_bands)} count] || $count != 2} {
            lappend problems "psd_bands is not two bands {bottom top}:\
                '$template(psd_bands)'"
        } else {
            foreach band $template(psd_bands) {
                if {[catch {llength $band} count] || $count != 2
                        || ![checks::numbers $band]} {
                    lappend problems "pSD band '$band' is not {bottom top}"
                }
            }
        }
    }
    if {[info exists template(tap_method)]
            && $template(tap_method) ni $checks::tap_methods} {
        lappend problems "tap_method '$template(tap_method)' is not one of\
            [join $checks::tap_methods {, }], the arrangement that the tap\
            checks model"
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
        if {![checks::same $template(${direction}_offset) 0.0]} {
            lappend problems "${direction}_offset $template(${direction}_offset)\
                is off the kit's grid, whose tracks start at 0"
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
    set tracks [checks::row_tracks template]
    set first $template(pin_track_first)
    set last $template(pin_track_last)
    if {$first < 0 || $last >= [llength $tracks] || $first > $last} {
        lappend problems "pin tracks $first to $last do not lie within\
            tracks 0 to [expr {[llength $tracks] - 1}]"
    }
    set track 0
    foreach y $tracks {
        set clearance [checks::pad_clearance template $y]
        set usable [checks::at_least $clearance $checks::metal1_space]
        if {$track >= $first && $track <= $last && !$usable} {
            lappend problems [format "a Via1 pad on pin track %d (y = %.3f)\
                is %.3f um from a rail, less than the Metal1 spacing of\
                %.2f um" $track $y $clearance $checks::metal1_space]
        } elseif {($track < $first || $track > $last) && $usable} {
            lappend problems [format "track %d (y = %.3f) keeps a Via1 pad\
                %.3f um from the rails but is not a pin track" \
                $track $y $clearance]
        }
        incr track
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
    foreach band $template(psd_bands) {
        lassign $band bottom top
        if {!($top > $bottom)} {
            lappend problems "pSD band $bottom to $top has its top below its bottom"
        }
    }
    lassign $template(psd_bands) upper lower
    lassign $upper bottom top
    if {![checks::at_least $bottom $template(nwell_bottom)]} {
        lappend problems "the upper pSD band starts at $bottom, below the\
            NWell bottom $template(nwell_bottom)"
    }
    if {![checks::at_least $template(vdd_y) $top]} {
        lappend problems "the upper pSD band reaches $top, past the VDD rail's\
            centre $template(vdd_y)"
    } else {
        # A flipped row above mirrors the band about the VDD rail's centre
        set space [expr {2.0 * ($template(vdd_y) - $top)}]
        if {$space > $tolerance
                && ![checks::at_least $space $checks::psd_space]} {
            lappend problems [format "the upper pSD band leaves %.3f um to its\
                mirror in a flipped row, less than the pSD spacing of %.2f um"\
                $space $checks::psd_space]
        }
    }
    lassign $lower bottom top
    if {![checks::same [expr {($bottom + $top) / 2.0}] $template(vss_y)]} {
        lappend problems "the lower pSD band $bottom to $top is not centred on\
            the VSS rail, so it does not meet its mirror in a flipped row"
    }
    if {$template(psd_overhang) < -$tolerance} {
        lappend problems "psd_overhang $template(psd_overhang) leaves a gap\
            between neighbours' bands"
    }
    set apart [expr {2.0 * $template(diffusion_inset)}]
    if {![checks::at_least $apart $checks::active_space]} {
        lappend problems [format "a diffusion inset of %.3f um leaves\
            neighbours' diffusions %.3f um apart, less than the %.2f um of\
            rule Act.b" $template(diffusion_inset) $apart $checks::active_space]
    }

    # Taps
    if {!($template(tap_spacing) > $template(tap_cell_width))} {
        lappend problems "tap spacing $template(tap_spacing) is not wider than\
            the tap cell ($template(tap_cell_width))"
        return $problems
    }
    if {![checks::whole $template(tap_cell_width) $template(site_width)]} {
        lappend problems "the tap cell width $template(tap_cell_width) is not\
            a whole number of $template(site_width) um sites"
    }
    if {![checks::whole [expr {$template(tap_spacing) / 2.0}] $template(site_width)]} {
        lappend problems "half the tap spacing ($template(tap_spacing) / 2) is not\
            a whole number of $template(site_width) um sites"
    }
    lappend problems {*}[tap_distance_problems template]

    return $problems
}

# Worst distance to a tie under each rule over every core width from two
# taps to three tap spacings and a tap at each end, in whole sites
proc tap_distance_problems {arrayName} {
    upvar 1 $arrayName template
    set site $template(site_width)
    set first [expr {int(ceil(2.0 * $template(tap_cell_width) / $site - $checks::tolerance))}]
    set last [expr {int(ceil((3.0 * $template(tap_spacing)
                              + 2.0 * $template(tap_cell_width)) / $site - $checks::tolerance))}]
    if {$last - $first > $checks::tap_sweep_limit} {
        return [list "the tap spacing $template(tap_spacing) needs more than\
            $checks::tap_sweep_limit core widths to check"]
    }
    set worst [dict create LU.a {-1.0} LU.b {-1.0}]
    for {set sites $first} {$sites <= $last} {incr sites} {
        set width [expr {$sites * $site}]
        foreach rows $checks::tap_rows {
            dict for {rule found} [taps::worst_distance template $width $rows rows_seen] {
                if {[lindex $found 0] > [lindex [dict get $worst $rule] 0]} {
                    dict set worst $rule [list {*}$found $width $rows]
                }
            }
        }
    }
    set problems {}
    dict for {rule found} $worst {
        lassign $found distance row x width rows
        lappend problems {*}[taps::rule_problem template $rule $width $rows \
            [list $distance $row $x]]
    }
    return $problems
}

# The regular gap between two taps of a row must hold the widest cell
proc tap_gap_problems {arrayName width} {
    upvar 1 $arrayName template
    if {![string is double -strict $width] || $width <= 0} {
        return [list "gap cell width '$width' is not a positive number"]
    }
    set cell [expr {$template(gap_cell) eq "" ? "the gap cell" : $template(gap_cell)}]
    set spacing $template(tap_spacing)
    set tap $template(tap_cell_width)
    set gap [expr {$spacing - $tap}]
    if {[taps::places [list 0 $spacing] $tap [expr {$spacing + $tap}] $width] < 1} {
        return [list [format "the %.2f um gap between taps cannot hold %s\
            (%.2f um wide)" $gap $cell $width]]
    }
    return {}
}

# Left and right edges, in um, of every instance of a subcell in a Magic
# layout, from the translation of each `use` and the subcell's width. A
# mirrored instance (a = -1) reaches to the left of its translation.
proc checks::mag_instances {path subcell width} {
    if {![file isfile $path]} {
        error "the layout $path does not exist"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set unit ""
    set instances {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                lassign [lrange $words 1 end] numerator denominator
                if {[llength $words] != 3 || ![string is integer -strict $numerator]
                        || ![string is integer -strict $denominator] || $denominator <= 0} {
                    error "$path line $number: garbled magscale '$line'"
                }
                set unit [expr {0.01 * $numerator / $denominator}]
            }
            use {
                set current [lindex $words 1]
            }
            transform {
                if {$current ne $subcell} {
                    continue
                }
                set values [lrange $words 1 end]
                if {[llength $values] != 6 || [lsearch -not -regexp $values {^-?[0-9]+$}] >= 0} {
                    error "$path line $number: garbled transform '$line'"
                }
                lassign $values a b c d e f
                if {$b != 0 || abs($a) != 1} {
                    error "$path line $number: $subcell is turned, not placed\
                        in a row orientation"
                }
                if {$unit eq ""} {
                    error "$path has no magscale before its first $subcell"
                }
                set x [expr {$c * $unit}]
                set left [expr {$a > 0 ? $x : $x - $width}]
                lappend instances [list $left [expr {$left + $width}]]
                set current ""
            }
        }
    }
    lsort -real -index 0 $instances
}

# The widest cell and the bit-slice pitch against the drawn gap cell: the
# pitch is its width in whole sites, it fits the gap between two taps of a
# row, and its own tap subcells keep every point of it within the tie
# distance, so it is clean wherever it stands, also beside itself.
proc gap_cell_problems {arrayName lefPath magPath} {
    upvar 1 $arrayName template
    set cell $template(gap_cell)
    if {$cell eq "" || $template(slice_pitch) eq ""} {
        return [list "the template gives no gap cell or no slice pitch"]
    }
    if {![file isfile $lefPath]} {
        return [list "the LEF $lefPath of $cell does not exist"]
    }
    lassign [checks::read_lef $lefPath] problems contents
    if {[llength $problems]} {
        return [list "$lefPath cannot be read: [lindex $problems 0]"]
    }
    array set lef $contents
    if {![info exists lef(macro,$cell,size)]} {
        return [list "$lefPath has no SIZE of $cell"]
    }
    set width [lindex $lef(macro,$cell,size) 0]
    set problems {}

    set site $template(site_width)
    set pitch [expr {ceil($width / $site - $checks::tolerance) * $site}]
    if {![checks::same $template(slice_pitch) $pitch]} {
        lappend problems [format "slice pitch %s um is not the width of %s\
            (%.2f um) in whole sites, %.2f um" $template(slice_pitch) $cell $width $pitch]
    }

    lappend problems {*}[tap_gap_problems template $width]

    set taps [checks::mag_instances $magPath $template(tap_cell) $template(tap_cell_width)]
    if {![llength $taps]} {
        lappend problems "$cell has no $template(tap_cell) of its own"
        return $problems
    }
    set ties [lmap tap $taps {list {*}$tap 0.0}]
    lassign [taps::row_worst $ties $width] distance x
    if {$distance > $template(tap_max_distance) + $checks::tolerance} {
        lappend problems [format "%s: x = %.3f um is %.3f um from its own\
            nearest tie, more than %.2f um" $cell $x $distance $template(tap_max_distance)]
    }
    return $problems
}

# Layers of a technology LEF with their statements, as a dictionary of
# dictionaries. Returns a list of the problems found and the layers.
proc checks::read_tech_layers {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set problems {}
    set layers [dict create]
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        regsub {#.*} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {$layer eq ""} {
            if {[llength $words] == 2 && [lindex $words 0] eq "LAYER"} {
                set layer [lindex $words 1]
                set start $number
                set body ""
            }
            continue
        }
        if {$words eq [list END $layer]} {
            set statements [dict create]

            # Quoted property text may hold semicolons
            regsub -all {"[^"]*"} $body {""} body
            foreach statement [split $body \;] {
                set words [regexp -all -inline {\S+} $statement]
                if {[llength $words] && ![dict exists $statements [lindex $words 0]]} {
                    dict set statements [lindex $words 0] [lrange $words 1 end]
                }
            }
            dict set layers $layer $statements
            set layer ""
            continue
        }
        append body $line \n
    }
    if {$layer ne ""} {
        lappend problems "the file ends inside LAYER $layer, opened on line $start"
    }
    list $problems $layers
}

# Result of a reader on a file, or an error that names the file
proc checks::read_with {reader path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    if {[catch {$reader $path} parsed]} {
        error "$path cannot be read: $parsed"
    }
    return $parsed
}

# The template's tracks against the kit's technology LEF: direction, PITCH and
# OFFSET of every routing layer that the template names
proc kit_track_problems {arrayName techLef} {
    upvar 1 $arrayName template
    if {[catch {checks::read_with checks::read_tech_layers $techLef} parsed]} {
        return [list $parsed]
    }
    lassign $parsed problems layers

    foreach {kind direction axis} {htrack HORIZONTAL end vtrack VERTICAL 0} {
        foreach layer $template(${kind}_layers) {
            if {![dict exists $layers $layer]} {
                lappend problems "layer $layer is missing"
                continue
            }
            set statements [dict get $layers $layer]
            foreach keyword {DIRECTION PITCH OFFSET} {
                if {![dict exists $statements $keyword]} {
                    lappend problems "layer $layer has no $keyword"
                }
            }
            if {[dict exists $statements DIRECTION]
                    && [dict get $statements DIRECTION] ne $direction} {
                lappend problems "layer $layer runs\
                    [dict get $statements DIRECTION], not $direction"
            }

            # One value, or x and y
            foreach {keyword key} [list PITCH ${kind}_pitch OFFSET ${kind}_offset] {
                if {![dict exists $statements $keyword]} {
                    continue
                }
                set values [dict get $statements $keyword]
                if {[llength $values] ni {1 2} || ![checks::numbers $values]} {
                    lappend problems "$keyword of layer $layer is not one or two\
                        numbers: '$values'"
                } elseif {![checks::same [lindex $values $axis] $template($key)]} {
                    lappend problems "$keyword of layer $layer is\
                        [lindex $values $axis], the template's $key is $template($key)"
                }
            }
        }
    }

    set name [file tail $techLef]
    return [lmap problem $problems {string cat $name ": " $problem}]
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
                        set lef(obs,$name,rects) {}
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
                } elseif {$macro ne ""} {
                    lappend lef(obs,$macro,rects) [list $layer {*}$values]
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

# Half the side of the square around an intersection that the cell's own
# Metal2 must keep out of, so that the router's Via1 pad fits there in either
# orientation with Metal2 spacing around it
proc checks::metal2_keepout {} {
    variable via1_metal2_pad
    variable metal2_space
    expr {$via1_metal2_pad / 2.0 + $metal2_space}
}

# True when no rectangle of the list reaches into the keep-out square of the
# intersection at x, y. A rectangle that ends on the square's edge keeps the
# spacing exactly.
proc checks::intersection_free {x y metal2} {
    variable tolerance
    set reach [expr {[checks::metal2_keepout] - $tolerance}]
    foreach rect $metal2 {
        lassign $rect left bottom right top
        if {$left < $x + $reach && $right > $x - $reach
                && $bottom < $y + $reach && $top > $y - $reach} {
            return 0
        }
    }
    return 1
}

# True when the union of the rectangles covers the box. The box is cut at
# every rectangle edge inside it, and each piece must lie in one rectangle.
proc checks::union_covers {rects box} {
    variable tolerance
    lassign $box box_left box_bottom box_right box_top
    set xs [list $box_left $box_right]
    set ys [list $box_bottom $box_top]
    foreach rect $rects {
        lassign $rect left bottom right top
        foreach x [list $left $right] {
            if {$x > $box_left && $x < $box_right} {
                lappend xs $x
            }
        }
        foreach y [list $bottom $top] {
            if {$y > $box_bottom && $y < $box_top} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        set x [expr {($x0 + $x1) / 2.0}]
        foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
            set y [expr {($y0 + $y1) / 2.0}]
            set inside 0
            foreach rect $rects {
                lassign $rect left bottom right top
                if {$x > $left - $tolerance && $x < $right + $tolerance
                        && $y > $bottom - $tolerance && $y < $top + $tolerance} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# Track intersections of pin tracks that the union of a pin's rectangles
# holds with the half width of a Metal1 wire to spare on every side, as {x y}
# pairs. Vertical tracks on the cell's sides are shared with the neighbour,
# so only those inside the cell by that margin count.
proc checks::covered_intersections {rects width arrayName} {
    upvar 1 $arrayName template
    variable metal1_width
    variable tolerance
    set margin [expr {$metal1_width / 2.0 - $tolerance}]
    set covered {}
    for {set track $template(pin_track_first)} {$track <= $template(pin_track_last)} {incr track} {
        set y [expr {$template(htrack_offset) + $track * $template(htrack_pitch)}]
        for {set column 0} {1} {incr column} {
            set x [expr {$template(vtrack_offset) + $column * $template(vtrack_pitch)}]
            if {$width - $x < $margin} {
                break
            }
            if {$x >= $margin && [checks::union_covers $rects [list \
                    [expr {$x - $margin}] [expr {$y - $margin}] \
                    [expr {$x + $margin}] [expr {$y + $margin}]]]} {
                lappend covered [list $x $y]
            }
        }
    }
    return $covered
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

    # Metal2 of each pin and of OBS, placed
    set owners [lmap pin $lef(macro,$macro,pins) {string cat pin,$macro,$pin}]
    foreach owner [list {*}$owners obs,$macro] {
        set metal2($owner) {}
        foreach rect $lef($owner,rects) {
            lassign $rect layer left bottom right top
            if {$layer eq "Metal2"} {
                lappend metal2($owner) [list [expr {$left + $origin_x}] [expr {$bottom + $origin_y}] \
                                             [expr {$right + $origin_x}] [expr {$top + $origin_y}]]
            }
        }
    }

    # Signal pins on track intersections, with the Metal2 over one kept free
    foreach pin $lef(macro,$macro,pins) {
        set use SIGNAL
        if {[info exists lef(pin,$macro,$pin,use)]} {
            set use $lef(pin,$macro,$pin,use)
        }
        if {$use in {POWER GROUND}} {
            continue
        }
        set reached [list $template(pin_layer) [lindex $template(vtrack_layers) 0]]
        set shapes {}
        foreach rect $lef(pin,$macro,$pin,rects) {
            lassign $rect layer left bottom right top
            if {$layer ni $reached} {
                lappend problems "pin $pin of $macro has a $layer RECT, above the\
                    [join $reached { and }] that the router reaches it on"
            }
            if {$layer eq $template(pin_layer)} {
                lappend shapes [list [expr {$left + $origin_x}] [expr {$bottom + $origin_y}] \
                                     [expr {$right + $origin_x}] [expr {$top + $origin_y}]]
            }
        }
        set covered [checks::covered_intersections $shapes $width template]

        # A pin's own Metal2 is no obstacle to its via
        set others {}
        foreach owner [array names metal2] {
            if {$owner ne "pin,$macro,$pin"} {
                lappend others {*}$metal2($owner)
            }
        }
        set free 0
        foreach point $covered {
            if {[checks::intersection_free {*}$point $others]} {
                set free 1
                break
            }
        }
        if {![llength $covered]} {
            lappend problems "pin $pin of $macro has no $template(pin_layer)\
                RECT that covers a track intersection by\
                [expr {$checks::metal1_width / 2.0}] um"
        } elseif {!$free} {
            set points [lmap point $covered {format (%.3f,%.3f) {*}$point}]
            lappend problems "pin $pin of $macro covers track intersections only\
                where the cell's other Metal2 comes within\
                [format %.3f [checks::metal2_keepout]] um: [join $points { }]"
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
    if {[catch {checks::read_with checks::read_lef $lefFile} parsed]} {
        return [list $parsed]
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
    if {[info exists env(PDK_ROOT)]} {
        lappend problems {*}[kit_track_problems template [file join $env(PDK_ROOT)\
            ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]]
    } else {
        lappend problems "PDK_ROOT is not set, so the kit's tracks cannot be compared"
    }
    foreach lefFile $argv {
        lappend problems {*}[lef_problems $lefFile template]
    }
    foreach problem $problems {
        puts stderr $problem
    }
    exit [expr {[llength $problems] > 0}]
}
