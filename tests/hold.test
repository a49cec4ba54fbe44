# ----------------------------------------------------------------------
# hold.test    retention bench, keeper_removed fault and sign check
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require skelc

file mkdir [file join $root build tests]
set tmp [file join $root build tests hold.[pid]]
file delete -force $tmp
file mkdir $tmp

# the held state A=1 B=0 with Z=1, reached from A=1 B=1
set state_b_falls [dict create vector {1 0} stored 1 path {{1 1} {1 0}}]

# ----------------------------------------------------------------------
# held states and paths
# ----------------------------------------------------------------------
proc paths {behaviour inputs} {
    lmap state [skelc::hold::states $behaviour $inputs] {
        list [dict get $state vector] [dict get $state stored] [dict get $state path]
    }
}

test hold-1.1 {a symmetric cell holds each value with its inputs disagreeing} -body {
    paths symmetric {A B}
} -result {{{0 1} 0 {{0 0} {0 1}}} {{0 1} 1 {{1 1} {0 1}}} {{1 0} 0 {{0 0} {1 0}}} {{1 0} 1 {{1 1} {1 0}}}}

test hold-1.2 {c2asp holds both values only at A=1 B=0} -body {
    paths asp {A B}
} -result {{{1 0} 0 {{0 0} {1 0}}} {{1 0} 1 {{1 1} {1 0}}}}

test hold-1.3 {the reset cell is held with RESET_B high on every path} -body {
    paths reset {A B RESET_B}
} -result {{{0 1 1} 0 {{0 0 1} {0 1 1}}} {{0 1 1} 1 {{1 1 1} {0 1 1}}} {{1 0 1} 0 {{0 0 1} {1 0 1}}} {{1 0 1} 1 {{1 1 1} {1 0 1}}}}

test hold-1.4 {every path starts on a forcing vector and moves one input at a time, keeping Z} -body {
    set problems {}
    foreach {behaviour inputs} {symmetric {A B C} asp {A B} asn {A B} reset {A B RESET_B} set {A B SET}} {
        foreach state [skelc::hold::states $behaviour $inputs] {
            set path [dict get $state path]
            set stored [dict get $state stored]
            if {![skelc::hold::forces $behaviour $inputs [lindex $path 0] $stored]} {
                lappend problems "$behaviour $path: no forcing start"
            }
            foreach from [lrange $path 0 end-1] to [lrange $path 1 end] {
                set moved 0
                foreach a $from b $to {
                    incr moved [expr {$a != $b}]
                }
                if {$moved != 1 ||
                    [skelc::threshold::next_state $behaviour $inputs $to $stored] != $stored} {
                    lappend problems "$behaviour $path: step $from to $to"
                }
            }
            if {[lindex $path end] ne [dict get $state vector]} {
                lappend problems "$behaviour $path: ends away from its state"
            }
        }
    }
    set problems
} -result {}

test hold-1.5 {a behaviour without a held state is refused} -body {
    catch {skelc::hold::states inverter {A}} message
    set message
} -result {skelc: behaviour 'inverter' holds no state}

# ----------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------
proc hold_deck {vdd state} {
    skelc::hold::deck cell c2wf_1 ports {A B Z VDD VSS} inputs {A B} output Z \
        vdd $vdd header "* models" netlist none.spice state $state
}

test hold-2.1 {the deck holds the state for 1 ms at a 1 us maximum step} -body {
    set deck [hold_deck 0.8 $state_b_falls]
    regexp -line {^tran \S+ (\S+) 0 (\S+)$} $deck -> stop step
    set start [dict get [skelc::hold::times 2 1e-3] hold_start]
    list [format %.3f [expr {($stop - $start) * 1e3}]] $step
} -result {1.000 1e-06}

test hold-2.2 {the inputs follow the path with 1 ns edges} -body {
    set deck [hold_deck 0.8 $state_b_falls]
    regexp -all -inline -line {^v[ab] .*$} $deck
} -result {{va a 0 pwl(0 0.8)} {vb b 0 pwl(0 0.8 1e-07 0.8 1.01e-07 0.0)}}

test hold-2.3 {run_cell refuses a setting it does not know} -body {
    catch {skelc::hold::run_cell cell c2wf_1 hold 1e-3} message
    set message
} -match glob -result {skelc: hold run_cell: unknown setting 'hold', *}

