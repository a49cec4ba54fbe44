# ----------------------------------------------------------------------
# place.tcl    device order and routing of one cell
# ----------------------------------------------------------------------
# A layout is a list of {layer x1 y1 x2 y2} in um, plus labels and the
# cell width. Layers are Magic's, except psd_strip, which only the GDS
# implant subcell carries.

namespace eval skelc::place {
    # design rules of the placer in um, with the kit rule each one follows
    variable rules {
        grid                  0.005  OffGrid
        gate_length           0.13   Gat.a
        poly_space            0.18   Gat.b
        poly_end_cap          0.18   Gat.c
        poly_diff_space       0.07   Gat.d
        diff_width            0.15   Act.a
        diff_space            0.21   Act.b
        sd_extension          0.23   Act.c
        cut_size              0.16   Cnt.a
        cut_space             0.18   Cnt.b
        diff_cut_enclosure    0.07   Cnt.c
        poly_cut_enclosure    0.07   Cnt.d
        poly_cut_diff_space   0.14   Cnt.e
        diff_cut_gate_space   0.11   Cnt.f
        metal1_space          0.18   M1.b
        metal1_end_cap        0.05   M1.c1
        metal1_wide_space     0.22   M1.e
        metal1_wide_run       1.0    M1.e
        via1_landing          0.21   {V1.a V1.c}
        diff_side             0.17   -
        diff_edge             0.11   -
    }
    # rows unless a placement moves them
    variable nmos_bottom 0.50
    variable pmos_top    3.20

    # Via1 cut, side and end enclosure in Metal1
    variable landing {0.19 0.01 0.05}

    # Metal2 and Metal1 pitches {x y} of the pin landings
    variable track_grids {
        technology  {0.48 0.42}
        flow        {0.42 0.48}
    }

    # limit of the gate contact search
    variable contact_tries 20000
}

proc skelc::place::rule {name} {
    variable rules
    foreach {entry value kit_rule} $rules {
        if {$entry eq $name} {
            return $value
        }
    }
    error "skelc: placer has no rule '$name'"
}

proc skelc::place::snap {value} {
    # keep every edge on the 5 nm grid
    set steps_per_um [expr {1.0 / [rule grid]}]
    expr {round($value * $steps_per_um) / $steps_per_um}
}

proc skelc::place::rect {layer x1 y1 x2 y2} {
    list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

# ----------------------------------------------------------------------
# row template
# ----------------------------------------------------------------------
proc skelc::place::template_shapes {width} {
    set row $skelc::template::row
    set height [dict get $row row_height]
    set rail   [dict get $row rail_half_height]
    set tie    [dict get $row tie_half_height]
    set cut    [dict get $row tie_cut]
    set shapes {}

    # rails
    lappend shapes [rect metal1 0 [expr {-$rail}] $width $rail]
    lappend shapes [rect metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]]

    # substrate and well ties
    lappend shapes [rect psd 0 [expr {-$tie}] $width $tie]
    lappend shapes [rect nsd 0 [expr {$height - $tie}] $width [expr {$height + $tie}]]
    set pitch [dict get $row tie_cut_pitch]
    for {set x [dict get $row tie_cut_first_x]} {$x < $width} {set x [expr {$x + $pitch}]} {
        set half [expr {$cut / 2.0}]
        lappend shapes [rect psc [expr {$x - $half}] -$half [expr {$x + $half}] $half]
        lappend shapes [rect nsc [expr {$x - $half}] [expr {$height - $half}] \
            [expr {$x + $half}] [expr {$height + $half}]]
    }

    # well
    set side [dict get $row nwell_side]
    lappend shapes [rect nwell [expr {-$side}] [dict get $row nwell_bottom] \
        [expr {$width + $side}] [dict get $row nwell_top]]

    # full-width pSD strips, so that the cell abuts kit cells (pSD.b)
    set side [dict get $row psd_side]
    lappend shapes [rect psd_strip [expr {-$side}] [dict get $row psd_pmos_bottom] \
        [expr {$width + $side}] [dict get $row psd_pmos_top]]
    set half [dict get $row psd_tie_half_height]
    lappend shapes [rect psd_strip [expr {-$side}] -$half [expr {$width + $side}] $half]
    return $shapes
}

proc skelc::place::cell_width {right_edge {side diff_side}} {
    set site [dict get $skelc::template::row site_width]
    set sites [expr {int(ceil(([snap $right_edge] + [rule $side]) / $site - 1e-6))}]
    snap [expr {$sites * $site}]
}

# ----------------------------------------------------------------------
# placement data
# ----------------------------------------------------------------------
# A function's placement is a stick diagram per row, read column by
# column from the left, with the wires of each net:
#
#   pmos   {VDD MPA p1 MPB Y MPK  .  .    VDD MPO Z}
#   nmos   {VSS MNA n1 MNB Y MNK1 nk MNK2 VSS MNO Z}
#   metal  {Y 1.46 5 10   Z 1.85 6 11}
#   poly   {}
#
# In a row, a device name is its gate, a net name is the diffusion
# between two gates, "." carries the gate on its left over one more
# column and "-" leaves the column without diffusion. A device named
# more than once is drawn as that many fingers of equal width. A metal
# entry is a Metal1 wire of NET centred on y = LEVEL from column FROM to
# column TO, counted from 1, and a poly entry a GatPoly strap in the gap.
# Every diffusion of a net that has more than its two devices is
# contacted and strapped to the rail or to the wires of its net over
# that column, and every gate gets a contact on each wire of its net over
# it. A stretch entry {COLUMN WIDTH} widens a column, and with two widths
# {COLUMN {LEFT RIGHT}} also sets where its contact sits. Optional entries
# nmos_bottom and pmos_top move the rows.

proc skelc::place::refuse {cell message} {
    error "skelc: $cell placement: $message"
}

proc skelc::place::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    if {$ax1 < $bx2 - 1e-9 && $bx1 < $ax2 - 1e-9 && $ay1 < $by2 - 1e-9 && $by1 < $ay2 - 1e-9} {
        return -1.0
    }
    expr {hypot($dx, $dy)}
}

# length over which two boxes run side by side
proc skelc::place::run_length {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {max(min($ax2, $bx2) - max($ax1, $bx1), min($ay2, $by2) - max($ay1, $by1))}
}

# Metal1 space between two boxes, M1.e where a wide box runs long
proc skelc::place::metal_space {a b} {
    foreach box [list $a $b] {
        lassign $box x1 y1 x2 y2
        if {min($x2 - $x1, $y2 - $y1) > 0.3 + 1e-9 && [run_length $a $b] > [rule metal1_wide_run] + 1e-9} {
            return [rule metal1_wide_space]
        }
    }
    rule metal1_space
}

