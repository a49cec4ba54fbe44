# ----------------------------------------------------------------------
# slope.test    edge counter, judging and the slow-slope bench
# ----------------------------------------------------------------------
# The simulations of library cells read the netlists that make lib
# extracts, and fail when they are missing or stale.

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

file mkdir [file join $root build tests]
set tmp [file join $root build tests slope.[pid]]
file delete -force $tmp
file mkdir $tmp

# a waveform of straight segments through POINTS {time share-of-VDD ...}
# at 1.2 V, sampled every nanosecond
proc wave {points} {
    set times {}
    set values {}
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] t0 s0 t1 s1
        for {set t $t0} {$t < $t1} {incr t} {
            lappend times [expr {$t * 1e-9}]
            lappend values [expr {1.2 * ($s0 + ($s1 - $s0) * ($t - $t0) / double($t1 - $t0))}]
        }
    }
    lassign [lrange $points end-1 end] t s
    lappend times [expr {$t * 1e-9}]
    lappend values [expr {1.2 * $s}]
    list $times $values
}

proc count {points} {
    lassign [wave $points] times values
    lmap edge [skelc::slope::edges $times $values 1.2] {lindex $edge 1}
}

proc extracted {cell} {
    global root
    set path [file join $root build extracted $cell.spice]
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

# ----------------------------------------------------------------------
# edge counter
# ----------------------------------------------------------------------
test slope-1.1 {a full rise and fall are two edges, timed at the far threshold} -body {
    lassign [wave {0 0 10 0 20 1 40 1 50 0 60 0}] times values
    lmap edge [skelc::slope::edges $times $values 1.2] {
        list [format %.1f [expr {[lindex $edge 0] * 1e9}]] [lindex $edge 1]
    }
} -result {{18.0 rise} {48.0 fall}}

test slope-1.2 {a glitch up to 79 % of VDD crosses 20 % only and is no edge} -body {
    count {0 0 10 0 20 0.79 30 0 40 0}
} -result {}

test slope-1.3 {a glitch up to 81 % of VDD is a rise and a fall} -body {
    count {0 0 10 0 20 0.81 30 0 40 0}
} -result {rise fall}

test slope-1.4 {a dip down to 21 % of VDD crosses 80 % only and is no edge} -body {
    count {0 1 10 1 20 0.21 30 1 40 1}
} -result {}

test slope-1.5 {a dip down to 19 % of VDD is a fall and a rise} -body {
    count {0 1 10 1 20 0.19 30 1 40 1}
} -result {fall rise}

test slope-1.6 {a net that wanders between the thresholds adds no edge} -body {
    count {0 0 10 0 20 0.9 30 0.3 40 0.7 50 0.25 60 0.85 70 0.1}
} -result {rise fall}

test slope-1.7 {a waveform that starts between the thresholds fails} -body {
    catch {count {0 0.5 10 1}} message
    set message
} -result {skelc: waveform starts at 0.6 V, between the edge thresholds}

test slope-1.8 {times and values of unequal length fail} -body {
    catch {skelc::slope::edges {0 1e-9 2e-9} {0 0} 1.2} message
    set message
} -result {skelc: 3 times against 2 values}

test slope-1.9 {a sample that is no number fails} -body {
    catch {skelc::slope::edges {0 1e-9 2e-9} {0 nan 1.2} 1.2} message
    set message
} -result {skelc: sample '1e-9 nan' is not a pair of numbers}

test slope-1.10 {time that runs back fails} -body {
    catch {skelc::slope::edges {0 2e-9 1e-9} {0 0 1.2} 1.2} message
    set message
} -result {skelc: time runs back from 2e-9 to 1e-9}

test slope-1.11 {a single sample fails} -body {
    catch {skelc::slope::edges {0} {0} 1.2} message
    set message
} -result {skelc: a waveform needs two samples or more}

# ----------------------------------------------------------------------
# extra and missing edges
# ----------------------------------------------------------------------
test slope-2.1 {the expected edges are neither extra nor missing} -body {
    skelc::slope::wrong {rise fall} {rise fall}
} -result {0 0}

test slope-2.2 {a pulse after the expected rise is two extra edges} -body {
    skelc::slope::wrong {rise fall rise} rise
} -result {2 0}

test slope-2.3 {no edge where a rise is due is one missing} -body {
    skelc::slope::wrong {} rise
} -result {0 1}

test slope-2.4 {a fall where a rise is due is one extra and one missing} -body {
    skelc::slope::wrong fall rise
} -result {1 1}

test slope-2.5 {an edge where none is due is extra} -body {
    skelc::slope::wrong rise {}
} -result {1 0}

test slope-2.6 {an edge on a window bound falls in the later window, one past the last in the last} -body {
    skelc::slope::window_edges {{0.5 rise} {1.0 fall} {1.5 rise} {9.0 fall}} {1.0 2.0}
} -result {rise {fall rise} fall}

# ----------------------------------------------------------------------
# judging written waveforms
# ----------------------------------------------------------------------
proc judge_case {name} {
    global cases
    set table [skelc::spice::read_table [file join $cases $name]]
    set result [skelc::slope::judge $table request 1.2]
    list [dict get $result extra] [dict get $result missing] \
        [dict get $result nets outq windows]
}

test slope-3.1 {the clean request case has no wrong edge} -body {
    judge_case slope_clean.txt
} -result {0 0 {{} rise fall}}

test slope-3.2 {outq rising again after its fall is one extra edge} -body {
    judge_case slope_extra.txt
} -result {1 0 {{} rise {fall rise}}}

test slope-3.3 {outq that never falls is one missing edge} -body {
    judge_case slope_missing.txt
} -result {0 1 {{} rise {}}}

test slope-3.4 {a garbled waveform table fails} -body {
    catch {judge_case slope_garbled.txt} message
    set message
} -match glob -result {skelc: simulation output *slope_garbled.txt, line 8: expected 7 numbers}

test slope-3.5 {a missing waveform table fails} -body {
    catch {judge_case slope_none.txt} message
    set message
} -match glob -result {skelc: no simulation output *slope_none.txt}

test slope-3.6 {a table without a judged net fails} -body {
    set table [skelc::spice::read_table [file join $cases slope_clean.txt]]
    dict unset table v(outq)
    catch {skelc::slope::judge $table request 1.2} message
    set message
} -result {skelc: the waveform table has no column v(outq)}

test slope-3.7 {a table that ends before the run does fails} -body {
    set table [skelc::spice::read_table [file join $cases slope_clean.txt]]
    dict for {name column} $table {
        dict set table $name [lrange $column 0 end-1]
    }
    catch {skelc::slope::judge $table request 1.2} message
    set message
} -result {skelc: the waveforms end at 1.150000000e-05 s, before the run does}

test slope-3.8 {an unknown case fails} -body {
    set table [skelc::spice::read_table [file join $cases slope_clean.txt]]
    catch {skelc::slope::judge $table sideways 1.2} message
    set message
} -result {skelc: unknown slope case 'sideways'}

# the first rows of a table, as a run stopped at its step limit leaves it
proc head {name rows} {
    global cases
    set table [skelc::spice::read_table [file join $cases $name]]
    dict for {column values} $table {
        dict set table $column [lrange $values 0 [expr {$rows - 1}]]
    }
    return $table
}

test slope-3.9 {a stopped run counts the extra edges it holds and no missing ones} -body {
    set result [skelc::slope::judge [head slope_extra.txt 15] request 1.2 1]
    list [dict get $result extra] [dict get $result missing]
} -result {1 0}

test slope-3.10 {a stopped run before the edges that are due counts none missing} -body {
    set result [skelc::slope::judge [head slope_clean.txt 3] request 1.2 1]
    list [dict get $result extra] [dict get $result missing]
} -result {0 0}

# ----------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------
proc deck_lines {cell ports behaviour case pattern} {
    set deck [skelc::slope::deck cell $cell ports $ports behaviour $behaviour case $case \
        vdd 1.2 header "* header" netlist cell.spice]
    lsearch -all -inline -glob [split $deck \n] $pattern
}

test slope-4.1 {a symmetric cell takes the request on A in both cases} -body {
    list [deck_lines c2wf_1 {A B Z VDD VSS} symmetric request xc*] \
         [deck_lines c2wf_1 {A B Z VDD VSS} symmetric acknowledge xc*]
} -result {{{xc1 inq neta netq vdd vss c2wf_1} {xc2 netq outa outq vdd vss c2wf_1}} {{xc1 inq neta netq vdd vss c2wf_1} {xc2 netq outa outq vdd vss c2wf_1}}}

test slope-4.2 {an asp cell takes the enable on A in the acknowledge case} -body {
    list [deck_lines c2asp_1 {A B Z VDD VSS} asp request xc1*] \
         [deck_lines c2asp_1 {A B Z VDD VSS} asp acknowledge xc1*]
} -result {{{xc1 inq neta netq vdd vss c2asp_1}} {{xc1 neta inq netq vdd vss c2asp_1}}}

test slope-4.3 {a reset cell starts from RESET_B low, the others from .ic} -body {
    list [deck_lines c2wfr_1 {A B RESET_B Z VDD VSS} reset request {[xv][cr]*}] \
         [deck_lines c2wfr_1 {A B RESET_B Z VDD VSS} reset request .ic*] \
         [deck_lines c2wf_1 {A B Z VDD VSS} symmetric request .ic*]
} -result {{{xc1 inq neta reset_b netq vdd vss c2wfr_1} {xc2 netq outa reset_b outq vdd vss c2wfr_1} {vreset reset_b 0 pwl(0 0 2e-07 0 2.01e-07 1.2)}} {} {{.ic v(netq)=0 v(outq)=0}}}

test slope-4.4 {the slow source ramps over 5 us in each direction} -body {
    list [deck_lines c2wf_1 {A B Z VDD VSS} symmetric request vinq*] \
         [deck_lines c2wf_1 {A B Z VDD VSS} symmetric acknowledge vouta*]
} -result {{{vinq inq 0 pwl(0 0 5e-07 0 5.5e-06 1.2 6.5e-06 1.2 1.15e-05 0)}} {{vouta outa 0 pwl(0 1.2 5e-07 1.2 5.5e-06 0 6.5e-06 0 1.15e-05 1.2)}}}

test slope-4.5 {a port the bench cannot drive fails} -body {
    catch {deck_lines c2wfs_1 {A B SET Z VDD VSS} symmetric request *} message
    set message
} -result {skelc: slope bench cannot connect port SET of c2wfs_1}

test slope-4.6 {a behaviour without wiring fails} -body {
    catch {deck_lines c2asn_1 {A B Z VDD VSS} asn request *} message
    set message
} -result {skelc: no slope wiring for behaviour 'asn' in case 'request'}

test slope-4.7 {run_cell refuses an unknown setting and a missing one} -body {
    catch {skelc::slope::run_cell cell c2wf_1 colour red} first
    catch {skelc::slope::run_cell cell c2wf_1 behaviour symmetric netlist x header x vdd 1.2} second
    list $first $second
} -result {{skelc: slope run_cell: unknown setting 'colour', should be one of cell, behaviour, netlist, header, vdd, folder} {skelc: slope run_cell: no setting 'folder'}}

# step_limits PATH -> {maximum-step step-limit} of the slope deck in PATH
proc step_limits {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^tran \S+ \S+ 0 (\S+)$} $text -> step] ||
        ![regexp -line {^stop after (\d+)$} $text -> steps]} {
        error "no tran line with a maximum step or no step limit in $path"
    }
    list $step $steps
}

