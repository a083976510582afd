# Test runner on small suites of its own

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]

# Runs tests/all.tcl on a scratch tree holding the named case files and misses.
# Returns the exit code and the output.
proc run_suite {files misses} {
    global root cases
    set tree [file join [::tcltest::temporaryDirectory] runner_[incr ::runs]]
    file delete -force $tree
    file mkdir [file join $tree tests]
    file copy [file join $root tests all.tcl] [file join $tree tests]
    foreach name $files {
        file copy [file join $cases $name] [file join $tree tests]
    }
    set channel [open [file join $tree tests misses] w]
    puts $channel "# listed misses of this case"
    foreach {name reason} $misses {
        puts $channel "$name $reason"
    }
    close $channel
    set code [catch {exec [info nameofexecutable] [file join $tree tests all.tcl] 2>@1} output]
    file delete -force $tree

    # exec adds its own line when the exit code is not zero
    regsub {\nchild process exited abnormally$} $output {} output
    list [expr {$code ? 1 : 0}] [lindex [split [string trimright $output \n] \n] end] $output
}
set runs 0

test runner-all-pass {a passing suite exits 0 with its count last} -body {
    lrange [run_suite {passes.test} {}] 0 1
} -result {0 {1 passed, 0 failed}}

test runner-failure {a failing test makes the run fail} -body {
    lrange [run_suite {passes.test fails.test} {}] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-listed-miss {a listed miss that fails is reported and does not fail the run} -body {
    lassign [run_suite {passes.test fails.test} {case-fails {kept as a case}}] code last output
    list $code $last [string match "*listed miss: case-fails: kept as a case*" $output]
} -result {0 {1 passed, 0 failed} 1}

test runner-listed-miss-passes {a listed miss that now passes fails the run} -body {
    lassign [run_suite {passes.test} {case-passes {no longer a miss}}] code last output
    list $code $last [string match "*listed miss now passes: case-passes*" $output]
} -result {1 {0 passed, 1 failed} 1}

test runner-listed-miss-missing {a listed name that never runs fails the run} -body {
    lassign [run_suite {passes.test} {case-renamed {gone}}] code last output
    list $code $last [string match "*listed miss not found: case-renamed*" $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-constrained {a test that does not run counts as failed} -body {
    lassign [run_suite {passes.test constrained.test} {}] code last output
    list $code $last [string match "*did not run: case-constrained*" $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-broken-file {a test file that does not load counts as failed} -body {
    lassign [run_suite {broken.test passes.test} {}] code last output
    list $code $last [string match "*test file error: broken.test*" $output]
} -result {1 {2 passed, 1 failed} 1}

cleanupTests
