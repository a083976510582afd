package require tcltest 2.5
namespace import -force ::tcltest::*
test case-constrained {a test that never runs} -constraints nonexistent -body {expr {1}} -result 1
cleanupTests
