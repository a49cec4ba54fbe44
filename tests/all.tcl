# ----------------------------------------------------------------------
# all.tcl    run every test file and print one summary line
# ----------------------------------------------------------------------
# Run: tclsh tests/all.tcl   (make test)
#
# Each tests/*.test runs in its own tclsh.  Its tcltest summary line
# ("FILE: Total N Passed N Skipped N Failed N") gives the counts; a file
# that ends without that line, or exits non-zero with no failure counted,
# counts as one failed test.  Tests named in tests/misses are known misses:
# they are run and reported, and do not fail the run.  The last line is
# "N passed, N failed"; the exit status is 1 when anything not listed
# as a miss failed.

# SKELC_TEST_DIR points the runner at another folder, for its own test
set here [file dirname [file normalize [info script]]]
if {[info exists ::env(SKELC_TEST_DIR)] && $::env(SKELC_TEST_DIR) ne ""} {
    set here [file normalize $::env(SKELC_TEST_DIR)]
}
set tclsh  [info nameofexecutable]

# known misses: one "TEST-NAME  reason" a line, # for comments
set misses [dict create]
set missfile [file join $here misses]
if {[file exists $missfile]} {
    set channel [open $missfile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

set passed 0
set failed 0
set missed {}
set unexpected {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "all.tcl: no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    set name [file tail $file]
    set status 0
    if {[catch {exec $tclsh $file 2>@1} out options]} {
        set status 1
    }
    puts $out
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $out -> total pass skip fail]} {
        puts "all.tcl: $name ended without a tcltest summary"
        incr failed
        lappend unexpected $name
        continue
    }
    incr passed $pass
    if {$skip > 0} {
        puts "all.tcl: $name skipped $skip tests; a skipped test counts as failed"
        incr failed $skip
        lappend unexpected "$name (skipped)"
    }
    foreach {line test} [regexp -all -inline -line {^==== (\S+) FAILED$} $out] {
        if {[dict exists $misses $test]} {
            lappend missed $test
        } else {
            lappend unexpected $test
        }
    }
    incr failed $fail
    if {$status && $fail == 0} {
        puts "all.tcl: $name exited non-zero with no failed test"
        incr failed
        lappend unexpected $name
    }
}

foreach test $missed {
    puts "all.tcl: known miss $test: [dict get $misses $test]"
}
foreach test [dict keys $misses] {
    if {$test ni $missed} {
        puts "all.tcl: $test is listed in tests/misses but did not fail; remove it"
    }
}
if {[llength $unexpected]} {
    puts "all.tcl: failed: [join $unexpected {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] ? 1 : 0}]
