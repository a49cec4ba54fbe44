# ----------------------------------------------------------------------
# trend.test    supply trend tables, plots, document and device benches
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require skelc

set tmp [file join $root build tests trend.[pid]]
file delete -force $tmp
file mkdir $tmp

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# a tool's exit code and output, without the line that exec adds
proc tool {args} {
    lassign [run {*}$args] code out
    regsub {\nchild process exited abnormally$} $out "" out
    list $code $out
}

proc file_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a run of skelc::threshold::run_cell from a case of measurement results
proc case_run {name} {
    set run [case_text $name]
    dict set run figures [skelc::threshold::figures [dict get $run results] [dict get $run vdd]]
    return $run
}

# ----------------------------------------------------------------------
# least gap over the inputs
# ----------------------------------------------------------------------
test trend-1.1 {the least gap is taken from A, listed first, with its own VTH and VTL} -body {
    skelc::trend::gap_row c2wf_1 tt [case_run trend_gap_a_least.txt]
} -result {c2wf_1 tt 25 1.20 0.7000 0.5800 120.0 10.00 yes}

test trend-1.2 {the least gap is taken from B, listed second} -body {
    skelc::trend::gap_row c2wf_1 tt [case_run trend_gap_b_least.txt]
} -result {c2wf_1 tt 25 1.20 0.7000 0.5800 120.0 10.00 yes}

test trend-1.3 {least_input names the input of the least gap in both orders} -body {
    list [dict get [skelc::threshold::least_input [dict get [case_run trend_gap_a_least.txt] figures]] input] \
        [dict get [skelc::threshold::least_input [dict get [case_run trend_gap_b_least.txt] figures]] input]
} -result {A B}

test trend-1.4 {a point that does not switch is a row with no figures} -body {
    skelc::trend::gap_row c2wf_1 ss [case_run trend_gap_no_switch.txt]
} -result {c2wf_1 ss 125 0.60 {} {} {} {} no}

test trend-1.5 {a point whose Z flips before the ramp is a row of its own} -body {
    skelc::trend::gap_row c2cv_1 tt [case_run trend_gap_flipped.txt]
} -result {c2cv_1 tt 25 0.60 {} {} {} {} flipped}

test trend-1.6 {a cell with no input that causes both edges fails} -body {
    set results {{input B direction up stored 0 enable {1 1} role measured status ok threshold 0.6}}
    set run [dict create vdd 1.2 results $results figures [skelc::threshold::figures $results 1.2]]
    skelc::trend::gap_row c2asp_1 tt $run
} -returnCodes error -result {skelc: c2asp_1 has no input that causes both edges}

# ----------------------------------------------------------------------
# device benches
# ----------------------------------------------------------------------
# Hand calculation: a saturation current in proportion to the drawn
# width gives Id(0.15 um)/Id(0.45 um) = 1/3.
test trend-2.1 {the sg13_lv_nmos ratio at 1.5 V, tt lies within 25 % of one third} -body {
    set rows [skelc::trend::ratios tt 1.5 [file join $tmp ratio]]
    set ratio [lindex [lsearch -index 0 -inline $rows sg13_lv_nmos] end]
    list [expr {abs(3.0 * $ratio - 1.0) <= 0.25}] $ratio
} -match glob -result {1 *}

test trend-2.2 {three instances of the narrow device give one third, for both devices} -body {
    set rows [skelc::trend::ratios tt 1.5 [file join $tmp ratio_repeated] 1]
    lmap row $rows {
        list [lindex $row 0] [expr {abs(3.0 * [lindex $row end] - 1.0) < 0.001}]
    }
} -result {{sg13_lv_nmos 1} {sg13_lv_pmos 1}}

