# ----------------------------------------------------------------------
# compare.tcl    built cells beside the kit's own, into compare.csv
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

if {[catch {
    set cells $argv
    if {![llength $cells]} {
        set cells [skelc::circuits::built_cells]
    }
    foreach cell $cells {
        skelc::check_cell $cell
    }
    set rows [skelc::compare::run $root $cells]
    puts [skelc::compare::table $rows]
    puts "compare.tcl: wrote build/compare/compare.csv"
} message]} {
    puts stderr $message
    exit 1
}
