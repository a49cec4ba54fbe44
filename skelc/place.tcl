# ----------------------------------------------------------------------
# place.tcl    device order and routing of one cell
# ----------------------------------------------------------------------
# A layout is a list of {layer x1 y1 x2 y2} in um, plus labels and the
# cell width. Layers are Magic's, except psd_strip, which only the GDS
# implant subcell carries.

namespace eval skelc::place {
    # design rules used by the placer, in um
    variable rule [dict create \
        cut           0.16 \
        diff_cut      0.07 \
        cut_gate      0.11 \
        poly_endcap   0.18 \
        poly_space    0.18 \
        poly_diff     0.07 \
        pcut_diff     0.14 \
        metal_space   0.18 \
        metal_wide    0.22 \
        m1_endcap     0.05 \
        diff_side     0.17 \
        diff_edge     0.11 \
        diff_space    0.21 \
        sd_extension  0.23 \
        jog           0.07 \
        via_landing   0.21 \
    ]
    variable nmos_bottom 0.50
    variable pmos_top    3.20
    # Metal1 and Metal2 track pitches of the tech LEF and of the flow
    variable track_pitches {0.42 0.48}
}

proc skelc::place::r {name} {
    variable rule
    dict get $rule $name
}

proc skelc::place::snap {value} {
    # keep every edge on the 5 nm grid
    expr {round($value * 200.0) / 200.0}
}

proc skelc::place::rect {layer x1 y1 x2 y2} {
    list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

# ----------------------------------------------------------------------
# row template: rails, ties, well, implant strips
# ----------------------------------------------------------------------
proc skelc::place::template_shapes {width} {
    set t $skelc::template::row
    set height [dict get $t row_height]
    set rail   [dict get $t rail_half_height]
    set tie    [dict get $t tie_half_height]
    set cut    [dict get $t tie_cut]
    set shapes {}

    # rails
    lappend shapes [rect metal1 0 [expr {-$rail}] $width $rail]
    lappend shapes [rect metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]]

    # substrate and well ties
    lappend shapes [rect psd 0 [expr {-$tie}] $width $tie]
    lappend shapes [rect nsd 0 [expr {$height - $tie}] $width [expr {$height + $tie}]]
    set pitch [dict get $t tie_cut_pitch]
    for {set x [dict get $t tie_cut_first_x]} {$x < $width} {set x [expr {$x + $pitch}]} {
        set half [expr {$cut / 2.0}]
        lappend shapes [rect psc [expr {$x - $half}] -$half [expr {$x + $half}] $half]
        lappend shapes [rect nsc [expr {$x - $half}] [expr {$height - $half}] \
            [expr {$x + $half}] [expr {$height + $half}]]
    }

    # well
    set side [dict get $t nwell_side]
    lappend shapes [rect nwell [expr {-$side}] [dict get $t nwell_bottom] \
        [expr {$width + $side}] [dict get $t nwell_top]]

    # full-width pSD strips, so that the cell abuts kit cells (pSD.b)
    set side [dict get $t psd_side]
    lappend shapes [rect psd_strip [expr {-$side}] [dict get $t psd_pmos_bottom] \
        [expr {$width + $side}] [dict get $t psd_pmos_top]]
    set half [dict get $t psd_tie_half_height]
    lappend shapes [rect psd_strip [expr {-$side}] -$half [expr {$width + $side}] $half]
    return $shapes
}

proc skelc::place::cell_width {right_edge {side diff_side}} {
    set site [dict get $skelc::template::row site_width]
    set sites [expr {int(ceil(([snap $right_edge] + [r $side]) / $site - 1e-6))}]
    snap [expr {$sites * $site}]
}

