# runner test case: one test that passes and one that fails, copied as a test file
# into a scratch copy of the suite
package require tcltest 2.5
namespace import ::tcltest::*

test case-1.1 {passes} -body {expr {1 + 1}} -result 2
test case-1.2 {fails} -body {expr {1 + 1}} -result 3
test case-2.1 {passes after two seconds, so that two runs started together overlap} -body {after 2000; expr {1 + 1}} -result 2

cleanupTests
