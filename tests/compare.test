# ----------------------------------------------------------------------
# compare.test    comparison with the kit-built C-element and latch
# ----------------------------------------------------------------------
# The simulation tests read the netlists that make lib extracts and the
# committed typical library.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require skelc

file mkdir [file join $root build tests]
set tmp [file join $root build tests compare.[pid]]
file delete -force $tmp
file mkdir $tmp

set kit_lef [skelc::spice::kit_file libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------
# areas
# ----------------------------------------------------------------------
test compare-1.1 {the SIZE of a cell and of kit cells is read} -body {
    list [skelc::compare::lef_size [file join $root lef c2wf_1.lef] c2wf_1] \
        [skelc::compare::lef_size $kit_lef sg13g2_nand2_1] \
        [skelc::compare::lef_size $kit_lef sg13g2_o21ai_1] \
        [skelc::compare::lef_size $kit_lef sg13g2_dlhrq_1]
} -result {{3.360 3.780} {1.92 3.78} {2.4 3.78} {7.2 3.78}}

test compare-1.2 {a macro without a SIZE line fails} -body {
    set path [write_text [file join $tmp nosize.lef] "MACRO c2wf_1\n  CLASS CORE ;\nEND c2wf_1\n"]
    catch {skelc::compare::lef_size $path c2wf_1} message
    set message
} -match glob -result {skelc: LEF * has no SIZE line of c2wf_1}

test compare-1.3 {a garbled SIZE line fails} -body {
    set path [write_text [file join $tmp garbled.lef] "MACRO c2wf_1\n  SIZE 3.36 3.78 ;\nEND c2wf_1\n"]
    catch {skelc::compare::lef_size $path c2wf_1} message
    set message
} -match glob -result {skelc: LEF *: unreadable SIZE line of c2wf_1: SIZE 3.36 3.78 ;}

test compare-1.4 {the SIZE of another macro is not taken} -body {
    set path [write_text [file join $tmp other.lef] \
        "MACRO c2cv_1\n  SIZE 4.32 BY 3.78 ;\nEND c2cv_1\nMACRO c2wf_1\nEND c2wf_1\n"]
    catch {skelc::compare::lef_size $path c2wf_1} message
    set message
} -match glob -result {skelc: LEF * has no SIZE line of c2wf_1}

test compare-1.5 {a missing LEF fails} -body {
    catch {skelc::compare::lef_size [file join $tmp none.lef] c2wf_1} message
    set message
} -match glob -result {skelc: cannot read LEF *none.lef}

# ----------------------------------------------------------------------
# the kit-built C-element
# ----------------------------------------------------------------------
set kit_folder [file join $tmp kit]
set extract_failed [catch {skelc::compare::extract_kit $root $kit_folder} extract_message]

test compare-2.1 {the kit cells are extracted} -body {
    list $extract_failed [lsort [glob -tails -directory $kit_folder *.spice]]
} -result {0 {sg13g2_dlhrq_1.spice sg13g2_nand2_1.spice sg13g2_o21ai_1.spice}}

test compare-2.2 {kit_c2 has the pins of a two-input cell and its own kit cells} -body {
    set path [write_text [file join $tmp kit_c2.spice] [skelc::compare::kit_c2_text $kit_folder]]
    set instances [regexp -all -inline -line {^x\S+ .*$} [read [set channel [open $path]]]]
    close $channel
    list [skelc::spice::subckt_ports $path kit_c2] $instances
} -result {{A B Z VDD VSS} {{xn1 n1 A B VDD VSS sg13g2_nand2_1} {xn2 n2 A B Z VDD VSS sg13g2_o21ai_1} {xz Z n1 n2 VDD VSS sg13g2_nand2_1}}}

test compare-2.3 {a kit cell missing from the folder fails} -body {
    file mkdir [file join $tmp partial]
    file copy [file join $kit_folder sg13g2_nand2_1.spice] [file join $tmp partial]
    catch {skelc::compare::kit_c2_text [file join $tmp partial]} message
    set message
} -match glob -result {skelc: cannot read netlist *sg13g2_o21ai_1.spice}

test compare-2.4 {a kit cell cut before its .ends fails} -body {
    file mkdir [file join $tmp cut]
    file copy [file join $kit_folder sg13g2_nand2_1.spice] [file join $tmp cut]
    set channel [open [file join $kit_folder sg13g2_o21ai_1.spice]]
    set text [read $channel]
    close $channel
    write_text [file join $tmp cut sg13g2_o21ai_1.spice] [string map {.ends {}} $text]
    catch {skelc::compare::kit_c2_text [file join $tmp cut]} message
    set message
} -match glob -result {skelc: netlist * has no whole subcircuit sg13g2_o21ai_1}

# ----------------------------------------------------------------------
# worst held state, in both orders
# ----------------------------------------------------------------------
set lower  [dict create vector {0 1} z 0 power 100.0]
set higher [dict create vector {1 0} z 1 power 120.0]

test compare-3.1 {the greater leakage is the worst, greater last} -body {
    skelc::leakage::state_label {A B} Z [skelc::compare::worst [list $lower $higher]]
} -result {A=1 B=0 Z=1}

test compare-3.2 {the greater leakage is the worst, greater first} -body {
    skelc::leakage::state_label {A B} Z [skelc::compare::worst [list $higher $lower]]
} -result {A=1 B=0 Z=1}

test compare-3.3 {no held state fails} -body {
    catch {skelc::compare::worst {}} message
    set message
} -result {skelc: no held state to take the worst of}

# ----------------------------------------------------------------------
# reading a handshake
# ----------------------------------------------------------------------
# A crosses 0.6 V at 3.0625 and 8.0625 ns, Z at 3.2 and 8.25 ns, and
# VDD supplies 1 uA from 0.5 to 11 ns: delays of 137.5 and 187.5 ps and
# 10.5 fC.
set settings $skelc::compare::handshake

proc handshake_table {{z_early 0.0} {z_final 0.0} {end 11}} {
    set rows {
        0      0.0 0.0
        0.5    0.0 0.0
        3      0.0 0.0
        3.0625 0.6 0.0
        3.1    0.96 0.0
        3.125  1.2 0.0
        3.2    1.2 0.6
        3.3    1.2 1.2
        8      1.2 1.2
        8.0625 0.6 1.2
        8.1    0.24 1.2
        8.125  0.0 1.0
        8.25   0.0 0.6
        8.4    0.0 0.0
    }
    lappend rows $end 0.0 $z_final
    set table [dict create time {} v(a) {} v(z) {} i(vdd) {}]
    foreach {t a z} $rows {
        if {$t > $end} continue
        if {$t == 3} { set z $z_early }
        dict lappend table time [expr {$t * 1e-9}]
        dict lappend table v(a) $a
        dict lappend table v(z) $z
        dict lappend table i(vdd) -1e-6
    }
    return $table
}

test compare-4.1 {delays, charge and energy of a handshake} -body {
    set figures [skelc::compare::read_handshake [handshake_table] $settings 1.2 A Z]
    lmap key {delay_rise delay_fall charge energy} {format %.4f [dict get $figures $key]}
} -result {137.5000 187.5000 10.5000 12.6000}

test compare-4.2 {Z already up when A rises fails} -body {
    catch {skelc::compare::read_handshake [handshake_table 1.2] $settings 1.2 A Z} message
    set message
} -match glob -result {skelc: Z stood at 1.2 V when A moved up at 3.0 ns, not at 0}

test compare-4.3 {Z just within its settling share at the end is read} -body {
    dict size [skelc::compare::read_handshake [handshake_table 0.0 0.00119] $settings 1.2 A Z]
} -result 4

test compare-4.4 {Z just past its settling share at the end fails} -body {
    catch {skelc::compare::read_handshake [handshake_table 0.0 0.00121] $settings 1.2 A Z} message
    set message
} -result {skelc: Z ended the handshake at 0.00121 V, not settled at 0}

test compare-4.5 {a run that ends early fails} -body {
    catch {skelc::compare::read_handshake [handshake_table 0.0 0.0 10.9] $settings 1.2 A Z} message
    set message
} -match glob -result {skelc: the handshake run ended at *, before 11.0 ns}

test compare-4.6 {a missing column fails} -body {
    set table [handshake_table]
    dict unset table i(vdd)
    catch {skelc::compare::read_handshake $table $settings 1.2 A Z} message
    set message
} -result {skelc: the simulation output has no column i(vdd)}

# a finished handshake job of c2wf_1 whose folder is FOLDER
proc handshake_job {folder {status ok}} {
    global settings
    dict create name handshake_c2wf_1 folder $folder status $status message "deck $folder/deck.sp: failed" \
        cell c2wf_1 part handshake vdd 1.2 settings $settings input A output Z
}
set subject [dict create name c2wf_1 behaviour symmetric]

test compare-4.7 {a missing ngspice output fails} -body {
    file mkdir [file join $tmp empty]
    catch {skelc::compare::handshake_rows $subject [handshake_job [file join $tmp empty]]} message
    set message
} -match glob -result {skelc: no simulation output *empty/data.txt}

test compare-4.8 {a garbled ngspice output fails} -body {
    file mkdir [file join $tmp garbled]
    file copy [file join $cases garbled_data.txt] [file join $tmp garbled data.txt]
    catch {skelc::compare::handshake_rows $subject [handshake_job [file join $tmp garbled]]} message
    set message
} -match glob -result {skelc: simulation output *data.txt, line 3: 'nan-ish' is not a number}

test compare-4.9 {a failed run fails} -body {
    catch {skelc::compare::handshake_rows $subject [handshake_job [file join $tmp empty] error]} message
    set message
} -match glob -result {skelc: deck *deck.sp: failed}

# ----------------------------------------------------------------------
# output
# ----------------------------------------------------------------------
set rows {
    {c2wf_1 area_um2 {} {} {} 12.70 um2}
    {c2wf_1 gap_pct tt 25 1.2 26.75 %}
    {c2wf_1 leakage_worst_state tt 25 1.2 {A=1 B=0 Z=0} {}}
}

test compare-5.1 {the CSV has the header and one line a row} -body {
    skelc::compare::csv $rows
} -result "cell,figure,corner,temp_c,vdd,value,unit\nc2wf_1,area_um2,,,,12.70,um2\nc2wf_1,gap_pct,tt,25,1.2,26.75,%\nc2wf_1,leakage_worst_state,tt,25,1.2,A=1 B=0 Z=0,\n"

test compare-5.2 {a field with a comma fails} -body {
    catch {skelc::compare::csv {{c2wf_1 note {} {} {} {a,b} {}}}} message
    set message
} -result {skelc: CSV field 'a,b' holds a comma or a quote}

test compare-5.3 {a value is found by corner and supply, and a missing one is a dash} -body {
    list [skelc::compare::value $rows c2wf_1 gap_pct tt 1.20] [skelc::compare::value $rows c2wf_1 gap_pct tt 0.8] \
        [skelc::compare::value $rows c2wf_1 area_um2]
} -result {26.75 - 12.70}

# ----------------------------------------------------------------------
# figures against a second calculation
# ----------------------------------------------------------------------
# handshake figures of SUBJECT with SETTINGS, in folder NAME
proc handshake {subject name settings} {
    global tmp
    set job {}
    foreach candidate [skelc::compare::jobs [list $subject] [file join $tmp $name] $settings] {
        if {[dict get $candidate part] eq "handshake"} {
            set job $candidate
        }
    }
    set finished [lindex [skelc::spice::run [list $job]] 0]
    if {[dict get $finished status] ne "ok"} {
        error [dict get $finished message]
    }
    set table [skelc::spice::read_table [file join [dict get $finished folder] data.txt]]
    skelc::compare::read_handshake $table $settings 1.2 [dict get $finished input] [dict get $finished output]
}

proc c2wf_subject {} {
    global root
    set netlist [file join $root build extracted c2wf_1.spice]
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist; run make lib before the tests"
    }
    dict create name c2wf_1 netlist $netlist inputs {A B} output Z behaviour symmetric \
        asserting {} held {}
}

