# ----------------------------------------------------------------------
# hold.tcl    retention bench run by signoff for one cell
# ----------------------------------------------------------------------
# A failed simulation or a held state that its path did not reach
# exits 1, so it never becomes a figure.

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "hold: $name is not set; signoff runs this bench"
    }
    return $::env($name)
}

if {[catch {
    if {[llength $argv] != 1} {
        error "hold: usage: tclsh benches/hold.tcl CELL"
    }
    set cell [lindex $argv 0]
    set vdd [skelc::spice::check_vdd [environment SIGNOFF_VDD]]
    set folder [environment SIGNOFF_DIR]
    set netlist [environment SIGNOFF_NETLIST]
    set channel [open [environment SIGNOFF_HEADER]]
    set header [read $channel]
    close $channel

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
