# ----------------------------------------------------------------------
# lef.test    LEF abstracts in the kit's own style
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require skelc

set kit_lef [file join [skelc::spice::pdk_root] ihp-sg13g2 libs.ref sg13g2_stdcell lef]
file mkdir [file join $root build tests]
set tmp [file join $root build tests lef.[pid]]
file delete -force $tmp
file mkdir $tmp

set built [skelc::circuits::built_cells]

# ----------------------------------------------------------------------
# reader
# ----------------------------------------------------------------------
# lef_faults PATH CELL -> every fault of the abstract of CELL in PATH, or
# an empty list. A line the reader does not know is a fault.
proc lef_faults {path cell} {
    if {![file readable $path]} {
        return [list "cannot read $path"]
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set number {-?[0-9]+(?:\.[0-9]+)?}
    set rect "^RECT(?:\\s+$number){4}\\s*;$"
    set faults {}
    set macros {}
    set pins [dict create]
    set stack {}
    set index 0
    foreach line [split $text \n] {
        incr index
        regsub {#.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        set where [lindex $stack end]
        set known 1
        switch -- [lindex $where 0] {
            "" {
                switch -- $keyword {
                    VERSION - DIVIDERCHAR - BUSBITCHARS {}
                    NOWIREEXTENSIONATPIN {
                        lappend faults "line $index: NOWIREEXTENSIONATPIN is obsolete"
                    }
                    MACRO {
                        lappend macros [lindex $words 1]
                        lappend stack [list MACRO [lindex $words 1]]
                    }
                    END {
                        if {$words ne {END LIBRARY}} { set known 0 } else { lappend stack LIBRARY }
                    }
                    default { set known 0 }
                }
            }
            MACRO {
                switch -- $keyword {
                    CLASS - FOREIGN - ORIGIN - SIZE - SYMMETRY - SITE - PROPERTY {}
                    PIN {
                        set pin [lindex $words 1]
                        dict set pins $pin {layers {} shape {}}
                        lappend stack [list PIN $pin]
                    }
                    OBS { lappend stack OBS }
                    END {
                        if {[lindex $words 1] ne [lindex $where 1]} { set known 0 }
                        set stack [lrange $stack 0 end-1]
                    }
                    default { set known 0 }
                }
            }
            PIN {
                set pin [lindex $where 1]
                switch -glob -- $keyword {
                    DIRECTION - USE - NETEXPR - ANTENNA* {}
                    SHAPE { dict set pins $pin shape [lindex $words 1] }
                    PORT { lappend stack [list PORT $pin] }
                    END {
                        if {[lindex $words 1] ne $pin} { set known 0 }
                        set stack [lrange $stack 0 end-1]
                    }
                    default { set known 0 }
                }
            }
            PORT - OBS {
                switch -- $keyword {
                    LAYER {
                        if {[llength $words] != 3 || [lindex $words 2] ne ";"} {
                            set known 0
                        } elseif {[lindex $where 0] eq "PORT"} {
                            dict with pins [lindex $where 1] { lappend layers [lindex $words 1] }
                        }
                    }
                    RECT { set known [regexp $rect $line] }
                    END {
                        if {[llength $words] != 1} { set known 0 }
                        set stack [lrange $stack 0 end-1]
                    }
                    default { set known 0 }
                }
            }
            LIBRARY { set known 0 }
        }
        if {!$known} {
            lappend faults "line $index: cannot read '$line'"
        }
    }
    if {$stack ne "LIBRARY"} {
        lappend faults "ends without END LIBRARY"
    }
    if {![llength $macros]} {
        lappend faults "holds no MACRO"
    } elseif {$macros ne [list $cell]} {
        lappend faults "holds MACRO [join $macros {, }] instead of $cell alone"
    }

    dict for {pin entry} $pins {
        foreach layer [lsort -unique [dict get $entry layers]] {
            if {$layer ne "Metal1"} {
                lappend faults "pin $pin has $layer"
            }
        }
    }
    foreach rail {VDD VSS} {
        if {![dict exists $pins $rail]} {
            lappend faults "no pin $rail"
        } elseif {[dict get $pins $rail shape] ne "ABUTMENT"} {
            lappend faults "pin $rail is not SHAPE ABUTMENT"
        }
    }
    return $faults
}

# bare_pins PATH -> each MACRO of PATH and its pins with no Via1 landing
proc bare_pins {path} {
    set found {}
    dict for {macro pins} [skelc::lef::landings $path] {
        lappend found $macro [lmap {pin points} $pins {
            if {[llength $points]} continue
            set pin
        }]
    }
    return $found
}

# openroad_read LEF... -> {exit-code output} of OpenROAD reading the
# kit's tech and cell LEF, then each LEF
proc openroad_read {args} {
    global kit_lef tmp
    set script [file join $tmp read_lef.tcl]
    set channel [open $script w]
    puts $channel "read_lef [file join $kit_lef sg13g2_tech.lef]"
    puts $channel "read_lef [file join $kit_lef sg13g2_stdcell.lef]"
    foreach path $args {
        puts $channel "read_lef $path"
    }
    puts $channel "exit"
    close $channel
    run openroad -no_init -exit $script
}

# ----------------------------------------------------------------------
# committed and written abstracts
# ----------------------------------------------------------------------
test lef-1.1 {the built cells are the four central cells and c2wf_2} -body {
    set built
} -result {c2wf_1 c2wf_2 c2cv_1 c2asp_1 c2wfr_1}

foreach cell $built {
    test lef-1.2.$cell "the committed LEF of $cell is Metal1 only with ABUTMENT rails" -body {
        lef_faults [file join $root lef $cell.lef] $cell
    } -result {}
}

test lef-1.3 {skelc::write_lef in Magic writes an abstract with no fault} -body {
    set folder [scratch_root [file join $tmp magic_lef]]
    magic_run $folder {
        skelc::build c2wf -drive 1
        skelc::write_lef c2wf_1
    }
    lef_faults [file join $folder build lef c2wf_1.lef] c2wf_1
} -result {}

foreach cell $built {
    test lef-1.4.$cell "OpenROAD reads the committed LEF of $cell after the kit's with no warning" -body {
        lassign [openroad_read [file join $root lef $cell.lef]] code out
        list $code [regexp -nocase {warning|error} $out] \
            [llength [regexp -all -inline {created 1 library cells} $out]]
    } -result {0 0 1}
}

foreach cell $built {
    set info [skelc::circuits::info_of [lindex [skelc::cell_parts $cell] 0]]
    set pins [lsort [concat [dict get $info inputs] [dict get $info output]]]
    test lef-1.5.$cell "every signal pin of $cell covers a Via1 landing on the track grid" -body {
        set path [file join $root lef $cell.lef]
        list [lsort [dict keys [dict get [skelc::lef::landings $path] $cell]]] [bare_pins $path]
    } -result [list $pins [list $cell {}]]

    test lef-1.6.$cell "every signal pin of $cell covers a Via1 landing on the flow's track grid" -body {
        set path [file join $root lef $cell.lef]
        set found [dict get [skelc::lef::landings $path {0.42 0.48}] $cell]
        list [lsort [dict keys $found]] [lmap {pin points} $found {
            if {[llength $points]} continue
            set pin
        }]
    } -result [list $pins {}]
}

# ----------------------------------------------------------------------
# broken abstracts
# ----------------------------------------------------------------------
test lef-2.1 {GatPoly under a pin is a fault} -body {
    lef_faults [file join $cases lef_pin_gatpoly.lef] c2wf_1
} -result {{pin A has GatPoly}}

test lef-2.2 {VDD without SHAPE ABUTMENT is a fault} -body {
    lef_faults [file join $cases lef_vdd_no_abutment.lef] c2wf_1
} -result {{pin VDD is not SHAPE ABUTMENT}}

test lef-2.3 {VSS without SHAPE ABUTMENT is a fault} -body {
    lef_faults [file join $cases lef_vss_no_abutment.lef] c2wf_1
} -result {{pin VSS is not SHAPE ABUTMENT}}

test lef-2.4 {NOWIREEXTENSIONATPIN is a fault} -body {
    lef_faults [file join $cases lef_wire_extension.lef] c2wf_1
} -result {{line 7: NOWIREEXTENSIONATPIN is obsolete}}

test lef-2.5 {a missing LEF is a fault} -body {
    lef_faults [file join $tmp none.lef] c2wf_1
} -result [list "cannot read [file join $tmp none.lef]"]

test lef-2.6 {an empty LEF is a fault} -body {
    close [open [file join $tmp empty.lef] w]
    lef_faults [file join $tmp empty.lef] c2wf_1
} -result {{ends without END LIBRARY} {holds no MACRO} {no pin VDD} {no pin VSS}}

test lef-2.7 {a RECT short of a coordinate is a fault} -body {
    lef_faults [file join $cases lef_garbled.lef] c2wf_1
} -result {{line 42: cannot read 'RECT 1.620 1.770 2.920 ;'}}

test lef-2.8 {a LEF that stops inside a pin is a fault} -body {
    lef_faults [file join $cases lef_truncated.lef] c2wf_1
} -result {{ends without END LIBRARY} {no pin VDD} {no pin VSS}}

test lef-2.9 {the LEF of another cell is a fault} -body {
    lef_faults [file join $root lef c2cv_1.lef] c2wf_1
} -result {{holds MACRO c2cv_1 instead of c2wf_1 alone}}

test lef-2.10 {OpenROAD warns on the obsolete header line} -body {
    lassign [openroad_read [file join $cases lef_wire_extension.lef]] code out
    regexp {WARNING[^\n]*NOWIREEXTENSIONATPIN} $out
} -result 1

# ----------------------------------------------------------------------
# Via1 landings
# ----------------------------------------------------------------------
test lef-3.1 {a rectangle that holds a landing exactly, in either orientation} -body {
    skelc::lef::landings [file join $cases lef_landing_exact.lef]
} -result {landing_exact {A {{0.480 1.680}} B {{1.440 1.680}} C {{0.960 2.520}} D {{1.440 2.520}}}}

test lef-3.14 {the landings of one grid are not those of the flow's} -body {
    skelc::lef::landings [file join $cases lef_landing_exact.lef] {0.42 0.48}
} -result {landing_exact {A {} B {} C {} D {}}}

test lef-3.15 {a garbled track grid is refused} -body {
    list [catch {skelc::lef::landings [file join $cases lef_landing_exact.lef] {0.42 x}} message] $message \
        [catch {skelc::lef::landings [file join $cases lef_landing_exact.lef] {0.42 0}} message] $message
} -result {1 {skelc: track grid '0.42 x' is not an x and a y pitch} 1 {skelc: track grid '0.42 0' is not an x and a y pitch}}

test lef-3.2 {a rectangle 5 nm short of a landing in x or y holds none} -body {
    skelc::lef::landings [file join $cases lef_landing_short.lef]
} -result {landing_short {A {} B {} C {} D {}}}

test lef-3.3 {a landing across two abutting rectangles, none across a 5 nm gap} -body {
    skelc::lef::landings [file join $cases lef_landing_abutting.lef]
} -result {landing_abutting {A {{0.480 1.680}} B {{1.920 1.680}} C {}}}

test lef-3.4 {power and ground pins are left out, clock and untyped pins are not} -body {
    skelc::lef::landings [file join $cases lef_landing_power.lef]
} -result {landing_power {A {{0.480 1.680}} CLK {{0.960 1.680}} B {{1.440 1.680}}}}

test lef-3.5 {a pin with no Metal1 rectangle holds no landing} -body {
    bare_pins [file join $cases lef_landing_no_metal1.lef]
} -result {landing_no_metal1 {A B}}

test lef-3.6 {a garbled LEF is an error} -body {
    skelc::lef::landings [file join $cases lef_garbled.lef]
} -returnCodes error -result "skelc: [file join $cases lef_garbled.lef] line 42: cannot read 'RECT 1.620 1.770 2.920 ;'"

test lef-3.7 {a LEF that stops inside a pin is an error} -body {
    skelc::lef::landings [file join $cases lef_truncated.lef]
} -returnCodes error -result "skelc: [file join $cases lef_truncated.lef] ends without END LIBRARY"

test lef-3.8 {a missing LEF is an error} -body {
    skelc::lef::landings [file join $tmp none.lef]
} -returnCodes error -result "skelc: cannot read [file join $tmp none.lef]"

test lef-3.9 {a LEF with no MACRO is an error} -body {
    skelc::lef::landings [file join $cases lef_landing_no_macro.lef]
} -returnCodes error -result "skelc: [file join $cases lef_landing_no_macro.lef] holds no MACRO"

test lef-3.10 {an ORIGIN 1 nm off 0 0 is an error} -body {
    skelc::lef::landings [file join $cases lef_landing_origin.lef]
} -returnCodes error -result "skelc: [file join $cases lef_landing_origin.lef] line 10: ORIGIN other than 0 0 is not read"

test lef-3.11 {a coordinate finer than 1 nm is an error} -body {
    skelc::lef::landings [file join $cases lef_landing_fine.lef]
} -returnCodes error -result "skelc: [file join $cases lef_landing_fine.lef] line 19: finer than 1 nm: '0.3351'"

test lef-3.12 {every signal pin of the kit's sg13g2_nand2_1 covers a landing} -body {
    skelc::lef::landings [file join $fixtures sg13g2_nand2_1.lef]
} -result {sg13g2_nand2_1 {Y {{0.960 1.260} {0.960 1.680} {0.960 2.100} {0.960 2.520} {0.960 2.940}} A {{1.440 1.680}} B {{0.480 1.680}}}}

test lef-3.13 {A, B, C and D of the kit's sg13g2_nand4_1 cover no landing} -body {
    bare_pins [file join $fixtures sg13g2_nand4_1.lef]
} -result {sg13g2_nand4_1 {B C A D}}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
