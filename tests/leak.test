# ----------------------------------------------------------------------
# leak.test    leakage bench, skelc::leak and the kit latch check
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require skelc

file mkdir [file join $root build tests]
set tmp [file join $root build tests leak.[pid]]
file delete -force $tmp
file mkdir $tmp

set kit_lib [file join [file dirname [file dirname [skelc::spice::kit_cells]]] lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]
set tclsh [info nameofexecutable]

# ----------------------------------------------------------------------
# options
# ----------------------------------------------------------------------
test leak-1.1 {every corner word} -body {
    lmap word {typical slow fast tt ss ff sf fs} {skelc::spice::process_of $word}
} -result {tt ss ff tt ss ff sf fs}

test leak-1.2 {a bad corner is refused with the accepted words} -body {
    catch {skelc::spice::process_of nominal} message
    set message
} -result {skelc: unknown corner 'nominal', should be one of typical, slow, fast, tt, ss, ff, sf, fs}

test leak-1.3 {every temperature word and numbers at both ends} -body {
    lmap word {cold room hot -40 125 85 -12.5} {skelc::spice::temp_of $word}
} -result {-40 25 125 -40 125 85 -12.5}

test leak-1.4 {a temperature just below the range is refused} -body {
    catch {skelc::spice::temp_of -40.5} message
    set message
} -result {skelc: temperature -40.5 C is out of range, should be cold, room, hot or a number from -40 to 125 C}

test leak-1.5 {a temperature just above the range is refused} -body {
    catch {skelc::spice::temp_of 125.5} message
    set message
} -match glob -result {skelc: temperature 125.5 C is out of range, should be cold, room, hot or a number*}

test leak-1.6 {a bad temperature word is refused with the accepted ones} -body {
    list [catch {skelc::spice::temp_of warm} message] $message \
        [catch {skelc::spice::temp_of nan}] [catch {skelc::spice::temp_of ""}]
} -result {1 {skelc: unknown temperature 'warm', should be cold, room, hot or a number from -40 to 125 C} 1 1}

# ----------------------------------------------------------------------
# held states
# ----------------------------------------------------------------------
proc walks {states} {
    lmap state $states {
        list [dict get $state vector] [dict get $state z] [dict get $state walk]
    }
}

test leak-2.1 {a kit latch is walked open, closed, then to its D} -body {
    walks [skelc::leakage::latch_states {D GATE RESET_B}]
} -result {{{0 0 1} 0 {{0 1 1} {0 0 1} {0 0 1}}} {{0 0 1} 1 {{1 1 1} {1 0 1} {0 0 1}}} {{1 0 1} 0 {{0 1 1} {0 0 1} {1 0 1}}} {{1 0 1} 1 {{1 1 1} {1 0 1} {1 0 1}}}}

test leak-2.2 {a latch without GATE fails} -body {
    catch {skelc::leakage::latch_states {D RESET_B}} message
    set message
} -result {skelc: a kit latch needs input GATE, not only D, RESET_B}

test leak-2.3 {every order of a two-input step} -body {
    skelc::charac::step_orders {0 0 1} {1 1 1}
} -result {{0 0 1} {1 0 1} {0 1 1} {1 1 1}}

# From A=1 B=0, the step to A=0 B=1 of c2asn can pass A=B=0, which
# clears Z, so that state is walked through A=B=1.
test leak-2.4 {a step that could lose Z is walked one input at a time} -body {
    walks [skelc::charac::held_states asn {A B}]
} -result {{{0 0} 0 {{0 0} {0 0}}} {{0 1} 0 {{0 0} {0 1}}} {{0 1} 1 {{1 1} {0 1}}} {{1 0} 1 {{1 0} {1 0}}} {{1 1} 1 {{1 0} {1 1}}}}

test leak-2.5 {a safe step of c2wfr is kept whole} -body {
    set out {}
    foreach state [skelc::charac::held_states reset {A B RESET_B}] {
        if {[dict get $state vector] eq {1 1 0}} {
            lappend out [dict get $state walk]
        }
    }
    set out
} -result {{{0 0 0} {1 1 0}}}

test leak-2.6 {the walk is written as edges spaced by the walk step} -body {
    skelc::charac::walk_wave {{0 1 1} {0 0 1} {1 0 1}} 1 1.2
} -result {0 1.2 0.5n 1.2 0.6n 0.0 5.5n 0.0 5.6n 0.0}

