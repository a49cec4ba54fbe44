# ----------------------------------------------------------------------
# study.test    zones and keeper choice of the keeper sweep
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts study_doc.tcl]

proc zones_of {name side} {
    global cases
    zones [read_sweep none [file join $cases $name]] $side
}

test study-1.1 {k5 is the largest first-met k and kmax the least stop, one order} -body {
    set zone [zones_of sweep_two_points.csv n]
    list [dict get $zone k5] [dict get $zone kmax] [dict get $zone empty]
} -result {2 4 {}}

test study-1.2 {the same with the points in the other order} -body {
    set zone [zones_of sweep_two_points_reversed.csv n]
    list [dict get $zone k5] [dict get $zone kmax] [dict get $zone empty]
} -result {2 4 {}}

test study-1.3 {a gap just under 5 % before the stop leaves zone 2 empty} -body {
    set zone [zones_of sweep_empty_zone.csv p]
    list [dict get $zone k5] [dict get $zone kmax] [dict get $zone empty]
} -result {1 2 {{sf_hot 0.80}}}

test study-1.4 {a gap that falls under 5 % again is listed as a dip} -body {
    set zone [zones_of sweep_dip.csv n]
    list [dict get $zone k5] [dict get $zone dips]
} -result {0.5 {{tt 1.20}}}

test study-1.5 {kwin is the least k past 80 % above k5, and 19.9 % delays k5, one order} -body {
    set zone [zones_of sweep_window.csv p]
    list [dict get $zone k5] [dict get $zone kmax] [dict get $zone kwin] \
        [dict get $zone empty] [dict get $zone dips]
} -result {1 4 2 {} {}}

test study-1.6 {the same with the points in the other order} -body {
    set zone [zones_of sweep_window_reversed.csv p]
    list [dict get $zone k5] [dict get $zone kmax] [dict get $zone kwin] \
        [dict get $zone empty] [dict get $zone dips]
} -result {1 4 2 {} {}}

test study-1.7 {a falling input's threshold just under 20 % above k5 sets kwin} -body {
    set zone [zones_of sweep_window_falling.csv p]
    list [dict get $zone k5] [dict get $zone kwin] [dict get $zone dips]
} -result {0.5 1 {}}

test study-1.8 {a cell with no one-edge input has no kwin} -body {
    dict get [zones_of sweep_two_points.csv n] kwin
} -result {}

test study-2.1 {a Weak-Feedback keeper takes the geometric mean} -body {
    lassign [choose weak_feedback 1 4] k reason
    format %.3f $k
} -result 2.000

test study-2.2 {a zone 2 narrower than 1.69 gives no choice} -body {
    lindex [choose weak_feedback 1 1.6] 0
} -result {}

test study-2.3 {a zone 2 just wider than 1.69 gives a choice} -body {
    format %.3f [lindex [choose weak_feedback 1 1.7] 0]
} -result 1.304

test study-2.4 {a conventional keeper takes 1.3 k5} -body {
    format %.2f [lindex [choose conventional 2 ""] 0]
} -result 2.60

test study-2.5 {a Weak-Feedback keeper with no zone 3 found gives no choice} -body {
    lindex [choose weak_feedback 1 ""] 0
} -result {}

test study-2.6 {kwin under kmax bounds zone 2 in its place} -body {
    lassign [choose weak_feedback 0.25 8 4] k reason
    list [format %.3f $k] $reason
} -result {1.000 {geometric mean of k5 and kwin}}

test study-2.7 {kmax under kwin keeps its place} -body {
    lassign [choose weak_feedback 1 4 8] k reason
    list [format %.3f $k] $reason
} -result {2.000 {geometric mean of k5 and kmax}}

test study-2.8 {a zone 2 up to kwin narrower than 1.69 gives no choice} -body {
    lindex [choose weak_feedback 1 8 1.6] 0
} -result {}

test study-2.9 {a conventional keeper needs 1.3 k5 a factor of 1.3 under kwin} -body {
    list [lindex [choose conventional 2 "" 3.37] 0] [format %.2f [lindex [choose conventional 2 "" 3.39] 0]]
} -result {{} 2.60}

