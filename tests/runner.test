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

# ----------------------------------------------------------------------
# an interrupted run pool
# ----------------------------------------------------------------------
# A pool of four slow stand-in runs, two at a time, is started in its
# own session (tclsh or Magic) and sent a signal once both runs are up.
# No stand-in and no ngspice_run.sh may be left afterwards. The waits
# are bounded by a count of 50 ms polls.
set slow [file join $cases slow_ngspice.sh]
set session [list python3 [file join $cases own_session.py]]

proc alive {pid} {
    if {[catch {exec ps -o stat= -p $pid} state]} {
        return 0
    }
    expr {![string match Z* [string trim $state]]}
}

proc poll {count script} {
    for {set i 0} {$i < $count} {incr i} {
        if {[uplevel 1 $script]} {
            return 1
        }
        after 50
    }
    return 0
}

proc lines_of {path} {
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -all -inline {\S+} $text
}

# pool_start NAME SHELL -> {pid pids-file output-file}
proc pool_start {name shell} {
    global root tmp slow session magic tclsh
    set folder [file join $tmp $name]
    file mkdir $folder
    set quit [expr {$shell eq "magic" ? "quit 1 -noprompt" : "exit 1"}]
    set done [expr {$shell eq "magic" ? "quit 0 -noprompt" : "exit 0"}]
    set script [file join $folder pool.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "set ::auto_path \[linsert \$::auto_path 0 [list [file join $root skelc]]\]" \
        "package require skelc" \
        "set skelc::spice::ngspice [list $slow]" \
        "set jobs {}" \
        "foreach i {1 2 3 4} {" \
        "    lappend jobs \[dict create name run\$i folder \[file join [list $folder] runs \$i\] deck {* slow run}\]" \
        "}" \
        "if {\[catch {skelc::spice::run \$jobs} message\]} { puts \"POOL ERROR \$message\"; $quit }" \
        "puts {POOL DONE}" \
        $done] \n]
    close $channel
    set pids [file join $folder pids]
    set out [file join $folder out.log]
    if {$shell eq "magic"} {
        set command [list $magic -dnull -noconsole -rcfile [file join $root skelc magicrc] $script]
    } else {
        set command [list $tclsh $script]
    }
    set pid [exec env FAKE_PIDS=$pids SKELC_JOBS=2 {*}$session {*}$command \
        < /dev/null > $out 2>@1 &]
    list $pid $pids $out
}

# interrupt NAME SHELL SIGNAL TARGET -> {runs-seen runs-left shell-left}
# TARGET is the shell's process, its process group, or the
# ngspice_run.sh of its first run
proc interrupt {name shell signal target} {
    lassign [pool_start $name $shell] pid pids out
    if {![poll 400 {expr {[llength [lines_of $pids]] >= 2}}]} {
        catch {exec kill -KILL -- -$pid}
        error "the pool did not start two runs: [lines_of $out]"
    }
    set runs [lines_of $pids]
    set wrappers {}
    foreach run $runs {
        catch {lappend wrappers [string trim [exec ps -o ppid= -p $run]]}
    }
    switch -- $target {
        process { exec kill -$signal $pid }
        group   { exec kill -$signal -- -$pid }
        wrapper { exec kill -$signal [lindex $wrappers 0] }
    }
    poll 200 {expr {![alive $pid]}}
    set left {}
    foreach process [concat $runs $wrappers] {
        if {![poll 100 [list expr !\[alive $process\]]]} {
            lappend left $process
        }
    }
    # clean up after a failure
    foreach process $left {
        catch {exec kill -KILL $process}
    }
    set shell_left [alive $pid]

    # whatever a failed case left in the session
    catch {exec kill -KILL -- -$pid}
    list [llength $runs] [llength $left] $shell_left
}

test runner-3.1 {SIGTERM to tclsh ends every run of its pool} -body {
    interrupt tclsh_term tclsh TERM process
} -result {2 0 0}

test runner-3.2 {SIGINT to tclsh ends every run of its pool} -body {
    interrupt tclsh_int tclsh INT process
} -result {2 0 0}

test runner-3.3 {SIGINT to the process group, as from a terminal, ends every run} -body {
    interrupt tclsh_group tclsh INT group
} -result {2 0 0}

test runner-3.4 {SIGTERM to Magic ends every run of its pool} -body {
    interrupt magic_term magic TERM process
} -result {2 0 0}

test runner-3.5 {SIGINT to Magic's process group ends every run of its pool} -body {
    interrupt magic_group magic INT group
} -result {2 0 0}

# The pool itself outlives a run killed on its own, so it must end the
# other run, start no more and fail.
test runner-3.6 {a run killed by a signal stops the pool with an error} -body {
    set result [interrupt run_term tclsh TERM wrapper]
    set channel [open [file join $tmp run_term out.log]]
    set out [read $channel]
    close $channel
    lappend result [regexp -line {^POOL ERROR skelc: the ngspice runs were interrupted by SIGTERM; the pool ended 1 more and did not start 2$} $out]
} -result {2 0 0 1}

# ----------------------------------------------------------------------
# files a run writes without a path
# ----------------------------------------------------------------------
package require skelc

test runner-4.1 {a run writes what it names without a path in its own folder} -body {
    set work [file join $tmp pool_work]
    file mkdir $work
    set saved $skelc::spice::ngspice
    set skelc::spice::ngspice [file join $cases writing_ngspice.sh]
    set here [pwd]
    cd $work
    try {
        set results [skelc::spice::run [list \
            [dict create name one folder [file join $tmp pool_runs 1] deck "* one\n"] \
            [dict create name two folder [file join $tmp pool_runs 2] deck "* two\n"]]]
    } finally {
        cd $here
        set skelc::spice::ngspice $saved
    }
    list [lmap result $results {dict get $result status}] \
        [lsearch -all -inline -not -regexp [glob -nocomplain -types hidden -directory $work *] {/\.\.?$}] [glob -nocomplain -directory $work *] \
        [lsort [glob -nocomplain -tails -directory [file join $tmp pool_runs 1] *]]
} -result {{ok ok} {} {} {data.txt deck.sp op.sp run.log}}

# ----------------------------------------------------------------------
# pool size
# ----------------------------------------------------------------------
proc cores_with {value} {
    set saved [expr {[info exists ::env(SKELC_JOBS)] ? [list $::env(SKELC_JOBS)] : {}}]
    if {$value eq "unset"} {
        unset -nocomplain ::env(SKELC_JOBS)
    } else {
        set ::env(SKELC_JOBS) $value
    }
    try {
        list [catch {skelc::spice::cores} result] $result
    } finally {
        if {[llength $saved]} {
            set ::env(SKELC_JOBS) [lindex $saved 0]
        } else {
            unset -nocomplain ::env(SKELC_JOBS)
        }
    }
}

test runner-5.1 {SKELC_JOBS sets the pool size, one run at least} -body {
    list [cores_with 1] [cores_with 2] [cores_with 0] [cores_with -2]
} -result {{0 1} {0 2} {1 {skelc: SKELC_JOBS must be a whole number of runs of at least 1, not '0'}} {1 {skelc: SKELC_JOBS must be a whole number of runs of at least 1, not '-2'}}}

test runner-5.2 {a SKELC_JOBS that is not a whole number is refused} -body {
    list [lindex [cores_with two] 0] [lindex [cores_with 1.5] 0] [lindex [cores_with " 2"] 0]
} -result {1 1 1}

test runner-5.3 {without SKELC_JOBS, or with it empty, the pool uses every core} -body {
    list [cores_with unset] [cores_with ""]
} -result [list [list 0 [exec nproc]] [list 0 [exec nproc]]]

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