# ----------------------------------------------------------------------
# reading a held state
# ----------------------------------------------------------------------
# One state, A=1 B=0 with Z=1, held 10 ns and read over the last 2 ns.
# The supply draws SUPPLY (A) up to 8 ns and LAST after, A draws 10 pA,
# and Z ends at FINAL.
set short_hold {settle 10 average 2 step 1}
set held_state [dict create vector {1 0} z 1 start {1 1} walk {{1 1} {1 0}}]

proc held_table {supply last final {end 10}} {
    set time {}
    foreach t [list 0 6 7.9999 8.0001 $end] {
        lappend time [expr {$t * 1e-9}]
    }
    dict create time $time \
        i(vdd1) [list [expr {-$supply}] [expr {-$supply}] [expr {-$supply}] [expr {-$last}] [expr {-$last}]] \
        i(va1) {-1e-11 -1e-11 -1e-11 -1e-11 -1e-11} \
        v(z1) [list 1.2 1.2 1.2 $final $final]
}

proc held {args} {
    global held_state short_hold
    skelc::charac::state_currents [held_table {*}$args] [list $held_state] 1.2 {A B} $short_hold
}

test leak-3.1 {supply and input currents are read apart} -body {
    lassign [lindex [held 1e-10 1e-10 1.2] 0] supply input total
    list [format %.4g $supply] [format %.4g $input] [format %.4g $total]
} -result {1e-10 1e-11 1.1e-10}

# The sum is 110 pA before and the drift is taken against the last
# part, so 1.0999 pA more is 0.99 % and 1.1223 pA more is 1.01 %.
test leak-3.2 {a current 0.99 % above the part before is settled} -body {
    llength [held 1e-10 1.010999e-10 1.2]
} -result 1

test leak-3.3 {a current 1.01 % above the part before fails} -body {
    catch {held 1e-10 1.011223e-10 1.2} message
    set message
} -match glob -result {skelc: held state 1 0 with Z=1 had not settled: 110 pA, then 111.1 pA*}

test leak-3.4 {a current 1.02 % below the part before fails} -body {
    catch {held 1.011223e-10 1e-10 1.2} message
    set message
} -match glob -result {skelc: held state 1 0 with Z=1 had not settled*}

test leak-3.5 {Z 9 % of VDD off its level is read} -body {
    llength [held 1e-10 1e-10 1.092]
} -result 1

test leak-3.6 {Z 11 % of VDD off its level fails} -body {
    catch {held 1e-10 1e-10 1.068} message
    set message
} -match glob -result {skelc: held state 1 0 with Z=1 settled at Z=1.068 V}

test leak-3.7 {a run that ends before the hold does fails} -body {
    catch {held 1e-10 1e-10 1.2 9.9} message
    set message
} -match glob -result {skelc: leakage run ended at *}

test leak-3.8 {a table without the current of an input held high fails} -body {
    set table [held_table 1e-10 1e-10 1.2]
    dict unset table i(va1)
    catch {skelc::charac::state_currents $table [list $held_state] 1.2 {A B} $short_hold} message
    set message
} -result {skelc: the simulation output has no column i(va1)}

# a finished job whose data.txt holds TABLE
proc finished_job {name table} {
    global tmp short_hold
    set folder [file join $tmp $name]
    file mkdir $folder
    set lines [list [join [dict keys $table]]]
    set columns [dict values $table]
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        lappend lines [join [lmap column $columns {lindex $column $row}]]
    }
    skelc::spice::write_file [file join $folder data.txt] "[join $lines \n]\n"
    dict create name $name folder $folder status ok message "" hold $short_hold
}

test leak-3.9 {a finished job gives one row per state in pW} -body {
    set job [finished_job positive [held_table 1e-10 1e-10 1.2]]
    set row [lindex [skelc::charac::leak_result $job [list $held_state] 1.2 {A B}] 0]
    list [dict get $row vector] [dict get $row z] [format %.2f [dict get $row power]]
} -result {{1 0} 1 132.00}

test leak-3.10 {a state that feeds power back fails} -body {
    set job [finished_job negative [held_table -2e-11 -2e-11 1.2]]
    catch {skelc::charac::leak_result $job [list $held_state] 1.2 {A B}} message
    set message
} -match glob -result {skelc: held state 1 0 with Z=1 draws -12 pW, in *data.txt}

