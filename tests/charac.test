# ----------------------------------------------------------------------
# charac.test    characteriser and Liberty writer
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require skelc

file mkdir [file join $root build tests]
set tmp [file join $root build tests charac.[pid]]
file delete -force $tmp
file mkdir $tmp

set kit_lib [file join [file dirname [file dirname [skelc::spice::kit_cells]]] lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]

# ----------------------------------------------------------------------
# waveform helpers
# ----------------------------------------------------------------------
test charac-1.1 {a rising crossing is interpolated} -body {
    skelc::charac::crossing {0 1 2 3} {0.0 0.2 1.0 1.2} 0.6 0 up
} -result 1.5

test charac-1.2 {a falling crossing ignores a rising one} -body {
    skelc::charac::crossing {0 1 2 3 4} {0.0 1.0 1.2 0.2 0.0} 0.6 0 down
} -result 2.6

test charac-1.3 {no crossing after the start gives nothing} -body {
    skelc::charac::crossing {0 1 2 3} {0.0 1.0 1.2 1.2} 0.6 1.5 up
} -result {}

test charac-1.4 {the integral cuts the trapezoids at its limits} -body {
    skelc::charac::integral {0 1 2 3} {0.0 1.0 1.0 0.0} 0.5 2.5
} -result 1.75

# ----------------------------------------------------------------------
# slowest side state, in both orders
# ----------------------------------------------------------------------
proc entries {first second} {
    set out {}
    foreach slew $skelc::charac::slews {
        lappend out [list $slew {1 0} [lrepeat 7 $first]] [list $slew {1 1} [lrepeat 7 $second]]
    }
    return $out
}

test charac-2.1 {the slower side state sets the entry, slower first} -body {
    lindex [skelc::charac::slowest [entries {0.30 0.10 0.02} {0.20 0.15 0.03}]] 0 0
} -result {0.30 0.10 0.02}

test charac-2.2 {the slower side state sets the entry, slower last} -body {
    lindex [skelc::charac::slowest [entries {0.20 0.15 0.03} {0.30 0.10 0.02}]] 0 0
} -result {0.30 0.10 0.02}

test charac-2.3 {a slew with no run fails} -body {
    catch {skelc::charac::slowest [lrange [entries {0.2 0.1 0.0} {0.2 0.1 0.0}] 0 5]} message
    set message
} -result {skelc: no run at input slew 0.3294 ns}

# ----------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------
test charac-3.1 {the statetable of a symmetric cell holds on disagreeing inputs} -body {
    skelc::liberty::statetable symmetric {A B}
} -result {{L L : - : L} {L H : - : N} {H L : - : N} {H H : - : H}}

test charac-3.2 {the held states of a symmetric cell} -body {
    set out {}
    foreach state [skelc::charac::held_states symmetric {A B}] {
        lappend out "[dict get $state vector]/[dict get $state z]"
    }
    set out
} -result {{0 0/0} {0 1/0} {0 1/1} {1 0/0} {1 0/1} {1 1/1}}

test charac-3.3 {the corners of the specification are read} -body {
    set corners [skelc::liberty::corners [file join $root signoff skelc.limits.toml]]
    list [dict keys $corners] [dict get $corners ss vdd] [dict get $corners ss temp]
} -result {{tt ss} 1.08 125}

test charac-3.4 {a corner with no supply fails} -body {
    catch {skelc::liberty::corners [file join $cases corners_no_vdd.toml]} message
    set message
} -match glob -result {skelc: a corner of *corners_no_vdd.toml has no vdd}

test charac-3.5 {a missing limits file fails} -body {
    catch {skelc::liberty::corners [file join $tmp none.toml]} message
    set message
} -match glob -result {skelc: cannot read *none.toml}

# ----------------------------------------------------------------------
# reading an arc deck
# ----------------------------------------------------------------------
test charac-4.1 {an output that never switches fails} -body {
    set time {}
    set flat {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend time [expr {$i * 0.1e-9}]
        lappend flat 0.0
    }
    set table [dict create time $time v(a) [lmap t $time {expr {$t > 2.1e-9 ? 1.2 : 0.0}}] \
        i(va) $flat]
    for {set k 1} {$k <= 7} {incr k} {
        dict set table v(z$k) $flat
        dict set table i(vdd$k) $flat
    }
    set row [dict create input A direction up stored 0 start {0 0} enable {0 1}]
    catch {skelc::charac::read_arc $table $row 1.2 0.0186} message
    set message
} -result {skelc: the output of copy 1 (load 0.001 pF) did not switch}

# an arc table whose outputs rise to FINAL volts
proc rising_table {final} {
    set time {}
    set flat {}
    set out {}
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend time $t
        lappend flat 0.0
        lappend out [expr {$t > 3e-9 ? $final : ($t > 2.2e-9 ? $final * ($t - 2.2e-9) / 0.8e-9 : 0.0)}]
    }
    set table [dict create time $time v(a) [lmap t $time {expr {$t > 2.1e-9 ? 1.2 : 0.0}}] \
        i(va) $flat]
    for {set k 1} {$k <= 7} {incr k} {
        dict set table v(z$k) $out
        dict set table i(vdd$k) $flat
    }
    return $table
}