# TABLE (cell_rise or cell_fall) of c2wf_1 from A in the typical library
# at the second slew and load of the grid
proc liberty_point {table} {
    global root
    set channel [open [file join $root lib skelc_tt.lib]]
    set text [read $channel]
    close $channel
    set start [string first "cell (c2wf_1)" $text]
    set related [string first {related_pin : "A"} $text $start]
    set group [string first "$table (" $text $related]
    if {$start < 0 || $related < 0 || $group < 0} {
        error "no $table of c2wf_1 from A in lib/skelc_tt.lib"
    }
    set body [string range $text $group [string first ");" $text [string first "values (" $text $group]]]
    regexp {values \((.*)\)} [string map {\\\n " "} $body] -> numbers
    set values [regexp -all -inline {[0-9.eE+-]+} [string map {\" " " , " "} $numbers]]
    expr {[lindex $values 8] * 1e3}
}

# The Liberty grid point of 0.0966 ns (20 to 80 %) and 23.4 fF. Rise
# and fall differ there by 70 ps, so a swapped edge or a factor of 2
# fails the 3 % tolerance.
test compare-6.1 {the delays of c2wf_1 agree with its Liberty at a grid point} -body {
    set settings [dict replace $skelc::compare::handshake edge 0.0966 edge_share 0.6 load 0.0234]
    set figures [handshake [c2wf_subject] grid $settings]
    set out {}
    foreach {edge table} {rise cell_rise fall cell_fall} {
        set liberty [liberty_point $table]
        set measured [dict get $figures delay_$edge]
        if {abs($measured - $liberty) > 0.03 * $liberty} {
            lappend out [format "%s: %.1f ps against %.1f ps in the library" $edge $measured $liberty]
        }
    }
    set out
} -result {}

# Ideal switches of 50 kOhm charge the 5 fF load from VDD and empty it
# into VSS, so VDD gives C V = 6 fC, the energy is C V^2 = 7.2 fJ and
# each edge takes R C ln 2 = 173.3 ps after A crosses VDD/2. A switch
# changes over on a time step of 5 ps, so the delays are read within
# 2 % and the charge within 1 %, and half or twice a figure fails.
test compare-6.2 {the handshake of ideal switches gives C V, C V^2 and R C ln 2} -body {
    set figures [handshake [dict create name switched_c2 netlist [file join $cases switched_c2.spice] \
        inputs {A B} output Z behaviour symmetric asserting {} held {}] switched \
        $skelc::compare::handshake]
    lmap {key expected share} {charge 6.0 0.01 energy 7.2 0.01 delay_rise 173.3 0.02 delay_fall 173.3 0.02} {
        expr {abs([dict get $figures $key] - $expected) < $share * $expected ? "ok" :
            "$key [format %.3f [dict get $figures $key]]"}
    }
} -result {ok ok ok ok}

# 20 fF more load on c2wf_1 must take at least its C V = 24 fC more from
# VDD. The keeper fights the input stack until Z has switched, so a
# slower Z adds some charge of its own, 14 % in the run of 2026-12-23,
# and the bound above is 25 %.
test compare-6.3 {20 fF more load on c2wf_1 adds C V and somewhat more} -body {
    set light [handshake [c2wf_subject] light $skelc::compare::handshake]
    set heavy [handshake [c2wf_subject] heavy [dict replace $skelc::compare::handshake load 0.025]]
    set charge [expr {([dict get $heavy charge] - [dict get $light charge]) / 24.0}]
    set energy [expr {([dict get $heavy energy] - [dict get $light energy]) / 28.8}]
    list [expr {$charge >= 1.0 && $charge <= 1.25}] [expr {abs($energy - $charge) < 1e-6}]
} -result {1 1}

test compare-6.4 {kit_c2 switches as a C-element and rises faster than it falls} -body {
    if {$extract_failed} {
        error $extract_message
    }
    set path [write_text [file join $tmp kit_c2_run.spice] [skelc::compare::kit_c2_text $kit_folder]]
    set figures [handshake [dict create name kit_c2 netlist $path inputs {A B} output Z \
        behaviour symmetric asserting {} held {}] kit_c2 $skelc::compare::handshake]
    expr {[dict get $figures delay_rise] < [dict get $figures delay_fall]}
} -result 1

file delete -force $tmp
cleanupTests
