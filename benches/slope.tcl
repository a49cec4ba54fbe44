# ----------------------------------------------------------------------
# slope.tcl    slow-slope bench run by signoff for one cell
# ----------------------------------------------------------------------
# c2asp_1 takes on A the signal that falls last in each case, the
# request when the request is slow and the enable when the acknowledge
# is slow, because Z falls on A alone. RESET_B of c2wfr_1 is held low
# for the first 0.2 us to empty both stages and is never ramped. A
# failed run or an unread waveform exits 1 and prints no figure.

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

if {[catch {
    set setting [skelc::spice::bench_setting slope $argv]
    dict with setting {}

    lassign [skelc::cell_parts $cell] function
    set result [skelc::slope::run_cell cell $cell netlist $netlist header $header vdd $vdd \
        behaviour [dict get $skelc::threshold::behaviours $function] \
        folder [file join $folder runs]]

    foreach line [skelc::slope::describe $result] {
        puts "slope: $line"
    }
    puts "wrong_edges = [dict get $result wrong_edges]"
    puts "extra_edges = [dict get $result extra]"
    puts "missing_edges = [dict get $result missing]"
} message]} {
    puts stderr $message
    exit 1
}