test hold-2.4 {run_cell refuses a missing setting} -body {
    catch {skelc::hold::run_cell cell c2wf_1} message
    set message
} -result {skelc: hold run_cell: no setting 'behaviour'}

# ----------------------------------------------------------------------
# reading a held state from written waveforms
# ----------------------------------------------------------------------
# The cases hold the state for 10 us, so they stay short.
proc read_case {name {state ""}} {
    global cases state_b_falls
    if {$state eq ""} {
        set state $state_b_falls
    }
    set table [skelc::spice::read_table [file join $cases $name]]
    skelc::hold::measure $table $state Z 1.2 10e-6
}

proc droop_of {result} {
    list [dict get $result status] [format %.4f [expr {[dict get $result droop] * 1e3}]] \
        [format %.3f [expr {[dict get $result at] * 1e6}]] \
        [format %.4f [expr {[dict get $result final] * 1e3}]]
}

test hold-3.1 {a clean hold gives the kick of the last edge} -body {
    droop_of [read_case hold_clean.txt]
} -result {ok 0.5000 0.101 0.0100}

test hold-3.2 {a drifting hold gives its departure at the end} -body {
    droop_of [read_case hold_drift.txt]
} -result {ok 300.0000 10.101 300.0000}

test hold-3.3 {Z away from its stored value when the last input moves is a state not reached} -body {
    set result [read_case hold_unreached.txt]
    list [dict get $result status] [format %.3f [dict get $result reached]] [dict exists $result droop]
} -result {unreached 0.000 0}

test hold-3.4 {a run that ends before the hold does is an error} -body {
    catch {read_case hold_short.txt} message
    set message
} -result {skelc: simulation ended at 5.101e-06 s, before the end of the hold at 1.0101e-05 s}

test hold-3.5 {a hold stepped by more than 1 us is an error} -body {
    catch {read_case hold_coarse.txt} message
    set message
} -match glob -result {skelc: the hold was stepped by 2e-06 s at 5.101e-06 s, over its 1e-06 s limit}

test hold-3.6 {a garbled number is an error} -body {
    catch {read_case hold_garbled.txt} message
    set message
} -match glob -result {skelc: simulation output *hold_garbled.txt, line 8: '1.19999ee+00' is not a number}

test hold-3.7 {a table without Z is an error} -body {
    catch {read_case hold_no_z.txt} message
    set message
} -result {skelc: simulation output holds no v(z)}

# the clean case with Z at LEVEL until the last input moves
proc clean_with {level} {
    global cases state_b_falls
    set table [skelc::spice::read_table [file join $cases hold_clean.txt]]
    set z {}
    foreach t [dict get $table time] v [dict get $table v(z)] {
        lappend z [expr {$t <= 1e-7 ? $level : $v}]
    }
    dict set table v(z) $z
    skelc::hold::measure $table $state_b_falls Z 1.2 10e-6
}

test hold-3.8 {Z 9.99 % of VDD from its stored value has reached the state} -body {
    dict get [clean_with [expr {1.2 - 0.0999 * 1.2}]] status
} -result ok

test hold-3.9 {Z 10.01 % of VDD from its stored value has not} -body {
    dict get [clean_with [expr {1.2 - 0.1001 * 1.2}]] status
} -result unreached

test hold-3.10 {a departure past the rail counts as one towards the other} -body {
    global cases state_b_falls
    set table [skelc::spice::read_table [file join $cases hold_clean.txt]]
    set z [lmap v [dict get $table v(z)] {expr {$v == 1.19999 ? 1.25 : $v}}]
    dict set table v(z) $z
    format %.4f [dict get [skelc::hold::measure $table $state_b_falls Z 1.2 10e-6] droop]
} -result 0.0500

# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------
proc held {droop} {
    dict create status ok droop $droop
}

test hold-4.1 {droop_pct is the largest departure, larger one second} -body {
    set figures [skelc::hold::figures [list [held 0.001] [held 0.003]] 1.2]
    list [format %.3f [dict get $figures droop_pct]] [dict get $figures worst]
} -result {0.250 1}

