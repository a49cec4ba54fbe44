# ----------------------------------------------------------------------
# build.test    skelc::build: refusals, the schematic, and a real build
# ----------------------------------------------------------------------
# A missing Magic fails the build tests, it does not skip them.

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require skelc

file mkdir [file join $root build tests]
set tmp [file join $root build tests build.[pid]]
file delete -force $tmp
file mkdir [file join $tmp signoff]
file copy [file join $root signoff skelc.toml] [file join $root signoff skelc.limits.toml] \
    [file join $tmp signoff]
set skelc::root $tmp

# refused ARGS -> {message files-after}
proc refused {args} {
    global tmp
    set code [catch {skelc::build {*}$args} message]
    list $code $message [files_under $tmp]
}

set untouched [list signoff/skelc.limits.toml signoff/skelc.toml]

test build-1.1 {an unknown function is refused} -body {
    refused c9xx -drive 1
} -result [list 1 "skelc: unknown function 'c9xx', should be one of c2wf, c2cv, c2asp, c2wfr, c3wf, c2asn, c2wfs" $untouched]

test build-1.2 {drive 3 is refused} -body {
    refused c2wf -drive 3
} -result [list 1 "skelc: drive must be 1 or 2, not '3'" $untouched]

test build-1.3 {drive 0 is refused} -body {
    refused c2wf -drive 0
} -result [list 1 "skelc: drive must be 1 or 2, not '0'" $untouched]

test build-1.4 {stack 3 is refused} -body {
    refused c2wf -drive 1 -stack 3
} -result [list 1 "skelc: stack must be 1 or 2, not '3'" $untouched]

test build-1.5 {a name outside signoff/skelc.toml is refused} -body {
    refused c2asn -drive 2
} -result [list 1 "skelc: cell 'c2asn_2' is not listed in signoff/skelc.toml; the cells with a circuit are c2wf_1, c2wf_2, c2cv_1, c2asp_1, c2wfr_1" $untouched]

test build-1.6 {a listed function not built yet is refused} -body {
    refused c3wf -drive 1
} -result [list 1 "skelc: cell 'c3wf_1' has no circuit yet; the cells with a circuit are c2wf_1, c2wf_2, c2cv_1, c2asp_1, c2wfr_1" $untouched]

test build-1.7 {the stacked variant of a built function is refused until drawn} -body {
    refused c2wf -drive 1 -stack 2
} -result [list 1 "skelc: cell 'c2wfl_1' has no circuit yet; the cells with a circuit are c2wf_1, c2wf_2, c2cv_1, c2asp_1, c2wfr_1" $untouched]

test build-1.8 {a second drive of a built function is refused until sized} -body {
    refused c2cv -drive 2
} -result [list 1 "skelc: cell 'c2cv_2' has no circuit yet; the cells with a circuit are c2wf_1, c2wf_2, c2cv_1, c2asp_1, c2wfr_1" $untouched]

test build-1.9 {an unknown option is refused} -body {
    lassign [refused c2wf -drives 1] code message written
    list $code [string match "skelc: unknown option '-drives'*" $message] $written
} -result [list 1 1 $untouched]

test build-1.10 {a missing option value is refused} -body {
    lassign [refused c2wf -drive] code message written
    list $code [string match "skelc: wrong arguments*" $message] $written
} -result [list 1 1 $untouched]

test build-1.11 {build outside Magic is refused} -body {
    refused c2wf -drive 1
} -result [list 1 "skelc: build draws in Magic; start it with magic -dnull -noconsole -rcfile skelc/magicrc" $untouched]

test build-1.12 {a missing signoff/skelc.toml is refused} -setup {
    file rename [file join $tmp signoff skelc.toml] [file join $tmp signoff skelc.toml.away]
} -body {
    lassign [refused c2wf -drive 1] code message
    list $code [string match "skelc: cannot read */signoff/skelc.toml" $message]
} -cleanup {
    file rename [file join $tmp signoff skelc.toml.away] [file join $tmp signoff skelc.toml]
} -result {1 1}

test build-1.13 {a signoff/skelc.toml without a cells list is refused} -setup {
    file rename [file join $tmp signoff skelc.toml] [file join $tmp signoff skelc.toml.away]
    file copy [file join $cases skelc_no_cells.toml] [file join $tmp signoff skelc.toml]
} -body {
    lassign [refused c2wf -drive 1] code message
    list $code [string match "skelc: */signoff/skelc.toml has no cells list" $message]
} -cleanup {
    file delete [file join $tmp signoff skelc.toml]
    file rename [file join $tmp signoff skelc.toml.away] [file join $tmp signoff skelc.toml]
} -result {1 1}

test build-1.14 {a bare build gives the usage line} -body {
    refused
} -result [list 1 "skelc: wrong arguments, should be: skelc::build FUNCTION -drive 1|2 ?-stack 1|2?" $untouched]

