# knv_th23_1 sizing bench: log reading, judging and a run on a behavioural cell

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root bench th23_sizing.tcl]
set bench_cases [file join $root tests cases th23_sizing]

set bench_typ  {name typ_1p20V_25C process tt vdd 1.2 temp 25}
set bench_slow {name slow_1p08V_125C process ss vdd 1.08 temp 125}
set bench_fast {name fast_1p32V_m40C process ff vdd 1.32 temp -40}

proc bench_case {name} {
    th23::read_text [file join $::bench_cases $name]
}

# The log with new values for some measures, each replacing exactly one value
proc bench_with {text args} {
    foreach {name value} $args {
        set count [regsub -line "^(${name}\\s*=\\s*)\\S+" $text "\\1$value" text]
        if {$count != 1} {
            error "the log has $count result lines of $name"
        }
    }
    return $text
}

proc bench_misses {corner text} {
    dict get [th23::judge $corner [th23::parse_log $text]] misses
}

# The typical log of the 13-site cell with every delay well inside the targets
proc bench_passing {} {
    set text [bench_case typ_13_sites.txt]
    foreach name $th23::rises {
        set text [bench_with $text $name 1.200000e-10]
    }
    foreach name $th23::falls {
        set text [bench_with $text $name 1.500000e-10]
    }
    return $text
}

proc bench_folder {} {
    temporary_folder bench
}

# Runs the typical corner on a netlist with the given folders first on PATH
proc bench_run {folder netlist {path_first {}}} {
    set saved $::env(PATH)
    if {[llength $path_first]} {
        set ::env(PATH) [join [concat $path_first [list $saved]] :]
    }
    try {
        th23::run $folder $netlist [list $::bench_typ]
    } finally {
        set ::env(PATH) $saved
    }
}

# Specification
test bench-spec-corners {the specification's three corners} -body {
    corners::read [file join $root signoff knevra.limits.toml]
} -result [list $bench_typ $bench_slow $bench_fast]

test bench-spec-no-vdd {a corner without vdd} -body {
    corners::read [file join $bench_cases spec_no_vdd.toml]
} -returnCodes error -match glob -result "*spec_no_vdd.toml: the corner at line 11 has no vdd"

test bench-spec-no-equals {a corner line that is not key = value} -body {
    corners::read [file join $bench_cases spec_no_equals.toml]
} -returnCodes error -match glob -result "*spec_no_equals.toml line 14: 'vdd 1.08' is not key = value"

test bench-spec-missing {a specification that does not exist} -body {
    corners::read [file join $bench_cases no_such_spec.toml]
} -returnCodes error -match glob -result "the specification *no_such_spec.toml does not exist"

# Reading the log
test bench-parse-good {the typical log of the 13-site cell} -body {
    set values [th23::parse_log [bench_case typ_13_sites.txt]]
    list [dict size $values] [dict get $values rise_b_a] [dict get $values fall_b_3] \
        [dict get $values z_hold1_a] [dict get $values y_hold1_c] \
        [dict get $values z_hold0_b] [dict get $values y_hold0_c]
} -result {24 1.321978e-10 2.425532e-10 0.01038156 1.199961 1.166641 1.3221e-7}

test bench-parse-missing {a log without y_hold0_b} -body {
    th23::parse_log [bench_case missing_measure.txt]
} -returnCodes error -result {y_hold0_b is missing}

test bench-parse-failed {a log with fall_b_3 = failed} -body {
    th23::parse_log [bench_case failed_measure.txt]
} -returnCodes error -result {fall_b_3 failed}

test bench-parse-garbled {a letter in the exponent of rise_c_b} -body {
    th23::parse_log [bench_case garbled_number.txt]
} -returnCodes error -result {rise_c_b is '1.032111l-10', not a number}

test bench-parse-empty {an empty log} -body {
    th23::parse_log [bench_case empty.txt]
} -returnCodes error -result {the log is empty}

test bench-parse-split-number {a space inside the value of rise_a_b} -body {
    th23::parse_log [bench_with [bench_case typ_13_sites.txt] rise_a_b {1.1 62062e-10}]
} -returnCodes error -match glob -result {rise_a_b is '1.1 62062e-10 targ=*', not a number}

test bench-parse-twice {a result line printed twice} -body {
    set text [bench_case typ_13_sites.txt]
    append text "z_hold1_b           =  1.044331e-02 at=  4.164500e-08\n"
    th23::parse_log $text
} -returnCodes error -result {z_hold1_b is printed twice}