test hold-4.2 {droop_pct is the largest departure, larger one first} -body {
    set figures [skelc::hold::figures [list [held 0.003] [held 0.001]] 1.2]
    list [format %.3f [dict get $figures droop_pct]] [dict get $figures worst]
} -result {0.250 0}

test hold-4.3 {a state not reached is an error, not a figure} -body {
    catch {skelc::hold::figures [list [held 0.001] [dict create status unreached reached 0.0]] 1.2} message
    set message
} -result {skelc: held state 2 was never reached}

test hold-4.4 {no held state is an error} -body {
    catch {skelc::hold::figures {} 1.2} message
    set message
} -result {skelc: no held state was run}

test hold-4.5 {a departure that is not a number is an error} -body {
    catch {skelc::hold::figures [list [held 0.001] [held nan]] 1.2} message
    set message
} -result {skelc: held state 2 has no departure}

# ----------------------------------------------------------------------
# the bench script
# ----------------------------------------------------------------------
set header_file [file join $tmp header_tt.spice]
skelc::spice::write_file $header_file "[skelc::spice::header tt]\n"

# bench SCRIPT CELL NETLIST VDD ?PROGRAM? -> {exit-code output}, with
# PROGRAM standing in for ngspice
proc bench {script cell netlist vdd {program ""}} {
    global root tmp header_file cases
    set folder [file join $tmp bench [incr ::bench_run]]
    file mkdir $folder
    set path $::env(PATH)
    if {$program ne ""} {
        file mkdir [file join $folder bin]
        file link -symbolic [file join $folder bin ngspice] [file join $cases $program]
        set path [file join $folder bin]:$path
    }
    run env PATH=$path SKELC_JOBS=2 SIGNOFF_VDD=$vdd SIGNOFF_DIR=$folder \
        SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$header_file \
        [info nameofexecutable] [file join $root benches $script] $cell
}

test hold-5.1 {the bench refuses to run outside signoff} -body {
    lassign [run env -u SIGNOFF_VDD [info nameofexecutable] [file join $root benches hold.tcl] c2wf_1] code out
    list $code [lindex [split $out \n] 0]
} -result {1 {hold: SIGNOFF_VDD is not set; signoff runs this bench}}

test hold-5.2 {an ngspice that fails makes the bench exit 1, naming the deck} -body {
    lassign [bench hold.tcl c2wf_1 [file join $root schematic c2wf_1.spice] 1.2 exit_ngspice.sh] code out
    list $code [regexp {deck \S+deck.sp: ngspice exited with an error} $out] [regexp {droop_pct =} $out]
} -result {1 1 0}

test hold-5.3 {a run that writes no waveforms makes the bench exit 1} -body {
    lassign [bench hold.tcl c2wf_1 [file join $root schematic c2wf_1.spice] 1.2 silent_ngspice.sh] code out
    list $code [regexp {no simulation output} $out] [regexp {droop_pct =} $out]
} -result {1 1 0}

test hold-5.4 {a netlist without the cell makes the bench exit 1} -body {
    lassign [bench hold.tcl c2wf_1 [file join $cases c2wf_1_keeperless.spice] 1.2] code out
    list $code [lindex [split $out \n] 0]
} -match glob -result {1 {skelc: netlist * has no subcircuit c2wf_1}}

# ----------------------------------------------------------------------
# keeper_removed
# ----------------------------------------------------------------------
# The fault's patch is applied to a copy of the project, and c2wf_1 is
# drawn and extracted there with the fault's own build.
proc keeper_removed {} {
    global root tmp
    if {[info exists ::keeper_removed]} {
        return $::keeper_removed
    }
    set folder [file join $tmp keeper_removed]
    scratch_root $folder
    foreach item {Makefile scripts schematic} {
        file copy [file join $root $item] $folder
    }
    exec patch -d $folder -p1 -s -i [file join $root tests faults keeper_removed.patch]
    lassign [run make -C $folder layout CELL=c2wf_1] code out
    if {$code} {
        error "make layout CELL=c2wf_1 failed in the keeper_removed copy:\n$out"
    }
    set ::keeper_removed $folder
}

