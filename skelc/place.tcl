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
    variable nmos_bottom 0.50
    variable pmos_top    3.20
    # Metal1 and Metal2 track pitches of the tech LEF and of the flow
    variable track_pitches {0.42 0.48}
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
# c2wf placement in one diffusion row
# ----------------------------------------------------------------------
# Columns from the left, the same in both rows:
#   rail | A | B | Y | keeper | rail | output gate | Z
# The NMOS keeper is two minimum fingers under the one long PMOS keeper
# gate, and the cross-coupled Y and Z wires pass each other in the gap
# between the rows (Y low, Z high).
#
# A keeper PMOS too wide for one finger is drawn as two fingers of half
# its width, and the PMOS row then reads
#   rail | A | B | Y | keeper | VDD | keeper | Y | break | rail | output gate | Z
# The second Y contact drops to the Y wire across the path of the Z wire,
# so the two keeper gates are joined by a poly bridge in the gap and take
# Z from a contact right of that drop. The NMOS keeper stays under the
# first finger, and its VSS diffusion runs on under the second.
proc skelc::place::c2wf {size} {
    dict with size {}
    lassign $keeper_p keeper_p_w keeper_p_l
    lassign $keeper_n keeper_n_w keeper_n_l
    variable nmos_bottom
    variable pmos_top
    set lmin           [rule gate_length]
    set cut            [rule cut_size]
    set diff_enclosure [rule diff_cut_enclosure]
    set poly_enclosure [rule poly_cut_enclosure]
    set end_cap        [rule metal1_end_cap]
    set shapes {}

    if {$keeper_p_l < 2 * $keeper_n_l + [rule poly_space]} {
        error "skelc: keeper PMOS length $keeper_p_l cannot cover two NMOS fingers"
    }

    # rows
    set n_input_top     [expr {$nmos_bottom + $input_n}]
    set n_keeper_top    [expr {$nmos_bottom + $keeper_n_w}]
    set n_output_top    [expr {$nmos_bottom + $output_n}]
    set p_input_bottom  [expr {$pmos_top - $input_p}]
    set p_output_bottom [expr {$pmos_top - $output_p}]

    # gap between the rows, Y wire below Z wire
    set gate_cut_bottom [expr {max($n_input_top, $n_output_top) + [rule poly_cut_diff_space]}]
    set y_wire_bottom [expr {$gate_cut_bottom - $end_cap}]
    set y_wire_top [expr {$gate_cut_bottom + $cut + $end_cap}]
    set z_cut_bottom [expr {$y_wire_top + [rule metal1_space]}]

    # keeper fingers, each clear of the keeper gate contact on the Z wire
    set keeper_n_top_max [expr {min([skelc::template::value ndiff_top_max], \
        $z_cut_bottom - [rule poly_cut_diff_space], \
        $z_cut_bottom - $poly_enclosure - [rule poly_end_cap])}]
    set keeper_p_bottom_min [expr {max([skelc::template::value pdiff_bottom_min], \
        $z_cut_bottom + $cut + [rule poly_cut_diff_space], \
        $z_cut_bottom + $cut + $poly_enclosure + [rule poly_diff_space])}]
    set finger_n_max [snap [expr {$keeper_n_top_max - $nmos_bottom}]]
    set finger_p_max [snap [expr {$pmos_top - $keeper_p_bottom_min}]]
    foreach {name value} [list keeper_p $keeper_p_w keeper_n $keeper_n_w] {
        if {$value < [rule diff_width] - 1e-9} {
            error "skelc: c2wf $name width $value is below the [rule diff_width] um Activ minimum"
        }
    }
    if {$keeper_n_w > $finger_n_max + 1e-9} {
        error "skelc: c2wf keeper_n width $keeper_n_w is too wide for one finger, which holds at most $finger_n_max um"
    }
    if {$keeper_p_w <= $finger_p_max + 1e-9} {
        set fingers 1
        set finger_p_w $keeper_p_w
    } elseif {$keeper_p_w <= 2 * $finger_p_max + 1e-9} {
        set fingers 2
        set finger_p_w [expr {$keeper_p_w / 2.0}]
    } else {
        error "skelc: c2wf keeper_p width $keeper_p_w is too wide for two fingers of at most $finger_p_max um"
    }
    set p_keeper_bottom [expr {$pmos_top - $finger_p_w}]

    # columns
    set diff_left [rule diff_side]
    set rail_cut_left [expr {$diff_left + $diff_enclosure}]
    set gate_a [expr {$rail_cut_left + $cut + [rule diff_cut_gate_space]}]
    # pads of A and B face left, so B sits one pad plus a space from A
    set gate_b [expr {$gate_a + [rule poly_space] + $cut + 2 * $poly_enclosure}]
    set y_cut [expr {$gate_b + $lmin + [rule diff_cut_gate_space]}]
    set y_jog [expr {$y_cut + $cut + $diff_enclosure}]
    set keeper [expr {$y_jog + [rule poly_diff_space]}]
    set keeper_end [expr {$keeper + $keeper_p_l}]
    if {$fingers == 1} {
        set rail_jog [expr {$keeper_end + [rule poly_diff_space]}]
        set rail_cut [expr {$rail_jog + $diff_enclosure}]
        set gate_output [expr {$rail_cut + $cut + [rule diff_cut_gate_space]}]
        # a keeper NMOS taller than the output NMOS ends a full extension
        # past its gate, and the output gate pad keeps clear of that end
        if {$keeper_n_w > $output_n + 1e-9} {
            set gate_output [expr {max($gate_output, $keeper_end + [rule sd_extension] + [rule poly_diff_space] \
                + $cut + 2 * $poly_enclosure - $lmin)}]
        }
    } else {
        set vdd_cut [expr {$keeper_end + [rule diff_cut_gate_space]}]
        set keeper_2 [expr {$vdd_cut + $cut + [rule diff_cut_gate_space]}]
        set keeper_2_end [expr {$keeper_2 + $keeper_p_l}]
        set drop_cut [expr {$keeper_2_end + [rule diff_cut_gate_space]}]
        set keeper_right [expr {$drop_cut + $cut + $diff_enclosure}]
        set keeper_cut_left [expr {$drop_cut + $cut + [rule metal1_space] + $end_cap}]
        set bridge_right [expr {$keeper_cut_left + $cut + $poly_enclosure}]
        # the bridge pad clears the output gate pad, which faces left
        set gate_output [expr {max( \
            $keeper_right + [rule diff_space] + $diff_enclosure + $cut + [rule diff_cut_gate_space], \
            $bridge_right + [rule poly_space] + $cut + 2 * $poly_enclosure - $lmin)}]
        set rail_cut [expr {$gate_output - [rule diff_cut_gate_space] - $cut}]
        set rail_jog [expr {$rail_cut - $diff_enclosure}]
    }
    set z_cut [expr {$gate_output + $lmin + [rule diff_cut_gate_space]}]
    set diff_right [expr {$z_cut + $cut + $diff_enclosure}]
    set width [cell_width $diff_right]

    # diffusion
    # A keeper narrower than its neighbour steps down at the Gat.d space
    # from its gate. A wider one steps down a full source/drain extension
    # away (Act.c), still clear of the neighbouring gate.
    set extension [rule sd_extension]
    set n_left [expr {$keeper_n_w > $input_n + 1e-9 ? $keeper - $extension : $y_jog}]
    set p_left [expr {$finger_p_w > $input_p + 1e-9 ? $keeper - $extension : $y_jog}]
    set n_right $rail_jog
    set p_right $rail_jog
    if {$fingers == 1 && $keeper_n_w > $output_n + 1e-9} {
        set n_right [expr {$keeper_end + $extension}]
    }
    if {$fingers == 1 && $keeper_p_w > $output_p + 1e-9} {
        set p_right [expr {$keeper_end + $extension}]
    }
    lappend shapes [rect ndiff $diff_left $nmos_bottom $n_left $n_input_top]
    lappend shapes [rect ndiff $n_left $nmos_bottom $n_right $n_keeper_top]
    lappend shapes [rect ndiff $n_right $nmos_bottom $diff_right $n_output_top]
    lappend shapes [rect pdiff $diff_left $p_input_bottom $p_left $pmos_top]
    if {$fingers == 1} {
        lappend shapes [rect pdiff $p_left $p_keeper_bottom $p_right $pmos_top]
    } else {
        lappend shapes [rect pdiff $p_left $p_keeper_bottom $keeper_right $pmos_top]
    }
    lappend shapes [rect pdiff $p_right $p_output_bottom $diff_right $pmos_top]

    # gates
    set poly_bottom [expr {$nmos_bottom - [rule poly_end_cap]}]
    set poly_top [expr {$pmos_top + [rule poly_end_cap]}]
    foreach x [list $gate_a $gate_b $gate_output] {
        lappend shapes [rect poly $x $poly_bottom [expr {$x + $lmin}] $poly_top]
    }
    set finger_join [expr {$n_keeper_top + [rule poly_end_cap]}]
    lappend shapes [rect poly $keeper $finger_join $keeper_end $poly_top]
    lappend shapes [rect poly $keeper $poly_bottom [expr {$keeper + $keeper_n_l}] $finger_join]
    lappend shapes [rect poly [expr {$keeper_end - $keeper_n_l}] $poly_bottom $keeper_end $finger_join]
    if {$fingers == 2} {
        set bridge_bottom [expr {$z_cut_bottom - $poly_enclosure}]
        set bridge_top [expr {$z_cut_bottom + $cut + $poly_enclosure}]
        lappend shapes [rect poly $keeper_2 $bridge_bottom $keeper_2_end $poly_top]
        lappend shapes [rect poly $keeper $bridge_bottom $bridge_right $bridge_top]
    }

    # diffusion contacts
    set n_cut_bottom        [expr {$nmos_bottom + $diff_enclosure}]
    set p_cut_top           [expr {$pmos_top - $diff_enclosure}]
    set n_input_cut_top     [expr {$n_input_top - $diff_enclosure}]
    set n_output_cut_top    [expr {$n_output_top - $diff_enclosure}]
    set p_input_cut_bottom  [expr {$p_input_bottom + $diff_enclosure}]
    set p_output_cut_bottom [expr {$p_output_bottom + $diff_enclosure}]
    lappend shapes [rect ndc $rail_cut_left $n_cut_bottom [expr {$rail_cut_left + $cut}] $n_input_cut_top]
    lappend shapes [rect ndc $y_cut $n_cut_bottom [expr {$y_cut + $cut}] $n_input_cut_top]
    lappend shapes [rect ndc $z_cut $n_cut_bottom [expr {$z_cut + $cut}] $n_output_cut_top]
    lappend shapes [rect pdc $rail_cut_left $p_input_cut_bottom [expr {$rail_cut_left + $cut}] $p_cut_top]
    lappend shapes [rect pdc $y_cut $p_input_cut_bottom [expr {$y_cut + $cut}] $p_cut_top]
    lappend shapes [rect pdc $z_cut $p_output_cut_bottom [expr {$z_cut + $cut}] $p_cut_top]
    if {$fingers == 2} {
        set p_keeper_cut_bottom [expr {$p_keeper_bottom + $diff_enclosure}]
        lappend shapes [rect pdc $vdd_cut $p_keeper_cut_bottom [expr {$vdd_cut + $cut}] $p_cut_top]
        lappend shapes [rect pdc $drop_cut $p_keeper_cut_bottom [expr {$drop_cut + $cut}] $p_cut_top]
    }

    # the VDD contact beside the output gate stays clear of the Z wire
    set rail_p_cut_bottom [expr {max($p_output_cut_bottom, \
        $z_cut_bottom + $cut + [rule metal1_space] + $end_cap)}]
    # the VSS contact beside the output gate stays clear of the Y wire
    set rail_n_cut_top [expr {min($n_output_cut_top, \
        $y_wire_bottom - [rule metal1_space] - $end_cap)}]
    lappend shapes [rect pdc $rail_cut $rail_p_cut_bottom [expr {$rail_cut + $cut}] $p_cut_top]
    lappend shapes [rect ndc $rail_cut $n_cut_bottom [expr {$rail_cut + $cut}] $rail_n_cut_top]

    # gate contacts of the inputs, pads facing left
    set input_cut_bottom $gate_cut_bottom
    set input_cut_top [expr {$input_cut_bottom + $cut}]
    foreach x [list $gate_a $gate_b] {
        set cut_right [expr {$x + $lmin - $poly_enclosure}]
        lappend shapes [rect poly [expr {$cut_right - $cut - $poly_enclosure}] \
            [expr {$input_cut_bottom - $poly_enclosure}] [expr {$x + $lmin}] \
            [expr {$input_cut_top + $poly_enclosure}]]
        lappend shapes [rect pc [expr {$cut_right - $cut}] $input_cut_bottom $cut_right $input_cut_top]
    }

    # output gate contact, pad facing left, on the Y wire
    set output_cut_right [expr {$gate_output + $lmin - $poly_enclosure}]
    lappend shapes [rect poly [expr {$output_cut_right - $cut - $poly_enclosure}] \
        [expr {$gate_cut_bottom - $poly_enclosure}] [expr {$gate_output + $lmin}] \
        [expr {$gate_cut_bottom + $cut + $poly_enclosure}]]
    lappend shapes [rect pc [expr {$output_cut_right - $cut}] $gate_cut_bottom $output_cut_right \
        [expr {$gate_cut_bottom + $cut}]]

    # keeper gate contact, on the Z wire
    if {$fingers == 1} {
        set keeper_centre [expr {($keeper + $keeper_end) / 2.0}]
        set keeper_cut_left [expr {$keeper_centre - $cut / 2.0}]
    }
    lappend shapes [rect pc $keeper_cut_left $z_cut_bottom [expr {$keeper_cut_left + $cut}] \
        [expr {$z_cut_bottom + $cut}]]

    # supply stubs, each ending M1.c1 past its cut
    set rail [dict get $skelc::template::row rail_half_height]
    set height [dict get $skelc::template::row row_height]
    lappend shapes [rect metal1 $rail_cut_left $rail [expr {$rail_cut_left + $cut}] \
        [expr {$n_input_cut_top + $end_cap}]]
    lappend shapes [rect metal1 $rail_cut $rail [expr {$rail_cut + $cut}] \
        [expr {$rail_n_cut_top + $end_cap}]]
    lappend shapes [rect metal1 $rail_cut_left [expr {$p_input_cut_bottom - $end_cap}] \
        [expr {$rail_cut_left + $cut}] [expr {$height - $rail}]]
    lappend shapes [rect metal1 $rail_cut [expr {$rail_p_cut_bottom - $end_cap}] \
        [expr {$rail_cut + $cut}] [expr {$height - $rail}]]
    if {$fingers == 2} {
        lappend shapes [rect metal1 $vdd_cut [expr {$p_keeper_cut_bottom - $end_cap}] \
            [expr {$vdd_cut + $cut}] [expr {$height - $rail}]]
    }

    # Y from the drains to the output gate
    lappend shapes [rect metal1 $y_cut [expr {$n_cut_bottom - $end_cap}] [expr {$y_cut + $cut}] \
        [expr {$p_cut_top + $end_cap}]]
    lappend shapes [rect metal1 $y_cut $y_wire_bottom $output_cut_right $y_wire_top]
    if {$fingers == 2} {
        lappend shapes [rect metal1 $drop_cut $y_wire_bottom [expr {$drop_cut + $cut}] \
            [expr {$p_cut_top + $end_cap}]]
    }

    # Z from the output drains to the keeper gate
    set z_widening 0.14
    set z_right [expr {$z_cut + $cut + $z_widening}]
    lappend shapes [rect metal1 $z_cut [expr {$n_cut_bottom - $end_cap}] $z_right \
        [expr {$p_cut_top + $end_cap}]]
    lappend shapes [rect metal1 [expr {$keeper_cut_left - $end_cap}] $z_cut_bottom $z_cut \
        [expr {$z_cut_bottom + $cut}]]

    # input pins, widened to the left
    set pin_margin 0.02
    set pin_bottom [expr {$input_cut_bottom - $end_cap}]
    set pin_top [expr {$p_input_cut_bottom - $end_cap - [rule metal1_space]}]
    set a_cut_right [expr {$gate_a + $lmin - $poly_enclosure}]
    set b_cut_right [expr {$gate_b + $lmin - $poly_enclosure}]
    set a_pin [list [expr {$rail_cut_left - $pin_margin}] $pin_bottom $a_cut_right $pin_top]
    set b_pin [list [expr {$a_cut_right + [rule metal1_space] + $pin_margin}] $pin_bottom $b_cut_right $pin_top]
    lappend shapes [rect metal1 {*}$a_pin]
    lappend shapes [rect metal1 {*}$b_pin]

    set label_inset 0.4
    set labels [list \
        [list A {*}$a_pin] \
        [list B {*}$b_pin] \
        [list Z $z_cut [expr {$n_cut_bottom + $label_inset}] $z_right [expr {$p_cut_top - $label_inset}]] \
    ]
    return [dict create width $width shapes $shapes labels $labels]
}

