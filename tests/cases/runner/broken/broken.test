# Test file that stops with an error after one passing case
package require tcltest 2.5
namespace import tcltest::*
test runner-case-before-error {} {set x 1} 1
error "deliberate error in a runner test input"
cleanupTests
