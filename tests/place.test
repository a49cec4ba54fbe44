# ----------------------------------------------------------------------
# place.test    the placer: cells, refusals, fingers and stacks
# ----------------------------------------------------------------------
# A missing Magic fails the drawing tests, it does not skip them.

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require skelc

file mkdir [file join $root build tests]
set tmp [file join $root build tests place.[pid]]
file delete -force $tmp
file mkdir $tmp

# shapes off the 5 nm grid
proc off_grid {shapes} {
    set off {}
    foreach shape $shapes {
        foreach value [lrange $shape 1 end] {
            if {abs($value * 200 - round($value * 200)) > 1e-6} {
                lappend off $shape
            }
        }
    }
    return $off
}

# poly shapes of LENGTH that run across a pdiff shape
proc pmos_gates {shapes length} {
    set count 0
    foreach gate $shapes {
        lassign $gate layer x1 y1 x2 y2
        if {$layer ne "poly" || abs($x2 - $x1 - $length) > 1e-6} {
            continue
        }
        foreach diff $shapes {
            lassign $diff diff_layer dx1 dy1 dx2 dy2
            if {$diff_layer eq "pdiff" && $x1 >= $dx1 - 1e-6 && $x2 <= $dx2 + 1e-6
                    && $y1 < $dy1 && $y2 > $dy2} {
                incr count
                break
            }
        }
    }
    return $count
}

# the c2wf_1 entry, its device rows and its placement, with EDITS applied
# to the placement as key value pairs
proc c2wf_parts {args} {
    set entry [skelc::circuits::info_of c2wf]
    set placement [skelc::circuits::placement c2wf 1]
    foreach {key value} $args {
        dict set placement $key $value
    }
    list $entry [skelc::circuits::devices c2wf 1] $placement
}

proc refusal {entry devices placement} {
    catch {skelc::place::layout_of c2wf_1 $entry $devices $placement} message
    set message
}

# ----------------------------------------------------------------------
# built cells
# ----------------------------------------------------------------------
test place-1.1 {every built cell is on the 5 nm grid and the site grid} -body {
    set found {}
    foreach cell [skelc::circuits::built_cells] {
        lassign [skelc::cell_parts $cell] function stack drive
        set layout [skelc::place::layout $function $drive]
        set sites [expr {[dict get $layout width] / 0.48}]
        lappend found $cell [llength [off_grid [dict get $layout shapes]]] \
            [expr {abs($sites - round($sites)) < 1e-6}]
    }
    set found
} -result {c2wf_1 0 1 c2wf_2 0 1 c2cv_1 0 1 c2asp_1 0 1 c2wfr_1 0 1}

test place-1.2 {the built cells keep the widths of their committed LEF} -body {
    set found {}
    foreach cell [skelc::circuits::built_cells] {
        lassign [skelc::cell_parts $cell] function stack drive
        lappend found $cell [dict get [skelc::place::layout $function $drive] width]
    }
    set found
} -result {c2wf_1 3.36 c2wf_2 4.32 c2cv_1 4.32 c2asp_1 3.84 c2wfr_1 4.32}

test place-1.3 {no placer proc is named after a function} -body {
    set named {}
    foreach function $skelc::circuits::planned {
        if {[info commands ::skelc::place::$function] ne ""} {
            lappend named $function
        }
    }
    set named
} -result {}

test place-1.4 {every signal pin label holds a Via1 landing on the track grid} -body {
    set missing {}
    foreach cell [skelc::circuits::built_cells] {
        lassign [skelc::cell_parts $cell] function stack drive
        foreach label [dict get [skelc::place::layout $function $drive] labels] {
            lassign $label name x1 y1 x2 y2
            if {$name in {VDD VSS}} {
                continue
            }
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            set sides [lsort -real [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]]
            set on_grid [expr {abs($x / 0.48 - round($x / 0.48)) < 1e-6 && abs($y / 0.42 - round($y / 0.42)) < 1e-6}]
            if {!$on_grid || abs([lindex $sides 0] - 0.21) > 1e-6 || abs([lindex $sides 1] - 0.29) > 1e-6} {
                lappend missing $cell/$name
            }
        }
    }
    set missing
} -result {}

# ----------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------
test place-2.1 {a device without a place is refused} -body {
    refusal {*}[c2wf_parts nmos {VSS MNA n1 MNB Y MNK1 nk MNK2 VSS - Z}]
} -result {skelc: c2wf_1 placement: device MNO has no place in the nmos row}