proc skelc::place::grow {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# ----------------------------------------------------------------------
# rows and columns
# ----------------------------------------------------------------------
proc skelc::place::read_rows {cell devices placement} {
    variable state
    foreach key {pmos nmos metal} {
        if {![dict exists $placement $key]} {
            refuse $cell "no '$key' entry"
        }
    }
    set pmos [dict get $placement pmos]
    set nmos [dict get $placement nmos]
    if {[llength $pmos] != [llength $nmos]} {
        refuse $cell "the pmos row has [llength $pmos] columns and the nmos row [llength $nmos]"
    }
    set columns [llength $pmos]
    dict set state columns $columns

    # devices and their fingers
    foreach row $devices {
        lassign $row name type drain gate source width length
        dict set state device $name [dict create type $type drain $drain gate $gate \
            source $source width $width length $length fingers 0]
    }
    foreach row {p n} tokens [list $pmos $nmos] type {pmos nmos} {
        for {set c 0} {$c < $columns} {incr c} {
            set token [lindex $tokens $c]
            if {[dict exists $state device $token]} {
                if {[dict get $state device $token type] ne $type} {
                    refuse $cell "device $token is not $type but sits in the $type row"
                }
                dict set state device $token fingers [expr {[dict get $state device $token fingers] + 1}]
                set kind gate
            } elseif {$token eq "."} {
                set kind carry
            } elseif {$token eq "-"} {
                set kind empty
            } else {
                set kind node
            }
            dict set state cell $row $c [dict create token $token kind $kind]
        }
    }
    dict for {name device} [dict get $state device] {
        if {[dict get $device fingers] == 0} {
            refuse $cell "device $name has no place in the [dict get $device type] row"
        }
    }

    # gate spans, and the diffusion on each side of them
    foreach row {p n} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[dict get $state cell $row $c kind] eq "carry"} {
                if {$c == 0 || [dict get $state cell $row [expr {$c - 1}] kind] ni {gate carry}} {
                    refuse $cell "column [expr {$c + 1}] of the [row_name $row] row carries no gate"
                }
                continue
            }
            if {[dict get $state cell $row $c kind] ne "gate"} {
                continue
            }
            set last $c
            while {$last + 1 < $columns && [dict get $state cell $row [expr {$last + 1}] kind] eq "carry"} {
                incr last
            }
            set name [dict get $state cell $row $c token]
            set device [dict get $state device $name]
            set sides {}
            foreach neighbour [list [expr {$c - 1}] [expr {$last + 1}]] {
                if {$neighbour < 0 || $neighbour >= $columns \
                        || [dict get $state cell $row $neighbour kind] ne "node"} {
                    refuse $cell "device $name in column [expr {$c + 1}] has no diffusion on both sides"
                }
                lappend sides [dict get $state cell $row $neighbour token]
            }
            set terminals [list [dict get $device drain] [dict get $device source]]
            if {[lsort $sides] ne [lsort $terminals]} {
                refuse $cell "device $name in column [expr {$c + 1}] sits between [join $sides { and }] but connects [join $terminals { and }]"
            }
            set width [expr {[dict get $device width] / [dict get $device fingers]}]
            dict set state span $row $c [dict create device $name first $c last $last \
                net [dict get $device gate] width $width length [dict get $device length]]
        }
    }

    # diffusion touches a gate, and never other diffusion
    foreach row {p n} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[dict get $state cell $row $c kind] ne "node"} {
                continue
            }
            set touches 0
            foreach neighbour [list [expr {$c - 1}] [expr {$c + 1}]] {
                if {$neighbour >= 0 && $neighbour < $columns
                        && [dict get $state cell $row $neighbour kind] in {gate carry}} {
                    set touches 1
                }
            }
            if {!$touches} {
                refuse $cell "net [dict get $state cell $row $c token] in column [expr {$c + 1}] of the [row_name $row] row touches no gate"
            }
        }
        for {set c 1} {$c < $columns} {incr c} {
            if {[dict get $state cell $row $c kind] eq "node" \
                    && [dict get $state cell $row [expr {$c - 1}] kind] eq "node"} {
                refuse $cell "columns $c and [expr {$c + 1}] of the [row_name $row] row are diffusion with no gate between"
            }
        }
    }
}

proc skelc::place::row_name {row} {
    expr {$row eq "p" ? "pmos" : "nmos"}
}

# the gate width of the device beside column C of ROW, or 0
proc skelc::place::gate_width_at {row c} {
    variable state
    if {$c < 0 || $c >= [dict get $state columns]} {
        return 0
    }
    set kind [dict get $state cell $row $c kind]
    if {$kind ni {gate carry}} {
        return 0
    }
    while {[dict get $state cell $row $c kind] eq "carry"} {
        incr c -1
    }
    dict get $state span $row $c width
}

proc skelc::place::gate_net {row c} {
    variable state
    while {[dict get $state cell $row $c kind] eq "carry"} {
        incr c -1
    }
    dict get $state span $row $c net
}

# whether the gate over column C of ROW has a wire of its net over it
proc skelc::place::gate_has_wire {row c} {
    variable state
    while {[dict get $state cell $row $c kind] eq "carry"} {
        incr c -1
    }
    set span [dict get $state span $row $c]
    foreach wire [dict get $state wires] {
        lassign $wire net level from to
        if {$net eq [dict get $span net] && $from <= [dict get $span last] && $to >= $c} {
            return 1
        }
    }
    return 0
}

# A net is contacted where it is a rail, a port, a gate, or diffusion in
# more than one column.
proc skelc::place::contacted {net ports} {
    variable state
    if {$net in {VDD VSS} || $net in $ports} {
        return 1
    }
    set count 0
    foreach row {p n} {
        for {set c 0} {$c < [dict get $state columns]} {incr c} {
            set entry [dict get $state cell $row $c]
            if {[dict get $entry kind] eq "node" && [dict get $entry token] eq $net} {
                incr count
            }
        }
    }
    dict for {name device} [dict get $state device] {
        if {[dict get $device gate] eq $net} {
            incr count 2
        }
    }
    expr {$count > 1}
}

proc skelc::place::size_columns {cell ports} {
    variable state
    set columns [dict get $state columns]
    set cut [rule cut_size]
    set enclosure [rule diff_cut_enclosure]
    set contact_height [expr {$cut + 2 * $enclosure}]

    for {set c 0} {$c < $columns} {incr c} {
        set need 0.0
        foreach row {p n} {
            set entry [dict get $state cell $row $c]
            switch -- [dict get $entry kind] {
                gate {
                    set span [dict get $state span $row $c]
                    if {[dict get $span first] == [dict get $span last]} {
                        set need [expr {max($need, [dict get $span length])}]
                    }
                }
                empty {
                    set need [expr {max($need, [rule diff_space])}]
                }
                node {
                    set net [dict get $entry token]
                    set left [gate_width_at $row [expr {$c - 1}]]
                    set right [gate_width_at $row [expr {$c + 1}]]
                    set contact [contacted $net $ports]
                    set height [expr {max($left, $right, $contact ? $contact_height : 0)}]
                    dict set state cell $row $c contact $contact
                    dict set state cell $row $c height $height
                    if {$contact} {
                        set sides {}
                        foreach gate [list $left $right] {
                            if {$gate == 0} {
                                lappend sides $enclosure
                            } elseif {$gate < $height - 1e-9} {
                                lappend sides [expr {$enclosure + [rule poly_diff_space]}]
                            } else {
                                lappend sides [rule diff_cut_gate_space]
                            }
                        }
                        dict set state cell $row $c sides $sides
                        set need [expr {max($need, [lindex $sides 0] + $cut + [lindex $sides 1])}]
                    } else {
                        if {$left == 0 || $right == 0} {
                            refuse $cell "net $net in column [expr {$c + 1}] of the [row_name $row] row ends the diffusion without a contact"
                        }
                        # a step between unequal gates keeps Gat.d to the narrow
                        # one and Act.c to the wide one
                        set space [rule poly_space]
                        if {abs($left - $right) > 1e-9} {
                            set space [expr {max($space, [rule poly_diff_space] + [rule sd_extension])}]
                        }
                        # two gates that both take a contact have room for
                        # pads facing the same way
                        if {[gate_has_wire $row [expr {$c - 1}]] && [gate_has_wire $row [expr {$c + 1}]]
                                && [gate_net $row [expr {$c - 1}]] ne [gate_net $row [expr {$c + 1}]]} {
                            set pad [expr {[rule cut_size] + 2 * [rule poly_cut_enclosure]}]
                            set space [expr {max($space, $pad - [rule gate_length] + [rule poly_space])}]
                        }
                        set need [expr {max($need, $space)}]
                    }
                }
            }
        }
        if {[dict exists $state stretch $c]} {
            set need [expr {$need + [tcl::mathop::+ {*}[dict get $state stretch $c]]}]
        }
        dict set state width $c $need
    }

    # a gate carried over several columns is as long as they are
    foreach row {p n} {
        dict for {first span} [dict get $state span $row] {
            set last [dict get $span last]
            if {$first == $last} {
                continue
            }
            set sum 0.0
            set stretch {}
            set other [expr {$row eq "p" ? "n" : "p"}]
            for {set c $first} {$c <= $last} {incr c} {
                set sum [expr {$sum + [dict get $state width $c]}]
                if {[dict get $state cell $other $c kind] eq "node"} {
                    lappend stretch $c
                }
            }
            set short [expr {[dict get $span length] - $sum}]
            if {$short > 1e-9} {
                if {$stretch eq ""} {
                    set stretch $first
                }
                foreach c $stretch {
                    dict set state width $c [expr {[dict get $state width $c] + $short / [llength $stretch]}]
                }
            }
        }
    }

    # column edges, with the cell's first diffusion Act.b/2 from its side
    set x [rule diff_edge]
    set first_node [expr {[dict get $state cell p 0 kind] eq "node" || [dict get $state cell n 0 kind] eq "node"}]
    if {!$first_node} {
        refuse $cell "column 1 holds no diffusion"
    }
    for {set c 0} {$c < $columns} {incr c} {
        set left $x
        set x [snap [expr {$x + [dict get $state width $c]}]]
        dict set state left $c [snap $left]
        dict set state right $c $x
    }
}

