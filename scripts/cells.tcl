# ----------------------------------------------------------------------
# cells.tcl    print the cells that have a circuit
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc
puts [skelc::circuits::built_cells]
