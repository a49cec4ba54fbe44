# ----------------------------------------------------------------------
# extract.test    extraction of a missing or stale netlist
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require skelc

file mkdir [file join $root build tests]
set tmp [file join $root build tests extract.[pid]]
file delete -force $tmp
file mkdir $tmp

set folder [scratch_root [file join $tmp root]]
magic_run $folder {skelc::build c2wf -drive 1}
set skelc::root $folder
set netlist [file join $folder build extracted c2wf_1.spice]

test extract-1.1 {a missing netlist is extracted} -body {
    set path [skelc::extracted c2wf_1]
    list [expr {$path eq $netlist}] [file exists $netlist]
} -result {1 1}

test extract-1.2 {a current netlist is read as it is} -body {
    file mtime $netlist [expr {[clock seconds] + 5}]
    skelc::extracted c2wf_1
    expr {[file mtime $netlist] == [clock seconds] + 5 || [file mtime $netlist] > [clock seconds]}
} -result 1

test extract-1.3 {a netlist older than the layout is extracted again} -body {
    file mtime $netlist [expr {[clock seconds] - 100}]
    skelc::extracted c2wf_1
    expr {[file mtime $netlist] >= [clock seconds] - 10}
} -result 1

test extract-1.4 {a netlist older than the schematic is extracted again} -body {
    file mtime $netlist [expr {[clock seconds] - 50}]
    file mtime [file join $folder build mag c2wf_1.mag] [expr {[clock seconds] - 100}]
    file mtime [file join $folder schematic c2wf_1.spice] [expr {[clock seconds] - 20}]
    skelc::extracted c2wf_1
    expr {[file mtime $netlist] >= [clock seconds] - 10}
} -result 1

test extract-1.5 {a cell with no layout is refused} -body {
    catch {skelc::extracted c2cv_1} message
    set message
} -match glob -result {skelc: no */build/mag/c2cv_1.mag; run skelc::build first}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
