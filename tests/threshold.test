# ----------------------------------------------------------------------
# threshold.test    threshold measurement, runner and result reader
# ----------------------------------------------------------------------
# Run: tclsh tests/threshold.test
#
# The simulations read the committed schematic of c2wf_1, cases from
# tests/cases and the kit's sg13g2_inv_1, at tt, one ngspice thread
# each. Run folders go under build/tests/. Exits 1 when a test fails.

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

file mkdir [file join $root build tests]
set tmp [file join $root build tests threshold.[pid]]
file delete -force $tmp
file mkdir $tmp

set schematic [file join $root schematic c2wf_1.spice]

proc c2wf {vdd_list args} {
    global schematic tmp
    skelc::threshold::run_cell cell c2wf_1 behaviour symmetric inputs {A B} \
        output Z netlist $schematic header [skelc::spice::header tt] \
        vdd_list $vdd_list folder [file join $tmp [incr ::run]] {*}$args
}

proc thresholds {runs} {
    set out {}
    foreach run $runs {
        foreach result [dict get $run results] {
            lappend out [dict get $result status] [dict get $result threshold]
        }
    }
    return $out
}

# a synthetic table: Z at stored level until T_FLIP, then the other rail
proc table {stored flip_time {hold_offset 0.0} {offset_time 0.2e-6}} {
    set vdd 1.2
    set time {}
    set input {}
    set z {}
    for {set i 0} {$i <= 5600} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend time $t
        set ramp [expr {max(0.0, min(1.0, ($t - 0.3e-6) / 5e-6))}]
        lappend input [expr {$stored ? $vdd * (1 - $ramp) : $vdd * $ramp}]
        set level [expr {$stored * $vdd}]
        if {$t >= $flip_time} {
            set level [expr {(1 - $stored) * $vdd}]
        } elseif {abs($t - $offset_time) < 0.5e-9} {
            set level [expr {$level + ($stored ? -1 : 1) * $hold_offset * $vdd}]
        }
        lappend z $level
    }
    dict create time $time v(a) $input v(z) $z
}

proc row {stored} {
    dict create input A direction [expr {$stored ? "down" : "up"}] stored $stored \
        start [list $stored $stored] enable [list $stored [expr {1 - $stored}]]
}

# ----------------------------------------------------------------------
# plan
# ----------------------------------------------------------------------
test threshold-1.1 {a symmetric cell has one enabling state per edge} -body {
    set out {}
    foreach row [skelc::threshold::plan symmetric {A B}] {
        lappend out "[dict get $row input] [dict get $row direction] [dict get $row enable]"
    }
    set out
} -result {{A up 0 1} {A down 1 0} {B up 1 0} {B down 0 1}}

test threshold-1.2 {A of an asp cell falls in both states of B} -body {
    set out {}
    foreach row [skelc::threshold::plan asp {A B}] {
        lappend out "[dict get $row input] [dict get $row direction] [dict get $row enable]"
    }
    set out
} -result {{A up 0 1} {A down 1 0} {A down 1 1} {B up 1 0}}

test threshold-1.3 {A of an asn cell rises in both states of B} -body {
    set out {}
    foreach row [skelc::threshold::plan asn {A B}] {
        lappend out "[dict get $row input] [dict get $row direction] [dict get $row enable]"
    }
    set out
} -result {{A up 0 0} {A up 0 1} {A down 1 0} {B down 0 1}}

# ----------------------------------------------------------------------
# figures: least gap, in both orders
# ----------------------------------------------------------------------
proc result {input direction threshold} {
    dict create input $input direction $direction threshold $threshold status ok
}

test threshold-2.1 {the least gap over inputs, smaller gap first} -body {
    set figures [skelc::threshold::figures [list \
        [result A up 0.66] [result A down 0.54] \
        [result B up 0.70] [result B down 0.46]] 1.2]
    format %.3f [dict get $figures gap_pct]
} -result 10.000

test threshold-2.2 {the least gap over inputs, smaller gap last} -body {
    set figures [skelc::threshold::figures [list \
        [result A up 0.70] [result A down 0.46] \
        [result B up 0.66] [result B down 0.54]] 1.2]
    format %.3f [dict get $figures gap_pct]
} -result 10.000

test threshold-2.3 {lowest VTH and highest VTL over enabling states, both orders} -body {
    set one [skelc::threshold::figures [list \
        [result A up 0.62] [result A up 0.66] \
        [result A down 0.52] [result A down 0.56]] 1.2]
    set two [skelc::threshold::figures [list \
        [result A up 0.66] [result A up 0.62] \
        [result A down 0.56] [result A down 0.52]] 1.2]
    list [format %.3f [dict get $one gap_pct]] [format %.3f [dict get $two gap_pct]]
} -result {5.000 5.000}