test place-2.2 {a net without a track is refused} -body {
    refusal {*}[c2wf_parts metal {A 1.46 2 2  B 1.46 4 4  Z 1.85 6 11}]
} -result {skelc: c2wf_1 placement: net Y has no metal wire over column 5}

test place-2.3 {two wires that would overlap on one track are refused} -body {
    refusal {*}[c2wf_parts metal {A 1.46 2 2  B 1.46 4 6  Y 1.46 5 10  Z 1.85 6 11}]
} -result {skelc: c2wf_1 placement: the wires of B and Y overlap on one track at y 1.46 over column 5}

test place-2.4 {wires one wire and one space apart share no track} -body {
    refusal {*}[c2wf_parts metal {A 1.46 2 2  B 1.46 4 4  Y 1.46 5 10  Z 1.795 6 11}]
} -result {skelc: c2wf_1 placement: the wires of Y and Z overlap on one track at y 1.46 over column 6}

test place-2.5 {an nmos row too tall for the well edge is refused} -body {
    lassign [c2wf_parts] entry devices placement
    set devices [lmap row $devices {
        expr {[lindex $row 0] eq "MNO" ? [lreplace $row 5 5 0.945] : $row}
    }]
    refusal $entry $devices $placement
} -result {skelc: c2wf_1 placement: the nmos row is 0.945 um tall, which does not fit: its top at 1.445 um is above the well limit of 1.44 um}

test place-2.6 {an nmos row at the well edge fits} -body {
    lassign [c2wf_parts] entry devices placement
    set devices [lmap row $devices {
        expr {[lindex $row 0] eq "MNO" ? [lreplace $row 5 5 0.94] : $row}
    }]
    catch {skelc::place::layout_of c2wf_1 $entry $devices $placement} message
    regexp {the nmos row} $message
} -result 0

test place-2.7 {a pmos row too tall for the well edge is refused} -body {
    lassign [c2wf_parts] entry devices placement
    set devices [lmap row $devices {
        expr {[lindex $row 0] eq "MPO" ? [lreplace $row 5 5 1.145] : $row}
    }]
    refusal $entry $devices $placement
} -result {skelc: c2wf_1 placement: the pmos row is 1.145 um tall, which does not fit: its bottom at 2.055 um is below the well limit of 2.06 um}

# the c2wf_2 entry with DEVICE widened to WIDTH over its two fingers
proc c2wf_2_widened {device width} {
    set entry [skelc::circuits::info_of c2wf]
    set devices [lmap row [skelc::circuits::devices c2wf 2] {
        expr {[lindex $row 0] eq $device ? [lreplace $row 5 5 $width] : $row}
    }]
    catch {skelc::place::layout_of c2wf_2 $entry $devices [skelc::circuits::placement c2wf 2]} message
    set message
}

test place-2.21 {a drive whose nmos fingers are too tall for the row is refused, naming the device} -body {
    c2wf_2_widened MNO 1.89
} -result {skelc: c2wf_2 placement: device MNO of 1.89 um in 2 fingers of 0.945 um does not fit the nmos row, which holds 0.94 um}

test place-2.22 {the same fingers at the row's height fit} -body {
    dict get [c2wf_2_widened MNO 1.88] width
} -result 4.32

test place-2.23 {a drive whose pmos fingers are too tall for the row is refused, naming the device} -body {
    c2wf_2_widened MPO 2.29
} -result {skelc: c2wf_2 placement: device MPO of 2.29 um in 2 fingers of 1.145 um does not fit the pmos row, which holds 1.14 um}

test place-2.8 {a device between the wrong nets is refused} -body {
    refusal {*}[c2wf_parts pmos {VDD MPB p1 MPA Y MPK . . VDD MPO Z}]
} -result {skelc: c2wf_1 placement: device MPB in column 2 sits between VDD and p1 but connects Y and p1}

test place-2.9 {rows of unequal length are refused} -body {
    refusal {*}[c2wf_parts pmos {VDD MPA p1 MPB Y MPK . . VDD MPO}]
} -result {skelc: c2wf_1 placement: the pmos row has 10 columns and the nmos row 11}

test place-2.10 {a wire level that is no number is refused} -body {
    refusal {*}[c2wf_parts metal {A 1.46 2 2  B 1.46 4 4  Y high 5 10  Z 1.85 6 11}]
} -result {skelc: c2wf_1 placement: the metal wire of Y has 'high' where a number belongs}

test place-2.11 {a wire past the last column is refused} -body {
    refusal {*}[c2wf_parts metal {A 1.46 2 2  B 1.46 4 4  Y 1.46 5 12  Z 1.85 6 11}]
} -result {skelc: c2wf_1 placement: the metal wire of Y runs over columns 5 to 12 of 1 to 11}

