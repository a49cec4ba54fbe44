# ----------------------------------------------------------------------
# views.test    the committed libraries beside the kit's own
# ----------------------------------------------------------------------
# OpenSTA and Yosys read lib/skelc_tt.lib and lib/skelc_ss.lib after the
# kit's typical library, and must print no warning or error.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require skelc

set kit_lib [file join [file dirname [file dirname [skelc::spice::kit_cells]]] lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]
set libraries [list [file join $root lib skelc_tt.lib] [file join $root lib skelc_ss.lib]]
file mkdir [file join $root build tests]
set tmp [file join $root build tests views.[pid]]
file mkdir $tmp

# run a command, folding stderr in -> {exit-code output}
proc run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} out options]} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} { set code -1 }
    }
    list $code $out
}

test views-1.1 {OpenSTA reads both libraries beside the kit's with no warning} -body {
    set script [file join $tmp read.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $kit_lib"
    foreach library $libraries {
        puts $channel "read_liberty $library"
    }
    puts $channel {puts "cells [llength [get_lib_cells skelc_tt/*]]"}
    puts $channel "exit"
    close $channel
    lassign [run sta -no_init -exit $script] code out
    list $code [regexp -nocase {warning|error} $out] [regexp {cells (\d+)} $out -> count] \
        [expr {$count >= 2}]
} -result {0 0 1 1}

test views-1.2 {Yosys reads both libraries beside the kit's with no warning} -body {
    set commands "read_liberty -lib $kit_lib"
    foreach library $libraries {
        append commands "; read_liberty -lib $library"
    }
    lassign [run yosys -q -p $commands] code out
    list $code [regexp -nocase {warning|error} $out]
} -result {0 0}

test views-1.3 {a garbled library makes OpenSTA complain} -body {
    set script [file join $tmp garbled.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [file join $cases verilog_garbled.lib]"
    puts $channel "exit"
    close $channel
    lassign [run sta -no_init -exit $script] code out
    regexp -nocase {warning|error} $out
} -result 1

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