test threshold-2.4 {one-edge extremes, both orders} -body {
    set one [skelc::threshold::figures [list \
        [result A up 0.6] [result A down 0.5] [result B up 0.30] [result C down 0.90]] 1.2]
    set two [skelc::threshold::figures [list \
        [result C down 0.90] [result B up 0.30] [result A up 0.6] [result A down 0.5]] 1.2]
    list [format %.1f [dict get $one single_min_pct]] [format %.1f [dict get $one single_max_pct]] \
         [format %.1f [dict get $two single_min_pct]] [format %.1f [dict get $two single_max_pct]]
} -result {25.0 75.0 25.0 75.0}

test threshold-2.5 {a measurement that holds no threshold fails the gap} -body {
    set figures [skelc::threshold::figures [list \
        [result A up 0.66] [dict create input A direction down status no_switch]] 1.2]
    dict get $figures gap_pct
} -result -100.0

# ----------------------------------------------------------------------
# reading one measurement: cases just past each limit
# ----------------------------------------------------------------------
test threshold-3.1 {Z off its level by 9 % before the ramp still holds} -body {
    dict get [skelc::threshold::measure [table 0 3e-6 0.09] [row 0] {A B} Z 1.2 5e-6] status
} -result ok

test threshold-3.2 {Z off its level by 11 % before the ramp is a flip} -body {
    dict get [skelc::threshold::measure [table 0 3e-6 0.11] [row 0] {A B} Z 1.2 5e-6] status
} -result flipped

test threshold-3.3 {a crossing just before the ramp ends is a threshold} -body {
    set result [skelc::threshold::measure [table 1 5.295e-6] [row 1] {A B} Z 1.2 5e-6]
    list [dict get $result status] [expr {[dict get $result threshold] < 0.01}]
} -result {ok 1}

test threshold-3.4 {a crossing just after the ramp ends is late} -body {
    dict get [skelc::threshold::measure [table 1 5.305e-6] [row 1] {A B} Z 1.2 5e-6] status
} -result late

test threshold-3.5 {no crossing is no switch} -body {
    dict get [skelc::threshold::measure [table 0 1.0] [row 0] {A B} Z 1.2 5e-6] status
} -result no_switch

test threshold-3.6 {a crossing at mid-ramp reads the input there} -body {
    set result [skelc::threshold::measure [table 0 2.8e-6] [row 0] {A B} Z 1.2 5e-6]
    format %.3f [dict get $result threshold]
} -result 0.600

test threshold-3.7 {data that ends before the ramp does is an error} -body {
    set short [table 0 3e-6]
    foreach name {time v(a) v(z)} {
        dict set short $name [lrange [dict get $short $name] 0 4000]
    }
    catch {skelc::threshold::measure $short [row 0] {A B} Z 1.2 5e-6} message
    string match "skelc: simulation ended at *" $message
} -result 1

# ----------------------------------------------------------------------
# result reader and runner: missing and garbled input
# ----------------------------------------------------------------------
test threshold-4.1 {a garbled data table fails} -body {
    catch {skelc::spice::read_table [file join $cases garbled_data.txt]} message
    set message
} -match glob -result {skelc: simulation output *garbled_data.txt, line 3: 'nan-ish' is not a number}

test threshold-4.2 {a missing data table fails} -body {
    catch {skelc::spice::read_table [file join $tmp none.txt]} message
    set message
} -match glob -result {skelc: no simulation output *none.txt}

test threshold-4.3 {an ngspice log with an error voids the run} -body {
    set channel [open [file join $cases error_log.txt]]
    set text [read $channel]
    close $channel
    skelc::spice::log_problem $text
} -result {Error on line 4 or its substitute:}

test threshold-4.4 {a missing netlist fails} -body {
    catch {c2wf {1.2} netlist [file join $tmp none.spice]} message
    set message
} -match glob -result {skelc: cannot read netlist *none.spice}

test threshold-4.5 {a run past the step count fails and names its deck} -body {
    set saved $skelc::spice::max_steps
    set skelc::spice::max_steps 50
    try {
        catch {c2wf {1.2}} message
    } finally {
        set skelc::spice::max_steps $saved
    }
    set message
} -match glob -result {skelc: deck */deck.sp: stopped after 50 steps}

proc fake_jobs {decks} {
    global tmp
    set jobs {}
    set index 0
    foreach {deck fallback} $decks {
        set job [dict create name job[incr index] folder [file join $tmp fake $index] deck $deck]
        if {$fallback ne ""} {
            dict set job fallback $fallback
        }
        lappend jobs $job
    }
    return $jobs
}

