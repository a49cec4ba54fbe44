# ----------------------------------------------------------------------
# leak.tcl    held-state leakage bench run by signoff for one cell
# ----------------------------------------------------------------------
# The leakage of a state is the power drawn from VDD and from the input
# sources held high, as in the kit's Liberty leakage, since a driving
# cell supplies the gate current of its load. sg13g2_dlhrq_1 and
# sg13g2_dlhq_1 are measured from the kit's netlist in every held state
# (GATE low, RESET_B high) with the same header and supply.

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

if {[catch {
    set setting [skelc::spice::bench_setting leak $argv]
    dict with setting {}

    lassign [skelc::cell_parts $cell] function
    set info [skelc::circuits::info_of $function]
    set results [skelc::leakage::run cell $cell \
        behaviour [dict get $skelc::threshold::behaviours $function] \
        inputs [dict get $info inputs] output [dict get $info output] \
        netlist $netlist header $header vdd $vdd folder [file join $folder runs]]

    foreach line [split [skelc::leakage::table $results "leakage of $cell at $vdd V"] \n] {
        puts "leak: $line"
    }
    set figures [skelc::leakage::figures $results]
    puts [format "worst_pw = %.3f" [dict get $figures $cell]]
    puts [format "dlhrq_1_worst_pw = %.3f" [dict get $figures sg13g2_dlhrq_1]]
    puts [format "dlhq_1_worst_pw = %.3f" [dict get $figures sg13g2_dlhq_1]]
    puts [format "worst_vs_latch = %.4f" [dict get $figures ratio]]
} message]} {
    puts stderr $message
    exit 1
}
