# ----------------------------------------------------------------------
# verilog.test    Verilog models, their UDPs and the Liberty reader
# ----------------------------------------------------------------------
# A missing Icarus fails the simulation tests, it does not skip them.

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

file mkdir [file join $root build tests]
set tmp [file join $root build tests verilog.[pid]]
file delete -force $tmp
file mkdir $tmp

set case_lib    [file join $cases verilog_tt.lib]
set garbled_lib [file join $cases verilog_garbled.lib]
set kit_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]

# delays at (1, 1) of the test case: cell input -> {rise fall}
set case_delays {
    c2wf_1  {A {0.1375 0.1160} B {0.1468 0.1233}}
    c2cv_1  {A {0.1551 0.1326} B {0.1604 0.1389}}
    c2asp_1 {A {0.1513 0.1044} B {0.1762 {}}}
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a copy of the test case with the first match of PATTERN replaced
proc case_variant {name pattern replacement} {
    global case_lib tmp
    set text [slurp $case_lib]
    if {![regsub $pattern $text $replacement text]} {
        error "no '$pattern' in the test case"
    }
    spill [file join $tmp variants $name.lib] $text
}

# write into a fresh folder: {code result files-written}
proc written {cell liberty} {
    global tmp
    set folder [file join $tmp out[incr ::written_count]]
    set code [catch {skelc::verilog::write $cell $liberty $folder} result]
    list $code $result [glob -nocomplain -tails -directory $folder *]
}

# ----------------------------------------------------------------------
# UDP against next_state
# ----------------------------------------------------------------------
# rows {levels state next} of the first UDP table in PATH
proc udp_table {path} {
    set text [slurp $path]
    if {![regexp {\n\s*table\s*\n(.*)\n\s*endtable} $text -> body]} {
        error "no UDP table in $path"
    }
    regsub -all {//[^\n]*} $body "" body
    set rows {}
    foreach row [split $body ";"] {
        if {[string trim $row] eq ""} continue
        lassign [split $row :] levels state next
        lappend rows [list [string trim $levels] [string trim $state] [string trim $next]]
    }
    return $rows
}

# the 0/1 vectors an input vector with x levels stands for
proc binary_vectors {levels} {
    set out {{}}
    foreach level $levels {
        set next {}
        foreach partial $out {
            foreach value [expr {$level eq "x" ? {0 1} : [list $level]}] {
                lappend next [concat $partial $value]
            }
        }
        set out $next
    }
    return $out
}

proc decided {behaviour inputs levels states} {
    set found {}
    foreach vector [binary_vectors $levels] {
        foreach stored $states {
            lappend found [skelc::threshold::next_state $behaviour $inputs $vector $stored]
        }
    }
    lsort -unique $found
}

# rows whose next state differs from next_state for some value of an x
# input or of a ? state
proc wrong_rows {behaviour inputs rows} {
    set wrong {}
    foreach row $rows {
        lassign $row levels state next
        set states [expr {$state eq "?" ? {0 1} : [list $state]}]
        if {[decided $behaviour $inputs $levels $states] ne [list $next]} {
            lappend wrong $row
        }
    }
    return $wrong
}

# every 0/1 vector and stored value in exactly one row, with next_state's
# value; the misses as {vector stored matches}
proc coverage_misses {behaviour inputs rows} {
    set misses {}
    foreach vector [binary_vectors [lrepeat [llength $inputs] x]] {
        foreach stored {0 1} {
            set expected [skelc::threshold::next_state $behaviour $inputs $vector $stored]
            set matches {}
            foreach row $rows {
                lassign $row levels state next
                if {$levels eq $vector && $state in [list $stored ?]} {
                    lappend matches $next
                }
            }
            if {$matches ne [list $expected]} {
                lappend misses [list $vector $stored $matches]
            }
        }
    }
    return $misses
}

# vectors with x that next_state decides for a stored value but that no
# row gives
proc undecided_x {behaviour inputs rows} {
    set missing {}
    set levels_list {{}}
    foreach input $inputs {
        set next {}
        foreach partial $levels_list {
            foreach level {0 1 x} {
                lappend next [concat $partial $level]
            }
        }
        set levels_list $next
    }
    foreach levels $levels_list {
        if {"x" ni $levels} continue
        foreach stored {0 1} {
            set outcome [decided $behaviour $inputs $levels $stored]
            if {[llength $outcome] != 1} continue
            set found 0
            foreach row $rows {
                lassign $row row_levels state next
                if {$row_levels eq $levels && $state in [list $stored ?] && $next eq $outcome} {
                    set found 1
                }
            }
            if {!$found} {
                lappend missing [list $levels $stored $outcome]
            }
        }
    }
    return $missing
}

set models [file join $tmp models]
foreach cell {c2wf_1 c2cv_1 c2asp_1} {
    skelc::verilog::write $cell $case_lib $models
}

test verilog-1.1 {the c2wf_1 UDP holds the rows of the symmetric function} -body {
    udp_table [file join $models c2wf_1.v]
} -result {{{0 0} ? 0} {{0 1} 0 0} {{0 1} 1 1} {{1 0} 0 0} {{1 0} 1 1} {{1 1} ? 1} {{0 x} 0 0} {{1 x} 1 1} {{x 0} 0 0} {{x 1} 1 1}}

foreach cell {c2wf_1 c2cv_1} {
    test verilog-1.2.$cell "every $cell UDP row agrees with next_state for each x and ? value" -body {
        wrong_rows symmetric {A B} [udp_table [file join $models $cell.v]]
    } -result {}

    test verilog-1.3.$cell "every 0/1 vector and stored value of $cell is in exactly one row" -body {
        coverage_misses symmetric {A B} [udp_table [file join $models $cell.v]]
    } -result {}

    test verilog-1.4.$cell "every x vector that next_state decides has its $cell row" -body {
        undecided_x symmetric {A B} [udp_table [file join $models $cell.v]]
    } -result {}
}

test verilog-1.5 {rows of the asymmetric, reset and set behaviours agree with next_state} -body {
    set out {}
    foreach {behaviour inputs} {asp {A B} asn {A B} reset {A B RESET_B} set {A B SET}
                                symmetric {A B C}} {
        set rows [skelc::verilog::udp_rows $behaviour $inputs]
        lappend out [skelc::verilog::udp_name $behaviour $inputs] \
            [llength [wrong_rows $behaviour $inputs $rows]] \
            [llength [coverage_misses $behaviour $inputs $rows]] \
            [llength [undecided_x $behaviour $inputs $rows]]
    }
    set out
} -result {skelc_udp_c2asp 0 0 0 skelc_udp_c2asn 0 0 0 skelc_udp_c2r 0 0 0 skelc_udp_c2s 0 0 0 skelc_udp_c3 0 0 0}

test verilog-1.6 {an unknown behaviour has no UDP} -body {
    catch {skelc::verilog::udp_name toggle {A B}} message
    set message
} -result {skelc: no UDP name for behaviour 'toggle'}

test verilog-1.8 {the c2asp_1 UDP falls on A alone and rises on A and B} -body {
    set path [file join $models c2asp_1.v]
    list [udp_table $path] [wrong_rows asp {A B} [udp_table $path]] \
        [coverage_misses asp {A B} [udp_table $path]] [undecided_x asp {A B} [udp_table $path]]
} -result {{{{0 0} ? 0} {{0 1} ? 0} {{1 0} 0 0} {{1 0} 1 1} {{1 1} ? 1} {{0 x} ? 0} {{1 x} 1 1} {{x 0} 0 0}} {} {} {}}

test verilog-1.7 {the model has no initial statement and a guarded primitive} -body {
    set text [slurp [file join $models c2wf_1.v]]
    list [regexp {\minitial\M} $text] \
        [regexp -all {\nprimitive skelc_udp_c2 } $text] \
        [regexp {`ifndef SKELC_UDP_C2\n`define SKELC_UDP_C2\nprimitive} $text]
} -result {0 1 1}

# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------
# One input changes at a time. Each timed edge is checked 5 ps before
# and 5 ps after its delay.
proc testbench {cell rise_a fall_a rise_b fall_b} {
    set checks {
        A = 0; B = 1;
        #5 check(1'bx, "a hold vector at power-up leaves X");
        A = 1;
        #5 check(1'b1, "A and B at 1 set Z from X");
        B = 0;
        #5 check(1'b1, "A=1 B=0 holds 1");
        A = 0;
        #(FALL_A - 0.005) check(1'b1, "Z before A's fall delay");
        #0.01 check(1'b0, "Z after A's fall delay");
        #5 B = 1;
        #5 check(1'b0, "A=0 B=1 holds 0");
        A = 1;
        #(RISE_A - 0.005) check(1'b0, "Z before A's rise delay");
        #0.01 check(1'b1, "Z after A's rise delay");
        #5 A = 0;
        #5 check(1'b1, "A=0 B=1 holds 1");
        B = 0;
        #(FALL_B - 0.005) check(1'b1, "Z before B's fall delay");
        #0.01 check(1'b0, "Z after B's fall delay");
        #5 A = 1;
        #5 check(1'b0, "A=1 B=0 holds 0");
        B = 1;
        #(RISE_B - 0.005) check(1'b0, "Z before B's rise delay");
        #0.01 check(1'b1, "Z after B's rise delay");
        #5 A = 1'bx;
        #5 check(1'b1, "A=x B=1 keeps a stored 1");
        B = 0;
        #5 check(1'bx, "A=x B=0 with a stored 1 is X");
        A = 0;
        #5 check(1'b0, "A=0 B=0 clears the X");
        B = 1'bx;
        #5 check(1'b0, "A=0 B=x keeps a stored 0");
        A = 1;
        #5 check(1'bx, "A=1 B=x with a stored 0 is X");
        B = 1;
        #5 check(1'b1, "A=1 B=1 sets the X");
    }
    string map [list CELL $cell CHECKS $checks RISE_A_VALUE $rise_a FALL_A_VALUE $fall_a \
        RISE_B_VALUE $rise_b FALL_B_VALUE $fall_b] {`timescale 1ns/1ps
module testbench;
    localparam real RISE_A = RISE_A_VALUE;
    localparam real FALL_A = FALL_A_VALUE;
    localparam real RISE_B = RISE_B_VALUE;
    localparam real FALL_B = FALL_B_VALUE;
    reg A, B;
    wire Z;
    integer checks = 0;
    integer failures = 0;

    CELL dut (Z, A, B);

    task check(input expected, input [8*48:1] what);
        begin
            checks = checks + 1;
            if (Z !== expected) begin
                failures = failures + 1;
                $display("FAIL %0s: Z is %b, expected %b at %t", what, Z, expected, $realtime);
            end
        end
    endtask

    initial begin
CHECKS
        $display("checks %0d failures %0d", checks, failures);
        $finish;
    end
endmodule
}
}

# compile CELL's testbench with both models, so that the shared primitive
# is read twice, and run it
proc simulate {cell} {
    global models case_delays
    set delays [dict get $case_delays $cell]
    set folder [file join $models sim_$cell]
    file mkdir $folder
    set bench [spill [file join $folder testbench.v] [testbench $cell \
        {*}[dict get $delays A] {*}[dict get $delays B]]]
    set compiled [file join $folder testbench.vvp]
    exec iverilog -gspecify -o $compiled $bench \
        [file join $models c2wf_1.v] [file join $models c2cv_1.v] 2>@1
    set out [exec vvp -n $compiled 2>@1]
    set failures [regexp -all -inline -line {^FAIL .*$} $out]
    if {![regexp -line {^checks (\d+) failures (\d+)$} $out -> checks failed]} {
        return "no summary from vvp: $out"
    }
    list $checks $failed $failures
}

test verilog-2.1 {c2wf_1 holds, rises, falls with each input's delay and leaves X until decided} -body {
    simulate c2wf_1
} -result {20 0 {}}

test verilog-2.2 {c2cv_1 holds, rises, falls with each input's delay and leaves X until decided} -body {
    simulate c2cv_1
} -result {20 0 {}}

# B of c2asp_1 causes the rising edge only, so its fall must leave Z
proc asp_testbench {rise_a fall_a rise_b} {
    set checks {
        A = 0; B = 1;
        #5 check(1'b0, "A=0 clears Z from power-up");
        A = 1;
        #(RISE_A - 0.005) check(1'b0, "Z before A's rise delay");
        #0.01 check(1'b1, "Z after A's rise delay");
        #5 B = 0;
        #5 check(1'b1, "B falling leaves a stored 1");
        A = 0;
        #(FALL_A - 0.005) check(1'b1, "Z before A's fall delay with B=0");
        #0.01 check(1'b0, "Z after A's fall delay with B=0");
        #5 A = 1;
        #5 check(1'b0, "A=1 B=0 holds 0");
        B = 1;
        #(RISE_B - 0.005) check(1'b0, "Z before B's rise delay");
        #0.01 check(1'b1, "Z after B's rise delay");
        #5 A = 0;
        #(FALL_A - 0.005) check(1'b1, "Z before A's fall delay with B=1");
        #0.01 check(1'b0, "Z after A's fall delay with B=1");
        #5 B = 0;
        #5 check(1'b0, "A=0 B=0 holds 0");
        B = 1'bx;
        #5 check(1'b0, "A=0 B=x is 0");
        A = 1;
        #5 check(1'bx, "A=1 B=x with a stored 0 is X");
        B = 1;
        #5 check(1'b1, "A=1 B=1 sets the X");
        B = 1'bx;
        #5 check(1'b1, "A=1 B=x keeps a stored 1");
        A = 1'bx;
        #5 check(1'bx, "A=x B=x is X");
        B = 0;
        #5 check(1'bx, "A=x B=0 with an X stored stays X");
        A = 0;
        #5 check(1'b0, "A=0 clears the X");
    }
    string map [list CHECKS $checks RISE_A_VALUE $rise_a FALL_A_VALUE $fall_a \
        RISE_B_VALUE $rise_b] {`timescale 1ns/1ps
module testbench;
    localparam real RISE_A = RISE_A_VALUE;
    localparam real FALL_A = FALL_A_VALUE;
    localparam real RISE_B = RISE_B_VALUE;
    reg A, B;
    wire Z;
    integer checks = 0;
    integer failures = 0;

    c2asp_1 dut (Z, A, B);

    task check(input expected, input [8*48:1] what);
        begin
            checks = checks + 1;
            if (Z !== expected) begin
                failures = failures + 1;
                $display("FAIL %0s: Z is %b, expected %b at %t", what, Z, expected, $realtime);
            end
        end
    endtask

    initial begin
CHECKS
        $display("checks %0d failures %0d", checks, failures);
        $finish;
    end
endmodule
}
}

test verilog-2.3 {c2asp_1 rises with A's and B's delays, falls with A's and ignores B falling} -body {
    set delays [dict get $case_delays c2asp_1]
    set folder [file join $models sim_c2asp_1]
    file mkdir $folder
    set bench [spill [file join $folder testbench.v] [asp_testbench \
        {*}[dict get $delays A] [lindex [dict get $delays B] 0]]]
    set compiled [file join $folder testbench.vvp]
    exec iverilog -gspecify -o $compiled $bench [file join $models c2asp_1.v] \
        [file join $models c2wf_1.v] 2>@1
    set out [exec vvp -n $compiled 2>@1]
    if {![regexp -line {^checks (\d+) failures (\d+)$} $out -> checks failed]} {
        return "no summary from vvp: $out"
    }
    list $checks $failed [regexp -all -inline -line {^FAIL .*$} $out]
} -result {19 0 {}}

# ----------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------
set library [skelc::verilog::liberty_read $case_lib]

proc at {cell related kind row column} {
    global library
    skelc::verilog::liberty_value $library $cell Z $related $kind $row $column
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error: $message"
    }
    return $message
}

test verilog-3.1 {c2wf_1 lists A before B: each input reads its own arc} -body {
    list [at c2wf_1 A cell_rise 1 1] [at c2wf_1 A cell_fall 1 1] \
         [at c2wf_1 B cell_rise 1 1] [at c2wf_1 B cell_fall 1 1]
} -result {0.1375 0.1160 0.1468 0.1233}

test verilog-3.2 {c2cv_1 lists B before A: each input reads its own arc} -body {
    list [at c2cv_1 A cell_rise 1 1] [at c2cv_1 A cell_fall 1 1] \
         [at c2cv_1 B cell_rise 1 1] [at c2cv_1 B cell_fall 1 1]
} -result {0.1551 0.1326 0.1604 0.1389}

test verilog-3.3 {rows follow the input slew and columns the load} -body {
    list [at c2wf_1 A cell_rise 1 2] [at c2wf_1 A cell_rise 2 1] \
        [skelc::verilog::liberty_point $library c2wf_1 Z A cell_rise 1 2] \
        [skelc::verilog::liberty_point $library c2cv_1 Z A cell_rise 2 1]
} -result {0.1832 0.1613 {input_net_transition 0.0966 total_output_net_capacitance 0.039} {input_net_transition 0.174 total_output_net_capacitance 0.0234}}

test verilog-3.4 {the last entry is read and one past it is refused} -body {
    list [at c2wf_1 A cell_rise 6 6] \
        [refusal {at c2wf_1 A cell_rise 7 0}] [refusal {at c2wf_1 A cell_rise 0 7}]
} -match glob -result {1.8879 {skelc: Liberty *verilog_tt.lib: cell c2wf_1 pin Z related_pin A cell_rise is 7 by 7 and has no entry (7, 0)} {skelc: * cell_rise is 7 by 7 and has no entry (0, 7)}}

test verilog-3.5 {the greatest of two side states is taken, in both orders} -body {
    list [at two_arcs A cell_rise 1 1] [at two_arcs A cell_fall 1 1] \
         [at two_arcs_reversed A cell_rise 1 1] [at two_arcs_reversed A cell_fall 1 1]
} -result {0.1575 0.1230 0.1575 0.1230}

test verilog-3.6 {a missing cell fails} -body {
    refusal {at c2wfr_1 A cell_rise 1 1}
} -match glob -result {skelc: Liberty *verilog_tt.lib has no cell 'c2wfr_1'}

test verilog-3.7 {a missing pin fails} -body {
    refusal {skelc::verilog::liberty_value $library c2wf_1 Y A cell_rise 1 1}
} -match glob -result {skelc: Liberty *verilog_tt.lib: cell c2wf_1 has no pin Y}

test verilog-3.8 {a missing arc fails} -body {
    refusal {at only_a B cell_rise 1 1}
} -match glob -result {skelc: Liberty *verilog_tt.lib: cell only_a pin Z has no timing group with related_pin B}

test verilog-3.9 {a missing table fails} -body {
    refusal {at only_a A cell_fall 1 1}
} -match glob -result {skelc: Liberty *verilog_tt.lib: cell only_a pin Z related_pin A has no cell_fall table}

test verilog-3.10 {a missing file fails} -body {
    refusal {skelc::verilog::liberty_read [file join $tmp none.lib]}
} -match glob -result {skelc: cannot read Liberty *none.lib}

set garbled [skelc::verilog::liberty_read $garbled_lib]

test verilog-3.11 {a word in a values block fails} -body {
    refusal {skelc::verilog::liberty_value $garbled c2wf_1 Z A cell_rise 1 1}
} -match glob -result {skelc: Liberty *verilog_garbled.lib: cell c2wf_1 pin Z related_pin A cell_rise values, row 2 holds 'n/a', not a number}

test verilog-3.12 {a short values row fails} -body {
    refusal {skelc::verilog::liberty_value $garbled short_row Z A cell_rise 0 0}
} -match glob -result {skelc: * cell_rise values row 2 holds 2 numbers, but index_2 has 3 points}

test verilog-3.13 {a template that the library does not define fails} -body {
    refusal {skelc::verilog::liberty_value $garbled other_template Z A cell_rise 0 0}
} -match glob -result {skelc: * names the template 'TIMING_DELAY_7x7ds1', which the library does not define}

test verilog-3.14 {an unclosed group fails} -body {
    set text [slurp $case_lib]
    spill [file join $tmp unclosed.lib] [string range $text 0 [string last "\}" $text]-1]
    refusal {skelc::verilog::liberty_read [file join $tmp unclosed.lib]}
} -match glob -result {skelc: Liberty *unclosed.lib: a group is not closed}

test verilog-3.15 {the kit's own typical Liberty reads in its layout} -body {
    set kit [skelc::verilog::liberty_read $kit_lib]
    list [skelc::verilog::liberty_value $kit sg13g2_nand2_1 Y B cell_rise 1 2] \
        [skelc::verilog::liberty_value $kit sg13g2_nand2_1 Y A cell_rise 1 2] \
        [skelc::verilog::liberty_point $kit sg13g2_nand2_1 Y B cell_rise 1 2]
} -result {0.178013 0.174291 {input_net_transition 0.0966 total_output_net_capacitance 0.039}}

# ----------------------------------------------------------------------
# writer
# ----------------------------------------------------------------------
proc specify_lines {path} {
    regexp -all -inline -line {^\s*\(.*=>.*\).*;$} [slurp $path]
}

test verilog-4.1 {the c2wf_1 file names its generator, grid point and delays} -body {
    set text [slurp [file join $models c2wf_1.v]]
    list [string match "// ---*\n// c2wf_1.v *\n// ---*\n// Generated by skelc::verilog::write*do not edit.\n*" $text] \
        [regexp {input slew 0.0966 ns, load 0.0234 pF} $text] \
        [regexp {module c2wf_1 \(Z, A, B\);} $text] \
        [string trim [join [specify_lines [file join $models c2wf_1.v]] |]]
} -result {1 1 1 {(A => Z) = (0.1375, 0.116);|        (B => Z) = (0.1468, 0.1233);}}

test verilog-4.2 {c2cv_1, with B's arc first in the Liberty, keeps each input's delays} -body {
    string trim [join [specify_lines [file join $models c2cv_1.v]] |]
} -result {(A => Z) = (0.1551, 0.1326);|        (B => Z) = (0.1604, 0.1389);}

test verilog-4.16 {c2asp_1 has a full path for A and a rising edge path for B} -body {
    string trim [join [specify_lines [file join $models c2asp_1.v]] |]
} -result {(A => Z) = (0.1513, 0.1044);|        (posedge B => (Z +: B)) = 0.1762;}

test verilog-4.17 {c2asp_1 without a cell_rise for B is refused and nothing is written} -body {
    written c2asp_1 [case_variant asp_no_b_rise \
        {(cell \(c2asp_1\).*?related_pin : "B";.*?)cell_rise} {\1cell_fall}]
} -match glob -result {1 {skelc: Liberty *asp_no_b_rise.lib: cell c2asp_1 pin Z related_pin B has no cell_rise table} {}}

test verilog-4.18 {the edges each input of c2asp_1 causes, and of c2asn_1} -body {
    list [skelc::verilog::caused_edges asp {A B} A] [skelc::verilog::caused_edges asp {A B} B] \
        [skelc::verilog::caused_edges asn {A B} B]
} -result {{rise posedge fall negedge} {rise posedge} {fall negedge}}

test verilog-4.19 {an input that causes no output edge is refused} -body {
    refusal {skelc::verilog::caused_edges asp {A B} C}
} -result {skelc: C causes no output edge}

test verilog-4.3 {the default folder is verilog/ under the project root} -setup {
    set saved $skelc::root
    set scratch [file join $tmp scratch_root]
    file mkdir [file join $scratch signoff]
    file copy [file join $root signoff skelc.toml] [file join $scratch signoff]
    set skelc::root $scratch
} -body {
    set path [skelc::verilog::write c2wf_1 $case_lib]
    list [expr {$path eq [file join $scratch verilog c2wf_1.v]}] [file exists $path]
} -cleanup {
    set skelc::root $saved
} -result {1 1}

test verilog-4.4 {a delay of exactly 1 ps is written} -body {
    lassign [written c2wf_1 [case_variant one_ps {0\.1375} 0.0010]] code path
    list $code [lindex [specify_lines $path] 0]
} -result {0 {        (A => Z) = (0.001, 0.116);}}

test verilog-4.5 {a delay just under 1 ps is refused and nothing is written} -body {
    lassign [written c2wf_1 [case_variant under_ps {0\.1375} 0.0009]] code message files
    list $code [string match "*cell_rise of A is 0.0009 ns, under the 1 ps precision*" $message] $files
} -result {1 1 {}}

test verilog-4.6 {a zero delay is refused and nothing is written} -body {
    lassign [written c2wf_1 [case_variant zero {0\.1160} 0.0]] code message files
    list $code [string match "*cell_fall of A is 0.0 ns, under the 1 ps precision*" $message] $files
} -result {1 1 {}}

test verilog-4.7 {a missing arc is refused and nothing is written} -body {
    written c2wf_1 [case_variant no_b {related_pin : "B"} {related_pin : "C"}]
} -match glob -result {1 {skelc: Liberty *no_b.lib: cell c2wf_1 pin Z has no timing group with related_pin B} {}}

test verilog-4.8 {a missing Liberty file is refused and nothing is written} -body {
    written c2wf_1 [file join $tmp none.lib]
} -match glob -result {1 {skelc: cannot read Liberty *none.lib} {}}

test verilog-4.9 {a garbled values block is refused and nothing is written} -body {
    lassign [written c2wf_1 $garbled_lib] code message files
    list $code [string match "*row 2 holds 'n/a', not a number" $message] $files
} -result {1 1 {}}

test verilog-4.10 {a values block with a quote missing is refused} -body {
    lindex [written c2wf_1 [case_variant unquoted {0\.9173"} 0.9173]] 1
} -match glob -result {skelc: Liberty *unquoted.lib: cell c2wf_1 pin Z related_pin A cell_rise values*}

test verilog-4.11 {delays in a library timed in units of 100 ps are given in ns} -body {
    lassign [written c2wf_1 [case_variant in_100ps {"1ns"} {"100ps"}]] code path
    list $code [lindex [specify_lines $path] 0]
} -result {0 {        (A => Z) = (0.01375, 0.0116);}}

test verilog-4.12 {a library without time_unit is refused} -body {
    lindex [written c2wf_1 [case_variant no_unit {time_unit : "1ns";} {}]] 1
} -match glob -result {skelc: Liberty *no_unit.lib has no time_unit in ps or ns (found '')}

test verilog-4.13 {a template whose variables are not slew and load is refused} -body {
    lindex [written c2wf_1 [case_variant no_variable {variable_1 : input_net_transition;} {}]] 1
} -match glob -result {skelc: Liberty *no_variable.lib: cell c2wf_1 cell_rise of A is not indexed by input_net_transition and total_output_net_capacitance}

test verilog-4.14 {one table on another grid is refused, since one grid point is stated} -body {
    lindex [written c2cv_1 [case_variant other_grid {          index_1 \("0.0186, 0.0966} \
        {          index_1 ("0.0186, 0.0900}]] 1
} -match glob -result {skelc: Liberty *other_grid.lib: cell c2cv_1 has delay tables on different grids, so no one grid point can be stated}

test verilog-4.15 {a cell outside signoff/skelc.toml and one with no circuit are refused} -body {
    list [lrange [written c2wf_3 $case_lib] 1 2] [lrange [written c3wf_1 $case_lib] 1 2]
} -result {{{skelc: cell 'c2wf_3' is not listed in signoff/skelc.toml; the cells with a circuit are c2wf_1, c2wf_2, c2cv_1, c2asp_1, c2wfr_1} {}} {{skelc: cell 'c3wf_1' has no circuit yet; the cells with a circuit are c2wf_1, c2wf_2, c2cv_1, c2asp_1, c2wfr_1} {}}}

test verilog-4.20 {a function with a table entry but no sizes is refused} -setup {
    dict set skelc::circuits::functions c3wf [dict create inputs {A B C} output Z \
        devices {} sizes {}]
} -body {
    lrange [written c3wf_1 $case_lib] 1 2
} -cleanup {
    dict unset skelc::circuits::functions c3wf
} -result {{skelc: cell 'c3wf_1' has no circuit yet; the cells with a circuit are c2wf_1, c2wf_2, c2cv_1, c2asp_1, c2wfr_1} {}}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