test charac-4.3 {an output settled 9 % short of its rail is read} -body {
    set row [dict create input A direction up stored 0 start {0 0} enable {0 1}]
    lassign [skelc::charac::read_arc [rising_table 1.092] $row 1.2 0.0186] per_load
    llength $per_load
} -result 7

test charac-4.4 {an output settled 11 % short of its rail fails} -body {
    set row [dict create input A direction up stored 0 start {0 0} enable {0 1}]
    catch {skelc::charac::read_arc [rising_table 1.068] $row 1.2 0.0186} message
    set message
} -result {skelc: the output of copy 1 (load 0.001 pF) settled at 1.068 V}

test charac-4.2 {a garbled simulation output fails} -body {
    catch {skelc::spice::read_table [file join $cases garbled_data.txt]} message
    string match "skelc: simulation output *garbled_data.txt, line 3: *" $message
} -result 1

# ----------------------------------------------------------------------
# plan of an asymmetric cell
# ----------------------------------------------------------------------
# run_cell writes every deck before it runs any, so a stand-in ngspice
# that fails leaves the plan on disk and must make the run fail.
proc asp_decks {} {
    global tmp cases
    set netlist [file join $tmp c2asp_1.spice]
    skelc::spice::write_file $netlist [skelc::netlist::text c2asp_1 c2asp 1]
    set folder [file join $tmp asp_plan]
    set saved $skelc::spice::ngspice
    set skelc::spice::ngspice [file join $cases exit_ngspice.sh]
    try {
        set code [catch {skelc::charac::run_cell cell c2asp_1 behaviour asp inputs {A B} \
            output Z netlist $netlist header [skelc::spice::header tt] vdd 1.2 \
            folder $folder} message]
    } finally {
        set skelc::spice::ngspice $saved
    }

    set arcs {}
    set held {}
    foreach deck [glob -nocomplain -directory $folder */deck.sp] {
        set channel [open $deck]
        set text [read $channel]
        close $channel
        if {[regexp {^\* skelc leakage deck: c2asp_1\n} $text]} {
            lappend held [regexp -all -line {^xdut\d+ } $text]
            continue
        }
        if {![regexp {^\* skelc arc deck: c2asp_1 (\w+) (up|down), slew} $text -> input direction]} {
            lappend arcs "unread deck $deck"
            continue
        }
        set side [expr {$input eq "A" ? "B" : "A"}]
        set net [string tolower $side]
        regexp -line "^v$net $net 0 pwl\\((.*)\\)$" $text -> wave
        lappend arcs "$input $direction $side=[expr {round([lindex $wave end] / 1.2)}]"
    }
    set counts [dict create]
    foreach arc [lsort $arcs] {
        dict incr counts $arc
    }
    list $code [string match "*ngspice exited with an error*" $message] $counts $held
}

test charac-6.1 {c2asp_1 is characterised on its real arcs, in every enabling side state} -body {
    asp_decks
} -result {1 1 {{A down B=0} 7 {A down B=1} 7 {A up B=1} 7 {B up A=1} 7} 5}

# ----------------------------------------------------------------------
# second simulation: sg13g2_inv_1 against the kit's Liberty
# ----------------------------------------------------------------------
# The kit characterised its own netlist with its own tools. Its delay
# and slew tables are compared at the fastest slew and the largest load
# (0.0186 ns, 0.3 pF), where this characteriser agreed with them within
# 1.2 %, against up to 12 % (delay) and 19 % (slew) near the diagonal of
# the grid. At that entry the kit's rise and fall differ by 24 % or more,
# and its table read with slew and load transposed by a factor of 4 or
# more, so a 3 % tolerance tells the edges and the axes apart. The two
# leakage states and the pin capacitance must agree within a factor of
# 1.35.
set kit_row    0
set kit_column 6
set tolerance  0.03

