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
        m1_endcap     0.05 \
        diff_side     0.17 \
        jog           0.07 \
    ]
    variable nmos_bottom 0.50
    variable pmos_top    3.20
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

proc skelc::place::cell_width {right_edge} {
    set site [dict get $skelc::template::row site_width]
    set sites [expr {int(ceil(([snap $right_edge] + [r diff_side]) / $site - 1e-6))}]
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
    set rail_jog [expr {$keeper_end + [r jog]}]
    set rail_cut [expr {$rail_jog + [r diff_cut]}]
    set gate_out [expr {$rail_cut + $cut + [r cut_gate]}]
    set z_cut [expr {$gate_out + $lmin + [r cut_gate]}]
    set diff_right [expr {$z_cut + $cut + [r diff_cut]}]
    set width [cell_width $diff_right]

    # rows
    set n_in_top  [expr {$nmos_bottom + $input_n}]
    set n_k_top   [expr {$nmos_bottom + $keeper_n_w}]
    set n_out_top [expr {$nmos_bottom + $output_n}]
    set p_in_bot  [expr {$pmos_top - $input_p}]
    set p_k_bot   [expr {$pmos_top - $keeper_p_w}]
    set p_out_bot [expr {$pmos_top - $output_p}]

    # diffusion
    lappend shapes [rect ndiff $diff_left $nmos_bottom $y_jog $n_in_top]
    lappend shapes [rect ndiff $y_jog $nmos_bottom $rail_jog $n_k_top]
    lappend shapes [rect ndiff $rail_jog $nmos_bottom $diff_right $n_out_top]
    lappend shapes [rect pdiff $diff_left $p_in_bot $y_jog $pmos_top]
    lappend shapes [rect pdiff $y_jog $p_k_bot $rail_jog $pmos_top]
    lappend shapes [rect pdiff $rail_jog $p_out_bot $diff_right $pmos_top]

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

    # gap between the rows: Y wire low, Z wire high
    set pad_enclosure [r diff_cut]
    set gate_cut_bot [expr {max($n_in_top, $n_out_top) + [r pcut_diff]}]
    set y_wire_bot [expr {$gate_cut_bot - 0.05}]
    set y_wire_top [expr {$gate_cut_bot + $cut + 0.05}]
    set z_cut_bot [expr {$y_wire_top + [r metal_space]}]

    # the VDD contact beside the output gate stays clear of the Z wire
    set rail_p_cut_bot [expr {max($p_out_cut_bot, \
        $z_cut_bot + $cut + [r metal_space] + [r m1_endcap])}]
    # the VSS contact beside the output gate stays clear of the Y wire
    set rail_n_cut_top [expr {min($n_out_cut_top, \
        $y_wire_bot - [r metal_space] - [r m1_endcap])}]
    lappend shapes [rect pdc $rail_cut $rail_p_cut_bot [expr {$rail_cut + $cut}] $p_cut_top]
    lappend shapes [rect ndc $rail_cut $n_cut_bot [expr {$rail_cut + $cut}] $rail_n_cut_top]

    # gate contacts of the inputs, pads facing left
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
    set keeper_mid [expr {($keeper + $keeper_end) / 2.0}]
    set k_cut_left [expr {$keeper_mid - $cut / 2.0}]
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

    # Y: drains of both stacks and the keeper, to the output gate
    lappend shapes [rect metal1 $y_cut [expr {$n_cut_bot - $cap}] [expr {$y_cut + $cut}] \
        [expr {$p_cut_top + $cap}]]
    lappend shapes [rect metal1 $y_cut $y_wire_bot $out_cut_right $y_wire_top]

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

proc skelc::place::layout {function drive} {
    set size [skelc::circuits::sizes $function $drive]
    switch -- $function {
        c2wf    { set body [c2wf $size] }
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