# ----------------------------------------------------------------------
# c2cv placement in one diffusion row
# ----------------------------------------------------------------------
# Columns from the left, the same in both rows:
#   Z | output gate | rail | KB | pk | K | Y | B | p1 | A | rail | KA | pk
# The two pk nodes are joined over the PMOS row as far as p1 and in the
# gap between the rows from there on, so the strap clears the Y contact
# and the rail contact beside A. The nk strap mirrors it under the NMOS
# row. The keeper gate is cut in the gap, B reaches KB through the
# opening under the Y wire, and Z reaches the two halves of the keeper
# gate with one wire above Y and one below.

# Space from a diffusion contact to the next gate. Where the diffusion
# steps down to a narrower gate, the step sits Cnt.c past the contact and
# the gate Gat.d past the step, which is more than Cnt.f.
proc skelc::place::side_gap {gate node} {
    foreach width $gate height $node {
        if {$width < $height - 1e-9} {
            return [expr {[rule diff_cut_enclosure] + [rule poly_diff_space]}]
        }
    }
    rule diff_cut_gate_space
}

# smallest right edge past LEFT that holds a Via1 landing on every pitch
proc skelc::place::landing_right {left} {
    variable track_pitches
    set half [expr {[rule via1_landing] / 2.0}]
    set right $left
    foreach pitch $track_pitches {
        set track [expr {$pitch * ceil(($left + $half) / $pitch - 1e-6)}]
        set right [expr {max($right, $track + $half)}]
    }
    snap $right
}

