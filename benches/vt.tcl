# ----------------------------------------------------------------------
# vt.tcl    threshold bench run by signoff for one cell
# ----------------------------------------------------------------------
# A cell that does not switch prints failing figures, and a failed
# simulation exits 1.

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

if {[catch {
    set setting [skelc::spice::bench_setting vt $argv]
    dict with setting {}

    lassign [skelc::cell_parts $cell] function
    set info [skelc::circuits::info_of $function]
    set inputs [dict get $info inputs]
    set runs [skelc::threshold::run_cell cell $cell \
        behaviour [dict get $skelc::threshold::behaviours $function] \
        inputs $inputs output [dict get $info output] \
        asserting [skelc::circuits::asserting $function] \
        netlist $netlist header $header vdd_list [list $vdd] \
        folder [file join $folder runs]]

    set run [lindex $runs 0]
    foreach result [dict get $run results] {
        puts "vt: [skelc::threshold::describe $inputs $result]"
    }
    set figures [dict get $run figures]
    foreach name {gap_pct single_min_pct single_max_pct} {
        if {[dict exists $figures $name]} {
            puts [format "%s = %.3f" $name [dict get $figures $name]]
        }
    }

    # the release of a reset or set pin is reported, not judged
    if {[dict exists $figures release_failed]} {
        if {[dict get $figures release_failed]} {
            puts "vt: release: some release edge did not switch the cell"
        }
        if {[dict exists $figures release_min_pct]} {
            puts [format "vt: release: threshold %.3f to %.3f %% of VDD" \
                [dict get $figures release_min_pct] [dict get $figures release_max_pct]]
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
