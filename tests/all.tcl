# ----------------------------------------------------------------------
# all.tcl    run every test file and print one summary line
# ----------------------------------------------------------------------
# A file counts as one failed test when it ends without its tcltest
# summary, when the summary does not add up, when it ran no test, or when
# it exits non-zero with no failure counted. A skipped test counts as
# failed. The tests listed in tests/misses are run and reported, and do
# not fail the run.

# SKELC_TEST_DIR points the runner at another folder, for its own test
set here [file dirname [file normalize [info script]]]
if {[info exists ::env(SKELC_TEST_DIR)] && $::env(SKELC_TEST_DIR) ne ""} {
    set here [file normalize $::env(SKELC_TEST_DIR)]
}
set tclsh  [info nameofexecutable]

set passed     0
set failed     0
set missed     {}
set unexpected {}

# ----------------------------------------------------------------------
# known misses
# ----------------------------------------------------------------------
# One "TEST-NAME  reason" a line, # for comments.  A line is read as a
# Tcl list, so a name that holds a space is written in braces.
set misses [dict create]
set missfile [file join $here misses]
if {[file exists $missfile]} {
    set channel [open $missfile]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count < 2} {
            puts "all.tcl: tests/misses line $number is not a name and a reason"
            incr failed
            lappend unexpected "misses line $number"
            continue
        }
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

# ----------------------------------------------------------------------
# failed tests named in a file's output
# ----------------------------------------------------------------------
# tcltest opens the report of a failure with "==== NAME DESCRIPTION
# FAILED" and closes it with "==== NAME FAILED".  A name can hold spaces,
# so the closing line is the one whose text begins the opening one.
proc failed_names {out} {
    set names {}
    set opening ""
    foreach line [split $out \n] {
        if {![regexp {^==== (.*) FAILED$} $line -> text]} continue
        if {$opening eq ""} {
            set opening $text
        } elseif {$text eq $opening || [string first "$text " $opening] == 0} {
            lappend names $text
            set opening ""
        }
    }
    return $names
}

# ----------------------------------------------------------------------
# test files
# ----------------------------------------------------------------------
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

    regsub -all {[][{}()*+?.\\^$|]} $name {\\&} quoted
    if {![regexp -line "^$quoted:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)\\s*$" \
            $out -> total pass skip fail]} {
        puts "all.tcl: $name ended without a tcltest summary"
        incr failed
        lappend unexpected $name
        continue
    }
    if {$total != $pass + $skip + $fail} {
        puts "all.tcl: $name counts $total tests but $pass passed, $skip skipped and $fail failed"
        incr failed
        lappend unexpected $name
        continue
    }
    if {$total == 0} {
        puts "all.tcl: $name ran no test"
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

    # Only failures that the count holds can be excused, so a name
    # printed twice or a count larger than the names still fails.
    set excused 0
    set named {}
    foreach test [failed_names $out] {
        if {[dict exists $misses $test] && $excused < $fail} {
            lappend missed $test
            incr excused
        } else {
            lappend named $test
        }
    }
    incr failed $fail
    if {$fail - $excused > [llength $named]} {
        puts "all.tcl: $name counts $fail failed tests but names [expr {$excused + [llength $named]}]"
        lappend unexpected "$name ([expr {$fail - $excused - [llength $named]}] unnamed)"
    }
    lappend unexpected {*}$named
    if {$status && $fail == 0} {
        puts "all.tcl: $name exited non-zero with no failed test"
        incr failed
        lappend unexpected $name
    }
}

# ----------------------------------------------------------------------
# summary
# ----------------------------------------------------------------------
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
exit [expr {$failed > [llength $missed] ? 1 : 0}]