# A second deck reads the current of the supply at an operating point,
# which must agree with the drain current that the bench reads per um.
test trend-2.3 {the off current per um agrees with an operating point of the supply} -body {
    set rows [skelc::trend::off_currents {tt 1.2} [file join $tmp off] 0.5]
    set bench {}
    foreach {device length} {sg13_lv_nmos 0.13 sg13_lv_pmos 1.00} {
        set row [lsearch -inline -exact -index 1 [lsearch -all -inline -index 0 $rows $device] $length]
        lappend bench [lindex $row end]
    }
    set deck [join [list "* trend.test: off current at an operating point" \
        [skelc::spice::header tt] \
        "vn dn 0 1.2" "xn dn 0 0 0 sg13_lv_nmos w=0.5u l=0.13u" \
        "vp sp 0 1.2" "xp 0 sp sp sp sg13_lv_pmos w=0.5u l=1.0u" \
        ".control" "op" "print -i(vn)" "print -i(vp)" "quit" ".endc" ".end"] \n]
    set job [lindex [skelc::spice::run [list [dict create name op \
        folder [file join $tmp off_op] deck "$deck\n"]]] 0]
    if {[dict get $job status] ne "ok"} {
        error [dict get $job message]
    }
    set log [file_text [dict get $job log]]
    if {![regexp {\-i\(vn\) = (\S+)} $log -> nmos] || ![regexp {\-i\(vp\) = (\S+)} $log -> pmos]} {
        error "no supply current in [dict get $job log]"
    }
    set out {}
    foreach value $bench current [list $nmos $pmos] {
        set per_um [expr {$current * 1e12 / 0.5}]
        lappend out [expr {abs($value / $per_um - 1.0) < 0.01}]
    }
    set out
} -result {1 1}

test trend-2.4 {a device deck refuses an unknown device and a count of none} -body {
    list [catch {skelc::trend::device_deck tt 1.2 [list [dict create name a device nokit_nmos \
            w 1 l 0.13 bias on count 1]]} one] $one \
        [catch {skelc::trend::device_deck tt 1.2 [list [dict create name a device sg13_lv_nmos \
            w 1 l 0.13 bias on count 0]]} two] $two
} -result {1 {skelc: unknown device 'nokit_nmos', should be one of sg13_lv_nmos, sg13_lv_pmos} 1 {skelc: instance count '0' is not a whole number of at least 1}}

# ----------------------------------------------------------------------
# tables and the record of the run
# ----------------------------------------------------------------------
test trend-3.1 {a missing table fails} -body {
    skelc::trend::read_csv gap [file join $cases none.csv]
} -returnCodes error -match glob -result {skelc: no *none.csv; run make trend first}

test trend-3.2 {a garbled number fails and names its line} -body {
    skelc::trend::read_csv gap [file join $cases trend_gap_garbled.csv]
} -returnCodes error -match glob -result {skelc: *trend_gap_garbled.csv, line 3: vtl 'O.4956' is not a number}

test trend-3.3 {a short row fails} -body {
    skelc::trend::read_csv gap [file join $cases trend_gap_short.csv]
} -returnCodes error -match glob -result {skelc: *trend_gap_short.csv, line 2: 8 fields, expected 9}

test trend-3.4 {a table with another header fails} -body {
    skelc::trend::read_csv gap [file join $cases trend_gap_header.csv]
} -returnCodes error -match glob -result {skelc: *trend_gap_header.csv has the header '*', expected 'cell,corner,temp_c,vdd,vth,vtl,gap_mv,gap_pct,switches'}

test trend-3.5 {figures at a point that did not switch fail} -body {
    skelc::trend::read_csv gap [file join $cases trend_gap_stop_given.csv]
} -returnCodes error -match glob -result {skelc: *, line 2: vth '0.5256' is given where the cell did not switch}

test trend-3.6 {an unknown switches value fails} -body {
    skelc::trend::read_csv gap [file join $cases trend_gap_switches.csv]
} -returnCodes error -match glob -result {skelc: *, line 2: switches 'maybe' is not one of yes, no, flipped}

test trend-3.7 {a table of a header alone fails} -body {
    skelc::trend::read_csv gap [file join $cases trend_gap_empty.csv]
} -returnCodes error -match glob -result {skelc: *trend_gap_empty.csv holds no row}

test trend-3.8 {a ratio of nan fails} -body {
    skelc::trend::read_csv ratio [file join $cases trend_ratio_garbled.csv]
} -returnCodes error -match glob -result {skelc: *, line 3: ratio 'nan' is not a number}

test trend-3.9 {the writer refuses a garbled row and writes nothing} -body {
    set path [file join $tmp refused.csv]
    set code [catch {skelc::trend::write_csv gap $path {
        {c2wf_1 tt 25 1.50 0.7541 0.5597 194.4 12.96 yes}
        {c2wf_1 tt 25 1.40 0.7363 high 240.7 17.19 yes}
    }} message]
    list $code $message [file exists $path]
} -match glob -result {1 {skelc: cannot write *refused.csv: row 'c2wf_1,tt,25,1.40,0.7363,high,240.7,17.19,yes': vtl 'high' is not a number} 0}