# ----------------------------------------------------------------------
# diffusion
# ----------------------------------------------------------------------
# Activ of row ROW reaching HEIGHT from the row edge, between X1 and X2
proc skelc::place::activ_box {row x1 x2 height} {
    variable state
    if {$row eq "n"} {
        set bottom [dict get $state nmos_bottom]
        return [list $x1 $bottom $x2 [expr {$bottom + $height}]]
    }
    set top [dict get $state pmos_top]
    list $x1 [expr {$top - $height}] $x2 $top
}

proc skelc::place::draw_diffusion {cell} {
    variable state
    set cut [rule cut_size]
    set enclosure [rule diff_cut_enclosure]

    foreach row {p n} {
        set tallest 0.0
        for {set c 0} {$c < [dict get $state columns]} {incr c} {
            set entry [dict get $state cell $row $c]
            set left [dict get $state left $c]
            set right [dict get $state right $c]
            switch -- [dict get $entry kind] {
                gate {
                    set span [dict get $state span $row $c]
                    set width [dict get $span width]
                    set last [dict get $span last]
                    fingers_fit $cell $row [dict get $span device] $width
                    lappend_activ $row [activ_box $row $left [dict get $state right $last] $width]
                    set tallest [expr {max($tallest, $width)}]
                }
                node {
                    set height [dict get $entry height]
                    set tallest [expr {max($tallest, $height)}]
                    set left_gate [gate_width_at $row [expr {$c - 1}]]
                    set right_gate [gate_width_at $row [expr {$c + 1}]]
                    if {[dict get $entry contact]} {
                        lassign [dict get $entry sides] left_side right_side
                        # a stretch of two widths sets the contact's place
                        set spare [expr {($right - $left) - $left_side - $cut - $right_side}]
                        set shift [expr {$spare / 2.0}]
                        if {[dict exists $state stretch $c] && [llength [dict get $state stretch $c]] == 2} {
                            set shift [lindex [dict get $state stretch $c] 0]
                        }
                        set cut_left [snap [expr {$left + $left_side + $shift}]]
                        dict set state cell $row $c cut [list $cut_left [expr {$cut_left + $cut}]]
                        set x1 [expr {$left_gate == 0 ? $cut_left - $enclosure : $left}]
                        set x2 [expr {$right_gate == 0 ? $cut_left + $cut + $enclosure : $right}]
                    } else {
                        set x1 $left
                        set x2 $right
                    }
                    # steps down to a narrower gate keep Gat.d from it
                    set step [rule poly_diff_space]
                    set tall_x1 $x1
                    set tall_x2 $x2
                    if {$left_gate > 0 && $left_gate < $height - 1e-9} {
                        set tall_x1 [expr {$x1 + $step}]
                        lappend_activ $row [activ_box $row $x1 $tall_x1 $left_gate]
                    }
                    if {$right_gate > 0 && $right_gate < $height - 1e-9} {
                        set tall_x2 [expr {$x2 - $step}]
                        lappend_activ $row [activ_box $row $tall_x2 $x2 $right_gate]
                    }
                    lappend_activ $row [activ_box $row $tall_x1 $tall_x2 $height]
                }
            }
        }

        # widths that leave the row
        if {$row eq "n"} {
            set top [expr {[dict get $state nmos_bottom] + $tallest}]
            if {$top > [skelc::template::value ndiff_top_max] + 1e-9} {
                refuse $cell "the nmos row is $tallest um tall, which does not fit: its top at [snap $top] um is above the well limit of [skelc::template::value ndiff_top_max] um"
            }
        } else {
            set bottom [expr {[dict get $state pmos_top] - $tallest}]
            if {$bottom < [skelc::template::value pdiff_bottom_min] - 1e-9} {
                refuse $cell "the pmos row is $tallest um tall, which does not fit: its bottom at [snap $bottom] um is below the well limit of [skelc::template::value pdiff_bottom_min] um"
            }
        }
    }
}

# A device of several fingers that leaves the row is named, because its
# drive and not the row's order is what has to change.
proc skelc::place::fingers_fit {cell row name width} {
    variable state
    set fingers [dict get $state device $name fingers]
    if {$fingers < 2} {
        return
    }
    set total [dict get $state device $name width]
    if {$row eq "n"} {
        set room [expr {[skelc::template::value ndiff_top_max] - [dict get $state nmos_bottom]}]
    } else {
        set room [expr {[dict get $state pmos_top] - [skelc::template::value pdiff_bottom_min]}]
    }
    if {$width > $room + 1e-9} {
        refuse $cell "device $name of $total um in $fingers fingers of [snap $width] um does not fit the [row_name $row] row, which holds [snap $room] um"
    }
}

proc skelc::place::lappend_activ {row box} {
    variable state
    dict lappend state activ [list $row {*}$box]
}

# every Activ box, without its row
proc skelc::place::activ_boxes {} {
    variable state
    set boxes {}
    foreach item [dict get $state activ] {
        lappend boxes [lrange $item 1 end]
    }
    return $boxes
}

# ----------------------------------------------------------------------
# gates
# ----------------------------------------------------------------------
# x extent of the gate that starts at column FIRST of ROW
proc skelc::place::gate_x {row first} {
    variable state
    set span [dict get $state span $row $first]
    set x1 [dict get $state left $first]
    set x2 [dict get $state right [dict get $span last]]
    set centre [expr {($x1 + $x2) / 2.0}]
    set half [expr {[dict get $span length] / 2.0}]
    list [snap [expr {$centre - $half}]] [snap [expr {$centre + $half}]]
}

# Edges of each row's Activ under columns FIRST to LAST
proc skelc::place::row_edges {first last} {
    variable state
    set n_top [dict get $state nmos_bottom]
    set p_bottom [dict get $state pmos_top]
    set x1 [dict get $state left $first]
    set x2 [dict get $state right $last]
    foreach item [dict get $state activ] {
        lassign $item row bx1 by1 bx2 by2
        if {$bx2 <= $x1 + 1e-9 || $bx1 >= $x2 - 1e-9} {
            continue
        }
        if {$row eq "n"} {
            set n_top [expr {max($n_top, $by2)}]
        } else {
            set p_bottom [expr {min($p_bottom, $by1)}]
        }
    }
    list $n_top $p_bottom
}

# Gates are grouped into poly units: the gates of one net that face each
# other across the gap, unless a strap of another net passes between
# them, and the gates that a strap of their net joins.
proc skelc::place::build_units {cell} {
    variable state
    set units {}
    set straps [dict get $state poly_straps]

    # spans of each row
    set spans {}
    foreach row {p n} {
        dict for {first span} [dict get $state span $row] {
            lappend spans [list $row $first]
        }
    }
    reset_units

    foreach a $spans {
        foreach b $spans {
            if {[lindex $a 0] ne "p" || [lindex $b 0] ne "n"} {
                continue
            }
            set span_a [dict get $state span {*}$a]
            set span_b [dict get $state span {*}$b]
            if {[dict get $span_a net] ne [dict get $span_b net]} {
                continue
            }
            set first [expr {max([dict get $span_a first], [dict get $span_b first])}]
            set last [expr {min([dict get $span_a last], [dict get $span_b last])}]
            if {$first > $last} {
                continue
            }
            set crossed 0
            foreach strap $straps {
                lassign $strap net level from to
                if {$net ne [dict get $span_a net] && $from <= $last && $to >= $first} {
                    set crossed 1
                }
            }
            if {!$crossed} {
                union_spans $a $b
            }
        }
    }
    foreach strap $straps {
        lassign $strap net level from to
        set joined {}
        foreach item $spans {
            set span [dict get $state span {*}$item]
            if {[dict get $span net] eq $net && [dict get $span first] <= $to && [dict get $span last] >= $from} {
                lappend joined $item
            }
        }
        if {[llength $joined] < 2} {
            refuse $cell "the poly strap of $net over columns [expr {$from + 1}] to [expr {$to + 1}] joins fewer than two gates of $net"
        }
        foreach item [lrange $joined 1 end] {
            union_spans [lindex $joined 0] $item
        }
    }
    set found {}
    foreach item $spans {
        dict lappend found [find_span $item] $item
    }
    dict set state units $found
}

