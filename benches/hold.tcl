# ----------------------------------------------------------------------
# hold.tcl    retention bench run by signoff for one cell
# ----------------------------------------------------------------------
# A failed simulation or a held state that its path did not reach
# exits 1, so it never becomes a figure.

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

if {[catch {
    set setting [skelc::spice::bench_setting hold $argv]
    dict with setting {}

    lassign [skelc::cell_parts $cell] function
    set info [skelc::circuits::info_of $function]
    set inputs [dict get $info inputs]
    set run [skelc::hold::run_cell cell $cell \
        behaviour [dict get $skelc::threshold::behaviours $function] \
        inputs $inputs output [dict get $info output] \
        netlist $netlist header $header vdd $vdd folder [file join $folder runs]]

    foreach result [dict get $run results] {
        puts "hold: [skelc::hold::describe $inputs $result $vdd]"
    }
    set figures [skelc::hold::figures [dict get $run results] $vdd]
    puts [format "droop_pct = %.6f" [dict get $figures droop_pct]]
} message]} {
    puts stderr $message
    exit 1
}
