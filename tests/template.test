# ----------------------------------------------------------------------
# template.test    the row template against the kit's own cells
# ----------------------------------------------------------------------
# A missing kit or KLayout module fails the kit tests, it does not skip
# them.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set python  [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""
                   ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set tclsh   [info nameofexecutable]
set pdk     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kitgds  [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set checker [file join $root tests kit_template.py]
set cases   [file join $root tests cases]

file mkdir [file join $root build tests]
set tmp [file join $root build tests template.[pid]]
file delete -force $tmp
file mkdir $tmp

# values TEMPLATE -> file holding the "name value" lines of that template
proc values {template} {
    global tclsh root tmp
    set out [file join $tmp [file rootname [file tail $template]].values]
    exec $tclsh [file join $root tests template_values.tcl] $template > $out
    return $out
}

# check VALUES GDS ?ARGS? -> {exit-code output}, stderr folded in
proc check {valuesFile gds args} {
    global python checker
    set code 0
    if {[catch {exec $python $checker --values $valuesFile --gds $gds \
                     {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code [lindex $ec 2]
        } else {
            set code -1
        }
    }
    return [list $code $out]
}

set ::env(PYTHONDONTWRITEBYTECODE) 1
test template-1.1 {the real kit GDS passes} -body {
    lassign [check [values [file join $root skelc template.tcl]] $kitgds] code out
    list $code [regexp {kit_template: PASS (\d+) cells checked} $out -> n] \
        [expr {$n > 0}]
} -result {0 1 1}

test template-1.2 {the kit's exact-rule breaks are listed, and fail in strict mode} -body {
    lassign [check [values [file join $root skelc template.tcl]] $kitgds \
                 --strict] code out
    list $code [lsort -unique [regexp -all -inline \
        {FAIL sg13g2_\w+} $out]]
} -result {1 {{FAIL sg13g2_a21oi_1} {FAIL sg13g2_einvn_8} {FAIL sg13g2_nor3_2}}}

test template-2.1 {a rail 0.01 um too narrow fails} -body {
    lassign [check [values [file join $cases template_narrow_rail.tcl]] \
                 $kitgds] code out
    list $code [regexp {FAIL sg13g2_inv_1: VSS rail Metal1} $out] \
        [regexp {FAIL sg13g2_inv_1: VDD rail Metal1} $out]
} -result {1 1 1}

test template-2.2 {an NWell bottom below the kit range fails} -body {
    lassign [check [values [file join $cases template_nwell_low.tcl]] \
                 $kitgds] code out
    list $code [regexp {FAIL template: nwell_bottom: 1.550 um outside} $out]
} -result {1 1}

test template-3.1 {a missing GDS fails} -body {
    lassign [check [values [file join $root skelc template.tcl]] \
                 [file join $tmp no_such.gds]] code out
    list [expr {$code != 0}] [regexp {GDS .* not found} $out]
} -result {1 1}

test template-3.2 {a garbled GDS fails} -body {
    lassign [check [values [file join $root skelc template.tcl]] \
                 [file join $cases garbled.gds]] code out
    list [expr {$code != 0}] [regexp {cannot read GDS} $out]
} -result {1 1}

file delete -force $tmp
# cleanupTests resets the counts, so they are kept for the exit status
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