test hold-6.1 {the keeper_removed cell has no keeper in its schematic or extracted netlist} -body {
    set folder [keeper_removed]
    lmap path [list [file join $folder schematic c2wf_1.spice] \
            [file join $folder build extracted c2wf_1.spice]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        llength [regexp -all -inline -line {^X\S*\s.*sg13_lv_[np]mos} $text]
    }
} -result {6 6}

test hold-6.2 {the retention bench sees the keeper_removed cell lose its state at tt 1.2 V} -body {
    set netlist [file join [keeper_removed] build extracted c2wf_1.spice]
    lassign [bench hold.tcl c2wf_1 $netlist 1.2] code out
    puts $out
    if {$code || ![regexp -line {^droop_pct = (\S+)$} $out -> droop]} {
        error "the bench failed: $out"
    }
    expr {$droop > 10.0}
} -result 1

# Threshold sign check of design review row S5: without its keeper the
# cell switches before the midpoint on each rising input and after it on
# each falling one, so VTH lies below VTL.
test hold-6.3 {the threshold bench gives the keeper_removed cell a gap below -20 % at tt 1.2 V} -body {
    set netlist [file join [keeper_removed] build extracted c2wf_1.spice]
    lassign [bench vt.tcl c2wf_1 $netlist 1.2] code out
    puts $out
    set problems {}
    if {$code} {
        lappend problems "exit $code"
    }
    set measured [regexp -all -line {^vt: .*: threshold \S+ V$} $out]
    if {$measured != 4} {
        lappend problems "$measured of 4 thresholds measured"
    }
    if {![regexp -line {^gap_pct = (\S+)$} $out -> gap]} {
        lappend problems "no gap_pct"
    } elseif {$gap >= -20.0} {
        lappend problems "gap $gap %"
    }
    set problems
} -result {}

# ----------------------------------------------------------------------
# hand calculation of the drift of Y
# ----------------------------------------------------------------------
# MEASURED and PREDICTED drifts (V) agree when they have one sign and
# neither is more than FACTOR times the other. Returns "" or the problem.
proc agreement {measured predicted factor} {
    foreach value [list $measured $predicted] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            return "'$value' is not a number"
        }
    }
    if {$measured == 0 || $predicted == 0} {
        return "a drift of zero"
    }
    set ratio [expr {double($measured) / $predicted}]
    if {$ratio < 0} {
        return "opposite signs"
    }
    if {$ratio > $factor || $ratio < 1.0 / $factor} {
        return [format "measured over predicted is %.3f" $ratio]
    }
    return ""
}

test hold-7.1 {a measured drift 1.49 times the prediction agrees} -body {
    agreement 0.0149 0.0100 1.5
} -result {}

test hold-7.2 {a measured drift 1.51 times the prediction does not} -body {
    agreement 0.0151 0.0100 1.5
} -result {measured over predicted is 1.510}

test hold-7.3 {a prediction 1.49 times the measured drift agrees} -body {
    agreement 0.0100 0.0149 1.5
} -result {}

test hold-7.4 {a prediction 1.51 times the measured drift does not} -body {
    agreement 0.0100 0.0151 1.5
} -result {measured over predicted is 0.662}

test hold-7.5 {drifts of opposite sign do not agree} -body {
    agreement -0.0100 0.0100 1.5
} -result {opposite signs}

test hold-7.6 {a drift that is not a number or zero does not agree} -body {
    list [agreement 0.01 nan 1.5] [agreement "" 0.01 1.5] [agreement 0.01 0 1.5]
} -result {{'nan' is not a number} {'' is not a number} {a drift of zero}}

# The leakage current into Y and its capacitance come from a second deck
# in which a source holds Y at its stored rail with the inputs at the
# held vector. The operating point gives the current through the source,
# and a 1 MHz AC run of the same source gives the capacitance as the
# imaginary part of its current over 2 pi f. The drift is read over
# 2 us, starting 0.5 us into the hold, because the last input edge kicks
# Y by coupling and by sharing charge with p1 and n1, and that settles
# within about 0.3 us. The two states with Z=1 are compared. In the
# other two, Y starts above VDD after the kick and relaxes towards a
# balance of the two off stacks, so it does not drift at a steady rate.
set hand [dict create vdd 1.2 settle 0.5e-6 window 2e-6 frequency 1e6]