test trend-3.10 {the writer refuses a table with no row} -body {
    skelc::trend::write_csv off [file join $tmp none.csv] {}
} -returnCodes error -match glob -result {skelc: no rows to write to *none.csv}

test trend-3.11 {a table with a point that did not switch reads back as written} -body {
    set path [file join $tmp round.csv]
    set rows {
        {c2wf_1 tt 25 1.50 0.7541 0.5597 194.4 12.96 yes}
        {c2wf_1 tt 25 0.60 {} {} {} {} no}
    }
    skelc::trend::write_csv gap $path $rows
    set back [skelc::trend::read_csv gap $path]
    list [lmap row $back {dict values $row}] [lindex [split [file_text $path] \n] 2]
} -result {{{c2wf_1 tt 25 1.50 0.7541 0.5597 194.4 12.96 yes} {c2wf_1 tt 25 0.60 {} {} {} {} no}} c2wf_1,tt,25,0.60,,,,,no}

test trend-3.12 {a record line without a value fails} -body {
    skelc::trend::read_record [file join $cases trend_run_garbled.txt]
} -returnCodes error -match glob -result {skelc: *trend_run_garbled.txt, line 2: 'command' is not a key and a value}

test trend-3.13 {a record without its commit fails} -body {
    set path [file join $tmp no_commit.txt]
    skelc::spice::write_file $path "date 2026-12-23\ncommand make trend\n"
    skelc::trend::read_record $path
} -returnCodes error -match glob -result {skelc: *no_commit.txt has no commit}

# ----------------------------------------------------------------------
# plot script
# ----------------------------------------------------------------------
# The tables are read before matplotlib is loaded, so a refusal needs
# only python3.
proc plot_folder {name files} {
    global tmp cases
    set folder [file join $tmp plot_$name]
    file mkdir $folder
    foreach {from to} $files {
        file copy -force [file join $cases $from] [file join $folder $to]
    }
    return $folder
}

proc plot {folder} {
    global root
    tool python3 [file join $root scripts trend_plot.py] $folder
}

set good_plot {trend_doc_run.txt trend_run.txt trend_doc_gap.csv gap_vs_vdd.csv
               trend_doc_ratio.csv current_ratio.csv}

test trend-4.1 {the plot script refuses a folder without the tables} -body {
    plot [plot_folder empty {}]
} -match glob -result {1 {trend_plot: no *plot_empty/trend_run.txt; run make trend first}}

test trend-4.2 {the plot script refuses a garbled gap table} -body {
    plot [plot_folder gap [concat $good_plot {trend_gap_garbled.csv gap_vs_vdd.csv}]]
} -match glob -result {1 {trend_plot: *gap_vs_vdd.csv, line 3: vtl 'O.4956' is not a number}}

test trend-4.3 {the plot script refuses a ratio of nan} -body {
    plot [plot_folder ratio [concat $good_plot {trend_ratio_garbled.csv current_ratio.csv}]]
} -match glob -result {1 {trend_plot: *current_ratio.csv, line 3: ratio 'nan' is not a number}}

test trend-4.4 {the plot script refuses another header} -body {
    plot [plot_folder header [concat $good_plot {trend_gap_header.csv gap_vs_vdd.csv}]]
} -match glob -result {1 {trend_plot: *gap_vs_vdd.csv has the header *}}

test trend-4.5 {the plot script refuses figures at a point that did not switch} -body {
    plot [plot_folder given [concat $good_plot {trend_gap_stop_given.csv gap_vs_vdd.csv}]]
} -match glob -result {1 {trend_plot: *, line 2: vth '0.5256' is given where the cell did not switch}}

test trend-4.6 {the plot script refuses a garbled record of the run} -body {
    plot [plot_folder record [concat $good_plot {trend_run_garbled.txt trend_run.txt}]]
} -match glob -result {1 {trend_plot: *trend_run.txt, line 2: 'command' is not a key and a value}}

test trend-4.7 {the plot script refuses a short row} -body {
    plot [plot_folder short [concat $good_plot {trend_gap_short.csv gap_vs_vdd.csv}]]
} -match glob -result {1 {trend_plot: *, line 2: 8 fields, expected 9}}

