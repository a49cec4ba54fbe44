# ----------------------------------------------------------------------
# behaviour.test    next state of every function, exhaustively
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require skelc

# ----------------------------------------------------------------------
# expected tables
# ----------------------------------------------------------------------
# The rows are data taken from the behaviour table of the architecture
# (section 2.1), not computed by next_state. Each row is an input vector,
# then the next Z for a stored Z of 0 and for a stored Z of 1. The
# inverter, which the cross-checks use as sg13g2_inv_1, is not in that
# table, and its Z is not A whatever Z held.
set tables {
    symmetric {A B} {
        {0 0}      0 0
        {0 1}      0 1
        {1 0}      0 1
        {1 1}      1 1
    }
    symmetric {A B C} {
        {0 0 0}    0 0
        {0 0 1}    0 1
        {0 1 0}    0 1
        {0 1 1}    0 1
        {1 0 0}    0 1
        {1 0 1}    0 1
        {1 1 0}    0 1
        {1 1 1}    1 1
    }
    asp {A B} {
        {0 0}      0 0
        {0 1}      0 0
        {1 0}      0 1
        {1 1}      1 1
    }
    asn {A B} {
        {0 0}      0 0
        {0 1}      0 1
        {1 0}      1 1
        {1 1}      1 1
    }
    reset {A B RESET_B} {
        {0 0 0}    0 0
        {0 0 1}    0 0
        {0 1 0}    0 0
        {0 1 1}    0 1
        {1 0 0}    0 0
        {1 0 1}    0 1
        {1 1 0}    0 0
        {1 1 1}    1 1
    }
    set {A B SET} {
        {0 0 0}    0 0
        {0 0 1}    1 1
        {0 1 0}    0 1
        {0 1 1}    1 1
        {1 0 0}    0 1
        {1 0 1}    1 1
        {1 1 0}    1 1
        {1 1 1}    1 1
    }
    inverter {A} {
        {0}        1 1
        {1}        0 0
    }
}

# rows where next_state differs from the table, as readable lines
proc differences {behaviour inputs rows} {
    set out {}
    foreach {vector after_low after_high} $rows {
        foreach stored {0 1} expected [list $after_low $after_high] {
            set got [skelc::threshold::next_state $behaviour $inputs $vector $stored]
            if {$got != $expected} {
                lappend out "$inputs=$vector Z=$stored: next_state $got, table $expected"
            }
        }
    }
    return $out
}

# the same rows with the inputs in reverse order
proc reversed {inputs rows} {
    set out {}
    foreach {vector after_low after_high} $rows {
        lappend out [lreverse $vector] $after_low $after_high
    }
    list [lreverse $inputs] $out
}

# ----------------------------------------------------------------------
# the tables themselves
# ----------------------------------------------------------------------
set number 0
foreach {behaviour inputs rows} $tables {
    test behaviour-1.[incr number] "the $behaviour table over $inputs lists every vector once" -body {
        set vectors {}
        foreach {vector after_low after_high} $rows {
            lappend vectors $vector
        }
        list [llength [lsort -unique $vectors]] \
            [expr {[llength $vectors] == 1 << [llength $inputs]}] \
            [lsort -unique [lmap vector $vectors {expr {[llength $vector] == [llength $inputs]}}]]
    } -result [list [expr {1 << [llength $inputs]}] 1 1]
}

# ----------------------------------------------------------------------
# next_state against the tables
# ----------------------------------------------------------------------
set number 0
foreach {behaviour inputs rows} $tables {
    test behaviour-2.[incr number] "next_state of $behaviour over $inputs matches the table" -body {
        differences $behaviour $inputs $rows
    } -result {}
}

# RESET_B, SET and the asymmetric input are found by name
set number 0
foreach {behaviour inputs rows} $tables {
    test behaviour-3.[incr number] "next_state of $behaviour over reversed $inputs matches the table" -body {
        differences $behaviour {*}[reversed $inputs $rows]
    } -result {}
}

# ----------------------------------------------------------------------
# functions and refusals
# ----------------------------------------------------------------------
# the function column of the cell table (architecture section 2.1)
test behaviour-4.1 {each function has the behaviour of the cell table} -body {
    lsort -stride 2 $skelc::threshold::behaviours
} -result {c2asn asn c2asp asp c2cv symmetric c2wf symmetric c2wfr reset c2wfs set c3wf symmetric}

test behaviour-4.2 {an unknown behaviour is an error} -body {
    catch {skelc::threshold::next_state toggle {A B} {0 1} 0} message
    set message
} -result {skelc: unknown behaviour 'toggle'}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