test slope-4.8 {the step scale divides the maximum step and multiplies the step limit} -body {
    lmap scale {1 0.5 0.25} {
        set path [file join $tmp scale_$scale.sp]
        skelc::spice::write_file $path [skelc::slope::deck cell c2wf_1 ports {A B Z VDD VSS} \
            behaviour symmetric case request vdd 1.2 header "* header" netlist cell.spice \
            step_scale $scale]
        step_limits $path
    }
} -result {{5e-09 20000} {2.5e-09 40000} {1.25e-09 80000}}

# The stand-in ngspice collapses every Gear deck, so each case runs its
# fallback and fails, and the deck.sp left in its folder is the fallback.
test slope-4.9 {a collapsed time step runs again with half the step and twice the step limit} -body {
    set saved $skelc::spice::ngspice
    set skelc::spice::ngspice [file join $cases fake_ngspice.sh]
    try {
        catch {skelc::slope::run_cell cell c2wf_1 behaviour symmetric \
            netlist [file join $root schematic c2wf_1.spice] header "* models" vdd 1.2 \
            folder [file join $tmp fallback]} message
    } finally {
        set skelc::spice::ngspice $saved
    }
    list [string match "*Timestep too small*" $message] \
        [step_limits [file join $tmp fallback request deck.sp]] \
        [step_limits [file join $tmp fallback acknowledge deck.sp]]
} -result {1 {2.5e-09 40000} {2.5e-09 40000}}