test leak-3.11 {a data file cut inside a line fails} -body {
    set job [finished_job garbled [held_table 1e-10 1e-10 1.2]]
    file copy -force [file join $cases leak_garbled.txt] [file join [dict get $job folder] data.txt]
    catch {skelc::charac::leak_result $job [list $held_state] 1.2 {A B}} message
    set message
} -match glob -result {skelc: simulation output *data.txt, line 3: expected 4 numbers}

test leak-3.12 {a failed job fails with its message} -body {
    set job [dict create name failed folder $tmp status error message "deck x: Timestep too small"]
    catch {skelc::charac::leak_result $job [list $held_state] 1.2 {A B}} message
    set message
} -result {skelc: deck x: Timestep too small}

# ----------------------------------------------------------------------
# worst state and ratio
# ----------------------------------------------------------------------
proc rows {args} {
    lmap power $args {dict create vector {0 0} z 0 supply 0 input 0 power $power}
}

test leak-4.1 {the worst state is the greatest, greatest first} -body {
    dict get [skelc::leakage::worst [rows 30.5 12 30.4]] power
} -result 30.5

test leak-4.2 {the worst state is the greatest, greatest last} -body {
    dict get [skelc::leakage::worst [rows 30.4 12 30.5]] power
} -result 30.5

test leak-4.3 {no state fails} -body {
    catch {skelc::leakage::worst {}} message
    set message
} -result {skelc: no held state to take the worst of}

test leak-4.4 {the ratio is the cell's worst over the worst of sg13g2_dlhrq_1} -body {
    set figures [skelc::leakage::figures [list [list c2wf_1 {A B} Z [rows 100 145]] \
        [list sg13g2_dlhrq_1 {D GATE RESET_B} Q [rows 400 290]] \
        [list sg13g2_dlhq_1 {D GATE} Q [rows 600 10]]]]
    list [dict get $figures c2wf_1] [dict get $figures sg13g2_dlhrq_1] \
        [dict get $figures sg13g2_dlhq_1] [dict get $figures ratio]
} -result {145 400 600 0.3625}

test leak-4.5 {a latch without leakage fails} -body {
    catch {skelc::leakage::figures [list [list c2wf_1 {A B} Z [rows 100]] \
        [list sg13g2_dlhrq_1 {D GATE RESET_B} Q [rows 0]]]} message
    set message
} -result {skelc: sg13g2_dlhrq_1 leaks 0 pW, which no run can give}

test leak-4.6 {a run without sg13g2_dlhrq_1 fails} -body {
    catch {skelc::leakage::figures [list [list c2wf_1 {A B} Z [rows 100]]]} message
    set message
} -result {skelc: no result for sg13g2_dlhrq_1}

# ----------------------------------------------------------------------
# the kit's latches against the kit's typical Liberty
# ----------------------------------------------------------------------
# One bench run at tt, 25 C and 1.2 V is shared by the tests below, with
# sg13g2_inv_1 from the kit's netlist as the cell, so no build is needed.
set kit_run_folder [file join $tmp kit]
if {[catch {skelc::leakage::run cell sg13g2_inv_1 behaviour inverter inputs A output Y \
        netlist [skelc::spice::kit_cells] header [skelc::spice::header tt] vdd 1.2 \
        folder $kit_run_folder} kit_results]} {
    set kit_error $kit_results
}

proc kit_run {} {
    global kit_results kit_error
    if {[info exists kit_error]} {
        error "the bench failed on the kit's cells: $kit_error"
    }
    return $kit_results
}

# rows of one cell in the run: {D Q} -> power
proc latch_powers {cell} {
    foreach result [kit_run] {
        lassign $result name pins pin rows
        if {$name ne $cell} continue
        set powers [dict create]
        foreach row $rows {
            dict set powers [list [lindex [dict get $row vector] 0] [dict get $row z]] \
                [dict get $row power]
        }
        return $powers
    }
    error "no result for $cell"
}

