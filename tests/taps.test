# Tap arrangement and its checks

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow checks.tcl]
load_template [file join $root template.tcl] template

proc mentions {problems pattern} {
    expr {[lsearch -glob $problems $pattern] >= 0}
}

proc sites {count} {
    global template
    expr {$count * $template(site_width)}
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

proc worst_of {found} {
    dict map {rule worst} $found {
        lassign $worst distance row x
        format "%.3f %d %.3f" $distance $row $x
    }
}

# Worst distance and point of one row under LU.a, then under LU.b
proc row_worsts {arrayName width rows row} {
    upvar 1 $arrayName arrangement
    concat {*}[lmap rule {LU.a LU.b} {
        rounded [taps::row_worst [taps::row_ties arrangement $width $rows $row $rule] $width]
    }]
}

# A copy of the template with another in-row spacing, in the caller's scope
proc with_spacing {arrayName spacing} {
    global template
    upvar 1 $arrayName changed
    array set changed [array get template]
    set changed(tap_spacing) $spacing
}

proc template_with {key value} {
    global template
    array set changed [array get template]
    set changed($key) $value
    template_problems changed
}

# Distance to the nearest tie sampled every nanometre along a row
proc sampled_worst {ties width} {
    set lefts {}
    set rights {}
    set heights {}
    foreach tie $ties {
        lassign $tie left right height
        lappend lefts $left
        lappend rights $right
        lappend heights $height
    }
    set worst 0.0
    set steps [expr {round($width * 1000.0)}]
    for {set step 0} {$step <= $steps} {incr step} {
        set x [expr {$step / 1000.0}]
        set nearest Inf
        foreach left $lefts right $rights height $heights {
            set distance [expr {$height + max(0.0, $left - $x, $x - $right)}]
            if {$distance < $nearest} {
                set nearest $distance
            }
        }
        if {$nearest > $worst} {
            set worst $nearest
        }
    }
    return $worst
}

# Rails of a row as boundary indices, boundary b lying between rows b - 1 and
# b. Row 0 has VSS at its bottom and every second row is flipped.
proc rails {row} {
    if {$row % 2} {
        return [list vdd $row vss [expr {$row + 1}]]
    }
    list vss $row vdd [expr {$row + 1}]
}

# Ties of a row drawn from the rails: under LU.a the own row and the row that
# shares the VDD rail at one row height, under LU.b the own row, the row that
# shares VSS at one and the row that shares VDD at two
proc sampled_ties {arrayName width rows row rule} {
    upvar 1 $arrayName arrangement
    set height $arrangement(row_height)
    set own [rails $row]
    set ties {}
    for {set other 0} {$other < $rows} {incr other} {
        set theirs [rails $other]
        if {$other == $row} {
            set reach 0.0
        } elseif {[dict get $theirs vdd] == [dict get $own vdd]} {
            set reach [expr {$rule eq "LU.a" ? $height : 2.0 * $height}]
        } elseif {$rule eq "LU.b" && [dict get $theirs vss] == [dict get $own vss]} {
            set reach $height
        } else {
            continue
        }
        foreach left [taps::positions arrangement $width $other] {
            lappend ties [list $left [expr {$left + $arrangement(tap_cell_width)}] $reach]
        }
    }
    return $ties
}

# Rows and rules where the exact worst is below the sampled one or more than
# half a nanometre above it
proc sampling_differences {arrayName width rows} {
    upvar 1 $arrayName arrangement
    set differences {}
    for {set row 0} {$row < $rows} {incr row} {
        foreach rule {LU.a LU.b} {
            set ties [taps::row_ties arrangement $width $rows $row $rule]
            set exact [lindex [taps::row_worst $ties $width] 0]
            set drawn [lsort -unique [sampled_ties arrangement $width $rows $row $rule]]
            if {![info exists sampled($drawn)]} {
                set sampled($drawn) [sampled_worst $drawn $width]
            }
            set worst $sampled($drawn)
            if {$worst > $exact + 1e-9 || $exact - $worst > 0.0005 + 1e-9} {
                lappend differences $row $rule $exact $worst
            }
        }
    }
    return $differences
}

# Positions
test taps-positions-even-row {235 sites: end taps and one interior tap at the spacing} -body {
    rounded [taps::positions template [sites 235] 0]
} -result {0.000 55.680 111.840}

test taps-positions-odd-row {235 sites: the odd row starts its interior taps at half the spacing} -body {
    rounded [taps::positions template [sites 235] 1]
} -result {0.000 27.840 83.520 111.840}

test taps-positions-upper-rows {rows 2 and 3 repeat rows 0 and 1} -body {
    set width [sites 235]
    expr {[taps::positions template $width 2] eq [taps::positions template $width 0]
          && [taps::positions template $width 3] eq [taps::positions template $width 1]}
} -result 1

test taps-positions-abutting-end-tap {236 sites: the tap at 111.36 abuts the end tap at 112.32 and stays} -body {
    rounded [taps::positions template [sites 236] 0]
} -result {0.000 55.680 111.360 112.320}

test taps-positions-overlapping-end-tap {235 sites: the tap at 111.36 would overlap the end tap at 111.84 and goes} -body {
    expr {111.36 in [taps::positions template [sites 235] 0]}
} -result 0

test taps-positions-two-taps {4 sites hold the two end taps only} -body {
    list [taps::positions template [sites 4] 0] [taps::positions template [sites 4] 1]
} -result {{0.0 0.96} {0.0 0.96}}

test taps-positions-too-narrow {3 sites cannot hold a tap at each end} -body {
    taps::positions template [sites 3] 0
} -returnCodes error -match glob -result "*cannot hold a tap at each end"

test taps-positions-not-a-number {a core width that is not a number} -body {
    taps::positions template 112.8O 0
} -returnCodes error -match glob -result "core width '112.8O' is not a positive number"

test taps-positions-zero-width {a core of no width} -body {
    taps::positions template 0 0
} -returnCodes error -match glob -result "core width '0' is not a positive number"

test taps-positions-negative-width {a core of negative width} -body {
    taps::positions template -112.80 0
} -returnCodes error -match glob -result "core width '-112.80' is not a positive number"

test taps-positions-off-sites {a core 112.90 um wide is not whole sites} -body {
    taps::positions template 112.90 0
} -returnCodes error -match glob -result "*not a whole number of 0.48 um sites"

test taps-positions-spacing-within-tap {a spacing no wider than the tap leaves no room between taps} -body {
    with_spacing changed 0.96
    taps::positions changed [sites 235] 0
} -returnCodes error -match glob -result "a tap spacing of 0.96 um leaves no room*"

test taps-positions-bad-row {a row index below 0} -body {
    taps::positions template [sites 235] -1
} -returnCodes error -result "row '-1' is not a row index"

# Rows that count
test taps-serving-lu-a {four rows: each row with its NWell partner across VDD only} -body {
    lmap row {0 1 2 3} {taps::serving_rows LU.a 4 $row}
} -result {{{0 0} {1 1}} {{1 0} {0 1}} {{2 0} {3 1}} {{3 0} {2 1}}}

test taps-serving-lu-b {four rows: the row across VSS at one row height, the one across VDD at two} -body {
    lmap row {0 1 2 3} {taps::serving_rows LU.b 4 $row}
} -result {{{0 0} {1 2}} {{1 0} {2 1} {0 2}} {{2 0} {1 1} {3 2}} {{3 0} {2 2}}}

test taps-serving-odd-top-row {three rows: the top row's NWell has no partner} -body {
    list [taps::serving_rows LU.a 3 2] [taps::serving_rows LU.b 3 2]
} -result {{{2 0}} {{2 0} {1 1}}}

test taps-serving-bad-rule {a rule other than LU.a and LU.b} -body {
    taps::serving_rows LU.c 4 0
} -returnCodes error -result "rule 'LU.c' is not LU.a or LU.b"

test taps-serving-row-outside {row 4 of a four-row core} -body {
    taps::serving_rows LU.a 4 4
} -returnCodes error -result "row '4' is not a row of a core with 4 rows"

# Worst distance to a tie
test taps-worst-committed {235 sites: LU.a at most 15.57 um and LU.b 17.46 um, next to a row end} -body {
    worst_of [taps::worst_distance template [sites 235] 2]
} -result {LU.a {15.570 0 96.270} LU.b {17.460 0 94.380}}

test taps-worst-committed-sweep {the template check finds no point farther than 20 um under either rule} -body {
    tap_distance_problems template
} -result {}

test taps-worst-row-1 {177 sites: the odd row is the worse one under both rules, and it is picked} -body {
    set width [sites 177]
    list [row_worsts template $width 2 0] [row_worsts template $width 2 1] \
         [worst_of [taps::worst_distance template $width 2]]
} -result {{15.330 16.290 17.220 18.180} {15.570 68.430 17.460 66.540} {LU.a {15.570 1 68.430} LU.b {17.460 1 66.540}}}

test taps-worst-row-0 {235 sites: the even row is the worse one under both rules, and it is picked} -body {
    set width [sites 235]
    list [row_worsts template $width 2 0] [row_worsts template $width 2 1] \
         [worst_of [taps::worst_distance template $width 2]]
} -result {{15.570 96.270 17.460 94.380} {15.330 44.130 17.220 46.020} {LU.a {15.570 0 96.270} LU.b {17.460 0 94.380}}}

test taps-worst-lu-b-over-lu-a {row 1 of two: the substrate tie across VDD is two row heights away} -body {
    row_worsts template [sites 235] 2 1
} -result {15.330 44.130 17.220 46.020}

test taps-worst-lu-a-over-lu-b {row 2 of three: its NWell has only its own ntaps} -body {
    row_worsts template [sites 235] 3 2
} -result {27.600 84.240 15.570 96.270}

test taps-three-rows {348 sites, three rows: the odd count and LU.a in the top row at 27.36 um} -body {
    set problems [taps::distance_problems template [sites 348] 3]
    list [llength $problems] \
         [mentions $problems "a core of 3 rows leaves the NWell of row 2 without a partner*even number of rows"] \
         [mentions $problems "rule LU.a: in a core 167.04 um wide with 3 rows, row 2 at x = 28.320 um is 27.360 um from the nearest NWell tie*"]
} -result {2 1 1}

test taps-four-rows {348 sites, four rows: every NWell has its partner} -body {
    taps::distance_problems template [sites 348] 4
} -result {}

test taps-worst-three-rows {three rows: the middle row's ties, and the top row's NWell without a partner} -body {
    set width [sites 235]
    list [llength [taps::row_ties template $width 3 1 LU.a]] \
         [llength [taps::row_ties template $width 3 1 LU.b]] \
         [worst_of [taps::worst_distance template $width 3]]
} -result {7 10 {LU.a {27.600 2 84.240} LU.b {17.460 0 94.380}}}

test taps-inner-rows {four rows: rows 1 and 2 have a substrate tie across VSS at one row height} -body {
    set width [sites 235]
    list [row_worsts template $width 4 1] [row_worsts template $width 4 2]
} -result {{15.330 44.130 15.330 44.130} {15.570 96.270 15.570 96.270}}

test taps-single-row {a single row has no partner, so mid-gap is 27.36 um from a tie under both rules} -body {
    set problems [taps::distance_problems template [sites 348] 1]
    list [mentions $problems "a core of 1 rows leaves the NWell of row 0 without a partner*"] \
         [mentions $problems "rule LU.a: *row 0 at x = 28.320 um is 27.360 um*"] \
         [mentions $problems "rule LU.b: *row 0 at x = 28.320 um is 27.360 um*"]
} -result {1 1 1}

# Row count
test taps-row-count-even {two rows meet the row-count rule} -body {
    taps::row_count_problems 2
} -result {}

test taps-row-count-odd {five rows break the row-count rule} -body {
    taps::row_count_problems 5
} -result {{a core of 5 rows leaves the NWell of row 4 without a partner row across VDD, and the core must have an even number of rows}}

test taps-row-count-not-a-number {a row count of 2x} -body {
    taps::distance_problems template [sites 235] 2x
} -result {{row count '2x' is not a positive whole number}}

test taps-row-count-zero {a core of no rows} -body {
    taps::distance_problems template [sites 235] 0
} -result {{row count '0' is not a positive whole number}}

test taps-row-count-negative {a core of -2 rows} -body {
    taps::distance_problems template [sites 235] -2
} -result {{row count '-2' is not a positive whole number}}

test taps-bad-row-count {the worst distance of a core of no rows} -body {
    taps::worst_distance template [sites 235] 0
} -returnCodes error -result "row count '0' is not a positive whole number"

test taps-distance-not-a-number {a core width that is not a number} -body {
    taps::distance_problems template 112.8O 2
} -returnCodes error -result "core width '112.8O' is not a positive number"

test taps-distance-zero-width {a core of no width} -body {
    taps::distance_problems template 0 2
} -returnCodes error -result "core width '0' is not a positive number"

test taps-distance-negative-width {a core of negative width} -body {
    taps::distance_problems template -112.80 2
} -returnCodes error -result "core width '-112.80' is not a positive number"

test taps-distance-garbled-limit {a tap_max_distance that is not a number} -body {
    array set changed [array get template]
    set changed(tap_max_distance) 2O.0
    taps::distance_problems changed [sites 235] 2
} -returnCodes error -result "tap limit '2O.0' is not a positive number"

# In a core 314 sites wide the row ends are no longer than the middle, so the
# worst point lies mid-gap between a tap and the partner row's. Under LU.b the
# edge rows see that tap at two row heights, S/4 + H - w/2, which reaches
# 20 um at S = 66.80 um. Under LU.a it is S/4 + H/2 - w/2 and 74.36 um.
test taps-lu-b-limit-value {66.80 um puts the LU.b worst at 20 um, mid-gap} -body {
    with_spacing changed 66.80
    worst_of [taps::worst_distance changed [sites 314] 2]
} -result {LU.a {18.110 0 19.070} LU.b {20.000 0 20.960}}

test taps-lu-b-spacing-past-limit {66.81 um breaks LU.b} -body {
    with_spacing changed 66.81
    taps::distance_problems changed [sites 314] 2
} -result {{rule LU.b: in a core 150.72 um wide with 2 rows, row 0 at x = 20.963 um is 20.003 um from the nearest substrate tie, more than 20.00 um}}

test taps-lu-b-spacing-short-of-limit {66.79 um keeps every point within 20 um} -body {
    with_spacing changed 66.79
    taps::distance_problems changed [sites 314] 2
} -result {}

test taps-limit-value {74.36 um puts the LU.a worst at 20 um, mid-gap} -body {
    with_spacing changed 74.36
    lindex [worst_of [taps::worst_distance changed [sites 314] 2]] 1
} -result {20.000 0 20.960}

test taps-spacing-past-limit {74.37 um breaks LU.a as well as LU.b} -body {
    with_spacing changed 74.37
    set problems [taps::distance_problems changed [sites 314] 2]
    list [mentions $problems "rule LU.a: in a core 150.72 um wide with 2 rows, row 0 at x = 20.963 um is 20.003 um from the nearest NWell tie, more than 20.00 um"] \
         [mentions $problems "rule LU.b: *"]
} -result {1 1}

test taps-spacing-short-of-limit {74.35 um breaks LU.b only} -body {
    with_spacing changed 74.35
    set problems [taps::distance_problems changed [sites 314] 2]
    list [mentions $problems "rule LU.a: *"] [mentions $problems "rule LU.b: *"]
} -result {0 1}

test taps-lu-a-limit-under-worst {a limit of 15.32 um is under the LU.a worst of 15.33 um in 314 sites} -body {
    with_spacing changed 55.68
    set changed(tap_max_distance) 15.32
    set problems [taps::distance_problems changed [sites 314] 2]
    list [mentions $problems "rule LU.a: *is 15.330 um from the nearest NWell tie, more than 15.32 um"] \
         [mentions $problems "rule LU.b: *is 17.220 um*"]
} -result {1 1}

test taps-lu-a-limit-over-worst {a limit of 15.34 um holds LU.a, not LU.b} -body {
    with_spacing changed 55.68
    set changed(tap_max_distance) 15.34
    set problems [taps::distance_problems changed [sites 314] 2]
    list [mentions $problems "rule LU.a: *"] [mentions $problems "rule LU.b: *is 17.220 um*"]
} -result {0 1}

test taps-lu-b-limit-under-worst {a limit of 17.21 um is under the LU.b worst of 17.22 um in 314 sites} -body {
    with_spacing changed 55.68
    set changed(tap_max_distance) 17.21
    taps::distance_problems changed [sites 314] 2
} -result {{rule LU.b: in a core 150.72 um wide with 2 rows, row 0 at x = 18.180 um is 17.220 um from the nearest substrate tie, more than 17.21 um}}

test taps-lu-b-limit-over-worst {a limit of 17.23 um holds both rules} -body {
    with_spacing changed 55.68
    set changed(tap_max_distance) 17.23
    taps::distance_problems changed [sites 314] 2
} -result {}

# Over every core width the stretch from a row's last interior tie to the end
# tap can be half a spacing less one site, so spacings in whole sites reach
# the limit sooner.
test taps-sweep-136-sites {136 sites (65.28 um) leave at most 19.86 um to a substrate tie} -body {
    array set changed [array get template]
    set changed(tap_spacing) 65.28
    set passes [template_problems changed]
    set changed(tap_max_distance) 19.85
    list $passes [mentions [template_problems changed] "rule LU.b: *is 19.860 um from the nearest substrate tie*"]
} -result {{} 1}

test taps-sweep-138-sites {138 sites (66.24 um) leave a point 20.10 um from a substrate tie next to a row end} -body {
    template_with tap_spacing 66.24
} -result {{rule LU.b: in a core 100.80 um wide with 2 rows, row 1 at x = 79.740 um is 20.100 um from the nearest substrate tie, more than 20.00 um}}

test taps-sweep-152-sites {152 sites (72.96 um) keep LU.a within 20 um, at 19.89 um, and break LU.b} -body {
    array set changed [array get template]
    set changed(tap_spacing) 72.96
    set problems [template_problems changed]
    set changed(tap_max_distance) 19.88
    list [mentions $problems "rule LU.a: *"] \
         [mentions $problems "rule LU.b: *is 21.780 um from the nearest substrate tie*"] \
         [mentions [template_problems changed] "rule LU.a: *is 19.890 um from the nearest NWell tie*"]
} -result {0 1 1}

test taps-sweep-154-sites {154 sites (73.92 um) leave a point 20.13 um from an NWell tie next to a row end} -body {
    mentions [template_with tap_spacing 73.92] "rule LU.a: in a core 75.36 um wide with 2 rows, row 0 at x = 54.270 um is 20.130 um from the nearest NWell tie*"
} -result 1

test taps-max-distance-under-lu-b-worst {a limit of 17.45 um is under the committed LU.b worst of 17.46} -body {
    template_with tap_max_distance 17.45
} -result {{rule LU.b: in a core 112.80 um wide with 2 rows, row 0 at x = 94.380 um is 17.460 um from the nearest substrate tie, more than 17.45 um}}

test taps-max-distance-over-lu-b-worst {a limit of 17.47 um holds the committed worst} -body {
    template_with tap_max_distance 17.47
} -result {}

test taps-max-distance-under-worst {a limit of 15.56 um is under the committed LU.a worst of 15.57} -body {
    mentions [template_with tap_max_distance 15.56] "rule LU.a: *row 0 at x = 96.270 um is 15.570 um from the nearest NWell tie*"
} -result 1

test taps-max-distance-over-worst {a limit of 15.58 um holds LU.a, not LU.b} -body {
    set problems [template_with tap_max_distance 15.58]
    list [mentions $problems "rule LU.a: *"] [mentions $problems "rule LU.b: *"]
} -result {0 1}

# Unequal gaps in both orders
test taps-worst-long-gap-second {own ties at 0, 10 and 40: the second gap is the longer} -body {
    rounded [taps::row_worst {{0 0.96 0} {10 10.96 0} {40 40.96 0}} 40.96]
} -result {14.520 25.480}

test taps-worst-long-gap-first {own ties at 0, 30 and 40: the first gap is the longer} -body {
    rounded [taps::row_worst {{0 0.96 0} {30 30.96 0} {40 40.96 0}} 40.96]
} -result {14.520 15.480}

test taps-worst-neighbour-left {a neighbour's tie at 16 leaves the right stretch worse} -body {
    rounded [taps::row_worst {{0 0.96 0} {16 16.96 3.78} {40 40.96 0}} 40.96]
} -result {13.410 26.590}

test taps-worst-neighbour-right {a neighbour's tie at 24 leaves the left stretch worse} -body {
    rounded [taps::row_worst {{0 0.96 0} {24 24.96 3.78} {40 40.96 0}} 40.96]
} -result {13.410 14.370}

test taps-worst-no-ties {a row without ties} -body {
    taps::row_worst {} 40.96
} -returnCodes error -result "a row without ties has no distance to one"

test taps-worst-garbled-tie {a tie edge that is not a number} -body {
    taps::row_worst {{0 0.96 0} {10 1O.96 0}} 40.96
} -returnCodes error -result "tie '10 1O.96 0' is not {left right height}"

test taps-worst-zero-length {a row of no length} -body {
    taps::row_worst {{0 0.96 0}} 0
} -returnCodes error -result "row length '0' is not a positive number"

# Exact against sampled
test taps-worst-against-sampling-committed {235 sites, four rows, both rules, every nanometre} -body {
    sampling_differences template [sites 235] 4
} -result {}

test taps-worst-against-sampling-wide {154-site spacing, 157 sites, three rows, both rules, every nanometre} -body {
    with_spacing changed 73.92
    sampling_differences changed [sites 157] 3
} -result {}

# Places for the widest cell
test taps-places-113-um {a 113 um core (235 sites) holds a 51 um cell twice in even rows and once in odd rows} -body {
    set width [sites [expr {round(113.0 / $template(site_width))}]]
    lmap row {0 1 2 3} {taps::row_places template $width $row 51.0}
} -result {2 1 2 1}

test taps-places-at-gap-width {a 54.72 um cell fills the 54.72 um gap of the even row exactly} -body {
    taps::row_places template [sites 235] 0 54.72
} -result 2

test taps-places-past-gap-width {a 54.73 um cell no longer fits the shorter gap} -body {
    taps::row_places template [sites 235] 0 54.73
} -result 1

test taps-places-long-gap-first {gaps of 29.04, 19.04 and 9.04 um hold 9.5 um cells 3, 2 and 0 times} -body {
    taps::places {0 30 50} 0.96 60 9.5
} -result 5

test taps-places-long-gap-last {gaps of 9.04, 19.04 and 29.04 um, listed out of order} -body {
    taps::places {30 0 10} 0.96 60 9.5
} -result 5

test taps-places-overlapping-taps {taps at 10 and 10.5 overlap} -body {
    taps::places {0 10 10.5} 0.96 60 9.5
} -returnCodes error -result "the tap at 10.5 overlaps the one before it"

test taps-places-not-a-number {a cell width that is not a number} -body {
    taps::row_places template [sites 235] 0 5l.0
} -returnCodes error -result "cell width '5l.0' is not a positive number"

test taps-places-zero-width {a cell of no width} -body {
    taps::row_places template [sites 235] 0 0
} -returnCodes error -result "cell width '0' is not a positive number"

test taps-places-negative-width {a cell of negative width} -body {
    taps::row_places template [sites 235] 0 -51.0
} -returnCodes error -result "cell width '-51.0' is not a positive number"

cleanupTests