# ----------------------------------------------------------------------
# document
# ----------------------------------------------------------------------
# a copy of the generator with DOC as its committed document and the
# trend tables of the cases, unless TREND is 0
proc doc_copy {name doc {trend 1}} {
    global tmp cases root
    set folder [file join $tmp doc_$name]
    file mkdir [file join $folder doc] [file join $folder build study] [file join $folder signoff]
    file copy [file join $root skelc] [file join $root scripts] $folder
    file copy [file join $root signoff skelc.toml] [file join $folder signoff]
    file copy [file join $cases $doc] [file join $folder doc study.rst]
    if {$trend} {
        foreach {from to} {trend_doc_run.txt trend_run.txt trend_doc_gap.csv gap_vs_vdd.csv
                           trend_doc_ratio.csv current_ratio.csv trend_doc_off.csv off_current.csv} {
            file copy [file join $cases $from] [file join $folder build study $to]
        }
        foreach name {study_gap.png study_ratio.png} {
            close [open [file join $folder build study $name] w]
        }
    }
    return $folder
}

proc study_doc {folder args} {
    tool [info nameofexecutable] [file join $folder scripts study_doc.tcl] {*}$args
}

test trend-5.1 {make trend keeps the committed keeper sweep and writes the trend} -body {
    set folder [doc_copy keeper trend_doc_keeper.rst]
    lassign [study_doc $folder -keeper committed] code out
    set text [file_text [file join $folder doc study.rst]]
    list $code [regexp {\n1  Method\n=+\n\nThe keeper method\.\n} $text] \
        [regexp {\n3  Choice\n=+\n\nThe choice\.\n\n4  Supply trend\n} $text] \
        [string match "*An earlier trend study*" $text] \
        [regexp {sections 1 to 3: the keeper sweep as committed, not run again} $text] \
        [regexp {\n   0.60, +stop, +stop, +stop, +stop, +0.1459,} $text] \
        [regexp {c2wf_1 fails to switch at 0.60 V \(stop\)} $text] \
        [regexp {flipped} $text] [regexp {\n5  Off current\n} $text]
} -result {0 1 1 0 1 1 1 1 1}

test trend-5.2 {a committed document without the keeper sweep fails and is kept} -body {
    set folder [doc_copy no_keeper trend_doc_no_keeper.rst]
    lassign [study_doc $folder -keeper committed] code out
    list $code $out [expr {[file_text [file join $folder doc study.rst]] eq [case_text trend_doc_no_keeper.rst]}]
} -match glob -result {1 {study_doc: *doc/study.rst holds no keeper sweep (sections 1 to 3)} 1}

test trend-5.3 {the keeper sweep part without its table fails and the document is kept} -body {
    set folder [doc_copy no_sweep trend_doc_keeper.rst]
    lassign [study_doc $folder c2wf_1] code out
    list $code $out [expr {[file_text [file join $folder doc study.rst]] eq [case_text trend_doc_keeper.rst]}]
} -match glob -result {1 {study_doc: no *keeper_c2wf_1.csv; run scripts/keeper_sweep.tcl c2wf_1 first} 1}

test trend-5.4 {missing trend tables fail and the document is kept} -body {
    set folder [doc_copy no_trend trend_doc_keeper.rst 0]
    lassign [study_doc $folder -keeper committed] code out
    list $code $out [expr {[file_text [file join $folder doc study.rst]] eq [case_text trend_doc_keeper.rst]}]
} -match glob -result {1 {skelc: no *trend_run.txt; run make trend first} 1}

test trend-5.5 {study_doc refuses another keeper source} -body {
    study_doc [doc_copy usage trend_doc_keeper.rst] -keeper sweep
} -result {1 {usage: tclsh scripts/study_doc.tcl CELL ... | -keeper committed}}

test trend-5.6 {make study writes the keeper sweep from its table beside the trend} -body {
    set folder [doc_copy sweep trend_doc_no_keeper.rst]
    file copy [file join $cases trend_doc_sweep.csv] [file join $folder build study keeper_c2wf_1.csv]
    lassign [study_doc $folder c2wf_1] code out
    set text [file_text [file join $folder doc study.rst]]
    list $code [regexp {sections 1 to 3: the keeper sweep of scripts/keeper_sweep.tcl} $text] \
        [regexp {\n2.1  c2wf_1\n} $text] [regexp {\n3  Choice\n} $text] \
        [regexp {\n3  Choice\n.*\n4  Supply trend\n.*\n5  Off current\n} $text] \
        [string match "*A trend study alone*" $text]
} -result {0 1 1 1 1 0}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
