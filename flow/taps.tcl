# Tap arrangement of the block's rows and its latch-up and placement checks

namespace eval taps {
    variable tolerance 1e-6
}

proc taps::positive {what value} {
    if {![string is double -strict $value] || !($value > 0)} {
        error "$what '$value' is not a positive number"
    }
    return $value
}

# Left edges of the taps of a row, in um from the core's left edge, for a core
# width um wide. Rows count from 0 at the bottom. The block script places its
# taps at these positions, and the checks below model exactly this arrangement.
proc taps::positions {arrayName width row} {
    upvar 1 $arrayName template
    variable tolerance
    positive "core width" $width
    positive "tap spacing" $template(tap_spacing)
    positive "tap width" $template(tap_cell_width)
    if {![string is integer -strict $row] || $row < 0} {
        error "row '$row' is not a row index"
    }
    set sites [expr {double($width) / $template(site_width)}]
    if {abs($sites - round($sites)) > $tolerance} {
        error "a core $width um wide is not a whole number of\
            $template(site_width) um sites"
    }

    # Whole nanometres, so that the sums below stay exact
    set length [expr {round($width * 1000.0)}]
    set spacing [expr {round($template(tap_spacing) * 1000.0)}]
    set tap [expr {round($template(tap_cell_width) * 1000.0)}]
    if {$length < 2 * $tap} {
        error "a core $width um wide cannot hold a tap at each end"
    }
    if {$spacing <= $tap} {
        error "a tap spacing of $template(tap_spacing) um leaves no room\
            between taps $template(tap_cell_width) um wide"
    }

    # End taps, and the interior ones that do not overlap them
    set lefts [list 0]
    set x [expr {$row % 2 ? $spacing / 2.0 : 0.0}]
    while {$x <= $length - 2 * $tap} {
        if {$x >= $tap} {
            lappend lefts $x
        }
        set x [expr {$x + $spacing}]
    }
    lappend lefts [expr {$length - $tap}]
    lmap x $lefts {expr {$x / 1000.0}}
}

# Worst distance from a point of a row, 0 to length um, to its nearest tie.
# Each tie is {left right height}: its extent along the row and the height
# counted to reach it. Returns the distance and the point.
proc taps::row_worst {ties length} {
    positive "row length" $length
    if {![llength $ties]} {
        error "a row without ties has no distance to one"
    }
    set edges [list 0.0 [expr {double($length)}]]
    foreach tie $ties {
        if {[llength $tie] != 3} {
            error "tie '$tie' is not {left right height}"
        }
        foreach value $tie {
            if {![string is double -strict $value]} {
                error "tie '$tie' is not {left right height}"
            }
        }
        lassign $tie left right height
        if {$right < $left || $height < 0} {
            error "tie '$tie' has no extent or a negative height"
        }
        foreach edge [list $left $right] {
            if {$edge > 0.0 && $edge < $length} {
                lappend edges $edge
            }
        }
    }
    set edges [lsort -unique -real $edges]

    # Between two neighbouring edges every tie lies wholly to the left, wholly
    # to the right, or across the stretch. The distance there is the least of
    # x - behind, ahead - x and across, so its peak is found directly.
    set worst -1.0
    set where 0.0
    foreach from [lrange $edges 0 end-1] to [lrange $edges 1 end] {
        set behind -Inf
        set ahead Inf
        set across Inf
        foreach tie $ties {
            lassign $tie left right height
            if {$right <= $from} {
                set behind [expr {max($behind, $right - $height)}]
            } elseif {$left >= $to} {
                set ahead [expr {min($ahead, $left + $height)}]
            } else {
                set across [expr {min($across, $height)}]
            }
        }
        if {$ahead == Inf} {
            set x $to
        } elseif {$behind == -Inf} {
            set x $from
        } else {
            set x [expr {min($to, max($from, ($behind + $ahead) / 2.0))}]
        }
        set distance [expr {min($x - $behind, $ahead - $x, $across)}]
        if {$distance > $worst} {
            set worst $distance
            set where $x
        }
    }
    list $worst $where
}

# Rows whose ties count for a row under a rule, as {row reach} with the reach
# in row heights. Row 0 has VSS at its bottom and every second row is flipped,
# so row r shares its VDD rail and its NWell with row r ^ 1 and its VSS rail
# with the row on its other side. An ntap serves its own NWell only (LU.a).
# The substrate is one, but the ptap of the row across VDD lies at its far
# edge, and we leave out rows further away to stay on the safe side (LU.b).
proc taps::serving_rows {rule rows row} {
    if {![string is integer -strict $rows] || $rows < 1} {
        error "row count '$rows' is not a positive whole number"
    }
    if {![string is integer -strict $row] || $row < 0 || $row >= $rows} {
        error "row '$row' is not a row of a core with $rows rows"
    }
    set partner [expr {$row ^ 1}]
    set acrossVss [expr {$row % 2 ? $row + 1 : $row - 1}]
    switch -- $rule {
        LU.a {set candidates [list $row 0 $partner 1]}
        LU.b {set candidates [list $row 0 $acrossVss 1 $partner 2]}
        default {error "rule '$rule' is not LU.a or LU.b"}
    }
    set serving {}
    foreach {other reach} $candidates {
        if {$other >= 0 && $other < $rows} {
            lappend serving [list $other $reach]
        }
    }
    return $serving
}