# The kit's held-state leakage of CELL (GATE low, RESET_B high where it
# exists): {D Q} -> pW. The kit writes its conditions with & or *.
proc kit_leakage {cell} {
    global kit_lib
    set channel [open $kit_lib]
    set text [read $channel]
    close $channel
    set start [string first "cell ($cell)" $text]
    set end [string first "pin (" $text $start]
    if {$start < 0 || $end < 0} {
        error "the kit's Liberty has no cell $cell"
    }
    set found [dict create]
    foreach {all value when} [regexp -all -inline \
            {value : ([0-9.]+);\s*when : "([^"]+)"} [string range $text $start $end]] {
        set levels [dict create RESET_B 1]
        foreach term [split $when {&*}] {
            set term [string trim $term]
            if {[string index $term 0] eq "!"} {
                dict set levels [string range $term 1 end] 0
            } else {
                dict set levels $term 1
            }
        }
        if {[dict get $levels GATE] || ![dict get $levels RESET_B]} continue
        dict set found [list [dict get $levels D] [dict get $levels Q]] $value
    }
    if {[dict size $found] != 4} {
        error "the kit's Liberty gives [dict size $found] held states of $cell, not 4"
    }
    return $found
}

proc within {mine kit factor} {
    expr {$mine / $kit < $factor && $kit / $mine < $factor}
}

test leak-5.1 {the kit's Liberty holds four held states of each latch} -body {
    list [lsort [dict keys [kit_leakage sg13g2_dlhrq_1]]] [lsort [dict keys [kit_leakage sg13g2_dlhq_1]]]
} -result {{{0 0} {0 1} {1 0} {1 1}} {{0 0} {0 1} {1 0} {1 1}}}

test leak-5.2 {sg13g2_dlhrq_1: worst held state against the kit's, within 1.35} -body {
    set mine [tcl::mathfunc::max {*}[dict values [latch_powers sg13g2_dlhrq_1]]]
    set kit [tcl::mathfunc::max {*}[dict values [kit_leakage sg13g2_dlhrq_1]]]
    within $mine $kit 1.35
} -result 1

test leak-5.3 {sg13g2_dlhrq_1 and sg13g2_dlhq_1: every held state against the kit's, within 1.35} -body {
    set out {}
    foreach cell {sg13g2_dlhrq_1 sg13g2_dlhq_1} {
        set kit [kit_leakage $cell]
        dict for {state power} [latch_powers $cell] {
            lappend out [within $power [dict get $kit $state] 1.35]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1}

# Second simulation: an operating point of sg13g2_dlhrq_1 in each held
# state, its storage nodes set by .nodeset from the kit's netlist (Q and
# qint at Q, qint_b and Db the inverse of Q and D). It agreed with the
# bench within 0.1 pA per source in a run at tt 1.2 V. The states lie at
# least 4.7 % apart, so a 1 % tolerance catches a swapped state as well
# as a factor of 2, and the test checks that spread on every run.
set op_tolerance 0.01

proc op_power {data stored} {
    global tmp
    set folder [file join $tmp op_$data$stored]
    file mkdir $folder
    set vdd 1.2
    set lines [list "* operating point of sg13g2_dlhrq_1, D=$data Q=$stored" \
        [skelc::spice::header tt] \
        ".option abstol=1e-16" \
        ".include [skelc::spice::kit_cells]" \
        "vdd vdd 0 $vdd" \
        "vd d 0 [expr {$data * $vdd}]" \
        "vgate gate 0 0" \
        "vreset reset 0 $vdd" \
        "xlatch q d gate reset vdd 0 sg13g2_dlhrq_1" \
        ".nodeset v(q)=[expr {$stored * $vdd}] v(xlatch.qint)=[expr {$stored * $vdd}]\
            v(xlatch.qint_b)=[expr {(1 - $stored) * $vdd}] v(xlatch.db)=[expr {(1 - $data) * $vdd}]" \
        ".control" "op" "print i(vdd) i(vd) i(vreset) v(q)" ".endc" ".end"]
    set deck [file join $folder op.sp]
    skelc::spice::write_file $deck "[join $lines \n]\n"
    skelc::spice::write_file [file join $folder .spiceinit] [skelc::spice::spiceinit]

    # ngspice reads .spiceinit from, and writes what it is not given a
    # path for to, the folder it starts in, so it starts in the run folder
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name number]} {
            dict set values $name $number
        }
    }
    foreach name {i(vdd) i(vd) i(vreset) v(q)} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "no $name in the operating point of D=$data Q=$stored"
        }
    }
    set q [dict get $values v(q)]
    if {abs($q - $stored * $vdd) > 0.1 * $vdd} {
        error "the operating point of D=$data Q=$stored settled at Q=$q V"
    }
    set current [expr {[dict get $values i(vdd)] + [dict get $values i(vreset)] +
        $data * [dict get $values i(vd)]}]
    expr {-$current * $vdd * 1e12}
}