proc skelc::place::reset_units {} {
    variable parent
    array unset parent
}

proc skelc::place::find_span {item} {
    variable parent
    while {[info exists parent($item)] && $parent($item) ne $item} {
        set item $parent($item)
    }
    return $item
}

proc skelc::place::union_spans {a b} {
    variable parent
    set root_a [find_span $a]
    set root_b [find_span $b]
    if {$root_a ne $root_b} {
        set parent($root_b) $root_a
    }
}

# ----------------------------------------------------------------------
# contacts and wires
# ----------------------------------------------------------------------
# row and column of every contacted diffusion, as a flat list
proc skelc::place::contacted_nodes {} {
    variable state
    set found {}
    for {set c 0} {$c < [dict get $state columns]} {incr c} {
        foreach row {p n} {
            set entry [dict get $state cell $row $c]
            if {[dict get $entry kind] eq "node" && [dict get $entry contact]} {
                lappend found $row $c
            }
        }
    }
    return $found
}

proc skelc::place::add_metal {net box} {
    variable state
    dict lappend state metal [list $net {*}$box]
}

proc skelc::place::add_poly {net box} {
    variable state
    dict lappend state poly [list $net {*}$box]
}

# first metal or poly box of another net closer than its space to BOX
proc skelc::place::clash {layer net box {space {}}} {
    variable state
    foreach item [dict get $state $layer] {
        set other [lrange $item 1 end]
        if {[lindex $item 0] eq $net} {
            continue
        }
        set need [expr {$space ne "" ? $space : ($layer eq "metal" ? [metal_space $box $other] : [rule poly_space])}]
        if {[distance $box $other] < $need - 1e-9} {
            return $item
        }
    }
    return ""
}

proc skelc::place::activ_clash {box} {
    foreach other [activ_boxes] {
        if {[distance $box $other] < [rule poly_diff_space] - 1e-9} {
            return $other
        }
    }
    return ""
}

# levels of the wires of NET over column C
proc skelc::place::wire_levels {net c} {
    variable state
    set levels {}
    foreach wire [dict get $state wires] {
        lassign $wire wire_net level from to
        if {$wire_net eq $net && $from <= $c && $to >= $c} {
            lappend levels $level
        }
    }
    return $levels
}

# Rails, and the first cut of every diffusion contact with its strap to
# the rail or to each wire of its net over it, so that the gate contacts
# can keep clear of them. The contacts grow later.
proc skelc::place::draw_straps {cell} {
    variable state
    set cut [rule cut_size]
    set end_cap [rule metal1_end_cap]
    set half [expr {$cut / 2.0}]
    set height [dict get $skelc::template::row row_height]
    set rail [dict get $skelc::template::row rail_half_height]
    set enclosure [rule diff_cut_enclosure]

    # rails
    add_metal VSS [list -1e3 -$rail 1e3 $rail]
    add_metal VDD [list -1e3 [expr {$height - $rail}] 1e3 [expr {$height + $rail}]]

    foreach {row c} [contacted_nodes] {
        set entry [dict get $state cell $row $c]
        set net [dict get $entry token]
        lassign [dict get $entry cut] x1 x2
        set box [activ_box $row $x1 $x2 [dict get $entry height]]
        set strip_bottom [expr {[lindex $box 1] + $enclosure}]
        set strip_top [expr {[lindex $box 3] - $enclosure}]
        if {$net eq "VDD" || $net eq "VSS"} {
            if {($net eq "VDD") != ($row eq "p")} {
                refuse $cell "$net diffusion in column [expr {$c + 1}] of the [row_name $row] row"
            }
            set targets [expr {$net eq "VDD" ? $height - $rail : $rail}]
        } else {
            set targets [wire_levels $net $c]
            if {$targets eq ""} {
                refuse $cell "net $net has no metal wire over column [expr {$c + 1}]"
            }
        }
        # the contact starts as one cut at the end nearest its goal
        set goal [expr {$row eq "p" ? [tcl::mathfunc::min {*}$targets] : [tcl::mathfunc::max {*}$targets]}]
        if {$goal <= $strip_bottom + $cut} {
            set seed [list $strip_bottom [expr {$strip_bottom + $cut}]]
        } elseif {$goal >= $strip_top - $cut} {
            set seed [list [expr {$strip_top - $cut}] $strip_top]
        } else {
            set seed [list [expr {$goal - $half}] [expr {$goal + $half}]]
        }
        if {$strip_top - $strip_bottom < $cut - 1e-9} {
            refuse $cell "no room for the contact of $net in column [expr {$c + 1}] of the [row_name $row] row"
        }
        dict set state cell $row $c strip [list $strip_bottom $strip_top]
        dict set state cell $row $c seed $seed
        dict set state cell $row $c goal $goal
        set low [expr {min([lindex $seed 0] - $end_cap, $goal)}]
        set high [expr {max([lindex $seed 1] + $end_cap, $goal)}]
        foreach target $targets {
            set low [expr {min($low, $target - $half)}]
            set high [expr {max($high, $target + $half)}]
        }
        add_metal $net [list $x1 $low $x2 $high]
    }
}