proc skelc::place::c2cv {size} {
    dict with size {}
    lassign $keeper_p keeper_p_w keeper_p_l
    lassign $keeper_n keeper_n_w keeper_n_l
    set lmin           [rule gate_length]
    set cut            [rule cut_size]
    set diff_enclosure [rule diff_cut_enclosure]
    set poly_enclosure [rule poly_cut_enclosure]
    set metal_space    [rule metal1_space]
    set end_cap        [rule metal1_end_cap]
    set poly_end_cap   [rule poly_end_cap]
    set row $skelc::template::row
    set height [dict get $row row_height]
    set rail [dict get $row rail_half_height]
    set shapes {}

    # sizes
    set widths [list input_p $input_p input_n $input_n keeper_p $keeper_p_w \
        keeper_n $keeper_n_w output_p $output_p output_n $output_n]
    foreach {name value} $widths {
        if {$value < [rule diff_width] - 1e-9} {
            error "skelc: c2cv $name width $value is below the [rule diff_width] um Activ minimum"
        }
    }
    foreach {name value} [list keeper_p $keeper_p_l keeper_n $keeper_n_l] {
        if {$value < $lmin - 1e-9} {
            error "skelc: c2cv $name length $value is below the $lmin um minimum"
        }
    }
    set keeper_l [expr {max($keeper_p_l, $keeper_n_l)}]
    set output [list $output_p $output_n]
    set keeper [list $keeper_p_w $keeper_n_w]
    set input  [list $input_p $input_n]

    # contact region heights {PMOS NMOS}, one contact or the widest gate beside
    set contact [expr {$cut + 2 * $diff_enclosure}]
    foreach {node gates} [list z {output} rail_right {output keeper} pk {keeper} \
            y {keeper input} rail_left {input keeper}] {
        set pair {}
        foreach side {0 1} {
            set value $contact
            foreach gate $gates {
                set value [expr {max($value, [lindex [set $gate] $side])}]
            }
            lappend pair $value
        }
        set region($node) $pair
    }
    set widest_p input_p
    set widest_n input_n
    foreach name {keeper_p output_p} {
        if {[dict get $widths $name] > [dict get $widths $widest_p]} {
            set widest_p $name
        }
    }
    foreach name {keeper_n output_n} {
        if {[dict get $widths $name] > [dict get $widths $widest_n]} {
            set widest_n $name
        }
    }
    set tallest_p [expr {max($contact, [dict get $widths $widest_p])}]
    set tallest_n [expr {max($contact, [dict get $widths $widest_n])}]

    # pk track over the PMOS row, nk track under the NMOS row
    # The rails are wide lines that run the full length of these tracks,
    # so the tracks keep the M1.e space from them instead of M1.b.
    set over_top [expr {$height - $rail - [rule metal1_wide_space]}]
    set over_bottom [expr {$over_top - $cut}]
    set under_bottom [expr {$rail + [rule metal1_wide_space]}]
    set under_top [expr {$under_bottom + $cut}]

    # rows as close to the gap as the widest devices allow
    set y_p_top [expr {$over_bottom - $metal_space - $end_cap}]
    set y_n_bottom [expr {$under_top + $metal_space + $end_cap}]
    set p_top [snap [expr {max($y_p_top + $diff_enclosure, [skelc::template::value pdiff_bottom_min] + $tallest_p)}]]
    set n_bottom [snap [expr {min($y_n_bottom - $diff_enclosure, [skelc::template::value ndiff_top_max] - $tallest_n)}]]
    # pSD.i and pSD.j count from the implant edges of the ties
    if {$p_top > [dict get $row psd_pmos_top] - [skelc::template::value pfet_to_ntap] + 1e-9} {
        error "skelc: c2cv $widest_p [dict get $widths $widest_p] does not fit between the well edge and the well tie"
    }
    if {$n_bottom < [dict get $row psd_tie_half_height] + [skelc::template::value nfet_to_ptap] - 1e-9} {
        error "skelc: c2cv $widest_n [dict get $widths $widest_n] does not fit between the well edge and the substrate tie"
    }
    lassign $region(y) y_region_p y_region_n
    set y_p_bottom [expr {$p_top - $y_region_p + $diff_enclosure}]
    set y_n_top [expr {$n_bottom + $y_region_n - $diff_enclosure}]
    if {$y_p_top - $y_p_bottom < $cut - 1e-9} {
        set need [snap [expr {$p_top - $y_p_top + $cut + $diff_enclosure}]]
        error "skelc: c2cv input_p $input_p is too narrow for the Y contact under the pk track, which needs $need um"
    }
    if {$y_n_top - $y_n_bottom < $cut - 1e-9} {
        set need [snap [expr {$y_n_bottom + $cut + $diff_enclosure - $n_bottom}]]
        error "skelc: c2cv input_n $input_n is too narrow for the Y contact over the nk track, which needs $need um"
    }

    # rail contacts beside A, one cut each, with the straps past them
    set rail_p_top [expr {$p_top - $diff_enclosure}]
    set rail_p_bottom [expr {$rail_p_top - $cut}]
    set rail_n_bottom [expr {$n_bottom + $diff_enclosure}]
    set rail_n_top [expr {$rail_n_bottom + $cut}]
    set pk_top [expr {$rail_p_bottom - $end_cap - $metal_space}]
    set pk_bottom [expr {$pk_top - $cut}]
    set nk_bottom [expr {$rail_n_top + $end_cap + $metal_space}]
    set nk_top [expr {$nk_bottom + $cut}]
    # Input pins are no taller than the M1.e parallel run, so the Y wire
    # beside them needs only the M1.b space.
    set pin_top [expr {$pk_bottom - [rule metal1_wide_space]}]
    set pin_bottom [expr {max($nk_top + [rule metal1_wide_space], $pin_top - [rule metal1_wide_run])}]

    # gap at the output gate, from below: Z, Y, B poly, Z
    set output_p_bottom [expr {$p_top - max([lindex $region(z) 0], [lindex $region(rail_right) 0])}]
    set output_n_top [expr {$n_bottom + max([lindex $region(z) 1], [lindex $region(rail_right) 1])}]
    set output_cut_top [expr {$output_p_bottom - [rule poly_cut_diff_space]}]
    set output_cut_bottom [expr {$output_cut_top - $cut}]
    if {$output_cut_bottom < $output_n_top + [rule poly_cut_diff_space] - 1e-9} {
        error "skelc: c2cv output_p $output_p and output_n $output_n leave no room for the output gate contact"
    }
    set z_low_top [expr {$output_cut_bottom - $metal_space}]
    set z_low_bottom [expr {$z_low_top - $cut}]
    set jog_bottom [expr {$z_low_top + $poly_enclosure + [rule poly_space]}]
    set jog_top [expr {$jog_bottom + $lmin}]
    set z_up_bottom [expr {$jog_top + [rule poly_space] + $poly_enclosure}]
    set z_up_top [expr {$z_up_bottom + $cut}]
    set input_cut_bottom [snap [expr {$jog_bottom + ($lmin - $cut) / 2.0}]]
    set input_cut_top [expr {$input_cut_bottom + $cut}]

    # gate contacts keep Cnt.e to the diffusion above and below
    set clearance [rule poly_cut_diff_space]
    if {$p_top - [lindex $region(pk) 0] < $z_up_top + $clearance - 1e-9} {
        error "skelc: c2cv keeper_p width $keeper_p_w leaves no room for the keeper gate contact"
    }
    if {$n_bottom + [lindex $region(pk) 1] > $z_low_bottom - $clearance + 1e-9} {
        error "skelc: c2cv keeper_n width $keeper_n_w leaves no room for the keeper gate contact"
    }
    set inputs_p [expr {max([lindex $region(y) 0], [lindex $region(rail_left) 0], [lindex $region(pk) 0])}]
    set inputs_n [expr {max([lindex $region(y) 1], [lindex $region(rail_left) 1], [lindex $region(pk) 1])}]
    if {$p_top - $inputs_p < $input_cut_top + $clearance - 1e-9} {
        error "skelc: c2cv input_p $input_p leaves no room for the A and B gate contacts"
    }
    if {$n_bottom + $inputs_n > $input_cut_bottom - $clearance + 1e-9} {
        error "skelc: c2cv input_n $input_n leaves no room for the A and B gate contacts"
    }
    if {$input_cut_bottom - $end_cap < $pin_bottom - 1e-9 || $input_cut_top + $end_cap > $pin_top + 1e-9} {
        error "skelc: c2cv input pins have no room between the pk and nk straps"
    }

    # rail contacts beside the output gate, clear of the Z wires
    set rail_right_p_bottom [expr {max($z_up_top + $metal_space + $end_cap, \
        $p_top - [lindex $region(rail_right) 0] + $diff_enclosure)}]
    set rail_right_n_top [expr {min($z_low_bottom - $metal_space - $end_cap, \
        $n_bottom + [lindex $region(rail_right) 1] - $diff_enclosure)}]
    if {$rail_p_top - $rail_right_p_bottom < $cut - 1e-9 || $rail_right_n_top - $rail_n_bottom < $cut - 1e-9} {
        error "skelc: c2cv output devices leave no room for the rail contacts beside the output gate"
    }

    # columns
    set diff_left [rule diff_edge]
    set z_cut [expr {$diff_left + $diff_enclosure}]
    set output_gate [expr {$z_cut + $cut + [side_gap $output $region(z)]}]
    set output_cut [expr {$output_gate + $lmin}]
    # the Z pin reaches a Via1 landing on the first track of each pitch
    set z_pin_right [landing_right $z_cut]
    set rail_right_cut [expr {max($output_gate + $lmin + [side_gap $output $region(rail_right)], \
        $z_pin_right + $metal_space)}]
    set keeper_b_gate [expr {max($rail_right_cut + $cut + [side_gap $keeper $region(rail_right)], \
        $output_cut + $cut + $poly_enclosure + [rule poly_space])}]
    set pk_cut [expr {$keeper_b_gate + $keeper_l + [side_gap $keeper $region(pk)]}]
    set keeper_gate [expr {$pk_cut + $cut + [side_gap $keeper $region(pk)]}]
    # the keeper gate contacts sit left of Y, and the Z wires end M1.c1 past them
    set y_cut [expr {max($keeper_gate + $keeper_l + [side_gap $keeper $region(y)], \
        $keeper_b_gate + $keeper_l + [rule poly_space] + 2 * $poly_enclosure + $cut + $end_cap + $metal_space)}]
    set keeper_cut [expr {$y_cut - $metal_space - $end_cap - $cut}]
    # the B contact faces left and stays clear of the Y wire
    set b_gate [expr {max($y_cut + $cut + [side_gap $input $region(y)], \
        $y_cut + 2 * $cut + $metal_space + $poly_enclosure - $lmin)}]
    set b_cut [expr {$b_gate + $lmin - $poly_enclosure - $cut}]
    set a_gate [expr {$b_gate + $lmin + [rule poly_space]}]
    set rail_left_cut [expr {$a_gate + $lmin + [side_gap $input $region(rail_left)]}]
    set keeper_a_gate [expr {$rail_left_cut + $cut + [side_gap $keeper $region(rail_left)]}]
    set a_cut [expr {$keeper_a_gate + $keeper_l - $poly_enclosure - $cut}]
    set pk_end_cut [expr {$keeper_a_gate + $keeper_l + [side_gap $keeper $region(pk)]}]
    set diff_right [expr {$pk_end_cut + $cut + $diff_enclosure}]
    set width [cell_width $diff_right diff_edge]
    set rise [expr {$rail_left_cut - $metal_space - $cut}]

    # diffusion of the contact regions, then of each gate between their centres
    foreach {node x} [list z $z_cut rail_right $rail_right_cut pk $pk_cut y $y_cut \
            rail_left $rail_left_cut pk $pk_end_cut] {
        lassign $region($node) p_height n_height
        set x1 [expr {$x - $diff_enclosure}]
        set x2 [expr {$x + $cut + $diff_enclosure}]
        lappend shapes [rect pdiff $x1 [expr {$p_top - $p_height}] $x2 $p_top]
        lappend shapes [rect ndiff $x1 $n_bottom $x2 [expr {$n_bottom + $n_height}]]
    }
    foreach {from to gate} [list $z_cut $rail_right_cut $output $rail_right_cut $pk_cut $keeper \
            $pk_cut $y_cut $keeper $y_cut $rail_left_cut $input $rail_left_cut $pk_end_cut $keeper] {
        lassign $gate p_width n_width
        set x1 [expr {$from + $cut / 2.0}]
        set x2 [expr {$to + $cut / 2.0}]
        lappend shapes [rect pdiff $x1 [expr {$p_top - $p_width}] $x2 $p_top]
        lappend shapes [rect ndiff $x1 $n_bottom $x2 [expr {$n_bottom + $n_width}]]
    }

    # gates through both rows
    set poly_bottom [expr {$n_bottom - $poly_end_cap}]
    set poly_top [expr {$p_top + $poly_end_cap}]
    foreach x [list $output_gate $b_gate $a_gate] {
        lappend shapes [rect poly $x $poly_bottom [expr {$x + $lmin}] $poly_top]
    }

    # keeper gates, each row's gate centred in its column
    set shift_p [expr {($keeper_l - $keeper_p_l) / 2.0}]
    set shift_n [expr {($keeper_l - $keeper_n_l) / 2.0}]
    set input_pad_bottom [expr {$input_cut_bottom - $poly_enclosure}]
    set input_pad_top [expr {$input_cut_top + $poly_enclosure}]
    foreach {x join_p join_n} [list \
            $keeper_b_gate $jog_bottom $jog_top \
            $keeper_a_gate $input_pad_bottom $input_pad_top \
            $keeper_gate [expr {$z_up_bottom - $poly_enclosure}] [expr {$z_low_top + $poly_enclosure}]] {
        set pmos_x [expr {$x + $shift_p}]
        set nmos_x [expr {$x + $shift_n}]
        lappend shapes [rect poly $pmos_x $join_p [expr {$pmos_x + $keeper_p_l}] $poly_top]
        lappend shapes [rect poly $nmos_x $poly_bottom [expr {$nmos_x + $keeper_n_l}] $join_n]
    }

    # gate contacts, Y on the output gate and Z on both keeper halves
    lappend shapes [rect poly [expr {$output_cut - $poly_enclosure}] [expr {$output_cut_bottom - $poly_enclosure}] \
        [expr {$output_cut + $cut + $poly_enclosure}] [expr {$output_cut_top + $poly_enclosure}]]
    lappend shapes [rect pc $output_cut $output_cut_bottom [expr {$output_cut + $cut}] $output_cut_top]
    foreach {bottom top} [list $z_up_bottom $z_up_top $z_low_bottom $z_low_top] {
        lappend shapes [rect poly [expr {$keeper_cut - $poly_enclosure}] [expr {$bottom - $poly_enclosure}] \
            [expr {$keeper_cut + $cut + $poly_enclosure}] [expr {$top + $poly_enclosure}]]
        lappend shapes [rect pc $keeper_cut $bottom [expr {$keeper_cut + $cut}] $top]
    }

    # B contact beside Y, poly under Y to KB
    lappend shapes [rect poly [expr {$b_cut - $poly_enclosure}] $input_pad_bottom \
        [expr {$b_gate + $lmin}] $input_pad_top]
    lappend shapes [rect pc $b_cut $input_cut_bottom [expr {$b_cut + $cut}] $input_cut_top]
    lappend shapes [rect poly $keeper_b_gate $jog_bottom [expr {$b_gate + $lmin}] $jog_top]

    # A poly to KA, contact on KA
    lappend shapes [rect poly $a_gate $input_pad_bottom [expr {$keeper_a_gate + $keeper_l}] $input_pad_top]
    lappend shapes [rect pc $a_cut $input_cut_bottom [expr {$a_cut + $cut}] $input_cut_top]

    # diffusion contacts
    lassign $region(z) z_high_p z_high_n
    lappend shapes [rect pdc $z_cut [expr {$p_top - $z_high_p + $diff_enclosure}] \
        [expr {$z_cut + $cut}] $rail_p_top]
    lappend shapes [rect ndc $z_cut $rail_n_bottom \
        [expr {$z_cut + $cut}] [expr {$n_bottom + $z_high_n - $diff_enclosure}]]
    lappend shapes [rect pdc $rail_right_cut $rail_right_p_bottom [expr {$rail_right_cut + $cut}] $rail_p_top]
    lappend shapes [rect ndc $rail_right_cut $rail_n_bottom [expr {$rail_right_cut + $cut}] $rail_right_n_top]
    foreach x [list $pk_cut $rail_left_cut $pk_end_cut] {
        lappend shapes [rect pdc $x $rail_p_bottom [expr {$x + $cut}] $rail_p_top]
        lappend shapes [rect ndc $x $rail_n_bottom [expr {$x + $cut}] $rail_n_top]
    }
    lappend shapes [rect pdc $y_cut $y_p_bottom [expr {$y_cut + $cut}] $y_p_top]
    lappend shapes [rect ndc $y_cut $y_n_bottom [expr {$y_cut + $cut}] $y_n_top]

    # supply stubs, each ending M1.c1 past its cut
    set vdd_rail_bottom [expr {$height - $rail}]
    lappend shapes [rect metal1 $rail_right_cut [expr {$rail_right_p_bottom - $end_cap}] \
        [expr {$rail_right_cut + $cut}] $vdd_rail_bottom]
    lappend shapes [rect metal1 $rail_right_cut $rail \
        [expr {$rail_right_cut + $cut}] [expr {$rail_right_n_top + $end_cap}]]
    lappend shapes [rect metal1 $rail_left_cut [expr {$rail_p_bottom - $end_cap}] \
        [expr {$rail_left_cut + $cut}] $vdd_rail_bottom]
    lappend shapes [rect metal1 $rail_left_cut $rail \
        [expr {$rail_left_cut + $cut}] [expr {$rail_n_top + $end_cap}]]

    # pk strap over the PMOS row to p1, then in the gap
    lappend shapes [rect metal1 $pk_cut [expr {$rail_p_bottom - $end_cap}] [expr {$pk_cut + $cut}] $over_top]
    lappend shapes [rect metal1 $pk_cut $over_bottom [expr {$rise + $cut}] $over_top]
    lappend shapes [rect metal1 $rise $pk_bottom [expr {$rise + $cut}] $over_top]
    lappend shapes [rect metal1 $rise $pk_bottom [expr {$pk_end_cut + $cut}] $pk_top]
    lappend shapes [rect metal1 $pk_end_cut $pk_bottom [expr {$pk_end_cut + $cut}] [expr {$rail_p_top + $end_cap}]]

    # nk strap, mirrored under the NMOS row
    lappend shapes [rect metal1 $pk_cut $under_bottom [expr {$pk_cut + $cut}] [expr {$rail_n_top + $end_cap}]]
    lappend shapes [rect metal1 $pk_cut $under_bottom [expr {$rise + $cut}] $under_top]
    lappend shapes [rect metal1 $rise $under_bottom [expr {$rise + $cut}] $nk_top]
    lappend shapes [rect metal1 $rise $nk_bottom [expr {$pk_end_cut + $cut}] $nk_top]
    lappend shapes [rect metal1 $pk_end_cut [expr {$rail_n_bottom - $end_cap}] [expr {$pk_end_cut + $cut}] $nk_top]

    # Y from the drains to the output gate
    lappend shapes [rect metal1 $y_cut [expr {$y_n_bottom - $end_cap}] \
        [expr {$y_cut + $cut}] [expr {$y_p_top + $end_cap}]]
    lappend shapes [rect metal1 [expr {$output_cut - $end_cap}] $output_cut_bottom \
        [expr {$y_cut + $cut}] $output_cut_top]

    # Z over the output drains and to both keeper halves
    set z_top [expr {$rail_p_top + $end_cap}]
    set z_bottom [expr {$rail_n_bottom - $end_cap}]
    set wire_end [expr {$keeper_cut + $cut + $end_cap}]
    lappend shapes [rect metal1 $z_cut $z_bottom [expr {$z_cut + $cut}] $z_top]
    lappend shapes [rect metal1 $z_cut [expr {$output_cut_top + $metal_space}] $z_pin_right $z_top]
    lappend shapes [rect metal1 $z_cut $z_bottom $z_pin_right [expr {$output_cut_bottom - $metal_space}]]
    lappend shapes [rect metal1 $z_cut $z_up_bottom $wire_end $z_up_top]
    lappend shapes [rect metal1 $z_cut $z_low_bottom $wire_end $z_low_top]

    # input pins between the straps, B widened towards A for track landings
    set b_pin_left [expr {$y_cut + $cut + $metal_space}]
    set b_pin_right [expr {max($b_cut + $cut, min([landing_right $b_pin_left], $a_cut - $metal_space))}]
    set a_pin_left [expr {$b_pin_right + $metal_space}]
    set a_pin_right [expr {$pk_end_cut + $cut}]
    set a_pin [list $a_pin_left $pin_bottom $a_pin_right $pin_top]
    set b_pin [list $b_pin_left $pin_bottom $b_pin_right $pin_top]
    lappend shapes [rect metal1 {*}$a_pin]
    lappend shapes [rect metal1 {*}$b_pin]

    set labels [list \
        [list A {*}$a_pin] \
        [list B {*}$b_pin] \
        [list Z $z_cut [expr {$output_cut_top + $metal_space}] $z_pin_right $z_top] \
    ]
    return [dict create width $width shapes $shapes labels $labels]
}

proc skelc::place::layout {function drive} {
    set size [skelc::circuits::sizes $function $drive]
    switch -- $function {
        c2wf    { set body [c2wf $size] }
        c2cv    { set body [c2cv $size] }
        default { error "skelc: function '$function' has no placement yet" }
    }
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