test build-1.15 {an option given twice is refused} -body {
    lassign [refused c2wf -drive 1 -drive 2] code message written
    list $code [string match "skelc: option '-drive' is given twice*" $message] $written
} -result [list 1 1 $untouched]

# the other public commands refuse a cell with no circuit as such
proc refused_by {args} {
    global tmp
    set code [catch {{*}$args} message]
    list $code $message [files_under $tmp]
}

test build-1.16 {views refuses a cell with no circuit} -body {
    refused_by skelc::views c3wf_1
} -result [list 1 "skelc: cell 'c3wf_1' has no circuit yet; the cells with a circuit are c2wf_1, c2wf_2, c2cv_1, c2asp_1, c2wfr_1" $untouched]

test build-1.17 {thresholds refuses a cell with no circuit} -body {
    refused_by skelc::thresholds c3wf_1
} -result [list 1 "skelc: cell 'c3wf_1' has no circuit yet; the cells with a circuit are c2wf_1, c2wf_2, c2cv_1, c2asp_1, c2wfr_1" $untouched]

test build-1.18 {a supply that is no number is named as such} -body {
    refused_by skelc::thresholds c2wf_1 -vdd abc
} -result [list 1 "skelc: supply 'abc' is not a number" $untouched]

test build-1.19 {supplies just outside 0.6 to 1.5 V are refused} -body {
    list [lindex [refused_by skelc::thresholds c2wf_1 -vdd 0.59] 1] \
        [lindex [refused_by skelc::thresholds c2wf_1 -vdd 1.51] 1]
} -result {{skelc: supply '0.59' is outside 0.6 to 1.5 V} {skelc: supply '1.51' is outside 0.6 to 1.5 V}}

test build-1.20 {bare views and thresholds give their usage lines} -body {
    list [lindex [refused_by skelc::views] 1] [lindex [refused_by skelc::thresholds] 1]
} -result {{skelc: wrong arguments, should be: skelc::views CELL ?-corner typical|slow|tt|ss?} {skelc: wrong arguments, should be: skelc::thresholds CELL ?-vdd {1.2 1.0 0.8}? ?-corner typical|slow|fast|tt|ss|ff|sf|fs? ?-temp cold|room|hot|C?}}

test build-1.21 {an unknown corner is refused} -body {
    lindex [refused_by skelc::thresholds c2wf_1 -corner hot] 1
} -result {skelc: unknown corner 'hot', should be one of typical, slow, fast, tt, ss, ff, sf, fs}

# ----------------------------------------------------------------------
# corner and temperature words of every command
# ----------------------------------------------------------------------
# With no layout in the scratch root, a call whose options are accepted
# stops at the missing layout, before anything is written.
set no_layout "skelc: no $tmp/build/mag/c2wf_1.mag; run skelc::build first"
set no_views_layout "skelc: no layout $tmp/build/mag/c2wf_1.mag; run skelc::build first"
set corner_refusal "skelc: unknown corner 'nocorner', should be one of typical, slow, fast, tt, ss, ff, sf, fs"
set temp_refusal "skelc: unknown temperature 'notemp', should be cold, room, hot or a number from -40 to 125 C"

test build-3.1 {thresholds takes slow and ss alike} -body {
    list [refused_by skelc::thresholds c2wf_1 -corner slow] [refused_by skelc::thresholds c2wf_1 -corner ss]
} -result [lrepeat 2 [list 1 $no_layout $untouched]]

test build-3.2 {leak takes slow and ss alike} -body {
    list [refused_by skelc::leak c2wf_1 -corner slow] [refused_by skelc::leak c2wf_1 -corner ss]
} -result [lrepeat 2 [list 1 $no_layout $untouched]]

test build-3.3 {views takes slow and ss alike} -body {
    list [refused_by skelc::views c2wf_1 -corner slow] [refused_by skelc::views c2wf_1 -corner ss]
} -result [lrepeat 2 [list 1 $no_views_layout $untouched]]

test build-3.4 {characterise takes slow and ss alike} -body {
    list [refused_by skelc::characterise c2wf_1 slow] [refused_by skelc::characterise c2wf_1 ss]
} -result [lrepeat 2 [list 1 $no_layout $untouched]]

test build-3.5 {every command refuses an unknown corner with the accepted words} -body {
    list [refused_by skelc::thresholds c2wf_1 -corner nocorner] \
        [refused_by skelc::leak c2wf_1 -corner nocorner] \
        [refused_by skelc::views c2wf_1 -corner nocorner] \
        [refused_by skelc::characterise c2wf_1 nocorner]
} -result [lrepeat 4 [list 1 $corner_refusal $untouched]]