# ----------------------------------------------------------------------
# gate contacts
# ----------------------------------------------------------------------
# Every unit under a wire of its net takes one contact on that wire. Each
# contact tries its pad centred on a gate, flush with either gate edge and
# just past either edge, with the Metal1 end caps along or across the
# wire. The contacts are placed together, backing up when a later one
# finds no room, and the search gives up after a fixed number of tries.
proc skelc::place::gate_contacts {cell} {
    variable state
    set cut [rule cut_size]
    set half [expr {$cut / 2.0}]
    set poly_enclosure [rule poly_cut_enclosure]
    set pad_half [expr {$half + $poly_enclosure}]
    set end_cap [rule metal1_end_cap]

    # wires as bands of metal before their contacts exist
    set bands {}
    foreach wire [dict get $state wires] {
        lassign $wire net level from to
        set xs {}
        for {set c $from} {$c <= $to} {incr c} {
            foreach row {p n} {
                set entry [dict get $state cell $row $c]
                if {[dict get $entry kind] eq "node" && [dict get $entry token] eq $net && [dict get $entry contact]} {
                    lappend xs {*}[dict get $entry cut]
                }
            }
        }
        dict for {root unit} [dict get $state units] {
            foreach item $unit {
                set span [dict get $state span {*}$item]
                if {[dict get $span net] eq $net && [dict get $span first] <= $to && [dict get $span last] >= $from} {
                    lappend xs {*}[gate_x {*}$item]
                }
            }
        }
        if {$xs ne ""} {
            lappend bands [list $net [tcl::mathfunc::min {*}$xs] [expr {$level - $half}] \
                [tcl::mathfunc::max {*}$xs] [expr {$level + $half}]]
        }
    }

    # contacts wanted, with the candidates that clear what is fixed
    set wanted {}
    set index 0
    foreach wire [dict get $state wires] {
        lassign $wire net level from to
        dict for {root unit} [dict get $state units] {
            set span [dict get $state span {*}[lindex $unit 0]]
            if {[dict get $span net] ne $net || ![unit_reaches $unit $level]} {
                continue
            }
            set candidates {}
            set reasons {}
            set over 0
            foreach item $unit {
                set item_span [dict get $state span {*}$item]
                if {[dict get $item_span first] > $to || [dict get $item_span last] < $from} {
                    continue
                }
                set over 1
                lassign [gate_x {*}$item] gate_left gate_right
                set centre [expr {($gate_left + $gate_right) / 2.0}]
                foreach x [list $centre \
                        [expr {$gate_right - $pad_half}] [expr {$gate_left + $pad_half}] \
                        [expr {$gate_right + $half}] [expr {$gate_left - $half}]] {
                    set x [snap $x]
                    set cut_box [list [expr {$x - $half}] [expr {$level - $half}] [expr {$x + $half}] [expr {$level + $half}]]
                    set pad [grow $cut_box $poly_enclosure $poly_enclosure]
                    if {[activ_clash $pad] ne ""} {
                        lappend reasons "pad at x $x meets diffusion"
                        continue
                    }
                    if {[core_clash $net $pad] ne ""} {
                        lappend reasons "pad at x $x meets the gate of [core_clash $net $pad]"
                        continue
                    }
                    foreach caps [list [list $end_cap 0] [list 0 $end_cap]] {
                        set metal [grow $cut_box {*}$caps]
                        set other [clash metal $net $metal]
                        if {$other eq ""} {
                            foreach band $bands {
                                if {[lindex $band 0] ne $net && [distance $metal [lrange $band 1 end]] < [rule metal1_space] - 1e-9} {
                                    set other $band
                                    break
                                }
                            }
                        }
                        if {$other ne ""} {
                            lappend reasons "metal at x $x meets [lindex $other 0]"
                            continue
                        }
                        lappend candidates [list $item $x $cut_box $pad $metal]
                    }
                }
            }
            if {$over} {
                lappend wanted [list $index $net $level $unit $candidates $reasons]
            }
        }
        incr index
    }
    if {$wanted eq ""} {
        return {}
    }

    # search
    set choices [lmap want $wanted {lindex $want 4}]
    set nets [lmap want $wanted {lindex $want 1}]
    lassign [search $cell $choices [list contacts_fit $nets] "gate contacts"] pick deepest
    set count [llength $wanted]
    set depth [expr {$pick eq "" ? -1 : $count}]
    if {$depth < 0} {
        lassign [lindex $wanted [expr {min($deepest, $count - 1)}]] index net level unit candidates reasons
        set why [expr {$candidates eq "" ? [join [lsort -unique $reasons] {, }] : "every place meets another contact"}]
        refuse $cell "no room for a contact of $net on its wire at y $level: $why"
    }

    set placed {}
    foreach want $wanted choice $pick {
        lassign $want index net level unit candidates
        lassign [lindex $candidates $choice] item x cut_box pad metal
        add_poly $net $pad
        add_metal $net $metal
        dict lappend state poly_cuts $cut_box
        dict lappend state unit_contacts [list $item $level]
        lappend placed [list $index $x]
    }
    return $placed
}

# Picks one candidate from each list of CHOICES so that every pair
# passes COMPATIBLE (a command given the two candidates and their list
# indices), backing up where a later list finds none. Returns the picks
# and the deepest list reached, or no picks when there is no way. The
# search refuses after a fixed number of tries.
proc skelc::place::search {cell choices compatible what} {
    variable contact_tries
    set count [llength $choices]
    set pick [lrepeat $count -1]
    set depth 0
    set deepest 0
    set tries 0
    while {$depth >= 0 && $depth < $count} {
        if {[incr tries] > $contact_tries} {
            refuse $cell "no arrangement of the $what within $contact_tries tries"
        }
        set candidates [lindex $choices $depth]
        set next -1
        for {set k [expr {[lindex $pick $depth] + 1}]} {$k < [llength $candidates]} {incr k} {
            set fits 1
            for {set d 0} {$d < $depth && $fits} {incr d} {
                set fits [{*}$compatible [lindex $candidates $k] [lindex $choices $d [lindex $pick $d]] $depth $d]
            }
            if {$fits} {
                set next $k
                break
            }
        }
        lset pick $depth $next
        if {$next < 0} {
            incr depth -1
        } else {
            incr depth
            set deepest [expr {max($deepest, $depth)}]
        }
    }
    list [expr {$depth < 0 ? "" : $pick}] $deepest
}

# Two gate contacts fit where their pads keep Gat.b, as nothing fills a
# notch between pads of one net, and where the metal of two nets keeps
# M1.b. Pads of one net may touch only where their cuts still keep
# Cnt.b, which the poly enclosure of Cnt.d allows at a corner alone.
proc skelc::place::contacts_fit {nets mine theirs index other} {
    lassign $mine item x cut_box pad metal
    lassign $theirs other_item other_x other_cut other_pad other_metal
    set pad_gap [distance $pad $other_pad]
    if {[lindex $nets $index] eq [lindex $nets $other]} {
        return [expr {($pad_gap <= 1e-9 || $pad_gap >= [rule poly_space] - 1e-9)
            && [distance $cut_box $other_cut] >= [rule cut_space] - 1e-9}]
    }
    expr {$pad_gap >= [rule poly_space] - 1e-9
        && [distance $metal $other_metal] >= [metal_space $metal $other_metal] - 1e-9}
}

# landings of two pins keep the Metal1 space between all their boxes
proc skelc::place::landings_fit {mine theirs index other} {
    foreach a $mine {
        foreach b $theirs {
            if {[distance $a $b] < [metal_space $a $b] - 1e-9} {
                return 0
            }
        }
    }
    return 1
}

# the net of the first gate core of another net closer than Gat.b to BOX
proc skelc::place::core_clash {net box} {
    variable state
    foreach core [dict get $state cores] {
        if {[lindex $core 0] ne $net && [distance $box [lrange $core 1 end]] < [rule poly_space] - 1e-9} {
            return [lindex $core 0]
        }
    }
    return ""
}

proc skelc::place::draw_wires {cell} {
    variable state
    set half [expr {[rule cut_size] / 2.0}]

    # gate contacts, then the diffusion contacts under each wire
    set wires [dict get $state wires]
    set placed [gate_contacts $cell]
    set index 0
    foreach wire $wires {
        lassign $wire net level from to
        set xs {}
        foreach contact $placed {
            lassign $contact wire_index x
            if {$wire_index == $index} {
                lappend xs [expr {$x - $half}] [expr {$x + $half}]
            }
        }
        for {set c $from} {$c <= $to} {incr c} {
            foreach row {p n} {
                set entry [dict get $state cell $row $c]
                if {[dict get $entry kind] eq "node" && [dict get $entry token] eq $net && [dict get $entry contact]} {
                    lappend xs {*}[dict get $entry cut]
                }
            }
        }
        set reach($index) $xs
        incr index
    }

    # joints between wires of one net that meet in a column
    set joints {}
    set count [llength $wires]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $i] net_a level_a from_a to_a
            lassign [lindex $wires $j] net_b level_b from_b to_b
            if {$net_a ne $net_b || abs($level_a - $level_b) < 1e-9} {
                continue
            }
            if {$to_a == $from_b} {
                set shared $to_a
            } elseif {$to_b == $from_a} {
                set shared $to_b
            } else {
                continue
            }
            set box [place_joint $cell $net_a $level_a $level_b $shared $reach($i) $reach($j)]
            lappend reach($i) [lindex $box 1] [lindex $box 3]
            lappend reach($j) [lindex $box 1] [lindex $box 3]
            lappend joints $box
        }
    }

    set index 0
    foreach wire $wires {
        lassign $wire net level from to
        if {$reach($index) eq ""} {
            refuse $cell "the wire of $net at y $level over columns [expr {$from + 1}] to [expr {$to + 1}] meets no gate or diffusion of $net"
        }
        set box [list [tcl::mathfunc::min {*}$reach($index)] [expr {$level - $half}] \
            [tcl::mathfunc::max {*}$reach($index)] [expr {$level + $half}]]
        set other [clash metal $net $box]
        if {$other ne ""} {
            refuse $cell "the wire of $net at y $level overlaps or comes too close to [lindex $other 0]"
        }
        add_metal $net $box
        incr index
    }
    foreach box $joints {
        add_metal [lindex $box 0] [lrange $box 1 end]
    }
}

