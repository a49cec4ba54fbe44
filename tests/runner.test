# ----------------------------------------------------------------------
# runner.test    the test runner's counts and known misses
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set tclsh [info nameofexecutable]
file mkdir [file join $root build tests]
set tmp [file join $root build tests runner.[pid]]

proc test_file {name body} {
    global tmp
    set channel [open [file join $tmp $name] w]
    puts $channel "package require tcltest 2\nnamespace import ::tcltest::*"
    puts $channel $body
    puts $channel "set failed \$::tcltest::numTests(Failed)\ncleanupTests\nexit \[expr {\$failed ? 1 : 0}\]"
    close $channel
}

# run the runner on the scratch folder -> {exit-code last-line}
proc runner {} {
    global tclsh root tmp
    set code 0
    if {[catch {exec env SKELC_TEST_DIR=$tmp $tclsh [file join $root tests all.tcl] 2>@1} out options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $out] end]
}

proc fresh {} {
    global tmp
    file delete -force $tmp
    file mkdir $tmp
    test_file good.test {test good-1 {passes} -body {expr 1} -result 1}
    test_file bad.test {test bad-1 {fails} -body {expr 1} -result 2
                        test bad-2 {passes} -body {expr 1} -result 1}
}

test runner-1.1 {a failure fails the run} -setup fresh -body {
    runner
} -result {1 {2 passed, 1 failed}}

test runner-1.2 {a listed miss is counted and does not fail the run} -setup {
    fresh
    set channel [open [file join $tmp misses] w]
    puts $channel "bad-1  the case this test plants"
    close $channel
} -body {
    runner
} -result {0 {2 passed, 1 failed}}

test runner-1.3 {a file that dies without a summary fails the run} -setup {
    fresh
    set channel [open [file join $tmp dies.test] w]
    puts $channel "error {no tests here}"
    close $channel
} -body {
    runner
} -result {1 {2 passed, 2 failed}}

test runner-1.4 {a folder with no test files fails the run} -setup {
    file delete -force $tmp
    file mkdir $tmp
} -body {
    runner
} -result {1 {0 passed, 1 failed}}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