# Ties that serve a row under a rule, as {left right height}
proc taps::row_ties {arrayName width rows row rule} {
    upvar 1 $arrayName template
    positive "row height" $template(row_height)
    set tap $template(tap_cell_width)
    set ties {}
    foreach serving [serving_rows $rule $rows $row] {
        lassign $serving other reach
        set height [expr {$reach * double($template(row_height))}]
        foreach left [positions template $width $other] {
            lappend ties [list $left [expr {$left + $tap}] $height]
        }
    }
    lsort -unique $ties
}

# Worst distance to a tie under a rule over every row of a core. Returns the
# distance, the row and the point along it. Rows with the same ties give the
# same answer, which a sweep can keep in the array that cacheName names.
proc taps::rule_worst {arrayName width rows rule {cacheName ""}} {
    upvar 1 $arrayName template
    if {$cacheName ne ""} {
        upvar 1 $cacheName cache
    }
    if {![string is integer -strict $rows] || $rows < 1} {
        error "row count '$rows' is not a positive whole number"
    }
    set worst {-1.0 0 0.0}
    for {set row 0} {$row < $rows} {incr row} {
        set ties [row_ties template $width $rows $row $rule]
        set key [list $width $ties]
        if {![info exists cache($key)]} {
            set cache($key) [row_worst $ties $width]
        }
        lassign $cache($key) distance x
        if {$distance > [lindex $worst 0]} {
            set worst [list $distance $row $x]
        }
    }
    return $worst
}

# Both rules, as a dictionary from the rule to its worst {distance row x}
proc taps::worst_distance {arrayName width rows {cacheName ""}} {
    upvar 1 $arrayName template
    if {$cacheName ne ""} {
        upvar 1 $cacheName cache
    }
    set worst [dict create]
    foreach rule {LU.a LU.b} {
        dict set worst $rule [rule_worst template $width $rows $rule cache]
    }
    return $worst
}

# The block's core has an even number of rows, so that every NWell has its
# partner across VDD. The NWell of the top row of an odd count has only its
# own ntaps, up to half a spacing away.
proc taps::row_count_problems {rows} {
    if {![string is integer -strict $rows] || $rows < 1} {
        return [list "row count '$rows' is not a positive whole number"]
    }
    if {$rows % 2} {
        return [list [format "a core of %d rows leaves the NWell of row %d\
            without a partner row across VDD, and the core must have an even\
            number of rows" $rows [expr {$rows - 1}]]]
    }
    return {}
}

proc taps::rule_problem {arrayName rule width rows found} {
    upvar 1 $arrayName template
    variable tolerance
    positive "tap limit" $template(tap_max_distance)
    lassign $found distance row x
    if {$distance <= $template(tap_max_distance) + $tolerance} {
        return {}
    }
    set tie [dict get {LU.a "NWell tie" LU.b "substrate tie"} $rule]
    list [format "rule %s: in a core %.2f um wide with %d rows, row %d at\
        x = %.3f um is %.3f um from the nearest %s, more than %.2f um" \
        $rule $width $rows $row $x $distance $tie $template(tap_max_distance)]
}

# Row count and both rules for one core
proc taps::distance_problems {arrayName width rows {cacheName ""}} {
    upvar 1 $arrayName template
    if {$cacheName ne ""} {
        upvar 1 $cacheName cache
    }
    set problems [row_count_problems $rows]
    if {![string is integer -strict $rows] || $rows < 1} {
        return $problems
    }
    dict for {rule found} [worst_distance template $width $rows cache] {
        lappend problems {*}[rule_problem template $rule $width $rows $found]
    }
    return $problems
}

# Places for a cell width um wide between the taps of a row, summed over the
# gaps as floor(gap / width)
proc taps::places {lefts tapWidth length width} {
    variable tolerance
    positive "tap width" $tapWidth
    positive "row length" $length
    positive "cell width" $width
    foreach left $lefts {
        if {![string is double -strict $left]} {
            error "tap position '$left' is not a number"
        }
    }
    set count 0
    set edge 0.0
    foreach left [lsort -real $lefts] {
        set gap [expr {$left - $edge}]
        if {$gap < -$tolerance} {
            error "the tap at $left overlaps the one before it"
        }
        incr count [expr {int(floor($gap / $width + $tolerance))}]
        set edge [expr {$left + $tapWidth}]
    }
    set gap [expr {$length - $edge}]
    if {$gap < -$tolerance} {
        error "the last tap reaches past the row's end"
    }
    incr count [expr {int(floor($gap / $width + $tolerance))}]
    return $count
}

proc taps::row_places {arrayName width row cellWidth} {
    upvar 1 $arrayName template
    places [positions template $width $row] $template(tap_cell_width) $width $cellWidth
}
