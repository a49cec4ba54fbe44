# ----------------------------------------------------------------------
# trend.tcl    gap, current ratio and off current against supply
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

set usage "usage: tclsh scripts/trend.tcl -run COMMAND CELL ..."

# commit of the sources, marked where the worktree differs from it
proc commit_of {folder} {
    if {[catch {exec git -C $folder rev-parse --short=7 HEAD} commit]} {
        error "trend: cannot read the commit of $folder: $commit"
    }
    if {[catch {exec git -C $folder status --porcelain --untracked-files=no} changes]} {
        error "trend: cannot read the state of $folder: $changes"
    }
    if {[string trim $changes] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc main {arguments} {
    global root usage
    if {[lindex $arguments 0] ne "-run" || [llength $arguments] < 3} {
        error $usage
    }
    set command [lindex $arguments 1]
    if {![regexp {^[^\n]*\S[^\n]*$} $command]} {
        error "trend: the command of -run must be one line of text"
    }
    set cells [lrange $arguments 2 end]
    set study [file join $root build study]
    set runs [file join $root build runs trend]
    set started [clock seconds]
    set commit [commit_of $root]

    set supplies $skelc::trend::supplies
    set gap_runs [skelc::trend::gap_runs $cells $skelc::trend::corners $supplies \
        [file join $runs gap]]
    set gaps [skelc::trend::gap_rows $gap_runs]

    # the ramp rule was set between 0.8 and 1.2 V, so the ends of the
    # range are measured again with twice the ramp
    set ends [list [lindex $supplies 0] [lindex $supplies end]]
    set check [skelc::trend::ramp_check $gap_runs $ends [file join $runs ramp]]
    puts "trend: ramp check done"
    set ratios [skelc::trend::ratios $skelc::trend::corners $skelc::trend::supplies \
        [file join $runs ratio]]
    puts "trend: current ratio done"
    set offs [skelc::trend::off_currents $skelc::trend::off_points [file join $runs off]]
    puts "trend: off current done"

    # a cell that switches at neither end leaves no threshold to compare
    if {[dict get $check worst] eq ""} {
        set moved none
        set at none
    } else {
        set moved [format %.2f [expr {1e3 * [dict get $check worst]}]]
        set at [dict get $check at]
    }

    # the record of the run is written last, so a failed run leaves none
    file delete [file join $study trend_run.txt]
    skelc::trend::write_csv gap [file join $study gap_vs_vdd.csv] $gaps
    skelc::trend::write_csv ratio [file join $study current_ratio.csv] $ratios
    skelc::trend::write_csv off [file join $study off_current.csv] $offs
    set record [list \
        "date [clock format $started -format {%Y-%m-%d} -gmt 1]" \
        "command $command" \
        "commit $commit" \
        "cells [join $cells]" \
        "ramp_check_supplies [join $ends]" \
        "ramp_check_mv $moved" \
        "ramp_check_at $at" \
        "ramp_check_unmeasured [llength [dict get $check misses]]"]
    skelc::spice::write_file [file join $study trend_run.txt] "[join $record \n]\n"
    puts "trend: wrote gap_vs_vdd.csv, current_ratio.csv, off_current.csv and trend_run.txt in $study"
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
