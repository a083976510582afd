package require tcltest 2.5
namespace import -force ::tcltest::*
test case-after-error {never reached} -body {expr {1}} -result 1
error "this test file does not load"