test place-2.12 {a gate contact with no room is refused} -body {
    refusal {*}[c2wf_parts metal {A 1.30 2 2  B 1.46 4 4  Y 1.46 5 10  Z 1.85 6 11}]
} -match glob -result {skelc: c2wf_1 placement: no room for a contact of A on its wire at y 1.30: *meets diffusion*}

test place-2.13 {two diffusions of different nets side by side are refused} -body {
    refusal {*}[c2wf_parts pmos {VDD MPA p1 MPB Y Y MPK . VDD MPO Z}]
} -result {skelc: c2wf_1 placement: columns 5 and 6 of the pmos row are diffusion with no gate between}

test place-2.19 {diffusion that touches no gate is refused} -body {
    refusal {*}[c2wf_parts pmos {VDD MPA p1 MPB Y MPK . . VDD MPO Z - VDD} \
        nmos {VSS MNA n1 MNB Y MNK1 nk MNK2 VSS MNO Z - -}]
} -result {skelc: c2wf_1 placement: net VDD in column 13 of the pmos row touches no gate}

test place-2.14 {a garbled stretch is refused} -body {
    refusal {*}[c2wf_parts stretch {5 wide}]
} -result {skelc: c2wf_1 placement: the stretch entry '5 wide' is not a column of 1 to 11 and one or two widths}

# A pin strip at x 0.40 to 0.56 between walls of another net: the
# narrow landing at x 0.48 fits with the right wall at 0.765 and not at
# 0.76.
proc landing_between {right_wall} {
    set skelc::place::state [dict create labels {} metal [list \
        {A 0.40 0.30 0.56 3.50} {Y 0.0 0.0 0.195 3.78} [list Y $right_wall 0.0 1.2 3.78]]]
    if {[catch {skelc::place::draw_pins t A 1.2} message]} {
        return $message
    }
    lmap value [lindex [dict get $skelc::place::state labels] 0] {
        expr {[string is double $value] ? [format %.3f $value] : $value}
    }
}

test place-2.15 {a pin with no Via1 landing on the track grid is refused} -body {
    landing_between 0.76
} -result {skelc: t placement: pin A has no room for a Via1 landing on the technology track grid}

test place-2.16 {the same pin lands once the wall is 5 nm further away} -body {
    landing_between 0.765
} -result {A 0.375 0.275 0.585 0.565}

test place-2.20 {a search that runs past its count of tries is refused} -body {
    set saved $skelc::place::contact_tries
    set skelc::place::contact_tries 2
    try {
        refusal {*}[c2wf_parts]
    } finally {
        set skelc::place::contact_tries $saved
    }
} -result {skelc: c2wf_1 placement: no arrangement of the gate contacts within 2 tries}

test place-2.17 {a placement without rows is refused} -body {
    lassign [c2wf_parts] entry devices placement
    refusal $entry $devices [dict remove $placement nmos]
} -result {skelc: c2wf_1 placement: no 'nmos' entry}

test place-2.18 {a pin with no room on the flow's grid keeps its first landing} -body {
    source [file join $cases place_stack3_x2.tcl]
    skelc::place::layout_of stack3_x2 $stack3_x2_entry $stack3_x2_devices $stack3_x2_placement
    set rects [lmap item [dict get $skelc::place::state metal] {
        if {[lindex $item 0] ne "C"} continue
        lmap value [lrange $item 1 end] {expr {round($value * 1000)}}
    }]
    list [skelc::lef::points $rects 480 420] [skelc::lef::points $rects 420 480]
} -result {{{1440 1260}} {}}

# ----------------------------------------------------------------------
# final spacing check on written shapes
# ----------------------------------------------------------------------
proc spacing_of {layer items} {
    set skelc::place::state [dict create metal {} poly {} poly_cuts {} contacts {}]
    dict set skelc::place::state $layer $items
    catch {skelc::place::check_spacing t 4.8} message
    set message
}

test place-4.1 {two pads of one net 5 nm short of Gat.b leave a notch} -body {
    spacing_of poly {{A 0.32 1.79 0.62 2.09} {A 0.795 1.79 1.095 2.09}}
} -result {skelc: t placement: poly of A at 0.32 1.79 0.62 2.09 and 0.795 1.79 1.095 2.09 leaves a notch narrower than 0.18 um}

test place-4.2 {the same pads at Gat.b pass} -body {
    spacing_of poly {{A 0.32 1.79 0.62 2.09} {A 0.80 1.79 1.10 2.09}}
} -result {}

