package require tcltest 2.5
namespace import -force ::tcltest::*
test case-passes {a plain pass} -body {expr {1 + 1}} -result 2
cleanupTests
