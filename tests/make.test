# ----------------------------------------------------------------------
# make.test    exit status and kit lookup of the make targets
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

file mkdir [file join $root build tests]
set tmp [file join $root build tests make.[pid]]
file delete -force $tmp
file mkdir $tmp

# a copy of what make needs, with the views of an earlier run in build/
proc project_copy {name} {
    global root tmp
    set folder [file join $tmp $name]
    scratch_root $folder
    foreach item {Makefile scripts schematic} {
        file copy [file join $root $item] $folder
    }
    foreach path {build/lef/c2wf_1.lef build/lib/skelc_tt.lib build/lib/skelc_ss.lib
                  build/verilog/c2wf_1.v} {
        file mkdir [file dirname [file join $folder $path]]
        set channel [open [file join $folder $path] w]
        puts $channel "left by an earlier run"
        close $channel
    }
    return $folder
}

# make in FOLDER with extra environment -> {exit-code output}
proc make_in {folder environment args} {
    run env {*}$environment make -C $folder {*}$args
}

test make-1.1 {a failing ngspice makes make lib fail, with earlier views in place} -body {
    set folder [project_copy ngspice]
    file mkdir [file join $folder bin]
    file link -symbolic [file join $folder bin ngspice] [file join $cases fake_ngspice.sh]
    lassign [make_in $folder [list PATH=[file join $folder bin]:$::env(PATH) SKELC_JOBS=2] lib] \
        code out
    list [expr {$code != 0}] [regexp {Timestep too small} $out]
} -result {1 1}

test make-1.2 {make lib with an empty kit folder fails and says where it looked} -body {
    set folder [project_copy nokit]
    file mkdir [file join $tmp nokit_root]
    lassign [make_in $folder [list PDK_ROOT=[file join $tmp nokit_root]] lib] code out
    list [expr {$code != 0}] \
        [string match "*the IHP SG13G2 kit is not found: no [file join $tmp nokit_root]/ihp-sg13g2/*" $out]
} -result {1 1}

test make-1.3 {Magic started on an empty kit folder exits 1 and says where it looked} -body {
    set folder [project_copy nokit_magic]
    lassign [run env PDK_ROOT=[file join $tmp nokit_root] $magic -dnull -noconsole \
        -rcfile [file join $folder skelc magicrc] [file join $folder scripts lib.tcl] \
        < /dev/null] code out
    list $code [regexp {skelc: the IHP SG13G2 kit is not found: no \S+nokit_root/ihp-sg13g2/} $out]
} -result {1 1}

test make-1.4 {without PDK_ROOT, make uses the same default as CI} -body {
    lassign [make_in $root {-u PDK_ROOT} -n kit] code out
    list $code [string match "*/opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc*" $out]
} -result {0 1}

test make-1.5 {make cell without a cell name fails} -body {
    lassign [make_in $root {} cell] code out
    list [expr {$code != 0}] [string match "*make cell: name the cell*" $out]
} -result {1 1}

test make-1.6 {make cell on a cell with no circuit fails before drawing} -body {
    set folder [project_copy nocircuit]
    lassign [make_in $folder {} cell CELL=c3wf_1] code out
    list [expr {$code != 0}] [regexp {cell 'c3wf_1' has no circuit yet} $out] \
        [file exists [file join $folder build mag c3wf_1.mag]]
} -result {1 1 0}

test make-1.7 {make layout draws and extracts one cell and writes no view} -body {
    set folder [project_copy layout]
    file delete -force [file join $folder build]
    lassign [make_in $folder {} layout CELL=c2wf_1] code out
    list $code [file exists [file join $folder build mag c2wf_1.mag]] \
        [file exists [file join $folder build extracted c2wf_1.spice]] \
        [file exists [file join $folder build lef c2wf_1.lef]] \
        [file exists [file join $folder build mag c2cv_1.mag]]
} -result {0 1 1 0 0}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