# ----------------------------------------------------------------------
# simulations
# ----------------------------------------------------------------------
# The edge counts of c2wf_1 at tt 1.2 V follow from the handshake of
# the two cases. Request case: inq rises and falls once, and each of
# netq, ina, outq, neta and outa follows it once each way (12).
# Acknowledge case: the token enters C2 at once (netq rises and falls,
# outq rises, ina and inq fall and rise, neta falls), then outa falls
# (outq falls, neta rises, netq rises, ina and inq fall) and rises again
# (outq rises, neta falls, netq falls, ina and inq rise), 20 edges in all.
test slope-5.1 {c2wf_1 at tt 1.2 V: every net has the edges of the handshake} -body {
    set result [skelc::slope::run_cell cell c2wf_1 behaviour symmetric \
        netlist [extracted c2wf_1] header [skelc::spice::header tt] vdd 1.2 \
        folder [file join $tmp handshake]]
    set counts {}
    foreach case {request acknowledge} {
        set table [skelc::spice::read_table [file join $tmp handshake $case data.txt]]
        foreach net {inq ina netq neta outq outa} {
            lappend counts $case $net [llength [skelc::slope::edges \
                [dict get $table time] [dict get $table v($net)] 1.2]]
        }
    }
    list $counts [dict get $result wrong_edges]
} -result {{request inq 2 request ina 2 request netq 2 request neta 2 request outq 2 request outa 2 acknowledge inq 4 acknowledge ina 4 acknowledge netq 4 acknowledge neta 3 acknowledge outq 3 acknowledge outa 2} 0}