# the keeper_removed netlist with Y brought out as a port
proc netlist_with_y {} {
    global tmp
    set source [file join [keeper_removed] build extracted c2wf_1.spice]
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {![regexp -line {^X.*\sy\s} $text]} {
        error "the extracted netlist $source has no net y"
    }
    set changed [regsub -line {^\.subckt c2wf_1 A B Z VDD VSS$} $text \
        ".subckt c2wf_1 A B Z VDD VSS y" text]
    if {!$changed} {
        error "the extracted netlist $source has no .subckt line of c2wf_1 with ports A B Z VDD VSS"
    }
    set path [file join $tmp c2wf_1_keeper_removed_y.spice]
    skelc::spice::write_file $path $text
    return $path
}

proc source_deck {netlist state} {
    global hand
    set vdd [dict get $hand vdd]
    set lines [list "* skelc hand calculation: leakage and capacitance of Y" \
        [skelc::spice::header tt] ".include $netlist" ".include [skelc::spice::kit_cells]" \
        "vdd vdd 0 $vdd" "vss vss 0 0"]
    foreach net {a b} level [dict get $state vector] {
        lappend lines "v$net $net 0 [expr {$level * $vdd}]"
    }
    set rail [expr {(1 - [dict get $state stored]) * $vdd}]
    lappend lines "vy y 0 dc $rail ac 1" \
        "xdut a b z vdd vss y c2wf_1" "xload load z vdd vss sg13g2_inv_1" \
        ".control" "op" "echo leakage = \$&i(vy)" \
        "ac lin 1 [dict get $hand frequency] [dict get $hand frequency]" \
        "let capacitance = -imag(i(vy)) / (2 * pi * [dict get $hand frequency])" \
        "echo capacitance = \$&capacitance" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc logged {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] ||
        ![string is double -strict $value]} {
        error "$path holds no $name"
    }
    return $value
}

test hold-8.1 {the drift of Y without a keeper matches leakage times time over capacitance within 1.5} -body {
    set netlist [netlist_with_y]
    set vdd [dict get $hand vdd]
    set hold [expr {[dict get $hand settle] + [dict get $hand window]}]
    set states {}
    foreach state [skelc::hold::states symmetric {A B}] {
        if {[dict get $state stored] == 1} {
            lappend states $state
        }
    }
    set jobs {}
    set index 0
    foreach state $states {
        incr index
        lappend jobs [dict create name drift$index folder [file join $tmp hand drift$index] \
            deck [skelc::hold::deck cell c2wf_1 ports {A B Z VDD VSS y} inputs {A B} output Z \
                vdd $vdd header [skelc::spice::header tt] netlist $netlist state $state \
                hold $hold probes v(y)]]
        lappend jobs [dict create name source$index folder [file join $tmp hand source$index] \
            deck [source_deck $netlist $state]]
    }
    set finished [skelc::spice::run $jobs]
    set problems {}
    foreach state $states {drift source} $finished {
        foreach job [list $drift $source] {
            if {[dict get $job status] ne "ok"} {
                error [dict get $job message]
            }
        }
        set table [skelc::spice::read_table [file join [dict get $drift folder] data.txt]]
        set begin [expr {[dict get [skelc::hold::times 2 $hold] hold_start] + [dict get $hand settle]}]
        set first ""
        foreach t [dict get $table time] y [dict get $table v(y)] {
            if {$first eq "" && $t >= $begin} {
                set first $y
            }
            set last $y
        }
        set measured [expr {$last - $first}]
        set leakage [logged [dict get $source log] leakage]
        set capacitance [logged [dict get $source log] capacitance]
        set predicted [expr {$leakage * [dict get $hand window] / $capacitance}]
        set label [skelc::hold::label {A B} $state]
        puts [format "hold-8.1: %s: %.1f pA into %.2f fF over %.1f us predicts %.2f mV, measured %.2f mV" \
            $label [expr {$leakage * 1e12}] [expr {$capacitance * 1e15}] \
            [expr {[dict get $hand window] * 1e6}] [expr {$predicted * 1e3}] [expr {$measured * 1e3}]]
        set problem [agreement $measured $predicted 1.5]
        if {$problem ne ""} {
            lappend problems "$label: $problem"
        }
    }
    list [llength $states] $problems
} -result {2 {}}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
