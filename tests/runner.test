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

# ----------------------------------------------------------------------
# names with spaces, files with no test, counts
# ----------------------------------------------------------------------
proc raw_file {name text} {
    global tmp
    set channel [open [file join $tmp $name] w]
    puts $channel $text
    close $channel
}

proc misses {text} {
    raw_file misses $text
}

proc only_good {} {
    global tmp
    file delete -force $tmp
    file mkdir $tmp
    test_file good.test {test good-1 {passes} -body {expr 1} -result 1}
}

proc spaced {} {
    global tmp
    file delete -force $tmp
    file mkdir $tmp
    test_file spaced.test {test {spaced one} {fails} -body {expr 1} -result 2
                           test spaced-2 {passes} -body {expr 1} -result 1}
}

test runner-2.1 {a failing test whose name holds a space fails the run} -setup spaced -body {
    runner
} -result {1 {1 passed, 1 failed}}

test runner-2.2 {a listed miss whose name holds a space does not fail the run} -setup {
    spaced
    misses "{spaced one}  the case this test plants"
} -body {
    runner
} -result {0 {1 passed, 1 failed}}

test runner-2.3 {a miss named by a failure's opening line excuses nothing} -setup {
    spaced
    misses "{spaced one fails}  the name and description of the failure"
} -body {
    runner
} -result {1 {1 passed, 1 failed}}

test runner-2.4 {a file that runs no test fails the run} -setup {
    only_good
    test_file empty.test {}
} -body {
    runner
} -result {1 {1 passed, 1 failed}}

test runner-2.5 {a file whose tests are all inside a false if fails the run} -setup {
    only_good
    test_file unused.test {if {0} {test unused-1 {passes} -body {expr 1} -result 1}}
} -body {
    runner
} -result {1 {1 passed, 1 failed}}

test runner-2.6 {a summary whose count cannot be read fails the run} -setup {
    only_good
    raw_file garbled.test {puts "garbled.test:\tTotal\t1\tPassed\tone\tSkipped\t0\tFailed\t0"}
} -body {
    runner
} -result {1 {1 passed, 1 failed}}

test runner-2.7 {a summary that does not add up fails the run} -setup {
    only_good
    raw_file short.test {puts "short.test:\tTotal\t2\tPassed\t1\tSkipped\t0\tFailed\t0"}
} -body {
    runner
} -result {1 {1 passed, 1 failed}}

test runner-2.8 {failures beyond the named ones fail the run despite a listed miss} -setup {
    file delete -force $tmp
    file mkdir $tmp
    raw_file counted.test {puts "==== bad-1 fails FAILED"
                           puts "==== bad-1 FAILED"
                           puts "counted.test:\tTotal\t2\tPassed\t0\tSkipped\t0\tFailed\t2"
                           exit 1}
    misses "bad-1  the case this test plants"
} -body {
    runner
} -result {1 {0 passed, 2 failed}}

test runner-2.9 {a misses line that is not a Tcl list fails the run} -setup {
    fresh
    misses "bad-1  the case this test plants\n\{bad-2  an open brace"
} -body {
    runner
} -result {1 {2 passed, 2 failed}}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
