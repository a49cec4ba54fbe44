# ----------------------------------------------------------------------
# threshold.test    threshold measurement, runner and result reader
# ----------------------------------------------------------------------
# The plateau tests and the thresholds table test read the netlists that
# make lib extracts, and fail when they are missing or stale.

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
set extracted_folder [file join $root build extracted]

proc c2wf {vdd_list args} {
    global schematic tmp
    skelc::threshold::run_cell cell c2wf_1 behaviour symmetric inputs {A B} \
        output Z netlist $schematic header [skelc::spice::header tt] \
        vdd_list $vdd_list folder [file join $tmp [incr ::run]] {*}$args
}

# the netlist that make lib extracted, which must be newer than the
# cell's schematic and layout
proc extracted {folder cell} {
    global root
    set path [file join $folder $cell.spice]
    if {![file readable $path]} {
        error "no extracted netlist $path; run make lib before the tests"
    }
    foreach source [list [file join $root schematic $cell.spice] \
            [file join $root build mag $cell.mag]] {
        if {![file exists $source] || [file mtime $source] > [file mtime $path]} {
            error "extracted netlist $path is older than $source or it is missing;\
                run make lib before the tests"
        }
    }
    return $path
}

# every cell with a vt bench in CONFIG, with the corners and supplies
# of its rows in LIMITS: a list of {cell corners supplies}
proc bench_points {config limits} {
    set channel [open $config]
    set text [read $channel]
    close $channel
    set cells {}
    foreach {line cell} [regexp -all -inline -line \
            {^\s*command\s*=\s*"tclsh benches/vt\.tcl\s+(\w+)"} $text] {
        lappend cells $cell
    }
    if {![llength $cells]} {
        error "no vt bench in $config"
    }

    set corners [skelc::liberty::corners $limits]
    set channel [open $limits]
    set text [read $channel]
    close $channel
    set points {}
    foreach cell $cells {
        set supplies {}
        foreach block [split [string map {"\[\[" "\x01"} $text] "\x01"] {
            if {![string match "spec\]\]*" $block]} continue
            if {![regexp -line "^\\s*figure\\s*=\\s*\"vt_$cell\\." $block]} continue
            if {![regexp {at\s*=\s*\{\s*vdd\s*=\s*\[([^\]]*)\]} $block -> list]} {
                error "a vt_$cell row of $limits has no supplies"
            }
            foreach vdd [regexp -all -inline {[0-9.]+} $list] {
                if {$vdd ni $supplies} {
                    lappend supplies $vdd
                }
            }
        }
        if {![llength $supplies]} {
            error "no row of $limits reads vt_$cell"
        }
        lappend points [list $cell $corners $supplies]
    }
    return $points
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

test threshold-1.4 {RESET_B asserts from every state that holds Z at 1 and releases where A and B are 1} -body {
    set out {}
    foreach row [skelc::threshold::plan reset {A B RESET_B} {RESET_B down}] {
        if {[dict get $row input] ne "RESET_B"} continue
        lappend out "[dict get $row direction] [dict get $row stored] [dict get $row enable] [dict get $row role]"
    }
    set out
} -result {{up 0 1 1 0 release} {down 1 0 1 1 asserting} {down 1 1 0 1 asserting} {down 1 1 1 1 asserting}}

test threshold-1.5 {SET asserts from every state that holds Z at 0 and releases where A and B are 0} -body {
    set out {}
    foreach row [skelc::threshold::plan set {A B SET} {SET up}] {
        if {[dict get $row input] ne "SET"} continue
        lappend out "[dict get $row direction] [dict get $row stored] [dict get $row enable] [dict get $row role]"
    }
    set out
} -result {{up 0 0 0 0 asserting} {up 0 0 1 0 asserting} {up 0 1 0 0 asserting} {down 1 0 0 1 release}}

test threshold-1.6 {the data inputs of a reset cell are measured on both edges} -body {
    lsort -unique [lmap row [skelc::threshold::plan reset {A B RESET_B} {RESET_B down}] {
        if {[dict get $row input] eq "RESET_B"} continue
        list [dict get $row input] [dict get $row direction] [dict get $row role]
    }]
} -result {{A down measured} {A up measured} {B down measured} {B up measured}}

test threshold-1.7 {an asserting edge of no input, or of no direction, is refused} -body {
    list [catch {skelc::threshold::plan reset {A B RESET_B} {CLEAR down}} one] $one \
        [catch {skelc::threshold::plan reset {A B RESET_B} {RESET_B low}} two] $two
} -result {1 {skelc: asserting edge 'CLEAR down' is not an input and up or down} 1 {skelc: asserting edge 'RESET_B low' is not an input and up or down}}

test threshold-1.8 {c2wfr names RESET_B falling as its asserting edge} -body {
    skelc::circuits::asserting c2wfr
} -result {RESET_B down}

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

proc role_result {input direction threshold role} {
    dict create input $input direction $direction threshold $threshold status ok role $role
}

test threshold-2.6 {release edges stay out of the gap and the one-edge figures, both orders} -body {
    set results [list [role_result A up 0.7 measured] [role_result A down 0.5 measured] \
        [role_result RESET_B down 0.30 asserting] [role_result RESET_B down 0.42 asserting] \
        [role_result RESET_B up 0.90 release] [role_result RESET_B up 0.66 release]]
    set out {}
    foreach order [list $results [lreverse $results]] {
        set figures [skelc::threshold::figures $order 1.2]
        lappend out [lmap name {gap_pct single_min_pct single_max_pct release_min_pct release_max_pct} {
            format %.1f [dict get $figures $name]
        }] [dict get $figures release_failed]
    }
    set out
} -result {{16.7 25.0 35.0 55.0 75.0} 0 {16.7 25.0 35.0 55.0 75.0} 0}

test threshold-2.7 {a release with no threshold is reported as failed} -body {
    set figures [skelc::threshold::figures [list [role_result RESET_B down 0.30 asserting] \
        [dict create input RESET_B direction up threshold "" status no_switch role release]] 1.2]
    list [dict get $figures release_failed] [dict exists $figures release_min_pct] \
        [format %.1f [dict get $figures single_min_pct]]
} -result {1 0 25.0}

test threshold-2.5 {a measurement that holds no threshold fails the gap} -body {
    set figures [skelc::threshold::figures [list \
        [result A up 0.66] [dict create input A direction down status no_switch]] 1.2]
    dict get $figures gap_pct
} -result -100.0

test threshold-2.8 {a failed measurement beside a good one on the same edge fails the gap} -body {
    set failed_down [dict create input A direction down status no_switch]
    set failed_up [dict create input A direction up status late]
    set out {}
    foreach results [list \
            [list [result A up 0.66] [result A down 0.54] $failed_down] \
            [list $failed_down [result A down 0.54] [result A up 0.66]] \
            [list [result A up 0.66] $failed_up [result A down 0.54]] \
            [list [result A down 0.54] $failed_up [result A up 0.66]]] {
        lappend out [dict get [skelc::threshold::figures $results 1.2] gap_pct]
    }
    set out
} -result {-100.0 -100.0 -100.0 -100.0}

test threshold-2.9 {the release thresholds of an input are given least, then greatest, both orders} -body {
    set results [list [role_result RESET_B down 0.30 asserting] \
        [role_result RESET_B up 0.90 release] [role_result RESET_B up 0.66 release]]
    lmap order [list $results [lreverse $results]] {
        dict get [skelc::threshold::figures $order 1.2] inputs RESET_B release
    }
} -result {{0.66 0.90} {0.66 0.90}}

# run_cell is replaced by a stand-in that returns the figures of
# ::canned, so the table is printed without a simulation.
test threshold-2.10 {the thresholds table prints the release of RESET_B least to greatest, both orders} -body {
    extracted $extracted_folder c2wfr_1
    set results [list [role_result A up 0.70 measured] [role_result A down 0.50 measured] \
        [role_result B up 0.70 measured] [role_result B down 0.50 measured] \
        [role_result RESET_B down 0.30 asserting] \
        [role_result RESET_B up 0.90 release] [role_result RESET_B up 0.66 release]]
    rename skelc::threshold::run_cell saved_run_cell
    proc skelc::threshold::run_cell {args} {
        list [dict create vdd 1.2 ramp 10e-6 results $::canned \
            figures [skelc::threshold::figures $::canned 1.2]]
    }
    try {
        foreach ::canned [list $results [lreverse $results]] {
            skelc::thresholds c2wfr_1 -vdd 1.2 -corner tt
        }
    } finally {
        rename skelc::threshold::run_cell {}
        rename saved_run_cell skelc::threshold::run_cell
    }
} -match regexp -output {RESET_B +1\.20 +0\.3000 V +- +- +0\.6600 to 0\.9000 V\n.*RESET_B +1\.20 +0\.3000 V +- +- +0\.6600 to 0\.9000 V\n}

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

test threshold-4.10 {a fatal error or an aborted simulation on its own voids the run} -body {
    list [skelc::spice::log_problem "Circuit: deck\nFatal error: unknown model sg13_xx\nngspice-45 done"] \
        [skelc::spice::log_problem "Circuit: deck\ntran simulation(s) aborted\nngspice-45 done"] \
        [skelc::spice::log_problem "Circuit: deck\nngspice-45 done"]
} -result {{Fatal error: unknown model sg13_xx} {tran simulation(s) aborted} {}}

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
    foreach {deck fallbacks} $decks {
        set job [dict create name job[incr index] folder [file join $tmp fake $index] deck $deck]
        if {[llength $fallbacks]} {
            dict set job fallbacks $fallbacks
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
    fake_run [fake_jobs {".option method=gear" {".option method=trap"}
                         ".option method=trap" {}}]
} -result {ok 2 ok 1}

test threshold-4.7 {a collapsed time step with no fallback is an error} -body {
    fake_run [fake_jobs {".option method=gear" {}}]
} -result {error 1}

test threshold-4.8 {a fallback that collapses too is an error} -body {
    fake_run [fake_jobs {".option method=gear" {".option method=gear"}}]
} -result {error 2}

test threshold-4.8.1 {fallbacks are tried in turn until one runs} -body {
    fake_run [fake_jobs {".option method=gear" {".option method=gear" ".option method=trap"}
                         ".option method=gear" {".option method=gear" ".option method=gear"}}]
} -result {ok 3 error 3}

test threshold-4.8.2 {a threshold job falls back to trapezoidal, then to tight Gear steps} -body {
    set row [lindex [skelc::threshold::plan [dict get $skelc::threshold::behaviours c2wf] {A B}] 0]
    set settings [list cell c2wf_1 ports {A B Z VDD VSS} inputs {A B} output Z vdd 1.2 \
        header "" netlist /none row $row ramp 1e-6]
    set decks [lmap method {gear trap gear_tight} {
        lsearch -inline [split [skelc::threshold::deck {*}$settings method $method] \n] .option*
    }]
    list {*}$decks [catch {skelc::threshold::deck {*}$settings method euler} message] $message
} -result {{.option method=gear} {.option method=trap reltol=1e-4} {.option method=gear reltol=1e-4} 1 {skelc: unknown integration method 'euler'}}

test threshold-4.9 {an ngspice that exits non-zero with a clean log is an error naming its deck} -body {
    fake_run [fake_jobs {".option method=trap" ""}] exit_ngspice.sh {status message}
} -match glob -result {error {deck */fake/1/deck.sp: ngspice exited with an error: *}}

# ----------------------------------------------------------------------
# simulations
# ----------------------------------------------------------------------
# one case per cell with a vt bench, so that a cell not drawn yet fails
# its own case only
if {[catch {bench_points [file join $root signoff skelc.toml] \
        [file join $root signoff skelc.limits.toml]} points]} {
    test threshold-5.1 {the vt benches and their rows are read} -body {
        error $points
    }
    set points {}
}
foreach point $points {
    lassign $point cell corners supplies
    # every plan row at every corner and supply
    lassign [skelc::cell_parts $cell] function
    set expected [expr {[llength [skelc::threshold::plan [dict get $skelc::threshold::behaviours $function] \
        [dict get [skelc::circuits::info_of $function] inputs]]] * [dict size $corners] * [llength $supplies]}]
    test threshold-5.1.$cell "doubling the ramp moves no threshold of $cell by 2 mV" -body {
        set netlist [extracted $extracted_folder $cell]
        lassign [skelc::cell_parts $cell] function
        set info [skelc::circuits::info_of $function]
        set inputs [dict get $info inputs]
        set count 0
        set misses {}
        dict for {corner data} $corners {
            set settings [list cell $cell inputs $inputs output [dict get $info output] \
                behaviour [dict get $skelc::threshold::behaviours $function] \
                netlist $netlist vdd_list $supplies \
                header [skelc::spice::models [dict get $data process] [dict get $data temp]]]
            set short [skelc::threshold::run_cell {*}$settings \
                folder [file join $tmp plateau [incr ::run]]]
            set long [skelc::threshold::run_cell {*}$settings ramp_scale 2 \
                folder [file join $tmp plateau [incr ::run]]]
            set check [skelc::threshold::compare $inputs $short $long 0.002]
            foreach entry $short {
                incr count [llength [dict get $entry results]]
            }
            foreach miss [dict get $check misses] {
                lappend misses "$corner $miss"
            }
            if {[dict get $check worst] ne ""} {
                puts [format "threshold-5.1: %s %s: largest move %.2f mV, %s" $cell $corner \
                    [expr {[dict get $check worst] * 1e3}] [dict get $check at]]
            }
        }
        list $count $misses
    } -result [list $expected {}]
}

test threshold-5.2 {Z that flips before the ramp is a failure, not a threshold} -body {
    set runs [skelc::threshold::run_cell cell flip_early behaviour symmetric inputs {A B} \
        output Z netlist [file join $cases flip_early.spice] \
        header [skelc::spice::header tt] vdd_list 1.2 folder [file join $tmp flip]]
    set flip_run [lindex $runs 0]
    set falls {}
    foreach result [dict get $flip_run results] {
        if {[dict get $result direction] eq "down"} {
            lappend falls [dict get $result status]
        }
    }
    list $falls [dict get $flip_run figures gap_pct]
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

# Kept on its own, because a 5 us ramp moved VTH of A by 2.5 mV when
# doubled at this point.
test threshold-5.4 {c2cv_1 at tt 0.8 V: doubling the ramp moves A by less than 2 mV} -body {
    set settings [list cell c2cv_1 behaviour symmetric inputs {A B} output Z \
        netlist [extracted $extracted_folder c2cv_1] header [skelc::spice::header tt] \
        vdd_list 0.8 measured A]
    set short [skelc::threshold::run_cell {*}$settings folder [file join $tmp cv [incr ::run]]]
    set long [skelc::threshold::run_cell {*}$settings ramp_scale 2 \
        folder [file join $tmp cv [incr ::run]]]
    set check [skelc::threshold::compare {A B} $short $long 0.002]
    puts [format "threshold-5.4: largest move %.2f mV, %s" \
        [expr {[dict get $check worst] * 1e3}] [dict get $check at]]
    list [llength [dict get [lindex $short 0] results]] [dict get $check misses]
} -result {2 {}}

# DC sweep of the measured input of ROW with the other inputs at their
# enabling levels. A .nodeset on Z starts it in the held state, and the
# sweep follows that state to its end, where Z jumps.
proc dc_threshold {cell netlist header inputs output vdd row folder} {
    set lines [list "* $cell DC sweep along the held state" $header \
        ".include $netlist" ".include [skelc::spice::kit_cells]" \
        "vdd vdd 0 $vdd" "vss vss 0 0"]
    foreach name $inputs level [dict get $row enable] {
        set net [string tolower $name]
        set start [expr {$level * $vdd}]
        lappend lines "v$net $net 0 $start"
        if {$name eq [dict get $row input]} {
            set swept $net
            set from $start
            set to [expr {(1 - $level) * $vdd}]
        }
    }
    set nets {}
    foreach port [skelc::spice::subckt_ports $netlist $cell] {
        switch -- [string toupper $port] {
            VDD     { lappend nets vdd }
            VSS     { lappend nets vss }
            default { lappend nets [string tolower $port] }
        }
    }
    set out [string tolower $output]
    set step [expr {$to > $from ? 0.0002 : -0.0002}]
    lappend lines "xdut [join $nets] $cell" "xload load $out vdd vss sg13g2_inv_1" \
        ".nodeset v($out)=[expr {[dict get $row stored] * $vdd}]" \
        ".control" "dc v$swept $from $to $step" \
        "meas dc threshold find v($swept) when v($out)=[expr {$vdd / 2.0}]" \
        "echo threshold_value \$&threshold" "quit" ".endc" ".end"

    set job [lindex [skelc::spice::run [list [dict create name dc folder $folder \
        deck "[join $lines \n]\n"]]] 0]
    if {[dict get $job status] ne "ok"} {
        error [dict get $job message]
    }
    set channel [open [dict get $job log]]
    set log [read $channel]
    close $channel
    if {![regexp {threshold_value\s+([-+0-9.eE]+)} $log -> value]} {
        error "no DC threshold in [dict get $job log]"
    }
    return $value
}

test threshold-5.5 {c2cv_1 at tt 0.8 V: A lies within 2 mV of a DC sweep along the held state} -body {
    set netlist [extracted $extracted_folder c2cv_1]
    set header [skelc::spice::header tt]
    set runs [skelc::threshold::run_cell cell c2cv_1 behaviour symmetric inputs {A B} \
        output Z netlist $netlist header $header vdd_list 0.8 measured A \
        folder [file join $tmp dc [incr ::run]]]
    set swept {}
    foreach result [dict get [lindex $runs 0] results] {
        set value [dc_threshold c2cv_1 $netlist $header {A B} Z 0.8 $result \
            [file join $tmp dc [incr ::run]]]
        puts [format "threshold-5.5: %s: ramp %.4f V, DC sweep %.4f V" \
            [skelc::threshold::label {A B} $result] [dict get $result threshold] $value]
        lappend swept [dict replace $result threshold $value]
    }
    set check [skelc::threshold::compare {A B} $runs \
        [list [dict replace [lindex $runs 0] results $swept]] 0.002]
    list [llength $swept] [dict get $check misses]
} -result {2 {}}

# problems that stop a keeperless cell from showing a swapped edge: a
# measurement without a threshold, or a gap of -20 % of VDD or more
proc not_swapped {runs} {
    set out {}
    foreach run $runs {
        foreach result [dict get $run results] {
            if {[dict get $result status] ne "ok"} {
                lappend out "[dict get $run vdd] V: [dict get $result status]"
            }
        }
        set gap [dict get $run figures gap_pct]
        if {$gap >= -20.0} {
            lappend out [format "%s V: gap %.2f %%" [dict get $run vdd] $gap]
        }
    }
    return $out
}

test threshold-5.6 {c2wf_1 without its keeper has a gap below -20 % at tt 1.2 V} -body {
    set runs [skelc::threshold::run_cell cell c2wf_1_keeperless behaviour symmetric \
        inputs {A B} output Z netlist [file join $cases c2wf_1_keeperless.spice] \
        header [skelc::spice::header tt] vdd_list 1.2 folder [file join $tmp keeperless]]
    puts [format "threshold-5.6: gap %.1f %% of VDD" [dict get [lindex $runs 0] figures gap_pct]]
    not_swapped $runs
} -result {}

# ----------------------------------------------------------------------
# ramp rule
# ----------------------------------------------------------------------
test threshold-6.1 {the ramp doubles for every 0.2 V below 1.2 V} -body {
    lmap vdd {1.2 1.0 0.8} {
        format %.2f [expr {[skelc::threshold::ramp_time $vdd] * 1e6}]
    }
} -result {10.00 20.00 40.00}

test threshold-6.2 {a supply just below 0.6 V has no ramp} -body {
    catch {skelc::threshold::ramp_time 0.599} message
    set message
} -result {skelc: supply '0.599' is outside 0.6 to 1.5 V}

test threshold-6.3 {the deck steps the ramp in 2500 steps at every supply} -body {
    set row [lindex [skelc::threshold::plan symmetric {A B}] 0]
    lmap vdd {1.2 0.8} {
        set ramp [skelc::threshold::ramp_time $vdd]
        set deck [skelc::threshold::deck cell c2wf_1 ports {A B Z VDD VSS} inputs {A B} \
            output Z vdd $vdd header "* models" netlist none.spice row $row ramp $ramp]
        regexp -line {^tran \S+ \S+ 0 (\S+)$} $deck -> step
        format %.1f [expr {$ramp / $step}]
    }
} -result {2500.0 2500.0}

test threshold-6.4 {run_cell refuses a setting it does not know} -body {
    catch {c2wf {1.2} ramp 10e-6} message
    set message
} -match glob -result {skelc: run_cell: unknown setting 'ramp', *}

# ----------------------------------------------------------------------
# comparing two runs: cases just past each limit
# ----------------------------------------------------------------------
proc measured {input direction threshold} {
    set enable [expr {$input eq "A" ? {0 1} : {1 0}}]
    if {$threshold eq ""} {
        return [dict create input $input direction $direction enable $enable status no_switch]
    }
    dict create input $input direction $direction enable $enable status ok threshold $threshold
}

proc supply {vdd args} {
    dict create vdd $vdd results $args
}

test threshold-7.1 {a threshold that moves by 1.99 mV passes} -body {
    set check [skelc::threshold::compare {A B} [list [supply 0.8 [measured A up 0.40000]]] \
        [list [supply 0.8 [measured A up 0.40199]]] 0.002]
    list [format %.2f [expr {[dict get $check worst] * 1e3}]] [dict get $check misses]
} -result {1.99 {}}

test threshold-7.2 {a threshold that moves by 2.01 mV is a miss} -body {
    set check [skelc::threshold::compare {A B} [list [supply 0.8 [measured A up 0.40000]]] \
        [list [supply 0.8 [measured A up 0.39799]]] 0.002]
    dict get $check misses
} -result {{0.8 V A up (B=1): moved 2.01 mV}}

test threshold-7.3 {the largest move is found in both orders} -body {
    set first [list [supply 1.2 [measured A up 0.600] [measured B up 0.700]]]
    set second [list [supply 1.2 [measured A up 0.601] [measured B up 0.7015]]]
    set one [skelc::threshold::compare {A B} $first $second 0.002]
    set first [list [supply 1.2 [measured B up 0.700] [measured A up 0.600]]]
    set second [list [supply 1.2 [measured B up 0.7015] [measured A up 0.601]]]
    set two [skelc::threshold::compare {A B} $first $second 0.002]
    lmap check [list $one $two] {
        list [format %.2f [expr {[dict get $check worst] * 1e3}]] [dict get $check at]
    }
} -result {{1.50 {1.2 V B up (A=1)}} {1.50 {1.2 V B up (A=1)}}}

test threshold-7.4 {a measurement without a threshold in either run is a miss} -body {
    set check [skelc::threshold::compare {A B} [list [supply 0.8 [measured A up 0.4]]] \
        [list [supply 0.8 [measured A up ""]]] 0.002]
    list [dict get $check worst] [dict get $check misses]
} -result {{} {{0.8 V A up (B=1): ok and no_switch}}}

test threshold-7.5 {runs of different supplies are refused} -body {
    catch {skelc::threshold::compare {A B} [list [supply 0.8 [measured A up 0.4]]] \
        [list [supply 1.0 [measured A up 0.4]]] 0.002} message
    set message
} -result {skelc: compare: 0.8 V against 1.0 V}

test threshold-7.6 {runs of different measurements are refused} -body {
    catch {skelc::threshold::compare {A B} [list [supply 0.8 [measured A up 0.4]]] \
        [list [supply 0.8 [measured B up 0.4]]] 0.002} message
    set message
} -result {skelc: compare: 0.8 V A up (B=1) against B up (A=1)}

# ----------------------------------------------------------------------
# keeperless check and bench points: limits and missing input
# ----------------------------------------------------------------------
proc keeperless_run {vtl} {
    set results [list [result A up 0.48] [result A down $vtl]]
    list [dict create vdd 1.2 results $results \
        figures [skelc::threshold::figures $results 1.2]]
}

test threshold-7.7 {a gap of -20.01 % shows the swapped edge} -body {
    not_swapped [keeperless_run 0.72012]
} -result {}

test threshold-7.8 {a gap of -19.99 % does not} -body {
    not_swapped [keeperless_run 0.71988]
} -result {{1.2 V: gap -19.99 %}}

test threshold-7.9 {a measurement without a threshold does not, whatever the gap} -body {
    set results [list [result A up 0.48] [dict create input A direction down status no_switch]]
    not_swapped [list [dict create vdd 1.2 results $results \
        figures [skelc::threshold::figures $results 1.2]]]
} -result {{1.2 V: no_switch}}

test threshold-7.10 {a missing extracted netlist fails and names make lib} -body {
    catch {extracted $tmp c2cv_1} message
    set message
} -match glob -result {no extracted netlist */c2cv_1.spice; run make lib before the tests}

test threshold-7.11 {an extracted netlist older than its schematic fails} -body {
    set folder [file join $tmp stale]
    file mkdir $folder
    set path [file join $folder c2cv_1.spice]
    set channel [open $path w]
    puts $channel "* stands in for an extracted netlist"
    close $channel
    file mtime $path [expr {[file mtime [file join $root schematic c2cv_1.spice]] - 1}]
    catch {extracted $folder c2cv_1} message
    set message
} -match glob -result {extracted netlist */stale/c2cv_1.spice is older than */schematic/c2cv_1.spice *}

test threshold-7.12 {a configuration without a vt bench fails} -body {
    catch {bench_points [file join $cases skelc_no_cells.toml] \
        [file join $root signoff skelc.limits.toml]} message
    set message
} -match glob -result {no vt bench in *skelc_no_cells.toml}

test threshold-7.13 {the benches run at tt and ss and at 1.2, 1.0 and 0.8 V} -body {
    lmap point [bench_points [file join $root signoff skelc.toml] \
        [file join $root signoff skelc.limits.toml]] {
        lassign $point cell corners supplies
        list $cell [dict keys $corners] $supplies
    }
} -result {{c2wf_1 {tt ss} {1.2 1.0 0.8}} {c2cv_1 {tt ss} {1.2 1.0 0.8}} {c2asp_1 {tt ss} {1.2 1.0 0.8}} {c2wfr_1 {tt ss} {1.2 1.0 0.8}} {c2wf_2 {tt ss} {1.2 1.0 0.8}}}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