test place-4.3 {a third shape of the net that fills the notch passes} -body {
    spacing_of poly {{A 0.32 1.79 0.62 2.09} {A 0.795 1.79 1.095 2.09} {A 0.5 1.79 0.9 2.09}}
} -result {}

test place-4.4 {pads of two nets 5 nm short of Gat.b are refused, in either order} -body {
    list [spacing_of poly {{A 0.32 1.79 0.62 2.09} {B 0.795 1.79 1.095 2.09}}] \
        [spacing_of poly {{B 0.795 1.79 1.095 2.09} {A 0.32 1.79 0.62 2.09}}]
} -result {{skelc: t placement: poly of A at 0.32 1.79 0.62 2.09 and of B at 0.795 1.79 1.095 2.09 overlap or are closer than 0.18 um} {skelc: t placement: poly of B at 0.795 1.79 1.095 2.09 and of A at 0.32 1.79 0.62 2.09 overlap or are closer than 0.18 um}}

test place-4.5 {Metal1 beside a rail keeps M1.e over a long run} -body {
    list [spacing_of metal {{VSS 0 -0.22 4.8 0.22} {Y 0.5 0.42 2.0 0.58}}] \
        [spacing_of metal {{VSS 0 -0.22 4.8 0.22} {Y 0.5 0.44 2.0 0.60}}]
} -result {{skelc: t placement: metal of VSS at 0.0 -0.22 4.8 0.22 and of Y at 0.5 0.42 2.0 0.58 overlap or are closer than 0.22 um} {}}

test place-4.6 {signal metal closer than half M1.b to a cell side is refused} -body {
    spacing_of metal {{Y 0.085 1.0 0.245 2.0}}
} -result {skelc: t placement: metal of Y at x 0.085 to 0.245 comes closer than 0.09 um to a cell side}

test place-4.7 {a landing joins a pin alone only where they overlap over a wire's width} -body {
    list [skelc::place::bridge {1.335 1.115 1.545 1.405} {1.44 1.38 1.70 1.54}] \
        [skelc::place::bridge {1.335 1.115 1.545 1.405} {1.385 1.38 1.70 1.54}] \
        [skelc::place::bridge {1.335 1.115 1.545 1.405} {1.39 1.38 1.70 1.54}]
} -result {{1.335 1.115 1.7 1.54} {1.335 1.115 1.545 1.405} {1.335 1.115 1.7 1.54}}

test place-4.8 {gate and diffusion cuts 5 nm short of Cnt.b are refused, in either order} -body {
    list [spacing_of poly_cuts {{1.54 1.77 1.70 1.93} {1.875 1.77 2.035 1.93}}] \
        [spacing_of poly_cuts {{1.875 1.77 2.035 1.93} {1.54 1.77 1.70 1.93}}] \
        [spacing_of contacts {{ndc 1.875 0.60 2.035 1.20} {ndc 1.54 0.60 1.70 1.20}}]
} -result {{skelc: t placement: contacts at 1.54 1.77 1.7 1.93 and 1.875 1.77 2.035 1.93 are closer than 0.18 um} {skelc: t placement: contacts at 1.875 1.77 2.035 1.93 and 1.54 1.77 1.7 1.93 are closer than 0.18 um} {skelc: t placement: contacts at 1.875 0.6 2.035 1.2 and 1.54 0.6 1.7 1.2 are closer than 0.18 um}}

test place-4.9 {the same cuts at Cnt.b pass} -body {
    spacing_of poly_cuts {{1.54 1.77 1.70 1.93} {1.88 1.77 2.04 1.93}}
} -result {}

test place-4.10 {touching gate pads of one net hold cuts closer than Cnt.b and do not fit, in either order; pads Gat.b apart fit} -body {
    set a {item 1.62 {1.54 1.77 1.70 1.93} {1.47 1.70 1.77 2.00} {1.49 1.77 1.75 1.93}}
    set near {item 1.90 {1.82 1.77 1.98 1.93} {1.75 1.70 2.05 2.00} {1.77 1.77 2.03 1.93}}
    set far {item 2.10 {2.02 1.77 2.18 1.93} {1.95 1.70 2.25 2.00} {1.97 1.77 2.23 1.93}}
    list [skelc::place::contacts_fit {RESET_B RESET_B} $near $a 1 0] \
        [skelc::place::contacts_fit {RESET_B RESET_B} $a $near 1 0] \
        [skelc::place::contacts_fit {RESET_B RESET_B} $far $a 1 0]
} -result {0 0 1}