# ngspice 45 prints a failed measure as these two lines and no result line
test bench-parse-ngspice-failure {fall_a_2 failed as ngspice prints it} -body {
    set text [regsub -line {^fall_a_2 .*$} [bench_case typ_13_sites.txt] \
        "Error: measure  fall_a_2  trig(TARG) : out of interval\n .meas tran fall_a_2 trig v(a) failed!"]
    th23::parse_log $text
} -returnCodes error -result {fall_a_2 is missing; ngspice: Error: measure  fall_a_2  trig(TARG) : out of interval}

test bench-parse-error-line {every measure present and an Error line} -body {
    th23::parse_log "[bench_case typ_13_sites.txt]\nError: no such vector xdut.z\n"
} -returnCodes error -result {ngspice: Error: no such vector xdut.z}

# Judging the 13-site cell
test bench-judge-typ {the 13-site cell misses both delays at the typical corner} -body {
    set figures [th23::judge $bench_typ [th23::parse_log [bench_case typ_13_sites.txt]]]
    list [dict get $figures rise] [dict get $figures rise_arc] \
        [dict get $figures fall] [dict get $figures fall_arc] \
        [dict get $figures deviations] [dict get $figures worst_hold] \
        [dict get $figures worst_state] [dict get $figures flipped] [dict get $figures misses]
} -result {132.1978 rise_b_a 242.5532 fall_b_3 {hold1_a 0.86513 hold1_b 0.870276 hold1_c 0.870694 hold0_a 2.790833 hold0_b 2.779917 hold0_c 2.769833} 2.790833 hold0_a {} {{typ_1p20V_25C: worst rise 132.1978 ps (rise_b_a) is over 132 ps} {typ_1p20V_25C: worst fall 242.5532 ps (fall_b_3) is over 157 ps}}}

test bench-judge-slow {delays are judged only at the typical corner, so the slow log passes} -body {
    set figures [th23::judge $bench_slow [th23::parse_log [bench_case slow_13_sites.txt]]]
    list [dict get $figures fall] [dict get $figures worst_hold] [dict get $figures misses]
} -result {381.9565 4.634074 {}}

test bench-judge-fast {the fast log passes} -body {
    set figures [th23::judge $bench_fast [th23::parse_log [bench_case fast_13_sites.txt]]]
    list [dict get $figures rise] [dict get $figures fall] [dict get $figures misses]
} -result {91.10552 156.3638 {}}

# Just past each limit
test bench-limit-base {the log that the limit cases start from passes} -body {
    bench_misses $bench_typ [bench_passing]
} -result {}

test bench-limit-fall-over {worst fall 157.1 ps} -body {
    bench_misses $bench_typ [bench_with [bench_passing] fall_b_4 1.571000e-10]
} -result {{typ_1p20V_25C: worst fall 157.1 ps (fall_b_4) is over 157 ps}}

test bench-limit-fall-at {worst fall 157.0 ps} -body {
    bench_misses $bench_typ [bench_with [bench_passing] fall_b_4 1.570000e-10]
} -result {}

test bench-limit-rise-over {worst rise 132.1 ps} -body {
    bench_misses $bench_typ [bench_with [bench_passing] rise_c_b 1.321000e-10]
} -result {{typ_1p20V_25C: worst rise 132.1 ps (rise_c_b) is over 132 ps}}

test bench-limit-rise-at {worst rise 132.0 ps} -body {
    bench_misses $bench_typ [bench_with [bench_passing] rise_c_b 1.320000e-10]
} -result {}

test bench-limit-hold1-over {Z at 5.01% of VDD in hold1_b} -body {
    bench_misses $bench_typ [bench_with [bench_passing] z_hold1_b 6.012000e-02]
} -result {{typ_1p20V_25C: hold1_b leaves Z 5.01% of VDD from its rail, over 5%}}

test bench-limit-hold1-at {Z at 5.00% of VDD in hold1_b} -body {
    bench_misses $bench_typ [bench_with [bench_passing] z_hold1_b 6.000000e-02]
} -result {}

test bench-limit-hold0-over {Z at 5.01% of VDD in hold0_c} -body {
    bench_misses $bench_typ [bench_with [bench_passing] z_hold0_c 1.139880e+00]
} -result {{typ_1p20V_25C: hold0_c leaves Z 5.01% of VDD from its rail, over 5%}}

test bench-limit-hold0-at {Z at 5.00% of VDD in hold0_c} -body {
    bench_misses $bench_typ [bench_with [bench_passing] z_hold0_c 1.140000e+00]
} -result {}