test leak-5.4 {sg13g2_dlhrq_1: every held state against an operating point, within 1 %} -body {
    set bench [latch_powers sg13g2_dlhrq_1]
    set out {}
    set op {}
    foreach state {{0 0} {0 1} {1 0} {1 1}} {
        set power [op_power {*}$state]
        lappend op $power
        lappend out [expr {abs([dict get $bench $state] / $power - 1) < $op_tolerance}]
    }
    set spread 1.0
    for {set i 0} {$i < [llength $op]} {incr i} {
        for {set j 0} {$j < [llength $op]} {incr j} {
            if {$i != $j} {
                set spread [expr {min($spread, abs([lindex $op $i] / [lindex $op $j] - 1))}]
            }
        }
    }
    lappend out [expr {$spread > 2 * $op_tolerance}]
} -result {1 1 1 1 1}

test leak-5.5 {the operating-point deck writes nothing in the working folder} -body {
    set work [file join $tmp op_work]
    file mkdir $work
    set here [pwd]
    cd $work
    try {
        op_power 1 0
    } finally {
        cd $here
    }
    list [lsearch -all -inline -not -regexp [glob -nocomplain -types hidden -directory $work *] {/\.\.?$}] \
        [glob -nocomplain -directory $work *] [file exists [file join $root op.sp]] \
        [file exists [file join $tmp op_10 op.sp]]
} -result {{} {} 0 1}

# ----------------------------------------------------------------------
# the bench script
# ----------------------------------------------------------------------
# bench ENVIRONMENT ARGUMENTS -> {exit-code output}, with the signoff
# variables of ENVIRONMENT and PATH as given there
proc bench {environment args} {
    global root tclsh
    set names {SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER PATH}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        unset -nocomplain ::env($name)
    }
    if {[dict exists $saved PATH]} {
        set ::env(PATH) [dict get $saved PATH]
    }
    array set ::env $environment
    try {
        lassign [run $tclsh [file join $root benches leak.tcl] {*}$args] code out
        regsub {\nchild process exited abnormally$} $out {} out
        list $code $out
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
}

set header_file [file join $tmp header.sp]
skelc::spice::write_file $header_file "[skelc::spice::header tt]\n"
set schematic [file join $root schematic c2wf_1.spice]

proc bench_environment {name netlist} {
    global tmp header_file
    list SIGNOFF_VDD 1.2 SIGNOFF_DIR [file join $tmp $name] SIGNOFF_NETLIST $netlist \
        SIGNOFF_HEADER $header_file
}

test leak-6.1 {the bench prints the figures of the schematic of c2wf_1} -body {
    lassign [bench [bench_environment bench_ok $schematic] c2wf_1] code out
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
        dict set figures $name $value
    }
    list $code [lsort [dict keys $figures]] [expr {abs([dict get $figures worst_vs_latch] -
        [dict get $figures worst_pw] / [dict get $figures dlhrq_1_worst_pw]) < 1e-3}] \
        [regexp -all -line {^leak: c2wf_1 } $out]
} -result {0 {dlhq_1_worst_pw dlhrq_1_worst_pw worst_pw worst_vs_latch} 1 6}

test leak-6.2 {the bench fails on a missing netlist} -body {
    lassign [bench [bench_environment bench_missing [file join $tmp none.spice]] c2wf_1] code out
    list $code $out
} -match glob -result {1 {skelc: cannot read netlist *none.spice}}

test leak-6.3 {the bench fails outside signoff} -body {
    bench {} c2wf_1
} -result {1 {leak: SIGNOFF_VDD is not set; signoff runs this bench}}

test leak-6.4 {the bench fails without its cell} -body {
    bench [bench_environment bench_usage $schematic]
} -result {1 {leak: usage: tclsh benches/leak.tcl CELL}}

test leak-6.5 {the bench fails when ngspice fails} -body {
    set bin [file join $tmp bin]
    file mkdir $bin
    file copy -force [file join $cases exit_ngspice.sh] [file join $bin ngspice]
    lassign [bench [concat [bench_environment bench_ngspice $schematic] \
        [list PATH $bin:$::env(PATH)]] c2wf_1] code out
    list $code [string match "*ngspice exited with an error*" $out] \
        [regexp -line {^\w+ = } $out]
} -result {1 1 0}