proc fake_run {jobs {program fake_ngspice.sh} {keys {status attempts}}} {
    global cases
    set saved $skelc::spice::ngspice
    set skelc::spice::ngspice [file join $cases $program]
    try {
        set out {}
        foreach job [skelc::spice::run $jobs] {
            if {![dict exists $job attempts]} {
                dict set job attempts 1
            }
            foreach key $keys {
                lappend out [dict get $job $key]
            }
        }
        return $out
    } finally {
        set skelc::spice::ngspice $saved
    }
}

test threshold-4.6 {a collapsed time step is run again with the fallback deck} -body {
    fake_run [fake_jobs {".option method=gear" ".option method=trap"
                         ".option method=trap" ""}]
} -result {ok 2 ok 1}

test threshold-4.7 {a collapsed time step with no fallback is an error} -body {
    fake_run [fake_jobs {".option method=gear" ""}]
} -result {error 1}

test threshold-4.8 {a fallback that collapses too is an error} -body {
    fake_run [fake_jobs {".option method=gear" ".option method=gear"}]
} -result {error 2}

test threshold-4.9 {an ngspice that exits non-zero with a clean log is an error naming its deck} -body {
    fake_run [fake_jobs {".option method=trap" ""}] exit_ngspice.sh {status message}
} -match glob -result {error {deck */fake/1/deck.sp: ngspice exited with an error: *}}

# ----------------------------------------------------------------------
# simulations
# ----------------------------------------------------------------------
test threshold-5.1 {doubling the ramp moves every threshold by less than 2 mV} -body {
    set short [thresholds [c2wf {1.2 0.8}]]
    set long [thresholds [c2wf {1.2 0.8} ramp 10e-6]]
    set worst 0.0
    foreach {status value} $short {other_status other} $long {
        if {$status ne "ok" || $other_status ne "ok"} {
            return "not ok: $short / $long"
        }
        set worst [expr {max($worst, abs($value - $other))}]
    }
    list [llength $short] [expr {$worst < 0.002}]
} -result {16 1}

test threshold-5.2 {Z that flips before the ramp is a failure, not a threshold} -body {
    set runs [skelc::threshold::run_cell cell flip_early behaviour symmetric inputs {A B} \
        output Z netlist [file join $cases flip_early.spice] \
        header [skelc::spice::header tt] vdd_list 1.2 folder [file join $tmp flip]]
    set run [lindex $runs 0]
    set falls {}
    foreach result [dict get $run results] {
        if {[dict get $result direction] eq "down"} {
            lappend falls [dict get $result status]
        }
    }
    list $falls [dict get $run figures gap_pct]
} -result {{flipped flipped} -100.0}

# The threshold of an inverter equals the midpoint of its DC transfer
# curve; the DC sweep is a second, independent simulation.
test threshold-5.3 {sg13g2_inv_1 thresholds match its DC midpoint within 10 mV} -body {
    set kit [skelc::spice::kit_cells]
    set runs [skelc::threshold::run_cell cell sg13g2_inv_1 behaviour inverter inputs A \
        output Y netlist $kit header [skelc::spice::header tt] vdd_list 1.2 \
        folder [file join $tmp inv]]
    set figures [dict get [lindex $runs 0] figures inputs A]

    set folder [file join $tmp inv_dc]
    set deck [join [list \
        "* sg13g2_inv_1 DC transfer" \
        [skelc::spice::header tt] \
        ".include $kit" \
        "vdd vdd 0 1.2" \
        "va a 0 0" \
        "x1 y a vdd 0 sg13g2_inv_1" \
        ".control" \
        "dc va 0 1.2 0.0005" \
        "meas dc midpoint find v(a) when v(y)=0.6" \
        "echo midpoint_value \$&midpoint" \
        "quit" \
        ".endc" \
        ".end"] \n]
    set job [lindex [skelc::spice::run [list [dict create name dc folder $folder deck "$deck\n"]]] 0]
    if {[dict get $job status] ne "ok"} {
        return [dict get $job message]
    }
    set channel [open [dict get $job log]]
    set log [read $channel]
    close $channel
    if {![regexp {midpoint_value\s+([-+0-9.eE]+)} $log -> midpoint]} {
        return "no midpoint in [dict get $job log]"
    }
    list [expr {abs([dict get $figures vth] - $midpoint) < 0.010}] \
         [expr {abs([dict get $figures vtl] - $midpoint) < 0.010}] \
         [expr {$midpoint > 0.4 && $midpoint < 0.8}]
} -result {1 1 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
