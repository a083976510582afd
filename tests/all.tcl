# Test runner with listed misses

package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
tcltest::configure -testdir [file join $root tests] -singleproc 1 {*}$argv

# Keep each file's cleanupTests from printing and resetting the counts
set tcltest::testSingleFile false

# Listed misses
set misses [dict create]
set channel [open [file join $root tests misses]]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    regexp {^(\S+)\s*(.*)$} $line -> name reason
    dict set misses $name $reason
}
close $channel

# Tally of each test
array set count {passed 0 failed 0 missed 0}
set seen [dict create]
set notes {}

# No test here has a constraint, so a test that did not run counts as failed
proc tally {name outcome} {
    global count seen notes misses
    dict set seen $name 1
    if {$outcome eq "skipped"} {
        incr count(failed)
        lappend notes "did not run: $name"
        return
    }
    if {![dict exists $misses $name]} {
        incr count($outcome)
        return
    }
    switch $outcome {
        failed {
            incr count(missed)
            lappend notes "listed miss: $name: [dict get $misses $name]"
        }
        passed {
            incr count(failed)
            lappend notes "listed miss now passes: $name"
        }
    }
}

# The wrapper calls the original one level up, so test bodies still run in
# the scope of the file that declares them.
rename ::tcltest::test ::tcltest::RunOneTest
proc ::tcltest::test {name args} {
    variable numTests
    set passed $numTests(Passed)
    set failed $numTests(Failed)
    set code [catch {uplevel 1 [list ::tcltest::RunOneTest $name {*}$args]} result options]
    if {$numTests(Failed) > $failed} {
        ::tally $name failed
    } elseif {$numTests(Passed) > $passed} {
        ::tally $name passed
    } else {
        ::tally $name skipped
    }
    return -options $options $result
}

# Test files
foreach file [lsort [glob -nocomplain -directory [file join $root tests] *.test]] {
    puts "[file tail $file]"
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "test file error: [file tail $file]: $message"
        incr count(failed)
    }
}

# A listed name that never ran would hide a renamed or deleted test
dict for {name reason} $misses {
    if {![dict exists $seen $name]} {
        lappend notes "listed miss not found: $name"
        incr count(failed)
    }
}

foreach note $notes {
    puts $note
}
puts "$count(missed) listed misses"
puts "$count(passed) passed, $count(failed) failed"
flush stdout
exit [expr {$count(failed) > 0}]
