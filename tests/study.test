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

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
