package require tcltest 2.5
namespace import -force ::tcltest::*
test case-fails {a plain failure} -body {expr {1 + 1}} -result 3
cleanupTests