# ----------------------------------------------------------------------
# fingers and stacks, drawn and extracted in Magic
# ----------------------------------------------------------------------
# Extracted devices are matched one to one with the fingers of the table,
# mapping the extracted names of internal nets onto the table's.
proc spice_devices {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_(pmos|nmos) .* w=([0-9.]+)u l=([0-9.]+)u} \
                $line -> drain gate source type width length]} {
            continue
        }
        lappend devices [list $type $drain $gate $source $width $length]
    }
    return $devices
}

proc match_devices {expected found ports {map {}}} {
    if {$expected eq ""} {
        return [expr {$found eq ""}]
    }
    set want [lindex $expected 0]
    lassign $want type drain gate source width length
    set index 0
    foreach device $found {
        lassign $device found_type found_drain found_gate found_source found_width found_length
        if {$found_type eq $type && abs($found_width - $width) < 1e-6 && abs($found_length - $length) < 1e-6} {
            foreach order [list [list $found_drain $found_source] [list $found_source $found_drain]] {
                set trial $map
                set fits 1
                foreach net [list $drain $gate $source] seen [list [lindex $order 0] $found_gate [lindex $order 1]] {
                    if {$net in $ports || $seen in $ports} {
                        if {$net ne $seen} { set fits 0 }
                    } elseif {[dict exists $trial $seen]} {
                        if {[dict get $trial $seen] ne $net} { set fits 0 }
                    } elseif {$net in [dict values $trial]} {
                        set fits 0
                    } else {
                        dict set trial $seen $net
                    }
                }
                if {$fits && [match_devices [lrange $expected 1 end] [lreplace $found $index $index] $ports $trial]} {
                    return 1
                }
            }
        }
        incr index
    }
    return 0
}

test place-3.1 {a two-finger output stage and a three-device stack extract as listed} -body {
    set folder [scratch_root [file join $tmp stack3_x2]]
    file copy [file join $cases place_stack3_x2.tcl] $folder
    magic_run $folder [string map [list @folder@ $folder] {
        cd @folder@
        source place_stack3_x2.tcl
        set layout [skelc::place::layout_of stack3_x2 $stack3_x2_entry $stack3_x2_devices $stack3_x2_placement]
        file mkdir mag
        skelc::draw::cell stack3_x2 $layout mag
        cd mag
        load stack3_x2
        extract all
        ext2spice lvs
        ext2spice -o stack3_x2.spice
    }]
    source [file join $cases place_stack3_x2.tcl]
    set expected {}
    foreach row $stack3_x2_devices {
        lassign $row name type drain gate source width length
        set fingers [expr {$name in {MPO MNO} ? 2 : 1}]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend expected [list $type $drain $gate $source [expr {$width / $fingers}] $length]
        }
    }
    set found [spice_devices [file join $folder mag stack3_x2.spice]]
    list [llength $found] [match_devices $expected $found {A B C Z VDD VSS}]
} -result {10 1}

test place-3.2 {the device matcher tells a swapped stack from the listed one} -body {
    source [file join $cases place_stack3_x2.tcl]
    set expected {}
    foreach row $stack3_x2_devices {
        lassign $row name type drain gate source width length
        lappend expected [list $type $drain $gate $source $width $length]
    }
    # B and C of the pmos stack swap places
    set found [lmap device $expected {
        lassign $device type drain gate source width length
        if {$type eq "pmos" && $gate in {B C}} {
            set gate [expr {$gate eq "B" ? "C" : "B"}]
        }
        list $type $drain $gate $source $width $length
    }]
    list [match_devices $expected $expected {A B C Z VDD VSS}] [match_devices $expected $found {A B C Z VDD VSS}]
} -result {1 0}

test place-3.3 {the keeper_widened fault draws its keeper PMOS as two fingers} -body {
    set folder [file join $tmp widened]
    file mkdir $folder
    file copy [file join $root skelc] $folder
    set patch [file join $root tests faults keeper_widened.patch]
    exec patch -d $folder -p1 -s -i $patch
    set interp [interp create]
    $interp eval [list set ::auto_path [linsert $::auto_path 0 [file join $folder skelc]]]
    $interp eval {package require skelc}
    set layout [$interp eval {skelc::place::layout c2wf 1}]
    set sizes [$interp eval {skelc::circuits::sizes c2wf 1}]
    interp delete $interp
    set shapes [dict get $layout shapes]
    list [dict get $sizes keeper_p] [pmos_gates $shapes 0.15] [llength [off_grid $shapes]]
} -result {{1.12 0.15} 2 0}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