test slope-5.2 {a run past the step count fails and names its deck} -body {
    set saved $skelc::slope::max_steps
    set skelc::slope::max_steps 50
    try {
        catch {skelc::slope::run_cell cell c2wf_1 behaviour symmetric \
            netlist [extracted c2wf_1] header [skelc::spice::header tt] vdd 1.2 \
            folder [file join $tmp steps]} message
    } finally {
        set skelc::slope::max_steps $saved
    }
    set message
} -match glob -result {skelc: deck */deck.sp: stopped after 50 steps, with no extra edge so far}

# Without its keeper, Y floats while the inputs disagree, and C1, C2
# and N2 ring while inq or outa sits between the thresholds (section
# 4.2.4 of the thesis). Both runs reach their step limit.
test slope-5.5 {c2wf_1 without its keeper gives wrong edges in both cases at tt 1.2 V} -body {
    set result [skelc::slope::run_cell cell c2wf_1_keeperless behaviour symmetric \
        netlist [file join $cases c2wf_1_keeperless.spice] header [skelc::spice::header tt] \
        vdd 1.2 folder [file join $tmp keeperless]]
    puts "slope-5.5: wrong_edges [dict get $result wrong_edges]"
    lmap case {request acknowledge} {
        expr {[dict get $result cases $case extra] > 0}
    }
} -result {1 1}

# Without its pull-up stack Z rises once and never falls, and nothing
# switches that is not due. Request case: netq and outq rise on the
# first ramp and miss their falls on the second (2). Acknowledge case:
# netq rises at once and misses the fall, rise and fall that follow,
# and outq rises at once and misses its fall and rise (5).
test slope-5.6 {c2wf_1 without its pull-up stack: the missing edges are wrong edges} -body {
    set result [skelc::slope::run_cell cell c2wf_1_no_pullup behaviour symmetric \
        netlist [file join $cases c2wf_1_no_pullup.spice] header [skelc::spice::header tt] \
        vdd 1.2 folder [file join $tmp no_pullup]]
    set missing {}
    foreach case {request acknowledge} {
        foreach net {netq outq} {
            lappend missing $case $net [dict get $result cases $case nets $net missing]
        }
    }
    list $missing [dict get $result extra] [dict get $result missing] [dict get $result wrong_edges]
} -result {{request netq 1 request outq 1 acknowledge netq 3 acknowledge outq 2} 0 7 7}

# the bench as signoff runs it -> {exit-code output}
proc bench {cell netlist} {
    global root tmp
    set folder [file join $tmp bench [incr ::run]]
    file mkdir $folder
    set header [file join $folder header.spice]
    skelc::spice::write_file $header "[skelc::spice::header tt]\n"
    set saved [array get ::env]
    set ::env(SIGNOFF_VDD) 1.2
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_HEADER) $header
    try {
        set code 0
        if {[catch {exec [info nameofexecutable] [file join $root benches slope.tcl] $cell 2>@1} \
                out options]} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    list $code $out
}

test slope-5.3 {the bench exits 1 with no figure when ngspice fails} -body {
    lassign [bench c2wf_1 [file join $cases slope_broken.spice]] code out
    list $code [regexp {wrong_edges} $out] [regexp {deck .*deck.sp} $out]
} -result {1 0 1}

test slope-5.4 {the bench exits 1 with no figure for a netlist without the cell} -body {
    lassign [bench c2cv_1 [extracted c2wf_1]] code out
    list $code $out
} -match glob -result {1 {skelc: netlist * has no subcircuit c2cv_1*}}

cleanupTests