proc kit_value {cell field row column} {
    global kit_lib
    set channel [open $kit_lib]
    set text [read $channel]
    close $channel
    set start [string first "cell ($cell)" $text]
    set at [string first "$field (" $text $start]
    set values [string first "values" $text $at]
    set body [string range $text $values [string first ");" $text $values]]
    set rows [regexp -all -inline {"[^"]*"} $body]
    set numbers [split [string trim [lindex $rows $row] \"] ,]
    string trim [lindex $numbers $column]
}

proc kit_scalar {cell pattern} {
    global kit_lib
    set channel [open $kit_lib]
    set text [read $channel]
    close $channel
    set start [string first "cell ($cell)" $text]
    set end [string first "cell (" $text [expr {$start + 5}]]
    regexp -inline -all $pattern [string range $text $start $end]
}

# One characterisation is shared by the tests below, and a failed run
# fails them all.
set inverter_folder [file join $tmp inv]
if {[catch {skelc::charac::run_cell cell sg13g2_inv_1 behaviour inverter inputs A output Y \
        netlist [skelc::spice::kit_cells] header [skelc::spice::header tt] vdd 1.2 \
        folder $inverter_folder} inverter_data]} {
    set inverter_error $inverter_data
}

proc inverter {} {
    global inverter_data inverter_error
    if {[info exists inverter_error]} {
        error "sg13g2_inv_1 characterisation failed: $inverter_error"
    }
    return $inverter_data
}

# |MINE / KIT - 1| within the tolerance
proc agrees {mine kit} {
    global tolerance
    expr {abs($mine / $kit - 1) < $tolerance}
}

test charac-5.1 {the kit's entry tells rise from fall and slew from load} -body {
    set out {}
    foreach {rise fall} {cell_rise cell_fall rise_transition fall_transition} {
        set kit_rise [kit_value sg13g2_inv_1 $rise $kit_row $kit_column]
        set kit_fall [kit_value sg13g2_inv_1 $fall $kit_row $kit_column]
        lappend out [expr {abs($kit_rise / $kit_fall - 1) > 5 * $tolerance}]
        foreach field [list $rise $fall] {
            set entry [kit_value sg13g2_inv_1 $field $kit_row $kit_column]
            set transposed [kit_value sg13g2_inv_1 $field $kit_column $kit_row]
            lappend out [expr {abs($transposed / $entry - 1) > 5 * $tolerance}]
        }
    }
    set out
} -result {1 1 1 1 1 1}

# Z falls on the up arc of the inverter, so up holds the kit's fall
test charac-5.2 {sg13g2_inv_1 delays against the kit's typical Liberty, edge for edge} -body {
    set arcs [dict get [inverter] arcs A]
    set rise [lindex [dict get $arcs down] $kit_row $kit_column 0]
    set fall [lindex [dict get $arcs up] $kit_row $kit_column 0]
    list [agrees $rise [kit_value sg13g2_inv_1 cell_rise $kit_row $kit_column]] \
         [agrees $fall [kit_value sg13g2_inv_1 cell_fall $kit_row $kit_column]]
} -result {1 1}

test charac-5.3 {sg13g2_inv_1 slews against the kit's typical Liberty, edge for edge} -body {
    set arcs [dict get [inverter] arcs A]
    set rise [lindex [dict get $arcs down] $kit_row $kit_column 1]
    set fall [lindex [dict get $arcs up] $kit_row $kit_column 1]
    list [agrees $rise [kit_value sg13g2_inv_1 rise_transition $kit_row $kit_column]] \
         [agrees $fall [kit_value sg13g2_inv_1 fall_transition $kit_row $kit_column]]
} -result {1 1}

test charac-5.4 {sg13g2_inv_1 leakage and pin capacitance against the kit} -body {
    set data [inverter]
    set out {}
    set leakage [dict create]
    foreach state [dict get $data leakage] {
        lassign $state vector z power
        dict set leakage [lindex $vector 0] $power
    }
    lassign [kit_scalar sg13g2_inv_1 {value : ([0-9.]+);\s*when : "A&!Y"}] -> kit_high
    lassign [kit_scalar sg13g2_inv_1 {value : ([0-9.]+);\s*when : "!A&Y"}] -> kit_low
    foreach {mine kit} [list [dict get $leakage 1] $kit_high [dict get $leakage 0] $kit_low] {
        lappend out [expr {$mine / $kit < 1.35 && $kit / $mine < 1.35}]
    }
    lassign [kit_scalar sg13g2_inv_1 {\n\s*capacitance : ([0-9.]+);}] -> kit_cap
    set cap [lindex [dict get $data capacitance A] 0]
    lappend out [expr {$cap / $kit_cap < 1.35 && $kit_cap / $cap < 1.35}]
} -result {1 1 1}

# The input charge hardly depends on the slew, because it is integrated
# until Z settles: the decks at 0.174 ns and 2.5074 ns differ by 0.035 %.
# The capacitance is therefore checked against the deck it must come
# from, re-read here, to 1e-6.
test charac-5.5 {the pin capacitance is the input charge of the 0.174 ns deck} -body {
    set data [inverter]
    set out {}
    foreach row [skelc::threshold::plan inverter A] {
        set direction [dict get $row direction]
        set title "* skelc arc deck: sg13g2_inv_1 A $direction, slew 0.174 ns"
        set found {}
        foreach deck [glob -nocomplain -directory $inverter_folder */deck.sp] {
            set channel [open $deck]
            set first [gets $channel]
            close $channel
            if {$first eq $title} {
                lappend found [file dirname $deck]
            }
        }
        if {[llength $found] != 1} {
            return "[llength $found] decks titled '$title'"
        }
        set table [skelc::spice::read_table [file join [lindex $found 0] data.txt]]
        lassign [skelc::charac::read_arc $table $row 1.2 0.174] per_load charge
        set expected [expr {$charge / [llength $skelc::charac::loads] / 1.2}]
        set index [expr {$direction eq "up" ? 0 : 1}]
        set cap [lindex [dict get $data capacitance A] $index]
        lappend out $direction [expr {abs($cap / $expected - 1) < 1e-6}]
    }
    set out
} -result {up 1 down 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