test study-2.10 {single_text gives one figure where the thresholds agree} -body {
    list [single_text {9.0 ok 72.04 72.01}] [single_text {9.0 ok 40.0 72.0}] \
        [single_text {-100.0 no_switch -100.0 200.0}]
} -result {72.0 {40.0 to 72.0} stop}

test study-3.1 {a missing sweep table fails} -body {
    catch {read_sweep c2wf_1 [file join $cases none.csv]} message
    set message
} -match glob -result {study_doc: no *none.csv; run scripts/keeper_sweep.tcl c2wf_1 first}

test study-3.2 {a garbled sweep table fails} -body {
    catch {read_sweep none [file join $cases sweep_garbled.csv]} message
    set message
} -match glob -result {study_doc: *sweep_garbled.csv: 'six' is not a number in *}

test study-3.3 {a table with another header fails} -body {
    catch {read_sweep none [file join $cases flip_early.spice]} message
    set message
} -match glob -result {study_doc: *flip_early.spice has an unknown header}

test study-3.4 {a one-edge column left empty beside a full one fails} -body {
    catch {read_sweep none [file join $cases sweep_half_single.csv]} message
    set message
} -match glob -result {study_doc: *sweep_half_single.csv: '' is not a number in *}

test study-3.5 {the old header without one-edge columns fails} -body {
    set path [file join $root build tests study_old_header.csv]
    file mkdir [file dirname $path]
    skelc::spice::write_file $path "scale,corner,vdd,k,keeper_w,keeper_l,gap_pct,status\nn,tt,1.20,1,0.15,0.13,6.000,ok\n"
    catch {read_sweep none $path} message
    file delete $path
    set message
} -match glob -result {study_doc: *study_old_header.csv has an unknown header}

test study-3.6 {the one-edge inputs of c2asp are B, and c2wf has none} -body {
    list [one_edge_inputs c2asp] [one_edge_inputs c2wf]
} -result {B {}}

test study-3.7 {RESET_B of c2wfr causes one edge by its asserting edge and has a release} -body {
    list [one_edge_inputs c2wfr] [release_inputs c2wfr] [release_inputs c2wf]
} -result {RESET_B RESET_B {}}

test study-4.1 {release thresholds past 80 % set no kwin} -body {
    set zone [zones_of sweep_release.csv n]
    list [dict get $zone k5] [dict get $zone kmax] [dict get $zone kwin]
} -result {1 4 {}}

test study-4.2 {the widest keeper of zone 2 takes the least and greatest threshold, one order} -body {
    widest [zones_of sweep_release.csv n]
} -result {2 20.500 24.000}

test study-4.3 {the same with the points in the other order} -body {
    widest [zones_of sweep_release_reversed.csv n]
} -result {2 20.500 24.000}

test study-4.4 {the widest keeper stays under kwin, so k = kwin is left out} -body {
    widest [zones_of sweep_window.csv p]
} -result {1 70.000 72.000}

test study-4.5 {a cell with no one-edge input has no widest-keeper figures} -body {
    widest [zones_of sweep_two_points.csv n]
} -result {}

test study-4.6 {release_text gives one figure where the thresholds agree} -body {
    list [release_text {9.0 ok 25.0 25.0 96.04 96.01}] [release_text {9.0 ok 25.0 25.0 60.0 64.0}] \
        [release_text {-100.0 no_switch -100.0 200.0 {} {}}]
} -result {96.0 {60.0 to 64.0} stop}

test study-4.7 {a garbled release column fails} -body {
    catch {read_sweep none [file join $cases sweep_release_garbled.csv]} message
    set message
} -match glob -result {study_doc: *sweep_release_garbled.csv: 'high' is not a number in *}

test study-4.8 {a release column left empty beside a full one fails} -body {
    catch {read_sweep none [file join $cases sweep_release_half.csv]} message
    set message
} -match glob -result {study_doc: *sweep_release_half.csv: '' is not a number in *}

test study-4.9 {a row short of one field under the release header fails} -body {
    catch {read_sweep none [file join $cases sweep_release_short.csv]} message
    set message
} -match glob -result {study_doc: *sweep_release_short.csv: cannot read *}

test study-4.10 {a table swept before the release columns reads with none} -body {
    set row [lindex [read_sweep none [file join $cases sweep_window.csv]] 0]
    list [dict get $row release_low] [dict get $row release_high] [dict get $row high]
} -result {{} {} 60.000}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
