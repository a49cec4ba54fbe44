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
# The state counts are the ones printed by the run of 2026-12-23 and are
# kept to catch a change of the model. They are recorded, not derived,
# unlike the count of one stage below, which follows from its protocol.

test explorer-1.1 {both lanes of the block netlist are free of findings} -body {
    lassign [explore [file join $root block fifo.v]] code out
    list $code [lines $out lane] [lindex [split $out \n] end]
} -result {0 {{lane 0: 765 states, 0 findings} {lane 1: 3186 states, 0 findings}} {explore: PASS}}

# ----------------------------------------------------------------------
# count of one stage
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

test explorer-2.1 {one stage and its environment have the 24 states derived above} -body {
    lassign [explore [file join $cases fifo_one_stage.v]] code out
    list $code $out
} -result {0 {lane 0: 24 states, 0 findings
explore: PASS}}

test explorer-2.2 {the 24 states hold with the test library too} -body {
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
# progress
# ----------------------------------------------------------------------
# The ring r1 and its inverter ri are cleared by reset and then toggle
# on their own through four states (r1 ri = 01 11 10 00). Before the
# branch of reset_b0 to r1 rises, the ring is held at r1=0 ri=1, so it
# has 5 states. It shares only reset_b0 with the stage, so the states of
# a lane are those of its stage times these 5.
#
# In fifo_ring.v the stage is that of the one-stage count, except that
# RESET_B of s1 is now a branch of reset_b0. Before the branch rises s1
# is held at 0 while in_req may rise (2 producer points) and out_ack may
# fall with ia following (3 consumer points), which gives 6 states, and
# after it the 24 of the one-stage count. That gives 30 x 5 = 150.
#
# In fifo_stuck_input.v B of s1 is tied low, so Z stays at 0 and so do
# its two branches. What remains is in_req rising once, out_ack falling
# once and the branch of reset_b0 to s1 rising once, 2 x 2 x 2 = 8
# states, and 8 x 5 = 40. A token can enter only while in_req is still
# 0, so it cannot from the 20 states with in_req at 1, and no token ever
# leaves, as out_ack never rises.
#
# In fifo_stuck_output.v s2 rises with the first token and never falls,
# so out_ack rises once and then stays at 1. The states with s2 and
# out_ack at 1 are those after that rise: while s1 is still 1 the
# producer is at one of three points (zp=0 in_req=1, zp=1 in_req=1, zp=1
# in_req=0) with ia at 1 or 0, 6 states, and once s1 has fallen (ia=0,
# in_req=0) its two branches fall in any order and in_req rises again
# after the producer's branch, 6 more. That is 12 x 5 = 60 states from
# which no token leaves. The second rise of in_req leaves 2 states (the
# branch of s1 to s2 at 1 or 0) from which no token enters, 2 x 5 = 10.
# The total of 255 is that printed by the run of 2026-12-23.

test explorer-3.6 {a ring beside a working stage passes with the 150 states derived above} -body {
    lassign [explore [file join $cases fifo_ring.v]] code out
    list $code $out
} -result {0 {lane 0: 150 states, 0 findings
explore: PASS}}

test explorer-3.7 {a first stage that never rises, beside a ring, fails progress} -body {
    lassign [explore [file join $cases fifo_stuck_input.v]] code out
    list $code $out
} -result {1 {lane 0: progress: no token enters from 20 of 40 states, the first at reset_b0=1 in_req0=1 s1=0 out_ack0=1 ri=1 r1=0 after: in_req0
lane 0: progress: no token leaves from 40 of 40 states, the first at reset_b0=1 in_req0=0 s1=0 out_ack0=1 ri=1 r1=0 as reset leaves it
lane 0: 40 states, 2 findings
explore: FAIL, 2 findings}}

test explorer-3.8 {a stage that takes one token and keeps it fails progress} -body {
    lassign [explore [file join $cases fifo_stuck_output.v]] code out
    list $code \
        [regexp {lane 0: progress: no token enters from 10 of 255 states, the first at [^\n]* s2=1 [^\n]* after: [^\n]* in_req0\n} $out] \
        [regexp {lane 0: progress: no token leaves from 60 of 255 states, the first at [^\n]* s2=1 out_ack0=1 [^\n]* after: [^\n]* s2 out_ack0\n} $out] \
        [lrange [split $out \n] end-1 end]
} -result {1 1 1 {{lane 0: 255 states, 2 findings} {explore: FAIL, 2 findings}}}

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

# The reset search tries both levels of s1, the one cell that holds
# state in fifo_one_stage.v, so it reaches a limit of 2 and not one of 3.

test explorer-4.4 {a limit that the 2 states of the reset search reach fails in reset} -body {
    explore --limit 2 [file join $cases fifo_one_stage.v]
} -result {2 {explore: error: lane 0: state limit of 2 reached by the 2 states that reset tries}}

test explorer-4.5 {a limit one past the reset search fails in the exploration} -body {
    explore --limit 3 [file join $cases fifo_one_stage.v]
} -result {2 {explore: error: lane 0: state limit of 3 reached}}

# ----------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------
test explorer-5.1 {a garbled netlist fails at its last line} -body {
    explore [file join $cases fifo_garbled.v]
} -result [list 2 "explore: error: [file join $cases fifo_garbled.v]:26: syntax error, unexpected end of file"]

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

# Yosys names line 1 for an unexpected end of file, so a message that
# passed its line on unchanged would fail the cut netlists here and in
# explorer-5.1.

test explorer-5.12 {a netlist cut short is reported at the line where it ends} -body {
    explore [file join $cases fifo_cut.v]
} -result [list 2 "explore: error: [file join $cases fifo_cut.v]:41: syntax error, unexpected end of file"]

test explorer-5.13 {a syntax error inside the netlist is reported at the line Yosys names} -body {
    explore [file join $cases fifo_syntax.v]
} -result [list 2 "explore: error: [file join $cases fifo_syntax.v]:25: syntax error, unexpected '.', expecting ')' or ','"]

test explorer-5.14 {a cut netlist is reported before a missing Liberty file} -body {
    explore --lib [file join $tmp absent.lib] [file join $cases fifo_cut.v]
} -result [list 2 "explore: error: [file join $cases fifo_cut.v]:41: syntax error, unexpected end of file"]

# ----------------------------------------------------------------------
# lanes
# ----------------------------------------------------------------------
test explorer-6.1 {lanes with out_req and out_ack swapped are refused, naming the nets} -body {
    explore [file join $cases fifo_crossed.v]
} -result [list 2 "explore: error: [file join $cases fifo_crossed.v]: lanes 0 and 1 are joined by nets out_ack0, out_ack1, out_req0 and out_req1 (the netlist pairs in_req0 with out_req1 and in_req1 with out_req0)"]

test explorer-6.2 {swapped ports are refused before exploring, whatever the limit} -body {
    lassign [explore --limit 100000000 [file join $cases fifo_crossed.v]] code out
    list $code [regexp {are joined by nets} $out] [regexp {states|PASS} $out]
} -result {2 1 0}

test explorer-6.3 {a net that two lanes share is named} -body {
    explore [file join $cases fifo_shared_net.v]
} -result [list 2 "explore: error: [file join $cases fifo_shared_net.v]: lanes 0 and 1 are joined by net l0_ack_b"]

test explorer-6.4 {two nets that two lanes share are named together} -body {
    explore [file join $cases fifo_shared_nets.v]
} -result [list 2 "explore: error: [file join $cases fifo_shared_nets.v]: lanes 0 and 1 are joined by nets l0_ack_b and reset_b0"]

test explorer-6.5 {an in_req that drives no stage fails} -body {
    explore [file join $cases fifo_absorbing.v]
} -result [list 2 "explore: error: [file join $cases fifo_absorbing.v]: in_req1 drives no stage"]

test explorer-6.6 {an out_req that no stage drives fails} -body {
    explore [file join $cases fifo_out_tied.v]
} -result [list 2 "explore: error: [file join $cases fifo_out_tied.v]: out_req1 is not driven by a stage"]

# The model builder is replaced by one that raises, as a bug in the
# explorer would, so the run must end as an error and not as a finding.
test explorer-6.7 {a crash inside the explorer exits 2, never 1 or 0} -body {
    set script [join [list \
        "import runpy, sys" \
        "sys.argv = \[sys.argv\[1\], sys.argv\[2\]\]" \
        "explore = runpy.run_path(sys.argv\[0\])" \
        "def broken(*args): raise KeyError('planted')" \
        "explore\['main'\].__globals__\['build_model'\] = broken" \
        "sys.exit(explore\['main'\]())"] \n]
    lassign [run $python -c $script $explorer [file join $root block fifo.v]] code out
    list $code [regexp -line {^explore: error: internal: KeyError: 'planted'$} $out]
} -result {2 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
