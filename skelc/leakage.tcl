# ----------------------------------------------------------------------
# leakage.tcl    held-state leakage beside the kit's latches
# ----------------------------------------------------------------------

namespace eval skelc::leakage {
    # kit latches measured on the same bench, the first being the bound
    variable latches {
        sg13g2_dlhrq_1 {D GATE RESET_B}
        sg13g2_dlhq_1  {D GATE}
    }
    variable bound sg13g2_dlhrq_1

    # Held states are held 10 ms (ns here) with the step left to the
    # simulator. At ss, -40 C and 0.8 V a stack node still moved the
    # current of c2wfr_1 by 40 % per us after the 10 us hold of the
    # Liberty deck, and settled within 0.5 % by 1 ms.
    variable hold {settle 10000000 average 1000000 step 1000000}
}

# ----------------------------------------------------------------------
# held states of the kit latches
# ----------------------------------------------------------------------
# GATE low, RESET_B high, and every D and Q. A state is walked from the
# open latch holding D = Q, then GATE falls, then D takes its level.
proc skelc::leakage::latch_states {inputs} {
    foreach name {D GATE} {
        if {$name ni $inputs} {
            error "skelc: a kit latch needs input $name, not only [join $inputs {, }]"
        }
    }
    set states {}
    foreach data {0 1} {
        foreach stored {0 1} {
            set walk {}
            foreach {level gate} [list $stored 1 $stored 0 $data 0] {
                set vector {}
                foreach name $inputs {
                    switch -- $name {
                        D       { lappend vector $level }
                        GATE    { lappend vector $gate }
                        RESET_B { lappend vector 1 }
                        default { error "skelc: a kit latch has no input $name here" }
                    }
                }
                lappend walk $vector
            }
            lappend states [dict create vector [lindex $walk end] z $stored \
                start [lindex $walk 0] walk $walk]
        }
    }
    return $states
}

# ----------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------
# ARGS: cell behaviour inputs output netlist header vdd folder. One
# deck for the cell and one for each kit latch, run in one pool.
# Returns a list per cell of {cell inputs output rows}, each row a dict
# of vector, z, supply and input (A) and power (pW).
proc skelc::leakage::run {args} {
    variable latches
    variable hold
    skelc::spice::check_settings "leakage run" $args {cell behaviour inputs output netlist header vdd folder}
    dict with args {}
    set kit [skelc::spice::kit_cells]
    if {![file readable $kit]} {
        error "skelc: cannot read the kit's cell netlist $kit"
    }

    set subjects [list [list $cell $inputs $output [skelc::charac::held_states $behaviour $inputs] \
        [file normalize $netlist]]]
    dict for {latch pins} $latches {
        lappend subjects [list $latch $pins Q [latch_states $pins] $kit]
    }

    set jobs {}
    foreach subject $subjects {
        lassign $subject name pins pin states path
        lappend jobs [skelc::charac::leak_job cell $name inputs $pins netlist $path \
            header $header vdd $vdd states $states folder $folder hold $hold]
    }
    set finished [skelc::spice::run $jobs]

    set out {}
    foreach subject $subjects job $finished {
        lassign $subject name pins pin states
        lappend out [list $name $pins $pin [skelc::charac::leak_result $job $states $vdd $pins]]
    }
    return $out
}

# the row of ROWS with the greatest power
proc skelc::leakage::worst {rows} {
    if {![llength $rows]} {
        error "skelc: no held state to take the worst of"
    }
    set found [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row power] > [dict get $found power]} {
            set found $row
        }
    }
    return $found
}

# worst power of the first cell of RESULTS and of each kit latch, and
# the ratio of the first to the bound
proc skelc::leakage::figures {results} {
    variable bound
    set figures [dict create]
    foreach result $results {
        lassign $result name pins pin rows
        dict set figures $name [dict get [worst $rows] power]
    }
    set cell [lindex $results 0 0]
    if {![dict exists $figures $bound]} {
        error "skelc: no result for $bound"
    }
    set latch [dict get $figures $bound]
    if {$latch <= 0} {
        error "skelc: $bound leaks $latch pW, which no run can give"
    }
    dict set figures ratio [expr {double([dict get $figures $cell]) / $latch}]
    return $figures
}

# "A=0 B=1 Z=1" of one row
proc skelc::leakage::state_label {pins pin row} {
    set words {}
    foreach name $pins value [dict get $row vector] {
        lappend words $name=$value
    }
    lappend words $pin=[dict get $row z]
    join $words
}

# printed table of RESULTS at the conditions named in TITLE
proc skelc::leakage::table {results title} {
    set lines [list $title]
    lappend lines [format "%-16s %-28s %11s %11s %11s" cell state VDD inputs leakage]
    foreach result $results {
        lassign $result name pins pin rows
        foreach row $rows {
            lappend lines [format "%-16s %-28s %8.1f pA %8.1f pA %8.1f pW" $name \
                [state_label $pins $pin $row] [expr {[dict get $row supply] * 1e12}] \
                [expr {[dict get $row input] * 1e12}] [dict get $row power]]
        }
    }
    set figures [figures $results]
    set cell [lindex $results 0 0]
    variable bound
    lappend lines [format "worst held state: %s %.1f pW, %s %.1f pW, ratio %.3f" \
        $cell [dict get $figures $cell] $bound [dict get $figures $bound] [dict get $figures ratio]]
    join $lines \n
}

package provide skelc::leakage 0.1
