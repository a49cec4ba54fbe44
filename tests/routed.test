# ----------------------------------------------------------------------
# routed.test    figures, netlist comparison and loop delays of the
#                placed and routed block
# ----------------------------------------------------------------------
# The tests of the routed block read build/block, which make block
# writes; a missing file fails them. The figures of the flow report are
# read from logs of one flow run under tests/fixtures/flow, and the
# faulty logs from tests/cases.

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

set tmp [file join $root build tests routed.[pid]]
file delete -force $tmp
file mkdir $tmp

set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set routed [file join $root build block]
set kit_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]
set typ_libs [list $kit_lib [file join $root lib skelc_tt.lib]]

# the last line of a run's output, without Tcl's note of a non-zero exit
proc last_line {out} {
    set lines [split [string trimright $out \n] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    lindex $lines end
}

proc case {name} {
    global cases
    file join $cases $name
}

# ----------------------------------------------------------------------
# flow report
# ----------------------------------------------------------------------
# the fixture logs with FILE taken from CASE, in a folder of their own
proc flow_logs {name args} {
    global tmp fixtures
    set folder [file join $tmp flow $name]
    file mkdir $folder
    foreach file {6_report.json 5_2_route.json 5_2_route.log} {
        file copy -force [file join $fixtures flow $file] $folder
    }
    foreach {file case} $args {
        file delete [file join $folder $file]
        if {$case ne ""} {
            file copy [case $case] [file join $folder $file]
        }
    }
    return $folder
}

proc flow_report {folder {seconds 42.9}} {
    global root
    lassign [run tclsh [file join $root scripts flow_report.tcl] $folder $seconds] code out
    list $code [last_line $out]
}

test routed-1.1 {the logs of a clean run pass with every figure} -body {
    lassign [run tclsh [file join $root scripts flow_report.tcl] [flow_logs clean] 42.9] code out
    list $code [regexp -all -line {^(core area|cell area|utilisation|routed wire length|detailed router violations|nets breaking antenna rules|pins without access point|flow wall time) +[0-9.]+( \S+)?$} $out] \
        [last_line $out]
} -result {0 8 {flow_report: PASS}}

# utilisation is the flow's own figure; here it is the cell area over the
# core area, as printed
test routed-1.2 {utilisation is cell area over core area} -body {
    lassign [run tclsh [file join $root scripts flow_report.tcl] [flow_logs ratio] 42.9] code out
    regexp -line {^core area +(\S+)} $out -> core
    regexp -line {^cell area +(\S+)} $out -> cells
    regexp -line {^utilisation +(\S+)} $out -> utilisation
    expr {abs(100.0 * $cells / $core - $utilisation) < 0.01}
} -result 1

test routed-1.3 {one violation left by the detailed router fails} -body {
    flow_report [flow_logs violation 5_2_route.json flow_route_violation.json]
} -result {1 {flow_report: FAIL: the detailed router left 1 violations}}

test routed-1.4 {one net that breaks an antenna rule fails} -body {
    flow_report [flow_logs antenna 5_2_route.json flow_route_antenna.json]
} -result {1 {flow_report: FAIL: 1 nets break an antenna rule}}

test routed-1.5 {one standard cell pin without access fails, with no macro pin} -body {
    flow_report [flow_logs cell_pin 5_2_route.log flow_route_cell_noap.log]
} -result {1 {flow_report: FAIL: 1 pins have no access point}}

test routed-1.6 {one macro pin without access fails, with every cell pin reached} -body {
    flow_report [flow_logs macro_pin 5_2_route.log flow_route_macro_noap.log]
} -result {1 {flow_report: FAIL: 1 pins have no access point}}

test routed-1.7 {a log with no count of cell pins without access is an error} -body {
    flow_report [flow_logs no_count 5_2_route.log flow_route_no_count.log]
} -match glob -result {2 {flow_report: error: *5_2_route.log has 0 lines #stdCellPinNoAp, not one}}

test routed-1.8 {a log with two counts of cell pins without access is an error} -body {
    flow_report [flow_logs two_counts 5_2_route.log flow_route_two_counts.log]
} -match glob -result {2 {flow_report: error: *5_2_route.log has 2 lines #stdCellPinNoAp, not one}}

test routed-1.9 {a count that is not a number is an error} -body {
    flow_report [flow_logs bad_count 5_2_route.log flow_route_bad_count.log]
} -match glob -result {2 {flow_report: error: *5_2_route.log gives #macroNoAp as 'n/a'}}

test routed-1.10 {a cut metrics file is an error} -body {
    flow_report [flow_logs cut_json 6_report.json flow_report_cut.json]
} -match glob -result {2 {flow_report: error: *6_report.json is not a JSON object}}

test routed-1.11 {metrics with no violation count are an error} -body {
    flow_report [flow_logs no_drc 5_2_route.json flow_route_no_drc.json]
} -match glob -result {2 {flow_report: error: *5_2_route.json has no detailedroute__route__drc_errors}}

test routed-1.12 {a missing route log is an error} -body {
    flow_report [flow_logs no_log 5_2_route.log {}]
} -match glob -result {2 {flow_report: error: no file *5_2_route.log}}

test routed-1.13 {a wall time that is not a number is an error} -body {
    flow_report [flow_logs bad_time] abc
} -result {2 {flow_report: error: the wall time 'abc' is not a number of seconds}}

test routed-1.14 {a wall time of zero is an error} -body {
    flow_report [flow_logs zero_time] 0
} -result {2 {flow_report: error: the wall time '0' is not a number of seconds}}

# ----------------------------------------------------------------------
# routed netlist against block/fifo.v
# ----------------------------------------------------------------------
proc compare {golden other} {
    global root python
    lassign [run $python [file join $root block compare.py] $golden $other] code out
    list $code [last_line $out]
}

set golden [file join $root block fifo.v]

test routed-2.1 {the routed netlist, with its fill cells, is the block netlist} -body {
    compare $golden [file join $routed 6_final.v]
} -result {0 {compare: PASS, 15 instances and 21 nets alike}}

test routed-2.2 {nets renamed but joined alike pass} -body {
    compare $golden [case fifo_renamed_net.v]
} -result {0 {compare: PASS, 15 instances and 21 nets alike}}

test routed-2.3 {two B inputs swapped between stages fail} -body {
    compare $golden [case fifo_rewired.v]
} -result {1 {compare: FAIL, 4 differences}}

test routed-2.4 {two B inputs swapped fail with the netlists the other way round} -body {
    compare [case fifo_rewired.v] $golden
} -result {1 {compare: FAIL, 4 differences}}

test routed-2.5 {an added buffer fails} -body {
    lassign [run $python [file join $root block compare.py] $golden [case fifo_buffered.v]] code out
    list $code [lindex [split $out \n] 0] [last_line $out]
} -result {1 {compare: instance l0_bf (sg13g2_buf_1) was added} {compare: FAIL, 4 differences}}

test routed-2.6 {a missing instance fails} -body {
    lassign [run $python [file join $root block compare.py] [case fifo_buffered.v] $golden] code out
    list $code [lindex [split $out \n] 0] [last_line $out]
} -result {1 {compare: instance l0_bf (sg13g2_buf_1) is missing} {compare: FAIL, 4 differences}}

test routed-2.7 {a stage of another master fails} -body {
    lassign [run $python [file join $root block compare.py] $golden [case fifo_remastered.v]] code out
    list $code [string map {"\nchild process exited abnormally" ""} $out]
} -result {1 {compare: instance l1_s4 is c2wf_1, not c2cv_1
compare: FAIL, 1 difference}}

test routed-2.8 {a garbled netlist is an error} -body {
    compare $golden [case fifo_garbled.v]
} -match glob -result {2 {compare: error: *fifo_garbled.v:* syntax error*}}

test routed-2.9 {a missing netlist is an error} -body {
    compare $golden [file join $tmp none.v]
} -match glob -result {2 {compare: error: no netlist *none.v}}

# ----------------------------------------------------------------------
# loop delays
# ----------------------------------------------------------------------
# timing NETLIST SPEF ?LIBERTY? -> {exit-code output}
proc timing {netlist spef {libraries ""}} {
    global root typ_libs
    if {$libraries eq ""} {
        set libraries $typ_libs
    }
    run env NETLIST=$netlist SPEF=$spef LIBERTY=$libraries \
        sta -no_init -exit [file join $root block timing.tcl]
}

proc lumped {name args} {
    global root python tmp golden
    set path [file join $tmp $name.spef]
    lassign [run $python [file join $root tests lumped_spef.py] $golden $path {*}$args] code out
    if {$code != 0} {
        error "lumped_spef.py: $out"
    }
    return $path
}

test routed-3.1 {the routed block has six loops in two lanes} -body {
    lassign [timing [file join $routed 6_final.v] [file join $routed 6_final.spef]] code out
    list $code [regexp -all -line {^in_req[01] +l[01]_s[1-3] } $out] \
        [last_line $out]
} -result {0 6 {timing: 6 loops, 2 lanes}}

# lane 0's slowest loop is its first, l0_s1 ahead of l0_s3; lane 1's is
# its last, l1_s3 after l1_s1 and l1_s2
test routed-3.2 {the cycle of a lane is its slowest full loop, first or last} -body {
    lassign [timing [file join $routed 6_final.v] [file join $routed 6_final.spef]] code out
    regexp -all -inline -line {^cycle .*$} $out
} -match regexp -result {^\{cycle in_req0 +[0-9.]+ ns, loop of l0_s1\} \{cycle in_req1 +[0-9.]+ ns, loop of l1_s3\}$}

test routed-3.3 {a cycle is the sum of the two halves of its loop} -body {
    lassign [timing [file join $routed 6_final.v] [file join $routed 6_final.spef]] code out
    set wrong {}
    foreach {line rise fall cycle} [regexp -all -inline -line \
            {^in_req\d +\S+ +.* (\d\.\d{4}) +(\d\.\d{4}) +(\d\.\d{4})$} $out] {
        if {abs($rise + $fall - $cycle) > 0.00015} {
            lappend wrong $line
        }
    }
    list [llength [regexp -all -inline -line {^in_req\d .* \d\.\d{4}$} $out]] $wrong
} -result {5 {}}

test routed-3.4 {c2asp_1 in stage 2 of lane 0 has a falling half loop only} -body {
    lassign [timing [file join $routed 6_final.v] [file join $routed 6_final.spef]] code out
    regexp -inline -line {^in_req0 +l0_s2 .*$} $out
} -match regexp -result {^\{in_req0 +l0_s2 +l0_s3 l0_i3 +- +\d\.\d{4} +-\}$}

test routed-3.5 {the block netlist with a lumped load on every net passes} -body {
    lassign [timing $golden [lumped whole]] code out
    list $code [last_line $out]
} -result {0 {timing: 6 loops, 2 lanes}}

test routed-3.6 {parasitics that leave one net out are an error} -body {
    lassign [timing $golden [lumped one_short --drop l1_z2]] code out
    list $code [last_line $out]
} -match glob -result {2 {*Found 0 partially unannotated drivers.}}

test routed-3.7 {a garbled parasitics file is an error} -body {
    lassign [timing $golden [case fifo_garbled.spef]] code out
    list $code [regexp -line {^timing: error: .*syntax error} $out]
} -result {2 1}

test routed-3.8 {a missing parasitics file is an error} -body {
    lassign [timing $golden [file join $tmp none.spef]] code out
    list $code [last_line $out]
} -match glob -result {2 {timing: error: no file *none.spef}}

test routed-3.9 {an unset netlist is an error} -body {
    lassign [run env -u NETLIST SPEF=x LIBERTY=x sta -no_init -exit \
        [file join $root block timing.tcl]] code out
    list $code [last_line $out]
} -result {2 {timing: error: NETLIST is not set}}

test routed-3.10 {a netlist without the kit's Liberty cannot be linked} -body {
    lassign [timing $golden [lumped no_kit] [file join $root lib skelc_tt.lib]] code out
    list $code [regexp -line {^timing: error: } $out]
} -result {2 1}

# ----------------------------------------------------------------------
# a half loop against a path report and the Liberty table
# ----------------------------------------------------------------------
# The falling half of the loop of l1_s1 starts with Z of l1_s1 falling
# and ends with it rising through B. The path report of OpenSTA gives
# the time from Z falling to B rising; the arc from B rising to Z rising
# is read here from the c2wfr_1 table of skelc_tt.lib and interpolated
# bilinearly by the test's own code at the slew on B and the whole load
# on Z, where OpenSTA takes an effective load. A swapped edge (B falling to Z falling) differs by
# more than 40 ps, and the tolerance is 3 ps.

# TABLE (cell_rise or cell_fall) of CELL, pin OUT, related pin IN in
# LIBERTY -> {index_1 index_2 values}
proc liberty_table {liberty cell out in table} {
    set channel [open $liberty]
    set text [read $channel]
    close $channel
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "no cell $cell in $liberty"
    }
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    set pin [string first "pin ($out)" $body]
    set related [string first "related_pin : \"$in\"" $body $pin]
    set group [string first "$table (" $body $related]
    if {$pin < 0 || $related < 0 || $group < 0} {
        error "no $table of $cell $in to $out"
    }
    set group [string range $body $group [string first "\}" $body $group]]
    regsub -all {\\\n} $group " " group
    foreach name {index_1 index_2 values} {
        if {![regexp "$name \\((\[^)\]*)\\)" $group -> numbers]} {
            error "no $name in the $table of $cell"
        }
        set $name [regexp -all -inline {[-0-9.eE]+} [string map {\" " " , " "} $numbers]]
    }
    list $index_1 $index_2 $values
}

# bilinear interpolation of a table at X (index_1) and Y (index_2)
proc interpolate {table x y} {
    lassign $table rows columns values
    set columns_n [llength $columns]
    foreach {axis value name} [list $rows $x i $columns $y j] {
        set $name 0
        while {[set $name] < [llength $axis] - 2 && $value > [lindex $axis [expr {[set $name] + 1}]]} {
            incr $name
        }
    }
    set x0 [lindex $rows $i];    set x1 [lindex $rows [expr {$i + 1}]]
    set y0 [lindex $columns $j]; set y1 [lindex $columns [expr {$j + 1}]]
    set f00 [lindex $values [expr {$i * $columns_n + $j}]]
    set f01 [lindex $values [expr {$i * $columns_n + $j + 1}]]
    set f10 [lindex $values [expr {($i + 1) * $columns_n + $j}]]
    set f11 [lindex $values [expr {($i + 1) * $columns_n + $j + 1}]]
    set u [expr {($x - $x0) / ($x1 - $x0)}]
    set v [expr {($y - $y0) / ($y1 - $y0)}]
    expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}
}

test routed-4.1 {the falling half loop of l1_s1 agrees with a path report and the Liberty table} -body {
    lassign [run env NETLIST=[file join $routed 6_final.v] SPEF=[file join $routed 6_final.spef] \
        LIBERTY=$typ_libs sta -no_init -exit [file join $root tests loop_probe.tcl]] code out
    if {![regexp -line {^probe: done$} $out]} {
        error "loop_probe.tcl: $out"
    }
    set probe [dict create]
    foreach {line pin edge time slew cap} [regexp -all -inline -line \
            {^probe (\S+) (rise|fall) (\S+) (\S+) (\S+)$} $out] {
        dict set probe $pin [list $edge $time $slew $cap]
    }
    lassign [dict get $probe l1_s1/Z] z_edge z_time z_slew z_cap
    lassign [dict get $probe l1_s1/B] b_edge b_time b_slew
    set table [liberty_table [file join $root lib skelc_tt.lib] c2wfr_1 Z B cell_rise]
    set hand [expr {$b_time - $z_time + [interpolate $table $b_slew $z_cap]}]

    lassign [timing [file join $routed 6_final.v] [file join $routed 6_final.spef]] code out
    regexp -line {^in_req1 +l1_s1 +l1_s2 l1_i2 +\S+ +(\S+)} $out -> fall
    list $z_edge $b_edge [expr {abs($hand - $fall) < 0.003 ? "agrees" : "hand $hand, timing.tcl $fall"}]
} -result {fall rise agrees}

cleanupTests
