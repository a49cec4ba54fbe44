# ----------------------------------------------------------------------
# explorer.test    exhaustive explorer of the FIFO lanes
# ----------------------------------------------------------------------
# A missing Python or Yosys fails these tests, it does not skip them.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

file mkdir [file join $root build tests]
set tmp [file join $root build tests explorer.[pid]]
file delete -force $tmp
file mkdir $tmp

# The pyenv shim of python3 is a shell script that needs PATH, so the
# interpreter is called by its own path, which the test of a missing
# Yosys relies on.
set python   [exec python3 -c {import sys; print(sys.executable)}]
set explorer [file join $root block explore.py]
set case_lib [file join $cases explore_tt.lib]

# explore ARGS -> {exit-code output}, without the note that exec adds
proc explore {args} {
    global python explorer
    lassign [run $python $explorer {*}$args] code out
    regsub {\nchild process exited abnormally$} $out {} out
    list $code $out
}

# the lines of OUTPUT that begin with PREFIX
proc lines {output prefix} {
    lsearch -all -inline [split $output \n] "$prefix*"
}

# a copy of the test library with the first match of PATTERN replaced
proc lib_variant {name pattern replacement} {
    global case_lib tmp
    set channel [open $case_lib]
    set text [read $channel]
    close $channel
    if {![regsub $pattern $text $replacement text]} {
        error "no '$pattern' in the test library"
    }
    set path [file join $tmp $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------
# block netlist
# ----------------------------------------------------------------------
# The state counts are those of the run of 2026-12-23, kept to catch a
# change of the model. They were not derived by hand.

test explorer-1.1 {both lanes of the block netlist are free of findings} -body {
    lassign [explore [file join $root block fifo.v]] code out
    list $code [lines $out lane] [lindex [split $out \n] end]
} -result {0 {{lane 0: 765 states, 0 findings} {lane 1: 3186 states, 0 findings}} {explore: PASS}}

# ----------------------------------------------------------------------
# hand count on one stage
# ----------------------------------------------------------------------
# One c2wfr_1 between producer and consumer, with B = !out_ack through
# the inverter ia. Z forks to the producer and the consumer, so it has
# two branches, zp and zc, with their own delays. RESET_B has one reader
# and no branch, and stays at 1 after its release. The variables are the
# producer's in_req (p), Z, zp, zc, the consumer's out_ack (c) and the
# inverter's output (n).
#
# Reset leaves p=0 Z=0 zp=0 zc=0 c=1 n=0. Every gate then fires in one
# order only between two edges of Z, a marked graph of two loops joined
# at Z:
#   producer  Z- zp- p+ Z+ zp+ p- Z-
#   consumer  Z- zc- c- n+ Z+ zc+ c+ n- Z-
# Z+ needs p+ and n+, and Z- needs p- and n-.
#
# While Z=0 the producer side is at one of three points (zp=1 p=0,
# zp=0 p=0, zp=0 p=1) and the consumer side at one of four (zc=1 c=1
# n=0, zc=0 c=1 n=0, zc=0 c=0 n=0, zc=0 c=0 n=1). The sides move on
# their own, so all 3 x 4 = 12 pairs are reached, the reset state among
# them. While Z=1 there are again three producer points (zp=0 p=1,
# zp=1 p=1, zp=1 p=0) and four consumer points (zc=0 c=0 n=1, zc=1 c=0
# n=1, zc=1 c=1 n=1, zc=1 c=1 n=0), so 12 more. That gives 24 states.
#
# The token count rises at p+ and falls at c+. While Z=0 it is 1 where
# p=1 and 0 elsewhere, and while Z=1 it is 1 where c=0 and 0 where
# c=1, so it is a function of the state and no finding is expected.

test explorer-2.1 {one stage and its environment have the 24 states of the hand count} -body {
    lassign [explore [file join $cases fifo_one_stage.v]] code out
    list $code $out
} -result {0 {lane 0: 24 states, 0 findings
explore: PASS}}

test explorer-2.2 {the hand count holds with the test library too} -body {
    lassign [explore --lib $case_lib [file join $cases fifo_one_stage.v]] code out
    list $code [lines $out lane]
} -result {0 {{lane 0: 24 states, 0 findings}}}

# ----------------------------------------------------------------------
# faulty lanes
# ----------------------------------------------------------------------
test explorer-3.1 {c2asp_1 in stage 1 acknowledged by stage 2 gives hazards and tokens} -body {
    lassign [explore [file join $cases fifo_naive.v]] code out
    list $code \
        [regexp {lane 0: hazard: s1>s2\.A is disabled by s1 } $out] \
        [regexp {lane 0: token count} $out] \
        [regexp {lane 0: 9624 states, [1-9][0-9]* findings} $out] \
        [lindex [split $out \n] end]
} -match glob -result {1 1 1 1 {explore: FAIL, * findings}}

test explorer-3.2 {A and B of the c2asp_1 instance swapped leave stage 2 undefined} -body {
    lassign [explore [file join $cases fifo_swapped.v]] code out
    list $code \
        [lines $out {lane 0: stage}] \
        [regexp {lane 0: hazard: } $out] \
        [regexp {lane 0: token count} $out] \
        [lines $out {lane 1}]
} -result {1 {{lane 0: stage l0_s2 (c2asp_1) is left undefined (X) by reset}} 1 1 {{lane 1: 3186 states, 0 findings}}}

test explorer-3.3 {a stage that reads out_ack without its inverter deadlocks} -body {
    lassign [explore [file join $cases fifo_deadlock.v]] code out
    list $code [lindex [lines $out {lane 0: deadlock}] 0]
} -result {1 {lane 0: deadlock at reset_b0=1 in_req0=1 s1=0 out_ack0=0 after: in_req0 out_ack0}}

test explorer-3.4 {a ring that never settles leaves reset undefined} -body {
    lassign [explore [file join $cases fifo_oscillator.v]] code out
    list $code $out
} -result {1 {lane 0: stage s2 (c2wf_1) is left undefined (X) by reset
lane 0: gate i2 (sg13g2_inv_1) is left undefined (X) by reset
lane 0: reset leaves no stable state
lane 0: 0 states, 3 findings
explore: FAIL, 3 findings}}

test explorer-3.5 {lane 0 fails when its !Z3 fork is split over two inverters} -body {
    lassign [explore [file join $cases fifo_split_fork.v]] code out
    list $code \
        [regexp {lane 0: hazard: l0_s3>l0_i3\.A is disabled by l0_s3 } $out] \
        [lines $out {lane 1}]
} -result {1 1 {{lane 1: 3186 states, 0 findings}}}

# ----------------------------------------------------------------------
# state limit
# ----------------------------------------------------------------------
test explorer-4.1 {a limit one past the 24 states passes} -body {
    lassign [explore --limit 25 [file join $cases fifo_one_stage.v]] code out
    list $code [lines $out lane]
} -result {0 {{lane 0: 24 states, 0 findings}}}

test explorer-4.2 {a limit the exploration reaches fails} -body {
    explore --limit 24 [file join $cases fifo_one_stage.v]
} -result {2 {explore: error: lane 0: state limit of 24 reached}}

test explorer-4.3 {a limit below one is refused} -body {
    lassign [explore --limit 0 [file join $cases fifo_one_stage.v]] code out
    list $code [regexp {limit must be at least 1} $out]
} -result {2 1}

# ----------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------
test explorer-5.1 {a garbled netlist fails} -body {
    lassign [explore [file join $cases fifo_garbled.v]] code out
    list $code [regexp {^explore: error: yosys cannot read .*fifo_garbled.v.*syntax error} $out]
} -result {2 1}

test explorer-5.2 {a cell that no Liberty file defines fails} -body {
    lassign [explore [file join $cases fifo_no_cell.v]] code out
    list $code [regexp {^explore: error: .*c2asn_1} $out]
} -result {2 1}

test explorer-5.3 {a black box that no Liberty file describes fails} -body {
    lassign [explore --lib $case_lib [file join $cases fifo_stub.v]] code out
    list $code [regexp {^explore: error: cell c2xx_1 is in no Liberty file given} $out]
} -result {2 1}

test explorer-5.4 {a missing netlist fails} -body {
    explore [file join $tmp absent.v]
} -result [list 2 "explore: error: no netlist [file join $tmp absent.v]"]

test explorer-5.5 {a kit that is not found fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $tmp nokit]
    try {
        lassign [explore [file join $cases fifo_one_stage.v]] code out
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list $code [regexp {^explore: error: no Liberty file .*nokit/ihp-sg13g2/} $out]
} -result {2 1}

test explorer-5.6 {a statetable row that cannot be read fails} -body {
    set lib [lib_variant row {H L H : - : N} {H L H : N}]
    explore --lib $lib [file join $cases fifo_one_stage.v]
} -result [list 2 "explore: error: [file join $tmp row.lib]: cell c2wfr_1: cannot read statetable row 6 'H L H : N'"]

test explorer-5.7 {a statetable without a row for every state fails} -body {
    set lib [lib_variant hole {H L H : - : N, \\\n *} {}]
    explore --lib $lib [file join $cases fifo_one_stage.v]
} -result [list 2 "explore: error: [file join $tmp hole.lib]: cell c2wfr_1: statetable has no row for A=1 B=0 RESET_B=1 with the node at 0"]

test explorer-5.8 {an output that does not follow the internal node fails} -body {
    set lib [lib_variant output {state_function : "IQ"} {state_function : "A"}]
    explore --lib $lib [file join $cases fifo_one_stage.v]
} -result [list 2 "explore: error: [file join $tmp output.lib]: cell c2wfr_1: output function 'A' is not a function of IQ alone"]

test explorer-5.9 {a function that cannot be read fails} -body {
    set lib [lib_variant function {"!\(A\)"} {"!(A"}]
    explore --lib $lib [file join $cases fifo_one_stage.v]
} -result [list 2 "explore: error: [file join $tmp function.lib]: cell sg13g2_inv_1: function '!(A' has an open '('"]

test explorer-5.10 {a truncated Liberty file fails} -body {
    set channel [open $case_lib]
    set text [read $channel 400]
    close $channel
    set lib [file join $tmp truncated.lib]
    set channel [open $lib w]
    puts -nonewline $channel $text
    close $channel
    lassign [explore --lib $lib [file join $cases fifo_one_stage.v]] code out
    list $code [regexp {^explore: error: } $out]
} -result {2 1}

test explorer-5.11 {a missing Yosys fails} -body {
    file mkdir [file join $tmp empty]
    set saved $::env(PATH)
    set ::env(PATH) [file join $tmp empty]
    try {
        explore [file join $cases fifo_one_stage.v]
    } finally {
        set ::env(PATH) $saved
    }
} -match glob -result {2 {explore: error: cannot run yosys: *}}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