# ----------------------------------------------------------------------
# c2wf: input stacks, keeper, output inverter in one diffusion row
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
    set lmin 0.13
    set cut [r cut]
    set shapes {}

    if {$keeper_p_l < 2 * $keeper_n_l + [r poly_space]} {
        error "skelc: keeper PMOS length $keeper_p_l cannot cover two NMOS fingers"
    }

    # rows
    set n_in_top  [expr {$nmos_bottom + $input_n}]
    set n_k_top   [expr {$nmos_bottom + $keeper_n_w}]
    set n_out_top [expr {$nmos_bottom + $output_n}]
    set p_in_bot  [expr {$pmos_top - $input_p}]
    set p_out_bot [expr {$pmos_top - $output_p}]

    # gap between the rows: Y wire low, Z wire high
    set gate_cut_bot [expr {max($n_in_top, $n_out_top) + [r pcut_diff]}]
    set y_wire_bot [expr {$gate_cut_bot - 0.05}]
    set y_wire_top [expr {$gate_cut_bot + $cut + 0.05}]
    set z_cut_bot [expr {$y_wire_top + [r metal_space]}]

    # keeper fingers, each clear of the keeper gate contact on the Z wire
    set keeper_n_top_max [expr {min([skelc::template::value ndiff_top_max], \
        $z_cut_bot - [r pcut_diff], $z_cut_bot - [r diff_cut] - [r poly_endcap])}]
    set keeper_p_bot_min [expr {max([skelc::template::value pdiff_bottom_min], \
        $z_cut_bot + $cut + [r pcut_diff], $z_cut_bot + $cut + [r diff_cut] + [r poly_diff])}]
    set finger_n_max [snap [expr {$keeper_n_top_max - $nmos_bottom}]]
    set finger_p_max [snap [expr {$pmos_top - $keeper_p_bot_min}]]
    foreach {name value} [list keeper_p $keeper_p_w keeper_n $keeper_n_w] {
        if {$value < 0.15 - 1e-9} {
            error "skelc: c2wf $name width $value is below the 0.15 um Activ minimum"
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
    set p_k_bot [expr {$pmos_top - $finger_p_w}]

    # columns
    set diff_left [r diff_side]
    set rail_cut_left [expr {$diff_left + [r diff_cut]}]
    set gate_a [expr {$rail_cut_left + $cut + [r cut_gate]}]
    # pads of A and B face left, so B sits one pad plus a space from A
    set gate_b [expr {$gate_a + [r poly_space] + $cut + 2 * [r diff_cut]}]
    set y_cut [expr {$gate_b + $lmin + [r cut_gate]}]
    set y_jog [expr {$y_cut + $cut + [r diff_cut]}]
    set keeper [expr {$y_jog + [r jog]}]
    set keeper_end [expr {$keeper + $keeper_p_l}]
    if {$fingers == 1} {
        set rail_jog [expr {$keeper_end + [r jog]}]
        set rail_cut [expr {$rail_jog + [r diff_cut]}]
        set gate_out [expr {$rail_cut + $cut + [r cut_gate]}]
        # a keeper NMOS taller than the output NMOS ends a full extension
        # past its gate, and the output gate pad keeps clear of that end
        if {$keeper_n_w > $output_n + 1e-9} {
            set gate_out [expr {max($gate_out, $keeper_end + [r sd_extension] + [r poly_diff] \
                + $cut + 2 * [r diff_cut] - $lmin)}]
        }
    } else {
        set vdd_cut [expr {$keeper_end + [r cut_gate]}]
        set keeper_2 [expr {$vdd_cut + $cut + [r cut_gate]}]
        set keeper_2_end [expr {$keeper_2 + $keeper_p_l}]
        set drop_cut [expr {$keeper_2_end + [r cut_gate]}]
        set keeper_right [expr {$drop_cut + $cut + [r diff_cut]}]
        set k_cut_left [expr {$drop_cut + $cut + [r metal_space] + [r m1_endcap]}]
        set bridge_right [expr {$k_cut_left + $cut + [r diff_cut]}]
        # the bridge pad clears the output gate pad, which faces left
        set gate_out [expr {max($keeper_right + [r diff_space] + [r diff_cut] + $cut + [r cut_gate], \
            $bridge_right + [r poly_space] + $cut + 2 * [r diff_cut] - $lmin)}]
        set rail_cut [expr {$gate_out - [r cut_gate] - $cut}]
        set rail_jog [expr {$rail_cut - [r diff_cut]}]
    }
    set z_cut [expr {$gate_out + $lmin + [r cut_gate]}]
    set diff_right [expr {$z_cut + $cut + [r diff_cut]}]
    set width [cell_width $diff_right]

    # diffusion
    # A keeper narrower than its neighbour steps down one jog from its
    # gate. A wider one steps down a full source/drain extension away
    # (Act.c), still clear of the neighbouring gate.
    set extension [r sd_extension]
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
    lappend shapes [rect ndiff $diff_left $nmos_bottom $n_left $n_in_top]
    lappend shapes [rect ndiff $n_left $nmos_bottom $n_right $n_k_top]
    lappend shapes [rect ndiff $n_right $nmos_bottom $diff_right $n_out_top]
    lappend shapes [rect pdiff $diff_left $p_in_bot $p_left $pmos_top]
    if {$fingers == 1} {
        lappend shapes [rect pdiff $p_left $p_k_bot $p_right $pmos_top]
    } else {
        lappend shapes [rect pdiff $p_left $p_k_bot $keeper_right $pmos_top]
    }
    lappend shapes [rect pdiff $p_right $p_out_bot $diff_right $pmos_top]

    # gates
    set poly_bottom [expr {$nmos_bottom - [r poly_endcap]}]
    set poly_top [expr {$pmos_top + [r poly_endcap]}]
    foreach x [list $gate_a $gate_b $gate_out] {
        lappend shapes [rect poly $x $poly_bottom [expr {$x + $lmin}] $poly_top]
    }
    set finger_join [expr {$n_k_top + [r poly_endcap]}]
    lappend shapes [rect poly $keeper $finger_join $keeper_end $poly_top]
    lappend shapes [rect poly $keeper $poly_bottom [expr {$keeper + $keeper_n_l}] $finger_join]
    lappend shapes [rect poly [expr {$keeper_end - $keeper_n_l}] $poly_bottom $keeper_end $finger_join]
    if {$fingers == 2} {
        set bridge_bot [expr {$z_cut_bot - [r diff_cut]}]
        set bridge_top [expr {$z_cut_bot + $cut + [r diff_cut]}]
        lappend shapes [rect poly $keeper_2 $bridge_bot $keeper_2_end $poly_top]
        lappend shapes [rect poly $keeper $bridge_bot $bridge_right $bridge_top]
    }

    # diffusion contacts
    set n_cut_bot [expr {$nmos_bottom + [r diff_cut]}]
    set p_cut_top [expr {$pmos_top - [r diff_cut]}]
    set n_in_cut_top [expr {$n_in_top - [r diff_cut]}]
    set n_out_cut_top [expr {$n_out_top - [r diff_cut]}]
    set p_in_cut_bot [expr {$p_in_bot + [r diff_cut]}]
    set p_out_cut_bot [expr {$p_out_bot + [r diff_cut]}]
    lappend shapes [rect ndc $rail_cut_left $n_cut_bot [expr {$rail_cut_left + $cut}] $n_in_cut_top]
    lappend shapes [rect ndc $y_cut $n_cut_bot [expr {$y_cut + $cut}] $n_in_cut_top]
    lappend shapes [rect ndc $z_cut $n_cut_bot [expr {$z_cut + $cut}] $n_out_cut_top]
    lappend shapes [rect pdc $rail_cut_left $p_in_cut_bot [expr {$rail_cut_left + $cut}] $p_cut_top]
    lappend shapes [rect pdc $y_cut $p_in_cut_bot [expr {$y_cut + $cut}] $p_cut_top]
    lappend shapes [rect pdc $z_cut $p_out_cut_bot [expr {$z_cut + $cut}] $p_cut_top]
    if {$fingers == 2} {
        set p_k_cut_bot [expr {$p_k_bot + [r diff_cut]}]
        lappend shapes [rect pdc $vdd_cut $p_k_cut_bot [expr {$vdd_cut + $cut}] $p_cut_top]
        lappend shapes [rect pdc $drop_cut $p_k_cut_bot [expr {$drop_cut + $cut}] $p_cut_top]
    }

    # the VDD contact beside the output gate stays clear of the Z wire
    set rail_p_cut_bot [expr {max($p_out_cut_bot, \
        $z_cut_bot + $cut + [r metal_space] + [r m1_endcap])}]
    # the VSS contact beside the output gate stays clear of the Y wire
    set rail_n_cut_top [expr {min($n_out_cut_top, \
        $y_wire_bot - [r metal_space] - [r m1_endcap])}]
    lappend shapes [rect pdc $rail_cut $rail_p_cut_bot [expr {$rail_cut + $cut}] $p_cut_top]
    lappend shapes [rect ndc $rail_cut $n_cut_bot [expr {$rail_cut + $cut}] $rail_n_cut_top]

    # gate contacts of the inputs, pads facing left
    set pad_enclosure [r diff_cut]
    set in_cut_bot $gate_cut_bot
    set in_cut_top [expr {$in_cut_bot + $cut}]
    foreach x [list $gate_a $gate_b] {
        set cut_right [expr {$x + $lmin - $pad_enclosure}]
        lappend shapes [rect poly [expr {$cut_right - $cut - $pad_enclosure}] \
            [expr {$in_cut_bot - $pad_enclosure}] [expr {$x + $lmin}] \
            [expr {$in_cut_top + $pad_enclosure}]]
        lappend shapes [rect pc [expr {$cut_right - $cut}] $in_cut_bot $cut_right $in_cut_top]
    }

    # output gate contact, pad facing left, on the Y wire
    set out_cut_right [expr {$gate_out + $lmin - $pad_enclosure}]
    lappend shapes [rect poly [expr {$out_cut_right - $cut - $pad_enclosure}] \
        [expr {$gate_cut_bot - $pad_enclosure}] [expr {$gate_out + $lmin}] \
        [expr {$gate_cut_bot + $cut + $pad_enclosure}]]
    lappend shapes [rect pc [expr {$out_cut_right - $cut}] $gate_cut_bot $out_cut_right \
        [expr {$gate_cut_bot + $cut}]]

    # keeper gate contact, on the Z wire
    if {$fingers == 1} {
        set keeper_mid [expr {($keeper + $keeper_end) / 2.0}]
        set k_cut_left [expr {$keeper_mid - $cut / 2.0}]
    }
    lappend shapes [rect pc $k_cut_left $z_cut_bot [expr {$k_cut_left + $cut}] \
        [expr {$z_cut_bot + $cut}]]

    # supply stubs; metal ends 0.05 past each cut along the stub (M1.c1)
    set cap [r m1_endcap]
    set rail [dict get $skelc::template::row rail_half_height]
    set height [dict get $skelc::template::row row_height]
    lappend shapes [rect metal1 $rail_cut_left $rail [expr {$rail_cut_left + $cut}] \
        [expr {$n_in_cut_top + $cap}]]
    lappend shapes [rect metal1 $rail_cut $rail [expr {$rail_cut + $cut}] \
        [expr {$rail_n_cut_top + $cap}]]
    lappend shapes [rect metal1 $rail_cut_left [expr {$p_in_cut_bot - $cap}] \
        [expr {$rail_cut_left + $cut}] [expr {$height - $rail}]]
    lappend shapes [rect metal1 $rail_cut [expr {$rail_p_cut_bot - $cap}] \
        [expr {$rail_cut + $cut}] [expr {$height - $rail}]]
    if {$fingers == 2} {
        lappend shapes [rect metal1 $vdd_cut [expr {$p_k_cut_bot - $cap}] \
            [expr {$vdd_cut + $cut}] [expr {$height - $rail}]]
    }

    # Y: drains of both stacks and the keeper, to the output gate
    lappend shapes [rect metal1 $y_cut [expr {$n_cut_bot - $cap}] [expr {$y_cut + $cut}] \
        [expr {$p_cut_top + $cap}]]
    lappend shapes [rect metal1 $y_cut $y_wire_bot $out_cut_right $y_wire_top]
    if {$fingers == 2} {
        lappend shapes [rect metal1 $drop_cut $y_wire_bot [expr {$drop_cut + $cut}] \
            [expr {$p_cut_top + $cap}]]
    }

    # Z: output drains, to the keeper gate
    set z_right [expr {$z_cut + $cut + 0.14}]
    lappend shapes [rect metal1 $z_cut [expr {$n_cut_bot - $cap}] $z_right \
        [expr {$p_cut_top + $cap}]]
    lappend shapes [rect metal1 [expr {$k_cut_left - $cap}] $z_cut_bot $z_cut \
        [expr {$z_cut_bot + $cut}]]

    # input pins, widened to the left
    set pin_bot [expr {$in_cut_bot - 0.05}]
    set pin_top [expr {$p_in_cut_bot - $cap - [r metal_space]}]
    set a_cut_right [expr {$gate_a + $lmin - $pad_enclosure}]
    set b_cut_right [expr {$gate_b + $lmin - $pad_enclosure}]
    set a_pin [list [expr {$rail_cut_left - 0.02}] $pin_bot $a_cut_right $pin_top]
    set b_pin [list [expr {$a_cut_right + [r metal_space] + 0.02}] $pin_bot $b_cut_right $pin_top]
    lappend shapes [rect metal1 {*}$a_pin]
    lappend shapes [rect metal1 {*}$b_pin]

    set labels [list \
        [list A {*}$a_pin] \
        [list B {*}$b_pin] \
        [list Z $z_cut [expr {$n_cut_bot + 0.4}] $z_right [expr {$p_cut_top - 0.4}]] \
    ]
    return [dict create width $width shapes $shapes labels $labels]
}

# ----------------------------------------------------------------------
# c2cv: input stacks, gated keeper, output inverter in one diffusion row
# ----------------------------------------------------------------------
# Columns from the left, the same in both rows:
#   Z | output gate | rail | KB | pk | K | Y | B | p1 | A | rail | KA | pk
# The two pk nodes are joined over the PMOS row as far as p1 and in the
# gap between the rows from there on, so the strap clears the Y contact
# and the rail contact beside A. The nk strap mirrors it under the NMOS
# row. The keeper gate is cut in the gap, B reaches KB through the
# opening under the Y wire, and Z reaches the two halves of the keeper
# gate with one wire above Y and one below.

# contact to gate: Cnt.f, or 0.14 where the diffusion steps down to a
# narrower gate, because the gate keeps 0.07 from the step
proc skelc::place::side_gap {gate node} {
    foreach width $gate height $node {
        if {$width < $height - 1e-9} {
            return [expr {[r diff_cut] + [r jog]}]
        }
    }
    r cut_gate
}

# smallest right edge past LEFT that holds a Via1 landing on every pitch
proc skelc::place::landing_right {left} {
    variable track_pitches
    set half [expr {[r via_landing] / 2.0}]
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
    set lmin 0.13
    set cut [r cut]
    set enclose [r diff_cut]
    set space [r metal_space]
    set cap [r m1_endcap]
    set poly_end [r poly_endcap]
    set row $skelc::template::row
    set height [dict get $row row_height]
    set rail [dict get $row rail_half_height]
    set shapes {}

    # sizes
    set widths [list input_p $input_p input_n $input_n keeper_p $keeper_p_w \
        keeper_n $keeper_n_w output_p $output_p output_n $output_n]
    foreach {name value} $widths {
        if {$value < 0.15 - 1e-9} {
            error "skelc: c2cv $name width $value is below the 0.15 um Activ minimum"
        }
    }
    foreach {name value} [list keeper_p $keeper_p_l keeper_n $keeper_n_l] {
        if {$value < $lmin - 1e-9} {
            error "skelc: c2cv $name length $value is below the $lmin um minimum"
        }
    }
    set keeper_l [expr {max($keeper_p_l, $keeper_n_l)}]
    set out  [list $output_p $output_n]
    set keep [list $keeper_p_w $keeper_n_w]
    set in   [list $input_p $input_n]

    # contact regions, {PMOS NMOS} high: one cut, or the widest gate beside
    set contact [expr {$cut + 2 * $enclose}]
    foreach {node gates} [list z {out} rail_r {out keep} pk {keep} y {keep in} rail_l {in keep}] {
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

    # tracks beside the rails: pk over the PMOS row, nk under the NMOS
    # row; M1.e asks 0.22 from a rail over this run
    set over_top [expr {$height - $rail - [r metal_wide]}]
    set over_bot [expr {$over_top - $cut}]
    set under_bot [expr {$rail + [r metal_wide]}]
    set under_top [expr {$under_bot + $cut}]

    # rows as close to the gap as the widest devices allow
    set y_p_top [expr {$over_bot - $space - $cap}]
    set y_n_bot [expr {$under_top + $space + $cap}]
    set p_top [snap [expr {max($y_p_top + $enclose, [skelc::template::value pdiff_bottom_min] + $tallest_p)}]]
    set n_bot [snap [expr {min($y_n_bot - $enclose, [skelc::template::value ndiff_top_max] - $tallest_n)}]]
    # pSD.i and pSD.j count from the implant edges of the ties
    if {$p_top > [dict get $row psd_pmos_top] - [skelc::template::value pfet_to_ntap] + 1e-9} {
        error "skelc: c2cv $widest_p [dict get $widths $widest_p] does not fit between the well edge and the well tie"
    }
    if {$n_bot < [dict get $row psd_tie_half_height] + [skelc::template::value nfet_to_ptap] - 1e-9} {
        error "skelc: c2cv $widest_n [dict get $widths $widest_n] does not fit between the well edge and the substrate tie"
    }
    lassign $region(y) y_region_p y_region_n
    set y_p_bot [expr {$p_top - $y_region_p + $enclose}]
    set y_n_top [expr {$n_bot + $y_region_n - $enclose}]
    if {$y_p_top - $y_p_bot < $cut - 1e-9} {
        set need [snap [expr {$p_top - $y_p_top + $cut + $enclose}]]
        error "skelc: c2cv input_p $input_p is too narrow for the Y contact under the pk track, which needs $need um"
    }
    if {$y_n_top - $y_n_bot < $cut - 1e-9} {
        set need [snap [expr {$y_n_bot + $cut + $enclose - $n_bot}]]
        error "skelc: c2cv input_n $input_n is too narrow for the Y contact over the nk track, which needs $need um"
    }

    # rail contacts beside A, one cut each, with the straps past them
    set rail_p_top [expr {$p_top - $enclose}]
    set rail_p_bot [expr {$rail_p_top - $cut}]
    set rail_n_bot [expr {$n_bot + $enclose}]
    set rail_n_top [expr {$rail_n_bot + $cut}]
    set pk_top [expr {$rail_p_bot - $cap - $space}]
    set pk_bot [expr {$pk_top - $cut}]
    set nk_bot [expr {$rail_n_top + $cap + $space}]
    set nk_top [expr {$nk_bot + $cut}]
    # pins no taller than 1 um, so that M1.e stays at 0.18 beside Y
    set pin_top [expr {$pk_bot - [r metal_wide]}]
    set pin_bot [expr {max($nk_top + [r metal_wide], $pin_top - 1.0)}]

    # gap at the output gate: Z low, Y, B poly, Z high
    set out_p_bot [expr {$p_top - max([lindex $region(z) 0], [lindex $region(rail_r) 0])}]
    set out_n_top [expr {$n_bot + max([lindex $region(z) 1], [lindex $region(rail_r) 1])}]
    set o_cut_top [expr {$out_p_bot - [r pcut_diff]}]
    set o_cut_bot [expr {$o_cut_top - $cut}]
    if {$o_cut_bot < $out_n_top + [r pcut_diff] - 1e-9} {
        error "skelc: c2cv output_p $output_p and output_n $output_n leave no room for the output gate contact"
    }
    set z_low_top [expr {$o_cut_bot - $space}]
    set z_low_bot [expr {$z_low_top - $cut}]
    set jog_bot [expr {$z_low_top + $enclose + [r poly_space]}]
    set jog_top [expr {$jog_bot + $lmin}]
    set z_up_bot [expr {$jog_top + [r poly_space] + $enclose}]
    set z_up_top [expr {$z_up_bot + $cut}]
    set in_cut_bot [snap [expr {$jog_bot + ($lmin - $cut) / 2.0}]]
    set in_cut_top [expr {$in_cut_bot + $cut}]

    # gate contacts keep Cnt.e to the diffusion above and below
    set clear [r pcut_diff]
    if {$p_top - [lindex $region(pk) 0] < $z_up_top + $clear - 1e-9} {
        error "skelc: c2cv keeper_p width $keeper_p_w leaves no room for the keeper gate contact"
    }
    if {$n_bot + [lindex $region(pk) 1] > $z_low_bot - $clear + 1e-9} {
        error "skelc: c2cv keeper_n width $keeper_n_w leaves no room for the keeper gate contact"
    }
    set inputs_p [expr {max([lindex $region(y) 0], [lindex $region(rail_l) 0], [lindex $region(pk) 0])}]
    set inputs_n [expr {max([lindex $region(y) 1], [lindex $region(rail_l) 1], [lindex $region(pk) 1])}]
    if {$p_top - $inputs_p < $in_cut_top + $clear - 1e-9} {
        error "skelc: c2cv input_p $input_p leaves no room for the A and B gate contacts"
    }
    if {$n_bot + $inputs_n > $in_cut_bot - $clear + 1e-9} {
        error "skelc: c2cv input_n $input_n leaves no room for the A and B gate contacts"
    }
    if {$in_cut_bot - $cap < $pin_bot - 1e-9 || $in_cut_top + $cap > $pin_top + 1e-9} {
        error "skelc: c2cv input pins have no room between the pk and nk straps"
    }

    # rail contacts beside the output gate, clear of the Z wires
    set rail_r_p_bot [expr {max($z_up_top + $space + $cap, $p_top - [lindex $region(rail_r) 0] + $enclose)}]
    set rail_r_n_top [expr {min($z_low_bot - $space - $cap, $n_bot + [lindex $region(rail_r) 1] - $enclose)}]
    if {$rail_p_top - $rail_r_p_bot < $cut - 1e-9 || $rail_r_n_top - $rail_n_bot < $cut - 1e-9} {
        error "skelc: c2cv output devices leave no room for the rail contacts beside the output gate"
    }

    # columns
    set diff_left [r diff_edge]
    set z_cut [expr {$diff_left + $enclose}]
    set out_gate [expr {$z_cut + $cut + [side_gap $out $region(z)]}]
    set o_cut [expr {$out_gate + $lmin}]
    # the Z pin reaches a Via1 landing on the first track of each pitch
    set z_pin_right [landing_right $z_cut]
    set rail_r_cut [expr {max($out_gate + $lmin + [side_gap $out $region(rail_r)], $z_pin_right + $space)}]
    set kb_gate [expr {max($rail_r_cut + $cut + [side_gap $keep $region(rail_r)], \
        $o_cut + $cut + $enclose + [r poly_space])}]
    set pk_cut [expr {$kb_gate + $keeper_l + [side_gap $keep $region(pk)]}]
    set k_gate [expr {$pk_cut + $cut + [side_gap $keep $region(pk)]}]
    # the keeper gate contacts sit left of Y, and the Z wires end 0.05 past them
    set y_cut [expr {max($k_gate + $keeper_l + [side_gap $keep $region(y)], \
        $kb_gate + $keeper_l + [r poly_space] + 2 * $enclose + $cut + $cap + $space)}]
    set k_cut [expr {$y_cut - $space - $cap - $cut}]
    # the B contact faces left and stays clear of the Y wire
    set b_gate [expr {max($y_cut + $cut + [side_gap $in $region(y)], \
        $y_cut + 2 * $cut + $space + $enclose - $lmin)}]
    set b_cut [expr {$b_gate + $lmin - $enclose - $cut}]
    set a_gate [expr {$b_gate + $lmin + [r poly_space]}]
    set rail_l_cut [expr {$a_gate + $lmin + [side_gap $in $region(rail_l)]}]
    set ka_gate [expr {$rail_l_cut + $cut + [side_gap $keep $region(rail_l)]}]
    set a_cut [expr {$ka_gate + $keeper_l - $enclose - $cut}]
    set pk_end_cut [expr {$ka_gate + $keeper_l + [side_gap $keep $region(pk)]}]
    set diff_right [expr {$pk_end_cut + $cut + $enclose}]
    set width [cell_width $diff_right diff_edge]
    set rise [expr {$rail_l_cut - $space - $cut}]

    # diffusion: contact regions, then each gate between their centres
    foreach {node x} [list z $z_cut rail_r $rail_r_cut pk $pk_cut y $y_cut \
            rail_l $rail_l_cut pk $pk_end_cut] {
        lassign $region($node) hp hn
        set x1 [expr {$x - $enclose}]
        set x2 [expr {$x + $cut + $enclose}]
        lappend shapes [rect pdiff $x1 [expr {$p_top - $hp}] $x2 $p_top]
        lappend shapes [rect ndiff $x1 $n_bot $x2 [expr {$n_bot + $hn}]]
    }
    foreach {from to gate} [list $z_cut $rail_r_cut $out $rail_r_cut $pk_cut $keep \
            $pk_cut $y_cut $keep $y_cut $rail_l_cut $in $rail_l_cut $pk_end_cut $keep] {
        lassign $gate wp wn
        set x1 [expr {$from + $cut / 2.0}]
        set x2 [expr {$to + $cut / 2.0}]
        lappend shapes [rect pdiff $x1 [expr {$p_top - $wp}] $x2 $p_top]
        lappend shapes [rect ndiff $x1 $n_bot $x2 [expr {$n_bot + $wn}]]
    }

    # gates through both rows
    set poly_bot [expr {$n_bot - $poly_end}]
    set poly_top [expr {$p_top + $poly_end}]
    foreach x [list $out_gate $b_gate $a_gate] {
        lappend shapes [rect poly $x $poly_bot [expr {$x + $lmin}] $poly_top]
    }

    # keeper gates, each row's gate centred in its column
    set shift_p [expr {($keeper_l - $keeper_p_l) / 2.0}]
    set shift_n [expr {($keeper_l - $keeper_n_l) / 2.0}]
    set in_pad_bot [expr {$in_cut_bot - $enclose}]
    set in_pad_top [expr {$in_cut_top + $enclose}]
    foreach {x join_p join_n} [list \
            $kb_gate $jog_bot $jog_top \
            $ka_gate $in_pad_bot $in_pad_top \
            $k_gate [expr {$z_up_bot - $enclose}] [expr {$z_low_top + $enclose}]] {
        set xp [expr {$x + $shift_p}]
        set xn [expr {$x + $shift_n}]
        lappend shapes [rect poly $xp $join_p [expr {$xp + $keeper_p_l}] $poly_top]
        lappend shapes [rect poly $xn $poly_bot [expr {$xn + $keeper_n_l}] $join_n]
    }

    # gate contacts: Y on the output gate, Z on both keeper halves
    lappend shapes [rect poly [expr {$o_cut - $enclose}] [expr {$o_cut_bot - $enclose}] \
        [expr {$o_cut + $cut + $enclose}] [expr {$o_cut_top + $enclose}]]
    lappend shapes [rect pc $o_cut $o_cut_bot [expr {$o_cut + $cut}] $o_cut_top]
    foreach {bot top} [list $z_up_bot $z_up_top $z_low_bot $z_low_top] {
        lappend shapes [rect poly [expr {$k_cut - $enclose}] [expr {$bot - $enclose}] \
            [expr {$k_cut + $cut + $enclose}] [expr {$top + $enclose}]]
        lappend shapes [rect pc $k_cut $bot [expr {$k_cut + $cut}] $top]
    }

    # B: contact beside Y, and the poly under Y to KB
    lappend shapes [rect poly [expr {$b_cut - $enclose}] $in_pad_bot [expr {$b_gate + $lmin}] $in_pad_top]
    lappend shapes [rect pc $b_cut $in_cut_bot [expr {$b_cut + $cut}] $in_cut_top]
    lappend shapes [rect poly $kb_gate $jog_bot [expr {$b_gate + $lmin}] $jog_top]

    # A: poly from the A gate to KA, contact on KA
    lappend shapes [rect poly $a_gate $in_pad_bot [expr {$ka_gate + $keeper_l}] $in_pad_top]
    lappend shapes [rect pc $a_cut $in_cut_bot [expr {$a_cut + $cut}] $in_cut_top]

    # diffusion contacts
    lassign $region(z) z_high_p z_high_n
    lappend shapes [rect pdc $z_cut [expr {$p_top - $z_high_p + $enclose}] [expr {$z_cut + $cut}] $rail_p_top]
    lappend shapes [rect ndc $z_cut $rail_n_bot [expr {$z_cut + $cut}] [expr {$n_bot + $z_high_n - $enclose}]]
    lappend shapes [rect pdc $rail_r_cut $rail_r_p_bot [expr {$rail_r_cut + $cut}] $rail_p_top]
    lappend shapes [rect ndc $rail_r_cut $rail_n_bot [expr {$rail_r_cut + $cut}] $rail_r_n_top]
    foreach x [list $pk_cut $rail_l_cut $pk_end_cut] {
        lappend shapes [rect pdc $x $rail_p_bot [expr {$x + $cut}] $rail_p_top]
        lappend shapes [rect ndc $x $rail_n_bot [expr {$x + $cut}] $rail_n_top]
    }
    lappend shapes [rect pdc $y_cut $y_p_bot [expr {$y_cut + $cut}] $y_p_top]
    lappend shapes [rect ndc $y_cut $y_n_bot [expr {$y_cut + $cut}] $y_n_top]

    # supply stubs; metal ends 0.05 past each cut along the stub (M1.c1)
    set rail_in [expr {$height - $rail}]
    lappend shapes [rect metal1 $rail_r_cut [expr {$rail_r_p_bot - $cap}] [expr {$rail_r_cut + $cut}] $rail_in]
    lappend shapes [rect metal1 $rail_r_cut $rail [expr {$rail_r_cut + $cut}] [expr {$rail_r_n_top + $cap}]]
    lappend shapes [rect metal1 $rail_l_cut [expr {$rail_p_bot - $cap}] [expr {$rail_l_cut + $cut}] $rail_in]
    lappend shapes [rect metal1 $rail_l_cut $rail [expr {$rail_l_cut + $cut}] [expr {$rail_n_top + $cap}]]

    # pk: over the PMOS row to p1, then down and on in the gap
    lappend shapes [rect metal1 $pk_cut [expr {$rail_p_bot - $cap}] [expr {$pk_cut + $cut}] $over_top]
    lappend shapes [rect metal1 $pk_cut $over_bot [expr {$rise + $cut}] $over_top]
    lappend shapes [rect metal1 $rise $pk_bot [expr {$rise + $cut}] $over_top]
    lappend shapes [rect metal1 $rise $pk_bot [expr {$pk_end_cut + $cut}] $pk_top]
    lappend shapes [rect metal1 $pk_end_cut $pk_bot [expr {$pk_end_cut + $cut}] [expr {$rail_p_top + $cap}]]

    # nk: the mirror image under the NMOS row
    lappend shapes [rect metal1 $pk_cut $under_bot [expr {$pk_cut + $cut}] [expr {$rail_n_top + $cap}]]
    lappend shapes [rect metal1 $pk_cut $under_bot [expr {$rise + $cut}] $under_top]
    lappend shapes [rect metal1 $rise $under_bot [expr {$rise + $cut}] $nk_top]
    lappend shapes [rect metal1 $rise $nk_bot [expr {$pk_end_cut + $cut}] $nk_top]
    lappend shapes [rect metal1 $pk_end_cut [expr {$rail_n_bot - $cap}] [expr {$pk_end_cut + $cut}] $nk_top]

    # Y: drains of both rows, to the output gate
    lappend shapes [rect metal1 $y_cut [expr {$y_n_bot - $cap}] [expr {$y_cut + $cut}] [expr {$y_p_top + $cap}]]
    lappend shapes [rect metal1 [expr {$o_cut - $cap}] $o_cut_bot [expr {$y_cut + $cut}] $o_cut_top]

    # Z: output drains, widened beside the output gate, and both keeper wires
    set z_top [expr {$rail_p_top + $cap}]
    set z_bot [expr {$rail_n_bot - $cap}]
    set wire_end [expr {$k_cut + $cut + $cap}]
    lappend shapes [rect metal1 $z_cut $z_bot [expr {$z_cut + $cut}] $z_top]
    lappend shapes [rect metal1 $z_cut [expr {$o_cut_top + $space}] $z_pin_right $z_top]
    lappend shapes [rect metal1 $z_cut $z_bot $z_pin_right [expr {$o_cut_bot - $space}]]
    lappend shapes [rect metal1 $z_cut $z_up_bot $wire_end $z_up_top]
    lappend shapes [rect metal1 $z_cut $z_low_bot $wire_end $z_low_top]

    # input pins between the straps; B widened towards A for track landings
    set b_pin_left [expr {$y_cut + $cut + $space}]
    set b_pin_right [expr {max($b_cut + $cut, min([landing_right $b_pin_left], $a_cut - $space))}]
    set a_pin_left [expr {$b_pin_right + $space}]
    set a_pin_right [expr {$pk_end_cut + $cut}]
    set a_pin [list $a_pin_left $pin_bot $a_pin_right $pin_top]
    set b_pin [list $b_pin_left $pin_bot $b_pin_right $pin_top]
    lappend shapes [rect metal1 {*}$a_pin]
    lappend shapes [rect metal1 {*}$b_pin]

    set labels [list \
        [list A {*}$a_pin] \
        [list B {*}$b_pin] \
        [list Z $z_cut [expr {$o_cut_top + $space}] $z_pin_right $z_top] \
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