# The joint of two wires of NET sits in column SHARED or one beside it,
# where a vertical piece and both wires run clear of other nets.
proc skelc::place::place_joint {cell net level_a level_b shared reach_a reach_b} {
    variable state
    set cut [rule cut_size]
    set half [expr {$cut / 2.0}]
    set low [expr {min($level_a, $level_b) - $half}]
    set high [expr {max($level_a, $level_b) + $half}]
    set first [expr {max(0, $shared - 1)}]
    set last [expr {min([dict get $state columns] - 1, $shared + 1)}]
    set x1 [dict get $state left $first]
    set x2 [expr {[dict get $state right $last] - $cut}]
    set centre [expr {([dict get $state left $shared] + [dict get $state right $shared] - $cut) / 2.0}]
    set candidates {}
    for {set x $x1} {$x <= $x2 + 1e-9} {set x [expr {$x + [rule grid]}]} {
        lappend candidates [list [expr {abs($x - $centre)}] [snap $x]]
    }
    foreach candidate [lsort -real -index 0 $candidates] {
        set x [lindex $candidate 1]
        set box [list $x $low [expr {$x + $cut}] $high]
        set fits [expr {[clash metal $net $box] eq ""}]
        foreach level [list $level_a $level_b] reach [list $reach_a $reach_b] {
            set xs [concat $reach [list $x [expr {$x + $cut}]]]
            set wire [list [tcl::mathfunc::min {*}$xs] [expr {$level - $half}] \
                [tcl::mathfunc::max {*}$xs] [expr {$level + $half}]]
            if {[clash metal $net $wire] ne ""} {
                set fits 0
            }
        }
        if {$fits} {
            return [list $net {*}$box]
        }
    }
    refuse $cell "no room near column [expr {$shared + 1}] to join the wires of $net at y $level_a and $level_b"
}

# whether a unit's poly can reach LEVEL: a unit cut by a strap of another
# net stays on its own side of the strap
proc skelc::place::unit_reaches {unit level} {
    variable state
    set rows {}
    foreach item $unit {
        lappend rows [lindex $item 0]
    }
    set rows [lsort -unique $rows]
    if {[llength $rows] == 2} {
        return 1
    }
    set first [tcl::mathfunc::min {*}[lmap item $unit {dict get $state span {*}$item first}]]
    set last [tcl::mathfunc::max {*}[lmap item $unit {dict get $state span {*}$item last}]]
    set net [dict get $state span {*}[lindex $unit 0] net]
    foreach strap [dict get $state poly_straps] {
        lassign $strap strap_net strap_level from to
        if {$strap_net ne $net && $from <= $last && $to >= $first} {
            if {$rows eq "p" && $level < $strap_level} {
                return 0
            }
            if {$rows eq "n" && $level > $strap_level} {
                return 0
            }
        }
    }
    return 1
}

# Each diffusion contact grows from its first cut along the strip as far
# as the metal of other nets allows.
proc skelc::place::draw_contacts {cell} {
    variable state
    set end_cap [rule metal1_end_cap]
    set layers {p pdc n ndc}
    foreach {row c} [contacted_nodes] {
        set entry [dict get $state cell $row $c]
        set net [dict get $entry token]
        lassign [dict get $entry cut] x1 x2
        lassign [dict get $entry strip] bottom top
        lassign [dict get $entry seed] seed_bottom seed_top
        set goal [dict get $entry goal]
        set space [rule metal1_space]
        foreach item [dict get $state metal] {
            lassign $item other ox1 oy1 ox2 oy2
            if {$other eq $net || [distance [list $ox1 0 $ox2 0] [list $x1 0 $x2 0]] >= $space - 1e-9} {
                continue
            }
            if {$oy2 <= $seed_bottom + 1e-9} {
                set bottom [expr {max($bottom, $oy2 + $space + $end_cap)}]
            } elseif {$oy1 >= $seed_top - 1e-9} {
                set top [expr {min($top, $oy1 - $space - $end_cap)}]
            } else {
                refuse $cell "the contact of $net in column [expr {$c + 1}] of the [row_name $row] row lies under [lindex $item 0]"
            }
        }
        set bottom [snap $bottom]
        set top [snap $top]
        if {$top - $bottom < [rule cut_size] - 1e-9} {
            refuse $cell "no room for the contact of $net in column [expr {$c + 1}] of the [row_name $row] row"
        }
        dict lappend state contacts [list [dict get $layers $row] $x1 $bottom $x2 $top]
        set box [list $x1 [expr {min($bottom - $end_cap, $goal)}] $x2 [expr {max($top + $end_cap, $goal)}]]
        add_metal $net $box
    }
}

# ----------------------------------------------------------------------
# gate poly
# ----------------------------------------------------------------------
proc skelc::place::draw_gates {cell} {
    variable state
    set end_cap [rule poly_end_cap]
    set lmin [rule gate_length]
    set straps [dict get $state poly_straps]

    # straps in the gap
    foreach strap $straps {
        lassign $strap net level from to
        set xs {}
        dict for {root unit} [dict get $state units] {
            foreach item $unit {
                set span [dict get $state span {*}$item]
                if {[dict get $span net] eq $net && [dict get $span first] <= $to && [dict get $span last] >= $from} {
                    lappend xs {*}[gate_x {*}$item]
                }
            }
        }
        set box [list [tcl::mathfunc::min {*}$xs] [expr {$level - $lmin / 2.0}] \
            [tcl::mathfunc::max {*}$xs] [expr {$level + $lmin / 2.0}]]
        if {[activ_clash $box] ne ""} {
            refuse $cell "the poly strap of $net at y $level crosses or comes too close to diffusion"
        }
        add_poly $net $box
    }

    dict for {item box} [dict get $state core_of] {
        lassign $item row first
        set span [dict get $state span $row $first]
        set net [dict get $span net]
        set last [dict get $span last]
        lassign $box x1 y1 x2 y2
        if {$row eq "p"} {
            set outer $y2
            set inner $y1
        } else {
            set outer $y1
            set inner $y2
        }

        # reach the contacts and straps of the net
        foreach contact [dict get $state unit_contacts] {
            lassign $contact owner level
            if {$owner eq $item} {
                set pad [expr {[rule cut_size] / 2.0 + [rule poly_cut_enclosure]}]
                set inner [expr {$row eq "p" ? min($inner, $level - $pad) : max($inner, $level + $pad)}]
            }
        }
        foreach strap $straps {
            lassign $strap strap_net level from to
            if {$strap_net eq $net && $from <= $last && $to >= $first} {
                set half [expr {$lmin / 2.0}]
                set inner [expr {$row eq "p" ? min($inner, $level - $half) : max($inner, $level + $half)}]
            }
        }
        add_poly $net [list $x1 [expr {min($outer, $inner)}] $x2 [expr {max($outer, $inner)}]]
    }
}

# Each gate's poly over its row, its end cap, and down or up to the
# facing gate of its unit, before contacts and straps extend it.
proc skelc::place::gate_cores {} {
    variable state
    set end_cap [rule poly_end_cap]
    dict set state cores {}
    dict set state core_of {}
    dict for {root unit} [dict get $state units] {
        foreach item $unit {
            lassign $item row first
            set span [dict get $state span $row $first]
            set net [dict get $span net]
            set last [dict get $span last]
            lassign [gate_x $row $first] x1 x2
            lassign [row_edges $first $last] n_top p_bottom
            if {$row eq "p"} {
                set outer [expr {[dict get $state pmos_top] + $end_cap}]
                set inner [expr {$p_bottom - $end_cap}]
            } else {
                set outer [expr {[dict get $state nmos_bottom] - $end_cap}]
                set inner [expr {$n_top + $end_cap}]
            }

            # meet the facing gates of the unit in the gap
            foreach other $unit {
                lassign $other other_row other_first
                if {$other_row eq $row} {
                    continue
                }
                set other_span [dict get $state span $other_row $other_first]
                if {[dict get $other_span first] > $last || [dict get $other_span last] < $first} {
                    continue
                }
                set join [join_level $row $first $other_row $other_first]
                set inner [expr {$row eq "p" ? min($inner, $join) : max($inner, $join)}]
            }

            set box [list $x1 [expr {min($outer, $inner)}] $x2 [expr {max($outer, $inner)}]]
            dict lappend state cores [list $net {*}$box]
            dict set state core_of $item $box
        }
    }
}

