# ----------------------------------------------------------------------
# block.test    token test of the block netlist
# ----------------------------------------------------------------------
# A missing Icarus, Yosys or make fails these tests, it does not skip them.

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

set tmp [file join $root build tests block.[pid]]
file delete -force $tmp
file mkdir $tmp

set kit_verilog [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

# make block-test on NETLIST in its own run folder -> {exit-code FAIL-or-PASS-lines}
proc block_test {name netlist args} {
    global root tmp
    set folder [file join $tmp $name]
    set flags [join $args " "]
    lassign [run make -C $root --no-print-directory block-test \
        NETLIST=$netlist BLOCK_DIR=$folder BLOCK_FLAGS=$flags] code out
    set verdicts [regexp -all -inline -line {^fifo_tb: (?:FAIL|PASS) .*$} $out]
    if {![llength $verdicts]} {
        set verdicts [regexp -all -inline -line {^(?:netlist_cells|kit_cells|make block-test): .*$} $out]
    }
    list [expr {$code != 0}] $verdicts
}

proc case {name} {
    global cases
    file join $cases $name
}

# the figure a passing run prints
proc done_ps {name netlist args} {
    global root tmp
    set folder [file join $tmp $name]
    lassign [run make -C $root --no-print-directory block-test \
        NETLIST=$netlist BLOCK_DIR=$folder BLOCK_FLAGS=[join $args " "]] code out
    if {$code || ![regexp -line {^fifo_tb: all phases done at (\d+)\.(\d{3}) ns$} $out -> ns ps]} {
        error "no passing run: $out"
    }
    expr {$ns * 1000 + [scan $ps %d]}
}

# ----------------------------------------------------------------------
# the block
# ----------------------------------------------------------------------
test block-1.1 {the block passes 10,000 tokens on each lane in each phase} -body {
    block_test block [file join $root block fifo.v]
} -match glob -result {0 {{fifo_tb: PASS 10000 tokens on each lane in each of 3 phases, seed 13, *}}}

test block-1.2 {attributes on the instance lines of every kit cell are read} -body {
    block_test dont_touch [case fifo_dont_touch.v]
} -match glob -result {0 {{fifo_tb: PASS 10000 tokens on each lane in each of 3 phases, *}}}

test block-1.3 {a netlist in the form OpenROAD writes passes, with its fill cells} -body {
    block_test openroad [case fifo_openroad.v]
} -match glob -result {0 {{fifo_tb: PASS 10000 tokens on each lane in each of 3 phases, *}}}

# ----------------------------------------------------------------------
# broken netlists
# ----------------------------------------------------------------------
# The X of the swapped stage reaches out_req0 through stage 4 before it
# reaches in_ack0 through the inverter and stage 1, since the resized
# c2wf_1 of stage 4 switches in 0.170 ns where it took 0.190 ns.
test block-2.1 {A and B of the c2asp_1 instance swapped leave an X that reaches out_req0} -body {
    block_test swapped [case fifo_swapped.v]
} -match glob -result {1 {{fifo_tb: FAIL lane 0: out_req0 is x at *}}}

test block-2.2 {a kit AND gate as a stage creates tokens} -body {
    block_test and2 [case fifo_and2_stage.v]
} -match glob -result {1 {{fifo_tb: FAIL lane 1: token created in phase 1, 2 out after 1 in at *}}}

test block-2.3 {a stage deleted with its output left undriven fails} -body {
    block_test cut [case fifo_stage_cut.v]
} -match glob -result {1 {{fifo_tb: FAIL lane 0: X after reset in phase 1, in_ack0 is 0 and out_req0 is x}}}

test block-2.4 {a lane rewired to three stages fails} -body {
    lindex [block_test three [case fifo_three_stage.v]] 0
} -result 1

test block-2.5 {a stage without reset leaves in_ack X after reset, with its own message} -body {
    block_test no_reset [case fifo_no_reset.v]
} -match glob -result {1 {{fifo_tb: FAIL lane 1: X after reset in phase 1, in_ack1 is x and out_req1 is 0}}}

test block-2.6 {a port that reset leaves at 1 fails} -body {
    block_test not_cleared [case fifo_not_cleared.v]
} -result {1 {{fifo_tb: FAIL lane 0: not cleared by reset in phase 1, in_ack0 is 1 and out_req0 is 0}}}

test block-2.7 {a stage of lane 1 on reset_b0 fails while lane 0 is pulsed in reset} -body {
    block_test reset_b0_in_lane1 [case fifo_reset_b0_in_lane1.v]
} -match glob -result {1 {{fifo_tb: FAIL lane 1: token created in phase 2, * out after * in at *}}}

test block-2.8 {a stage of lane 0 on reset_b1 fails while lane 1 is pulsed in reset} -body {
    block_test reset_b1_in_lane0 [case fifo_reset_b1_in_lane0.v]
} -match glob -result {1 {{fifo_tb: FAIL lane 0: token created in phase 3, * out after * in at *}}}

# ----------------------------------------------------------------------
# token bound and time limit
# ----------------------------------------------------------------------
test block-3.1 {a lane that drops tokens fails once it holds one more token than it has stages} -body {
    block_test absorbing_5 [case fifo_absorbing.v] -Pfifo_tb.TOKENS=5
} -match glob -result {1 {{fifo_tb: FAIL lane 1: token absorbed in phase 1, 5 in and 0 out with 4 stages at *}}}

test block-3.2 {a lane that drops four tokens is within the bound and fails on the time limit} -body {
    block_test absorbing_4 [case fifo_absorbing.v] -Pfifo_tb.TOKENS=4
} -result {1 {{fifo_tb: FAIL time limit: phase 1 not done after 240.000 ns, lane 0 at 4 in and 4 out, lane 1 at 4 in and 0 out of 4}}}

set short_ps [done_ps short [file join $root block fifo.v] -Pfifo_tb.TOKENS=50]

test block-3.3 {a run that ends exactly at the time limit passes} -body {
    block_test at_limit [file join $root block fifo.v] -Pfifo_tb.TOKENS=50 \
        -Pfifo_tb.LIMIT_PS=$short_ps
} -match glob -result {0 {{fifo_tb: PASS 50 tokens on each lane in each of 3 phases, *}}}

test block-3.4 {a time limit one picosecond short of the run fails} -body {
    block_test past_limit [file join $root block fifo.v] -Pfifo_tb.TOKENS=50 \
        -Pfifo_tb.LIMIT_PS=[expr {$short_ps - 1}]
} -match glob -result {1 {{fifo_tb: FAIL time limit: phase 3 not done after *}}}

# ----------------------------------------------------------------------
# count at the end of a phase
# ----------------------------------------------------------------------
# Each lane ends a phase with one token left inside, so that only one of
# the two counts is wrong.

test block-3.5 {a producer one token over fails on the count of tokens in alone} -body {
    block_test producer_over [file join $root block fifo.v] -Pfifo_tb.TOKENS=50 \
        -Pfifo_tb.PRODUCER_TOKENS=51
} -result {1 {{fifo_tb: FAIL lane 0: token count in phase 1, 51 in and 50 out of 50}}}

test block-3.6 {a consumer one token short fails on the count of tokens out alone} -body {
    block_test consumer_short [file join $root block fifo.v] -Pfifo_tb.TOKENS=50 \
        -Pfifo_tb.CONSUMER_TOKENS=49
} -result {1 {{fifo_tb: FAIL lane 0: token count in phase 1, 50 in and 49 out of 50}}}

# ----------------------------------------------------------------------
# missing and garbled inputs
# ----------------------------------------------------------------------
test block-4.1 {a netlist that does not exist fails} -body {
    block_test missing [file join $tmp nofile.v]
} -match glob -result {1 {{make block-test: no netlist *nofile.v}}}

test block-4.2 {a netlist cut short is named with its last line before Icarus runs} -body {
    lassign [run make -C $root --no-print-directory block-test \
        NETLIST=[case fifo_cut.v] BLOCK_DIR=[file join $tmp garbled]] code out
    list [expr {$code != 0}] [regexp -all -inline -line {^netlist_cells: .*$} $out] \
        [regexp {iverilog|timescale} $out]
} -match glob -result {1 {{netlist_cells: */tests/cases/fifo_cut.v:41: syntax error, unexpected end of file}} 0}

test block-4.3 {a skelc cell without a Verilog model fails to compile} -body {
    lassign [run make -C $root --no-print-directory block-test \
        NETLIST=[case fifo_no_model.v] BLOCK_DIR=[file join $tmp no_model]] code out
    list [expr {$code != 0}] [regexp {Unknown module type: c3wf_1} $out]
} -result {1 1}

test block-4.4 {a kit cell that the kit lacks fails} -body {
    block_test nocell [case fifo_nocell.v]
} -match glob -result {1 {{netlist_cells: */fifo_nocell.v:29: sg13g2_nocell_1 (l0_i4) is neither a skelc cell nor a kit cell}}}

test block-4.5 {a kit cell whose model holds an ifnone is refused} -body {
    block_test ifnone [case fifo_ifnone.v]
} -match glob -result {1 {{kit_cells: sg13g2_a21o_1 has an ifnone path *}}}

test block-4.6 {a missing folder of kit models fails} -body {
    run tclsh [file join $root scripts kit_cells.tcl] [file join $root block fifo.v] \
        [file join $tmp nokit] [file join $tmp nokit_cells.v]
} -match glob -result {1 {kit_cells: no file *nokit*sg13g2_stdcell.v
*}}

test block-4.7 {a netlist without a module fails} -body {
    set path [file join $tmp empty.v]
    set channel [open $path w]
    puts $channel "// no module here"
    close $channel
    run tclsh [file join $root scripts kit_cells.tcl] $path $kit_verilog [file join $tmp empty_cells.v]
} -match glob -result {1 {netlist_cells: *empty.v holds no module
*}}

test block-4.8 {a syntax error is named with the line Yosys gives} -body {
    block_test missing_comma [case fifo_missing_comma.v]
} -match glob -result {1 {{netlist_cells: */fifo_missing_comma.v:41: syntax error, unexpected '.', expecting ')' or ','}}}

test block-4.9 {a Yosys error without a line names the netlist} -body {
    set path [file join $tmp include.v]
    set channel [open $path w]
    puts $channel "module fifo (input a, output y);\n`include \"nofile.vh\"\nendmodule"
    close $channel
    run tclsh [file join $root scripts netlist_cells.tcl] $path $kit_verilog
} -match glob -result {1 {netlist_cells: *include.v: Can't open include file `nofile.vh'!
*}}

# ----------------------------------------------------------------------
# copied kit cells
# ----------------------------------------------------------------------
test block-5.1 {only the inverter is copied for the block, with its timescale} -body {
    set path [file join $tmp block_cells.v]
    exec tclsh [file join $root scripts kit_cells.tcl] [file join $root block fifo.v] $kit_verilog $path
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^module } $text] [regexp {module sg13g2_inv_1 \(Y, A\);} $text] \
        [regexp {`timescale 1ns/10ps\n`celldefine\nmodule sg13g2_inv_1} $text] [regexp {ifnone} $text]
} -result {1 1 1 0}