test leak-6.6 {the bench fails on a netlist without the cell} -body {
    lassign [bench [bench_environment bench_other [file join $root schematic c2cv_1.spice]] c2wf_1] code out
    list $code $out
} -match glob -result {1 {skelc: netlist *c2cv_1.spice has no subcircuit c2wf_1}}

# ----------------------------------------------------------------------
# skelc::leak
# ----------------------------------------------------------------------
# CALL in a copy of the package with no build, in a fresh tclsh:
# {code message files-written}
proc refused {name call} {
    global tmp tclsh
    set folder [scratch_root [file join $tmp $name]]
    set before [files_under $folder]
    set script [file join $tmp $name.tcl]
    skelc::spice::write_file $script [join [list \
        "set ::auto_path \[linsert \$::auto_path 0 [list [file join $folder skelc]]\]" \
        "package require skelc" \
        "if {\[catch {$call} message\]} { puts \$message; exit 1 }" \
        "exit 0"] \n]
    lassign [run $tclsh $script] code message
    regsub {\nchild process exited abnormally$} $message {} message
    set written {}
    foreach path [files_under $folder] {
        if {$path ni $before} {
            lappend written $path
        }
    }
    list $code $message $written
}

test leak-7.1 {a bad corner is refused and nothing is written} -body {
    refused corner {skelc::leak c2wf_1 -corner nominal}
} -result {1 {skelc: unknown corner 'nominal', should be one of typical, slow, fast, tt, ss, ff, sf, fs} {}}

test leak-7.2 {a bad temperature is refused and nothing is written} -body {
    refused temp {skelc::leak c2wf_1 -corner slow -temp warm}
} -result {1 {skelc: unknown temperature 'warm', should be cold, room, hot or a number from -40 to 125 C} {}}

test leak-7.3 {a bad supply is refused and nothing is written} -body {
    refused vdd {skelc::leak c2wf_1 -vdd 2.5}
} -result {1 {skelc: supply '2.5' is outside 0.6 to 1.5 V} {}}

test leak-7.4 {a missing layout and netlist is refused and nothing is written} -body {
    refused netlist {skelc::leak c2wf_1 -corner typical -temp room}
} -match glob -result {1 {skelc: no */build/mag/c2wf_1.mag; run skelc::build first} {}}

test leak-7.8 {numbers and the short words reach the netlist} -body {
    lmap call {{skelc::leak c2wf_1 -corner ff -temp -12.5} {skelc::leak c2wf_1 -corner ss -temp 125}} {
        lassign [refused numbers[incr ::number] $call] code message written
        list $code [string match "skelc: no */build/mag/c2wf_1.mag; run skelc::build first" $message] $written
    }
} -result {{1 1 {}} {1 1 {}}}

test leak-7.5 {a cell with no circuit is refused} -body {
    refused circuit {skelc::leak c2cv_2 -corner fast -temp cold}
} -match glob -result {1 {skelc: cell 'c2cv_2' has no circuit yet*} {}}

test leak-7.6 {an unknown option is refused} -body {
    refused option {skelc::leak c2wf_1 -process ss}
} -match glob -result {1 {skelc: unknown option '-process', should be: skelc::leak CELL*} {}}

# As typed in Magic, on the netlist that make lib extracted. The run
# writes under build/runs/leak.
test leak-7.7 {skelc::leak c2wf_1 -corner slow -temp hot in Magic} -body {
    set script [file join $tmp magic_leak.tcl]
    skelc::spice::write_file $script "skelc::leak c2wf_1 -corner slow -temp hot\nquit -noprompt\n"
    set out [exec $magic -dnull -noconsole -rcfile [file join $root skelc magicrc] \
        $script < /dev/null 2>@1]
    list [regexp -line {^c2wf_1 leakage at ss, 125 C, 1.2 V} $out] \
        [regexp -all -line {^c2wf_1 +\S+ \S+ \S+ +[0-9.]+ pA +[0-9.-]+ pA +[0-9.]+ pW$} $out] \
        [regexp -all -line {^sg13g2_dlhrq_1 +D=. GATE=0 RESET_B=1 Q=. } $out] \
        [regexp -line {^worst held state: c2wf_1 [0-9.]+ pW, sg13g2_dlhrq_1 [0-9.]+ pW, ratio 0\.\d+$} $out]
} -result {1 6 4 1}

file delete -force $tmp
cleanupTests