test build-3.6 {thresholds and leak take the same temperatures} -body {
    list [refused_by skelc::thresholds c2wf_1 -corner sf -temp hot] \
        [refused_by skelc::leak c2wf_1 -corner fs -temp -40] \
        [refused_by skelc::thresholds c2wf_1 -temp notemp] \
        [refused_by skelc::leak c2wf_1 -temp notemp]
} -result [list [list 1 $no_layout $untouched] [list 1 $no_layout $untouched] \
    [list 1 $temp_refusal $untouched] [list 1 $temp_refusal $untouched]]

test build-3.7 {temperatures just past either end are refused by thresholds} -body {
    list [lindex [refused_by skelc::thresholds c2wf_1 -temp -40.5] 1] \
        [lindex [refused_by skelc::thresholds c2wf_1 -temp 125.5] 2]
} -result [list "skelc: temperature -40.5 C is out of range, should be cold, room, hot or a number from -40 to 125 C" $untouched]

test build-3.8 {views and characterise refuse a corner the specification lacks} -body {
    list [refused_by skelc::views c2wf_1 -corner fast] [refused_by skelc::characterise c2wf_1 fs]
} -result [list [list 1 "skelc: the specification has no corner 'ff', only tt, ss" $untouched] \
    [list 1 "skelc: the specification has no corner 'fs', only tt, ss" $untouched]]

test build-3.9 {views of an unknown cell lists the cells} -body {
    list [refused_by skelc::views nocell_1] [refused_by skelc::views c2xx_1 -corner slow]
} -result [list [list 1 "skelc: cell 'nocell_1' is not listed in signoff/skelc.toml; the cells with a circuit are c2wf_1, c2wf_2, c2cv_1, c2asp_1, c2wfr_1" $untouched] \
    [list 1 "skelc: cell 'c2xx_1' is not listed in signoff/skelc.toml; the cells with a circuit are c2wf_1, c2wf_2, c2cv_1, c2asp_1, c2wfr_1" $untouched]]

test build-3.10 {views refuses a corner given twice and an unknown option} -body {
    list [lindex [refused_by skelc::views c2wf_1 -corner tt -corner ss] 1] \
        [lindex [refused_by skelc::views c2wf_1 -temp hot] 1]
} -result {{skelc: option '-corner' is given twice, should be: skelc::views CELL ?-corner typical|slow|tt|ss?} {skelc: unknown option '-temp', should be: skelc::views CELL ?-corner typical|slow|tt|ss?}}

# ----------------------------------------------------------------------
# schematic
# ----------------------------------------------------------------------
test build-2.1 {the committed schematic is what the circuit table writes} -body {
    set channel [open [file join $root schematic c2wf_1.spice]]
    set committed [read $channel]
    close $channel
    expr {$committed eq [skelc::netlist::text c2wf_1 c2wf 1]}
} -result 1

test build-2.2 {the c2wf_1 schematic has nine devices, bulks on the rails} -body {
    set text [skelc::netlist::text c2wf_1 c2wf 1]
    set devices [regexp -all -inline -line {^X\S+ .*$} $text]
    set bulks {}
    foreach line $devices {
        lassign $line name d g s b model
        lappend bulks "$model:$b"
    }
    list [llength $devices] [lsort -unique $bulks]
} -result {9 {sg13_lv_nmos:VSS sg13_lv_pmos:VDD}}

test build-2.3 {the header names the generator} -body {
    string match "* c2wf_1 schematic\n* generated by skelc::build*" \
        [skelc::netlist::text c2wf_1 c2wf 1]
} -result 1

test build-2.4 {the committed c2cv_1 schematic is what the circuit table writes} -body {
    set channel [open [file join $root schematic c2cv_1.spice]]
    set committed [read $channel]
    close $channel
    expr {$committed eq [skelc::netlist::text c2cv_1 c2cv 1]}
} -result 1

# ----------------------------------------------------------------------
# build in Magic
# ----------------------------------------------------------------------
test build-4.1 {skelc::build c2wf -drive 1 writes the cell and its schematic} -body {
    set folder [scratch_root [file join $tmp magic_build]]
    magic_run $folder {skelc::build c2wf -drive 1}
    set channel [open [file join $folder schematic c2wf_1.spice]]
    set written [read $channel]
    close $channel
    set channel [open [file join $root schematic c2wf_1.spice]]
    set committed [read $channel]
    close $channel
    list [file exists [file join $folder build mag c2wf_1.mag]] \
        [expr {$written eq $committed}]
} -result {1 1}

test build-4.2 {a refused build in Magic writes nothing} -body {
    set folder [scratch_root [file join $tmp magic_refused]]
    set before [files_under $folder]
    set out [magic_run $folder {
        if {[catch {skelc::build c3wf -drive 1} message]} { puts "REFUSED $message" }
    }]
    list [regexp {REFUSED skelc: cell 'c3wf_1' has no circuit yet} $out] \
        [expr {[lsort [concat $before run.tcl]] eq [files_under $folder]}]
} -result {1 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