test block-5.2 {a kit cell named only in a comment is not copied} -body {
    set path [file join $tmp commented.v]
    set channel [open $path w]
    puts $channel "module top (input a, output y);\n// sg13g2_nand2_1 u0 (.Y(y), .A(a), .B(a));\n    sg13g2_inv_1 u1 (.Y(y), .A(a));\nendmodule"
    close $channel
    exec tclsh [file join $root scripts kit_cells.tcl] $path $kit_verilog [file join $tmp commented_cells.v]
    set channel [open [file join $tmp commented_cells.v]]
    set text [read $channel]
    close $channel
    regexp -all -line {^module \S+} $text
} -result 1

test block-5.3 {a kit latch is copied with its primitive and compiles in Icarus} -body {
    set path [file join $tmp latch.v]
    set channel [open $path w]
    puts $channel "module top (input d, input g, output q);\n    sg13g2_dlhq_1 u0 (.Q(q), .D(d), .GATE(g));\nendmodule"
    close $channel
    set cells [file join $tmp latch_cells.v]
    exec tclsh [file join $root scripts kit_cells.tcl] $path $kit_verilog $cells
    set channel [open $cells]
    set text [read $channel]
    close $channel
    lassign [run iverilog -gspecify -s top -o [file join $tmp latch.vvp] $path $cells] code out
    list [regexp -all -line {^primitive \S+} $text] [regexp {primitive ihp_latch \(} $text] \
        [regexp -all -line {^`endif} $text] $code
} -result {1 1 1 0}

test block-5.4 {a kit primitive missing from the kit's UDP file fails} -body {
    set kit [file join $tmp kit_without_udp]
    file mkdir $kit
    file copy -force [file join $kit_verilog sg13g2_stdcell.v] $kit
    set channel [open [file join $kit sg13g2_udp.v] w]
    puts $channel "// no primitives"
    close $channel
    set path [file join $tmp latch_no_udp.v]
    set channel [open $path w]
    puts $channel "module top (input d, input g, output q);\n    sg13g2_dlhq_1 u0 (.Q(q), .D(d), .GATE(g));\nendmodule"
    close $channel
    run tclsh [file join $root scripts kit_cells.tcl] $path $kit [file join $tmp latch_no_udp_cells.v]
} -match glob -result {1 {kit_cells: primitive ihp_latch is not in the kit's *sg13g2_udp.v
*}}

# ----------------------------------------------------------------------
# netlist reader
# ----------------------------------------------------------------------
test block-6.1 {an assign in place of a kit inverter is refused with its line} -body {
    block_test assign [case fifo_assign_inverter.v]
} -match glob -result {1 {{netlist_cells: */fifo_assign_inverter.v:28: $not is not a cell instance}}}

test block-6.2 {an always block in place of a kit inverter is refused with its line} -body {
    block_test always [case fifo_always_inverter.v]
} -match glob -result {1 {{netlist_cells: */fifo_always_inverter.v:44: $not is not a cell instance} {netlist_cells: */fifo_always_inverter.v:44: a process (an always or initial block) is not a cell instance}}}

test block-6.3 {a gate primitive in place of a kit inverter is refused with its line} -body {
    block_test gate [case fifo_gate_inverter.v]
} -match glob -result {1 {{netlist_cells: */fifo_gate_inverter.v:29: $not is not a cell instance}}}

test block-6.4 {an instance of an unknown module is refused with its line} -body {
    block_test unknown [case fifo_unknown_inverter.v]
} -match glob -result {1 {{netlist_cells: */fifo_unknown_inverter.v:44: inverter (l1_i3) is neither a skelc cell nor a kit cell}}}

test block-6.5 {a constant on a pin and on a net is refused with their lines} -body {
    block_test tied [case fifo_tied.v]
} -match glob -result {1 {{netlist_cells: */fifo_tied.v:27: pin B of l0_s4 is tied to 1'1} {netlist_cells: */fifo_tied.v:37: l1_ack_b is tied to 1'1}}}

test block-6.6 {a module of the netlist named after a kit cell is refused} -body {
    block_test own_inverter [case fifo_own_inverter.v]
} -match glob -result {1 {{netlist_cells: */fifo_own_inverter.v:5: module sg13g2_inv_1 redefines a cell}}}

test block-6.7 {a specify block in the netlist is refused} -body {
    block_test specify [case fifo_specify.v]
} -match glob -result {1 {{netlist_cells: */fifo_specify.v:33: $specify2 is not a cell instance}}}

test block-6.8 {an RTLIL line the reader does not know fails} -body {
    block_test memory [case fifo_memory.v]
} -match glob -result {1 {{netlist_cells: */fifo_memory.v: unread RTLIL line from yosys: memory width 2 size 4 \\tokens}}}

test block-6.9 {the kit cells of a netlist are listed once each} -body {
    run tclsh [file join $root scripts netlist_cells.tcl] [case fifo_openroad.v] $kit_verilog
} -result {0 {sg13g2_fill_1
sg13g2_fill_2
sg13g2_inv_1}}

test block-6.10 {a netlist of skelc cells alone lists no kit cell} -body {
    set path [file join $tmp skelc_only.v]
    set channel [open $path w]
    puts $channel "module fifo (input a, input b, output z);\n    c2wf_1 s (.Z(z), .A(a), .B(b));\nendmodule"
    close $channel
    run tclsh [file join $root scripts netlist_cells.tcl] $path $kit_verilog
} -result {0 {}}

test block-6.11 {the reader fails without Yosys} -body {
    run env PATH=[file join $tmp nopath] [info nameofexecutable] \
        [file join $root scripts netlist_cells.tcl] [file join $root block fifo.v] $kit_verilog
} -match glob -result {1 {netlist_cells: cannot run yosys: *
*}}

test block-6.12 {a missing netlist fails in the reader} -body {
    run tclsh [file join $root scripts netlist_cells.tcl] [file join $tmp nofile.v] $kit_verilog
} -match glob -result {1 {netlist_cells: no file *nofile.v
*}}

test block-6.13 {a kit file without sg13g2 cells fails} -body {
    set kit [file join $tmp kit_without_cells]
    file mkdir $kit
    set channel [open [file join $kit sg13g2_stdcell.v] w]
    puts $channel "// no cells"
    close $channel
    run tclsh [file join $root scripts netlist_cells.tcl] [file join $root block fifo.v] $kit
} -match glob -result {1 {netlist_cells: *kit_without_cells*sg13g2_stdcell.v defines no sg13g2 cell
*}}

test block-6.14 {a configuration without a cells list fails} -body {
    set copy [scratch_root [file join $tmp no_cells]]
    file copy -force [case skelc_no_cells.toml] [file join $copy signoff skelc.toml]
    file mkdir [file join $copy scripts]
    file copy [file join $root scripts netlist_cells.tcl] [file join $copy scripts]
    run tclsh [file join $copy scripts netlist_cells.tcl] [file join $root block fifo.v] $kit_verilog
} -match glob -result {1 {netlist_cells: skelc: *no_cells*skelc.toml has no cells list
*}}

test block-6.15 {the reader takes exactly two arguments} -body {
    run tclsh [file join $root scripts netlist_cells.tcl] [file join $root block fifo.v]
} -match glob -result {1 {netlist_cells: usage: tclsh scripts/netlist_cells.tcl NETLIST KIT_VERILOG_DIR
*}}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