test bench-limit-slow-hold0-over {Z at 5.01% of 1.08 V in hold0_a at the slow corner} -body {
    bench_misses $bench_slow [bench_with [bench_case slow_13_sites.txt] z_hold0_a 1.025892e+00]
} -result {{slow_1p08V_125C: hold0_a leaves Z 5.01% of VDD from its rail, over 5%}}

test bench-limit-slow-hold0-at {Z at 5.00% of 1.08 V in hold0_a at the slow corner} -body {
    bench_misses $bench_slow [bench_with [bench_case slow_13_sites.txt] z_hold0_a 1.026000e+00]
} -result {}

# worst of unequal values in both orders
test bench-worst-fall-first {the largest fall first in the log} -body {
    set text [bench_with [bench_passing] fall_a_1 1.560000e-10 fall_a_2 1.530000e-10 \
        fall_b_3 1.510000e-10 fall_b_4 1.490000e-10 fall_c_5 1.470000e-10 fall_c_6 1.450000e-10]
    set figures [th23::judge $bench_typ [th23::parse_log $text]]
    list [dict get $figures fall] [dict get $figures fall_arc]
} -result {156.0 fall_a_1}

test bench-worst-fall-last {the largest fall last in the log} -body {
    set text [bench_with [bench_passing] fall_a_1 1.450000e-10 fall_a_2 1.470000e-10 \
        fall_b_3 1.490000e-10 fall_b_4 1.510000e-10 fall_c_5 1.530000e-10 fall_c_6 1.560000e-10]
    set figures [th23::judge $bench_typ [th23::parse_log $text]]
    list [dict get $figures fall] [dict get $figures fall_arc]
} -result {156.0 fall_c_6}

test bench-worst-rise-first {the largest rise first in the log} -body {
    set text [bench_with [bench_passing] rise_b_a 1.310000e-10 rise_c_a 1.250000e-10 \
        rise_a_b 1.240000e-10 rise_c_b 1.230000e-10 rise_a_c 1.220000e-10 rise_b_c 1.210000e-10]
    set figures [th23::judge $bench_typ [th23::parse_log $text]]
    list [dict get $figures rise] [dict get $figures rise_arc]
} -result {131.0 rise_b_a}

test bench-worst-rise-last {the largest rise last in the log} -body {
    set text [bench_with [bench_passing] rise_b_a 1.210000e-10 rise_c_a 1.220000e-10 \
        rise_a_b 1.230000e-10 rise_c_b 1.240000e-10 rise_a_c 1.250000e-10 rise_b_c 1.310000e-10]
    set figures [th23::judge $bench_typ [th23::parse_log $text]]
    list [dict get $figures rise] [dict get $figures rise_arc]
} -result {131.0 rise_b_c}

test bench-worst-hold-first {the largest deviation in the first hold state} -body {
    set text [bench_with [bench_passing] z_hold1_a 4.800000e-02 z_hold0_c 1.160000e+00]
    set figures [th23::judge $bench_typ [th23::parse_log $text]]
    list [dict get $figures worst_hold] [dict get $figures worst_state]
} -result {4.0 hold1_a}

test bench-worst-hold-last {the largest deviation in the last hold state} -body {
    set text [bench_with [bench_passing] z_hold1_a 1.200000e-02 z_hold0_c 1.152000e+00]
    set figures [th23::judge $bench_typ [th23::parse_log $text]]
    list [dict get $figures worst_hold] [dict get $figures worst_state]
} -result {4.0 hold0_c}

# Flips and delays that are no delays
test bench-flip-hold1 {Y below VDD/2 in hold1_c} -body {
    set figures [th23::judge $bench_typ [th23::parse_log [bench_with [bench_passing] y_hold1_c 5.000000e-01]]]
    list [dict get $figures flipped] [dict get $figures misses]
} -result {hold1_c {{typ_1p20V_25C: hold1_c flips Y to 0.5 V}}}

test bench-flip-hold0 {Y above VDD/2 in hold0_a at the fast corner} -body {
    bench_misses $bench_fast [bench_with [bench_case fast_13_sites.txt] y_hold0_a 7.000000e-01]
} -result {{fast_1p32V_m40C: hold0_a flips Y to 0.7 V}}

test bench-negative-delay {Y rising before the input in rise_a_c} -body {
    bench_misses $bench_typ [bench_with [bench_passing] rise_a_c -1.000000e-11]
} -result {{typ_1p20V_25C: rise_a_c is -1e-11 s, not a positive delay}}