# level where a pmos gate and the nmos gate facing it meet
proc skelc::place::join_level {row first other_row other_first} {
    variable state
    set p_first [expr {$row eq "p" ? $first : $other_first}]
    set n_first [expr {$row eq "n" ? $first : $other_first}]
    set p_span [dict get $state span p $p_first]
    set n_span [dict get $state span n $n_first]
    set from [expr {min([dict get $p_span first], [dict get $n_span first])}]
    set to [expr {max([dict get $p_span last], [dict get $n_span last])}]
    lassign [row_edges $from $to] n_top p_bottom
    set level [expr {($n_top + $p_bottom) / 2.0}]
    set end_cap [rule poly_end_cap]
    # a wide gate over narrow fingers stays clear of their diffusion
    if {[dict get $p_span length] > [dict get $n_span length] + 1e-9} {
        set level [expr {max($level, $n_top + $end_cap)}]
    } elseif {[dict get $n_span length] > [dict get $p_span length] + 1e-9} {
        set level [expr {min($level, $p_bottom - $end_cap)}]
    }
    snap $level
}

# ----------------------------------------------------------------------
# pins
# ----------------------------------------------------------------------
# Each signal pin is widened to cover a Via1 landing centred on a track
# crossing of each grid, the kit's technology LEF first (x on its 0.48 um
# Metal2 pitch, y on its 0.42 um Metal1 pitch, as the kit's own pins do)
# and then the flow's, whose make_tracks.tcl swaps the two pitches. The
# landing is the 0.19 um cut with 0.01 um of Metal1 on two sides and
# 0.05 um on the other two (V1.c, V1.c1). The label sits on the first.
# A pin without room on the flow's grid keeps only the first landing,
# as most of the kit's own pins do, and the LEF test reports it.
proc skelc::place::draw_pins {cell ports width} {
    variable state
    variable track_grids
    lassign $track_grids first_grid first_pitches second_grid second_pitches

    # first grid: every pin lands, chosen together, backing up as the
    # gate contacts do
    set choices {}
    foreach pin $ports {
        set candidates [landing_candidates $cell $pin $width $first_pitches]
        if {$candidates eq ""} {
            refuse $cell "pin $pin has no room for a Via1 landing on the $first_grid track grid"
        }
        lappend choices $candidates
    }
    lassign [search $cell $choices landings_fit "pin landings"] pick
    set depth [expr {$pick eq "" ? -1 : [llength $ports]}]
    if {$depth < 0} {
        refuse $cell "pins [join $ports {, }] have no Via1 landings on the $first_grid track grid that keep clear of each other"
    }
    foreach pin $ports candidates $choices choice $pick {
        lassign [lindex $candidates $choice] pad box
        add_metal $pin $pad
        add_metal $pin $box
        dict lappend state labels [list $pin {*}$box]
    }

    # second grid, pin by pin where there is room
    foreach pin $ports {
        set candidates [landing_candidates $cell $pin $width $second_pitches]
        if {$candidates ne ""} {
            lassign [lindex $candidates 0] pad box
            add_metal $pin $pad
            add_metal $pin $box
        }
    }
}

# Landings of PIN on the grid of PITCHES {x y}, each as {pad box}: the
# box of the landing and the metal that joins it to the pin, clear of
# every other net drawn so far, smallest pad first.
proc skelc::place::landing_candidates {cell pin width pitches} {
    variable state
    variable landing
    lassign $landing cut side end
    lassign $pitches pitch_x pitch_y
    set long [expr {$cut / 2.0 + $end}]
    set short [expr {$cut / 2.0 + $side}]
    set height [dict get $skelc::template::row row_height]
    set margin [expr {[rule metal1_space] / 2.0}]
    set own {}
    foreach item [dict get $state metal] {
        if {[lindex $item 0] eq $pin} {
            lappend own [lrange $item 1 end]
        }
    }
    if {$own eq ""} {
        refuse $cell "pin $pin has no metal"
    }
    set found {}
    for {set n 1} {$n * $pitch_x < $width} {incr n} {
        for {set m 1} {$m * $pitch_y < $height} {incr m} {
            set x [expr {$n * $pitch_x}]
            set y [expr {$m * $pitch_y}]
            foreach half [list [list $long $short] [list $short $long]] {
                lassign $half hx hy
                set box [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
                if {[lindex $box 0] < $margin - 1e-9 || [lindex $box 2] > $width - $margin + 1e-9} {
                    continue
                }
                set best ""
                foreach piece $own {
                    set pad [bridge $box $piece]
                    if {[clash metal $pin $pad] ne "" || [clash metal $pin $box] ne ""
                            || [notch $pin $pad] || (![inside $box $pad] && [notch $pin $box])} {
                        continue
                    }
                    set area [expr {([lindex $pad 2] - [lindex $pad 0]) * ([lindex $pad 3] - [lindex $pad 1])}]
                    if {$best eq "" || $area < [lindex $best 0] - 1e-9} {
                        set best [list $area $pad $box]
                    }
                }
                if {$best ne ""} {
                    lappend found $best
                }
            }
        }
    }
    lmap item [lsort -real -index 0 $found] {lrange $item 1 2}
}

# whether BOX leaves a gap narrower than M1.b to metal of its own net
proc skelc::place::notch {net box} {
    variable state
    foreach item [dict get $state metal] {
        if {[lindex $item 0] ne $net} {
            continue
        }
        set gap [distance $box [lrange $item 1 end]]
        if {$gap > 1e-9 && $gap < [rule metal1_space] - 1e-9} {
            return 1
        }
    }
    return 0
}

proc skelc::place::inside {box outer} {
    lassign $box x1 y1 x2 y2
    lassign $outer ox1 oy1 ox2 oy2
    expr {$x1 >= $ox1 - 1e-9 && $y1 >= $oy1 - 1e-9 && $x2 <= $ox2 + 1e-9 && $y2 <= $oy2 + 1e-9}
}

# the box that joins a landing to a piece of the pin's metal: the landing
# itself where they overlap, else straight across where they face each
# other over a wire's width
proc skelc::place::bridge {box piece} {
    lassign $box bx1 by1 bx2 by2
    lassign $piece px1 py1 px2 py2
    set width [rule cut_size]
    # a landing that overlaps the piece over a wire's width needs nothing
    # more, as a smaller overlap leaves a neck narrower than M1.a
    set overlap_x [expr {min($bx2, $px2) - max($bx1, $px1)}]
    set overlap_y [expr {min($by2, $py2) - max($by1, $py1)}]
    if {$overlap_x > 1e-9 && $overlap_y > 1e-9 && max($overlap_x, $overlap_y) >= $width - 1e-9} {
        return $box
    }
    if {min($by2, $py2) - max($by1, $py1) >= $width - 1e-9} {
        return [list [expr {min($bx1, $px1)}] [expr {max($by1, $py1)}] [expr {max($bx2, $px2)}] [expr {min($by2, $py2)}]]
    }
    if {min($bx2, $px2) - max($bx1, $px1) >= $width - 1e-9} {
        return [list [expr {max($bx1, $px1)}] [expr {min($by1, $py1)}] [expr {min($bx2, $px2)}] [expr {max($by2, $py2)}]]
    }
    list [expr {min($bx1, $px1)}] [expr {min($by1, $py1)}] [expr {max($bx2, $px2)}] [expr {max($by2, $py2)}]
}

# ----------------------------------------------------------------------
# checks on the finished drawing
# ----------------------------------------------------------------------
proc skelc::place::check_spacing {cell width} {
    variable state
    foreach layer {metal poly} {
        set items [dict get $state $layer]
        set count [llength $items]
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $items $i]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $items $j]
                set box_a [lrange $a 1 end]
                set box_b [lrange $b 1 end]
                set gap [distance $box_a $box_b]
                if {[lindex $a 0] eq [lindex $b 0]} {
                    # a notch of one net, unless a third shape fills it
                    set notch [rule [expr {$layer eq "metal" ? "metal1_space" : "poly_space"}]]
                    if {$gap > 1e-9 && $gap < $notch - 1e-9
                            && ![bridged $layer [lindex $a 0] $box_a $box_b]} {
                        refuse $cell "$layer of [lindex $a 0] at [lmap v $box_a {snap $v}] and [lmap v $box_b {snap $v}] leaves a notch narrower than $notch um"
                    }
                    continue
                }
                set need [expr {$layer eq "metal" ? [metal_space $box_a $box_b] : [rule poly_space]}]
                if {$gap < $need - 1e-9} {
                    refuse $cell "$layer of [lindex $a 0] at [lmap v $box_a {snap $v}] and of [lindex $b 0] at [lmap v $box_b {snap $v}] overlap or are closer than $need um"
                }
            }
        }
    }
    # cuts of gate and diffusion contacts, whatever their nets
    set cuts [concat [dict get $state poly_cuts] [lmap item [dict get $state contacts] {lrange $item 1 end}]]
    set count [llength $cuts]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set a [lindex $cuts $i]
            set b [lindex $cuts $j]
            if {[distance $a $b] < [rule cut_space] - 1e-9} {
                refuse $cell "contacts at [lmap v $a {snap $v}] and [lmap v $b {snap $v}] are closer than [rule cut_space] um"
            }
        }
    }
    # no signal metal ends on a cell side
    foreach item [dict get $state metal] {
        lassign $item net x1 y1 x2 y2
        if {$net in {VDD VSS}} {
            continue
        }
        if {$x1 < [rule metal1_space] / 2.0 - 1e-9 || $x2 > $width - [rule metal1_space] / 2.0 + 1e-9} {
            refuse $cell "metal of $net at x [snap $x1] to [snap $x2] comes closer than [expr {[rule metal1_space] / 2.0}] um to a cell side"
        }
    }
}

