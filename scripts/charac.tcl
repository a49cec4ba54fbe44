# ----------------------------------------------------------------------
# charac.tcl    characterise one built cell at one corner
# ----------------------------------------------------------------------
# The cell must have been built, and the libraries are not rebuilt.

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

if {[llength $argv] != 2} {
    puts stderr "charac.tcl: wrong arguments, should be: tclsh scripts/charac.tcl CELL CORNER"
    exit 1
}
if {[catch {skelc::characterise {*}$argv} message]} {
    puts stderr $message
    exit 1
}
puts "charac.tcl: wrote $message"