# Report
test bench-report {tables of the three logs of the 13-site cell and a corner that did not run} -body {
    set records [list \
        [dict create corner $bench_typ values [th23::parse_log [bench_case typ_13_sites.txt]]] \
        [dict create corner $bench_slow values [th23::parse_log [bench_case slow_13_sites.txt]]] \
        [dict create corner $bench_fast problem "ngspice exited with status 1"]]
    lassign [th23::report $records] text missed
    set lines [split $text \n]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines 8] [lindex $lines 10] \
        [lrange $lines end-2 end] [llength $missed]
} -result {{typ_1p20V_25C          132.2  rise_b_a       242.6  fall_b_3} {slow_1p08V_125C        212.3  rise_b_a       382.0  fall_b_3} {fast_1p32V_m40C   no result} {typ_1p20V_25C         0.87     0.87     0.87     2.79     2.78     2.77    2.79  hold0_a  none} {fast_1p32V_m40C   no result} {{MISS typ_1p20V_25C: worst rise 132.1978 ps (rise_b_a) is over 132 ps} {MISS typ_1p20V_25C: worst fall 242.5532 ps (fall_b_3) is over 157 ps} {MISS fast_1p32V_m40C: ngspice exited with status 1}} 3}

# Runs that cannot give a result
test bench-run-no-netlist {a netlist that does not exist} -setup {
    set folder [bench_folder]
} -body {
    th23::run $folder [file join $bench_cases no_such_cell.spice] [list $bench_typ]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result "the netlist *no_such_cell.spice does not exist"

test bench-run-other-cell {a netlist without knv_th23_1} -setup {
    set folder [bench_folder]
} -body {
    th23::run $folder [file join $bench_cases no_subckt.spice] [list $bench_typ]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result "the netlist *no_subckt.spice has no .subckt knv_th23_1"

test bench-run-ngspice-error {ngspice stops on an include that does not exist} -setup {
    set folder [bench_folder]
} -body {
    dict get [lindex [bench_run $folder [file join $bench_cases bad_include.spice]] 0] problem
} -cleanup {
    file delete -force $folder
} -match glob -result "ngspice exited with status 1 (ngspice: Error*no_such_file.spice*, log */typ_1p20V_25C/ngspice.log)"

test bench-run-crash {ngspice killed by a signal} -setup {
    set folder [bench_folder]
} -body {
    dict get [lindex [bench_run $folder [file join $bench_cases standin.spice] \
        [file join $bench_cases crash]] 0] problem
} -cleanup {
    file delete -force $folder
} -match glob -result "ngspice was killed by SIGSEGV*"

test bench-run-no-log {ngspice that exits 0 and leaves no log} -setup {
    set folder [bench_folder]
} -body {
    dict get [lindex [bench_run $folder [file join $bench_cases standin.spice] \
        [file join $bench_cases no_log]] 0] problem
} -cleanup {
    file delete -force $folder
} -match glob -result "ngspice left no log */typ_1p20V_25C/ngspice.log"

test bench-run-no-ngspice {no ngspice on PATH} -setup {
    set folder [bench_folder]
    set saved $env(PATH)
    set env(PATH) [file join $folder empty]
} -body {
    dict get [lindex [th23::run $folder [file join $bench_cases standin.spice] [list $bench_typ]] 0] problem
} -cleanup {
    set env(PATH) $saved
    file delete -force $folder
} -match glob -result "couldn't execute \"ngspice\"*"

test bench-driver-no-netlist {the driver fails on a netlist that does not exist} -body {
    set status [catch {exec tclsh [file join $root bench th23_sizing.tcl] \
        [file join $bench_cases no_such_cell.spice] 2>@1} output options]
    list $status [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] end-1]
} -match glob -result "1 1 {th23_sizing: FAIL: the netlist *no_such_cell.spice does not exist}"

# Stand-in cell. Z discharges through 10k and charges through 20k into 10f,
# starting when the input crosses VDD/2, which is the trigger of the measure.
# Y = VDD - V(Z) crosses VDD/2 when Z does, so the input ramp and the load add
# nothing: rise = 10k x 10f x ln 2 = 69.315 ps, fall = 20k x 10f x ln 2 =
# 138.629 ps. The 5 uA settle on 10k in hold1 (Z at 50 mV, Y at 1.15 V) and
# on 20k in hold0 (Z at 1.10 V, Y at 0.10 V). The 10 ps current ramp ends
# 5 ns, or 25 time constants of the slower path, before the window closes.
test bench-standin {the deck and the driver's procs on the stand-in at the typical corner} -setup {
    set folder [bench_folder]
} -body {
    set record [lindex [th23::run $folder [file join $bench_cases standin.spice] [list $bench_typ]] 0]
    if {[dict exists $record problem]} {
        error [dict get $record problem]
    }
    set values [dict get $record values]
    set expected [dict create]
    foreach name $th23::rises {
        dict set expected $name [list [expr {10e3 * 10e-15 * log(2)}] 2e-12]
    }
    foreach name $th23::falls {
        dict set expected $name [list [expr {20e3 * 10e-15 * log(2)}] 2e-12]
    }
    foreach x {a b c} {
        dict set expected z_hold1_$x {0.05 1e-3}
        dict set expected y_hold1_$x {1.15 1e-3}
        dict set expected z_hold0_$x {1.10 1e-3}
        dict set expected y_hold0_$x {0.10 1e-3}
    }
    set problems {}
    dict for {name pair} $expected {
        lassign $pair value tolerance
        if {abs([dict get $values $name] - $value) > $tolerance} {
            lappend problems "$name is [dict get $values $name], not $value"
        }
    }
    set figures [th23::judge $bench_typ $values]
    list $problems [dict get $figures flipped] [dict get $figures misses]
} -cleanup {
    file delete -force $folder
} -result {{} {} {{typ_1p20V_25C: hold0_a leaves Z 8.333333% of VDD from its rail, over 5%} {typ_1p20V_25C: hold0_b leaves Z 8.333333% of VDD from its rail, over 5%} {typ_1p20V_25C: hold0_c leaves Z 8.333333% of VDD from its rail, over 5%}}}

# Misses on the pending list
set bench_fall_miss {typ_1p20V_25C: worst fall 215.1889 ps (fall_b_3) is over 157 ps}

test bench-key-of-each-miss {each kind of miss has its own key} -body {
    lmap miss [list $bench_fall_miss \
                   {typ_1p20V_25C: worst rise 132.2 ps (rise_b_a) is over 132 ps} \
                   {slow_1p08V_125C: hold0_a leaves Z 5.01% of VDD from its rail, over 5%} \
                   {fast_1p32V_m40C: hold0_a flips Y to 0.7 V} \
                   {typ_1p20V_25C: rise_a_c is -1e-11 s, not a positive delay} \
                   {slow_1p08V_125C: ngspice exited with status 1}] {
        th23::miss_key $miss
    }
} -result {bench:th23_sizing:typ_1p20V_25C:fall bench:th23_sizing:typ_1p20V_25C:rise bench:th23_sizing:slow_1p08V_125C:hold0_a bench:th23_sizing:fast_1p32V_m40C:hold0_a_flip bench:th23_sizing:typ_1p20V_25C:rise_a_c bench:th23_sizing:slow_1p08V_125C:run}

test bench-pending-rows {only the bench's own rows are read} -body {
    th23::pending_rows [file join $bench_cases pending_fall.txt]
} -result {bench:th23_sizing:typ_1p20V_25C:fall {the 13-site cell falls too slowly}}

test bench-pending-listed-miss-open {a listed miss stays open and does not fail} -body {
    th23::verdict [list $bench_fall_miss] [th23::pending_rows [file join $bench_cases pending_fall.txt]]
} -result [list [list "$bench_fall_miss \[open: the 13-site cell falls too slowly\]"] {}]

test bench-pending-unlisted-miss-fails {a miss that is not listed fails} -body {
    lindex [th23::verdict [list $bench_fall_miss {typ_1p20V_25C: worst rise 132.2 ps (rise_b_a) is over 132 ps}] \
        [th23::pending_rows [file join $bench_cases pending_fall.txt]]] 1
} -result {{typ_1p20V_25C: worst rise 132.2 ps (rise_b_a) is over 132 ps}}

test bench-pending-met-row-fails {a listed row whose figure is met fails, so the list stays true} -body {
    th23::verdict {} [th23::pending_rows [file join $bench_cases pending_fall.txt]]
} -result {{} {{bench:th23_sizing:typ_1p20V_25C:fall is listed in signoff/pending but met}}}

test bench-pending-no-reason {a row without its reason cannot be read} -body {
    th23::pending_rows [file join $bench_cases pending_no_reason.txt]
} -returnCodes error -match glob -result "*line 1: *gives no reason"

test bench-pending-missing {a pending list that does not exist cannot be read} -body {
    th23::pending_rows [file join $bench_cases no_such_pending.txt]
} -returnCodes error -match glob -result "*does not exist"

cleanupTests