# whether a shape of NET on LAYER covers the gap between boxes A and B
proc skelc::place::bridged {layer net a b} {
    variable state
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set gap [list [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}] \
        [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
    lassign $gap gx1 gy1 gx2 gy2
    set gap [list [expr {min($gx1, $gx2)}] [expr {min($gy1, $gy2)}] \
        [expr {max($gx1, $gx2)}] [expr {max($gy1, $gy2)}]]
    foreach item [dict get $state $layer] {
        if {[lindex $item 0] eq $net && [inside $gap [lrange $item 1 end]]} {
            return 1
        }
    }
    return 0
}

# ----------------------------------------------------------------------
# one cell
# ----------------------------------------------------------------------
# Draws the function whose circuit table ENTRY holds inputs, output and
# devices, with DEVICES (rows of skelc::circuits::devices) and PLACEMENT.
proc skelc::place::plan {cell entry devices placement} {
    variable state
    variable nmos_bottom
    variable pmos_top
    set state [dict create activ {} metal {} poly {} poly_cuts {} contacts {} \
        unit_contacts {} labels {} span {p {} n {}}]
    dict set state nmos_bottom [expr {[dict exists $placement nmos_bottom] ? [dict get $placement nmos_bottom] : $nmos_bottom}]
    dict set state pmos_top [expr {[dict exists $placement pmos_top] ? [dict get $placement pmos_top] : $pmos_top}]
    set ports [concat [dict get $entry inputs] [dict get $entry output]]

    read_rows $cell $devices $placement
    set columns [dict get $state columns]
    foreach {key size} {metal 4 poly 4} {
        set rows {}
        set list [expr {[dict exists $placement $key] ? [dict get $placement $key] : {}}]
        if {[llength $list] % $size} {
            refuse $cell "the $key entry is not a list of net, level, first and last column"
        }
        foreach {net level from to} $list {
            foreach value [list $level $from $to] {
                if {![string is double -strict $value]} {
                    refuse $cell "the $key wire of $net has '$value' where a number belongs"
                }
            }
            if {$from < 1 || $to > $columns || $from > $to} {
                refuse $cell "the $key wire of $net runs over columns $from to $to of 1 to $columns"
            }
            lappend rows [list $net $level [expr {$from - 1}] [expr {$to - 1}]]
        }
        dict set state [expr {$key eq "metal" ? "wires" : "poly_straps"}] $rows
    }

    # extra width the placement gives to columns
    dict set state stretch {}
    if {[dict exists $placement stretch]} {
        foreach {column extra} [dict get $placement stretch] {
            set valid [expr {[string is integer -strict $column] && $column >= 1 && $column <= $columns
                && [llength $extra] in {1 2}}]
            foreach value $extra {
                if {![string is double -strict $value] || $value < 0} {
                    set valid 0
                }
            }
            if {!$valid} {
                refuse $cell "the stretch entry '$column $extra' is not a column of 1 to $columns and one or two widths"
            }
            dict set state stretch [expr {$column - 1}] $extra
        }
    }

    # every net that needs metal has a wire
    foreach net $ports {
        if {[wire_levels_any $net] eq ""} {
            refuse $cell "net $net has no metal wire"
        }
    }

    # wires of one net on one level must not overlap another's
    set wires [dict get $state wires]
    foreach a $wires {
        foreach b $wires {
            lassign $a net_a level_a from_a to_a
            lassign $b net_b level_b from_b to_b
            if {$net_a ne $net_b && abs($level_a - $level_b) < [rule cut_size] + [rule metal1_space] - 1e-9 \
                    && $from_a <= $to_b && $from_b <= $to_a} {
                refuse $cell "the wires of $net_a and $net_b overlap on one track at y $level_a over column [expr {max($from_a, $from_b) + 1}]"
            }
        }
    }

    size_columns $cell $ports
    draw_diffusion $cell
    set width [cell_width [dict get $state right [expr {$columns - 1}]] diff_edge]
    build_units $cell
    gate_cores
    draw_straps $cell
    draw_wires $cell
    draw_pins $cell $ports $width
    draw_contacts $cell
    draw_gates $cell
    check_spacing $cell $width

    # shapes for Magic
    set shapes {}
    foreach item [dict get $state activ] {
        lassign $item row x1 y1 x2 y2
        lappend shapes [rect [expr {$row eq "p" ? "pdiff" : "ndiff"}] $x1 $y1 $x2 $y2]
    }
    foreach item [dict get $state poly] {
        lappend shapes [rect poly {*}[lrange $item 1 end]]
    }
    foreach item [dict get $state contacts] {
        lappend shapes [rect {*}$item]
    }
    foreach box [dict get $state poly_cuts] {
        lappend shapes [rect pc {*}$box]
    }
    foreach item [dict get $state metal] {
        if {[lindex $item 0] in {VDD VSS}} {
            lassign $item net x1 y1 x2 y2
            if {$x1 < -1 } {
                continue
            }
        }
        lappend shapes [rect metal1 {*}[lrange $item 1 end]]
    }
    set labels {}
    foreach label [dict get $state labels] {
        lappend labels [list [lindex $label 0] {*}[lmap value [lrange $label 1 end] {snap $value}]]
    }
    dict create width $width shapes $shapes labels $labels
}

proc skelc::place::wire_levels_any {net} {
    variable state
    set levels {}
    foreach wire [dict get $state wires] {
        if {[lindex $wire 0] eq $net} {
            lappend levels [lindex $wire 1]
        }
    }
    return $levels
}
# ----------------------------------------------------------------------
# layout of a cell
# ----------------------------------------------------------------------
proc skelc::place::layout {function drive} {
    set cell [skelc::circuits::cell_name $function $drive 1]
    layout_of $cell [skelc::circuits::info_of $function] [skelc::circuits::devices $function $drive] \
        [skelc::circuits::placement $function $drive]
}

# layout of CELL in the row template, from a circuit table ENTRY, its
# device rows and its placement
proc skelc::place::layout_of {cell entry devices placement} {
    set body [plan $cell $entry $devices $placement]
    set width [dict get $body width]
    set rail [dict get $skelc::template::row rail_half_height]
    set height [dict get $skelc::template::row row_height]
    set labels [dict get $body labels]
    lappend labels [list VDD 0 [expr {$height - $rail}] $width [expr {$height + $rail}]]
    lappend labels [list VSS 0 -$rail $width $rail]
    dict create \
        width  $width \
        shapes [concat [template_shapes $width] [dict get $body shapes]] \
        labels $labels
}

package provide skelc::place 0.1
