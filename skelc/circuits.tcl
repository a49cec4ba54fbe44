# ----------------------------------------------------------------------
# circuits.tcl    circuit table of every C-element function
# ----------------------------------------------------------------------
# Each function lists its devices as {name type drain gate source size},
# where size names an entry of the drive's sizes, a width or a width and
# a length in um. The role of a device is the first word of its size.
# Bulks go to VDD for PMOS and VSS for NMOS.

namespace eval skelc::circuits {
    variable functions [dict create]

    # every function of the library (architecture section 2.1), where a
    # cell is built once its function has sizes for its drive
    variable planned {c2wf c2cv c2asp c2wfr c3wf c2asn c2wfs}
}

# ----------------------------------------------------------------------
# c2wf: symmetric Weak-Feedback
# ----------------------------------------------------------------------
# The input stacks are as wide as the rows allow, so that both edges
# are as fast as those of the C-element of kit cells (README section
# 2.3), and the keepers are sized by the keeper sweep (keeper sweep
# document, section 3). The keeper PMOS has the minimum length, because
# its gate loads Z, and it sits in a column of its own with its gate
# joined to those of the keeper NMOS by a strap in the gap. The keeper
# NMOS is two minimum-length devices in series, because a long NMOS
# leaks more in this kit. The output stage has the sizes of the kit's
# sg13g2_inv_1.
dict set skelc::circuits::functions c2wf {
    inputs  {A B}
    output  Z
    devices {
        MPA   pmos  p1  A  VDD  input_p
        MPB   pmos  Y   B  p1   input_p
        MNB   nmos  Y   B  n1   input_n
        MNA   nmos  n1  A  VSS  input_n
        MPK   pmos  Y   Z  VDD  keeper_p
        MNK1  nmos  Y   Z  nk   keeper_n
        MNK2  nmos  nk  Z  VSS  keeper_n
        MPO   pmos  Z   Y  VDD  output_p
        MNO   nmos  Z   Y  VSS  output_n
    }
    sizes {
        1 {
            input_p   1.12
            input_n   0.94
            keeper_p  {0.28 0.15}
            keeper_n  {0.31 0.13}
            output_p  1.12
            output_n  0.74
        }
    }
    placement {
        1 {
            pmos   {VDD  MPA  p1  MPB  Y  MPK   VDD  -     VDD  MPO  Z}
            nmos   {VSS  MNA  n1  MNB  Y  MNK1  nk   MNK2  VSS  MNO  Z}
            metal  {
                A  1.66   2   2
                B  1.66   4   4
                Y  1.66   5  10
                Z  2.05   6  11
            }
            poly   {
                Z  1.86   6   8
            }
            stretch {5 0.15}
        }
    }
}

# ----------------------------------------------------------------------
# c2wf_2: c2wf with the output stage of sg13g2_inv_2
# ----------------------------------------------------------------------
# The output stage is two fingers on either side of Z, their gates
# joined by a strap in the gap. The input stacks already fill the rows,
# so drive 2 narrows the keeper NMOS from 0.31 to 0.22 um instead, which
# lets Z fall at twice the load as fast as drive 1's at one load. The
# keeper sweep has not been run on drive 2.
dict set skelc::circuits::functions c2wf sizes 2 {
    input_p   1.12
    input_n   0.94
    keeper_p  {0.28 0.15}
    keeper_n  {0.22 0.13}
    output_p  2.24
    output_n  1.48
}
dict set skelc::circuits::functions c2wf placement 2 {
    pmos   {VDD  MPA  p1  MPB  Y  MPK   VDD  -     VDD  MPO  Z  MPO  VDD}
    nmos   {VSS  MNA  n1  MNB  Y  MNK1  nk   MNK2  VSS  MNO  Z  MNO  VSS}
    metal  {
        A  1.66   2   2
        B  1.66   4   4
        Y  1.66   5  10
        Z  2.05   6  11
    }
    poly   {
        Z  1.86   6   8
        Y  1.66  10  12
    }
    stretch {5 0.15}
}

# ----------------------------------------------------------------------
# c2cv: symmetric conventional
# ----------------------------------------------------------------------
# The conventional keeper is gated by the input being measured, so the
# gap grows slowly with keeper width. Lengthening the NMOS keeper, whose
# threshold falls with length in this kit, widens it far more. The sweep
# rule asks for a still longer NMOS keeper (k below 1 in the keeper
# sweep document, section 3), and the table keeps this one because a
# long NMOS leaks more. The keeper PMOS is the widest that one finger
# holds with room for its gate contact. The output stage has the sizes
# of the kit's sg13g2_inv_1.
dict set skelc::circuits::functions c2cv {
    inputs  {A B}
    output  Z
    devices {
        MPA   pmos  p1  A  VDD  input_p
        MPB   pmos  Y   B  p1   input_p
        MNB   nmos  Y   B  n1   input_n
        MNA   nmos  n1  A  VSS  input_n
        MPK   pmos  Y   Z  pk   keeper_p
        MPKA  pmos  pk  A  VDD  keeper_p
        MPKB  pmos  pk  B  VDD  keeper_p
        MNK   nmos  Y   Z  nk   keeper_n
        MNKA  nmos  nk  A  VSS  keeper_n
        MNKB  nmos  nk  B  VSS  keeper_n
        MPO   pmos  Z   Y  VDD  output_p
        MNO   nmos  Z   Y  VSS  output_n
    }
    sizes {
        1 {
            input_p   0.46
            input_n   0.36
            keeper_p  {0.67 0.13}
            keeper_n  {0.58 0.26}
            output_p  1.12
            output_n  0.74
        }
    }
    placement {
        1 {
            pmos   {Z  MPO  VDD  MPKB  pk  MPK  Y  MPB  p1  MPA  VDD  MPKA  pk}
            nmos   {Z  MNO  VSS  MNKB  nk  MNK  Y  MNB  n1  MNA  VSS  MNKA  nk}
            nmos_bottom  0.70
            pmos_top     3.18
            metal  {
                Z   1.50    1   6
                Z   2.29    1   6
                Y   1.84    2   7
                B   1.895   8   8
                A   1.895  12  12
                pk  3.26    5  10
                pk  2.64   10  13
                nk  0.52    5  10
                nk  1.24   10  13
            }
            stretch {3 {0.075 0}  7 {0.07 0.17}  9 0.05}
            poly   {
                B   1.895   4   8
                A   1.895  10  12
            }
        }
    }
}

# ----------------------------------------------------------------------
# c2asp: positive asymmetry on B, Weak-Feedback
# ----------------------------------------------------------------------
# B has no PMOS, so it takes part in the rising output only. The
# keepers are sized by the keeper sweep (keeper sweep document, section
# 3) against the gap of A and against the 20 % to 80 % window of B's
# threshold. The one input PMOS pulls Y up harder than the stack of
# c2wf, so the NMOS keeper is wider than c2wf's. The keeper PMOS opposes
# B's rising edge, and with c2wf's keeper B switched at 87 % of VDD at
# sf, -40 C and 0.8 V, so it is made narrow and long. The gap hardly
# depends on it, so the sweep finds no lower bound for it on its grid
# and the window alone bounds it. The output stage has the sizes of the
# kit's sg13g2_inv_1.
dict set skelc::circuits::functions c2asp {
    inputs  {A B}
    output  Z
    devices {
        MPA   pmos  Y   A  VDD  input_p
        MNB   nmos  Y   B  n1   input_n
        MNA   nmos  n1  A  VSS  input_n
        MPK   pmos  Y   Z  VDD  keeper_p
        MNK1  nmos  Y   Z  nk   keeper_n
        MNK2  nmos  nk  Z  VSS  keeper_n
        MPO   pmos  Z   Y  VDD  output_p
        MNO   nmos  Z   Y  VSS  output_n
    }
    sizes {
        1 {
            input_p   0.84
            input_n   0.64
            keeper_p  {0.15 1.0}
            keeper_n  {0.30 0.13}
            output_p  1.12
            output_n  0.74
        }
    }
    placement {
        1 {
            pmos   {-    -    VDD  MPA  Y  MPK   .   .     VDD  MPO  Z}
            nmos   {VSS  MNA  n1   MNB  Y  MNK1  nk  MNK2  VSS  MNO  Z}
            metal  {
                A  1.94   2   4
                B  1.46   4   4
                Y  1.46   5  10
                Z  1.85   6  11
            }
        }
    }
}

# ----------------------------------------------------------------------
# c2wfr: symmetric Weak-Feedback with reset
# ----------------------------------------------------------------------
# RESET_B is active low and dominant. The reset PMOS pulls Y to VDD, and
# two series NMOS gated by RESET_B open the input stack and the keeper
# NMOS where they meet Y, so Z falls when RESET_B falls, and rises on
# its release only where A and B are 1. With the keeper NMOS opened, the
# reset PMOS fights no keeper, and the threshold of RESET_B is that of
# the reset PMOS against the two series NMOS, whatever the keeper. The
# reset PMOS is two fingers on either side of one VDD contact, and the
# series NMOS share Y. The input stack holds three NMOS in series, so
# its NMOS are wider than c2wf's, and the keepers are sized by the
# keeper sweep (keeper sweep document, section 3). The reset PMOS and
# the keeper's series NMOS are kept narrow because both leak in the
# held states, the PMOS from VDD into Y and the NMOS through its gate.
dict set skelc::circuits::functions c2wfr {
    inputs     {A B RESET_B}
    output     Z
    asserting  {RESET_B down}
    devices {
        MPA   pmos  p1  A        VDD  input_p
        MPB   pmos  Y   B        p1   input_p
        MPR   pmos  Y   RESET_B  VDD  reset_p
        MNR   nmos  Y   RESET_B  n2   reset_n
        MNB   nmos  n2  B        n1   input_n
        MNA   nmos  n1  A        VSS  input_n
        MPK   pmos  Y   Z        VDD  keeper_p
        MNRK  nmos  Y   RESET_B  nr   reset_k
        MNK1  nmos  nr  Z        nk   keeper_n
        MNK2  nmos  nk  Z        VSS  keeper_n
        MPO   pmos  Z   Y        VDD  output_p
        MNO   nmos  Z   Y        VSS  output_n
    }
    sizes {
        1 {
            input_p   0.84
            input_n   0.84
            reset_p   0.5
            reset_n   0.84
            reset_k   0.29
            keeper_p  {0.59 0.44}
            keeper_n  {0.29 0.13}
            output_p  1.12
            output_n  0.74
        }
    }
    placement {
        1 {
            pmos   {VDD  MPA  p1  MPB  Y   MPR  VDD  MPR   Y   MPK   .   .     VDD  MPO  Z}
            nmos   {VSS  MNA  n1  MNB  n2  MNR  Y    MNRK  nr  MNK1  nk  MNK2  VSS  MNO  Z}
            metal  {
                A        1.66   2   2
                B        1.66   4   4
                RESET_B  2.05   6   8
                Y        1.66   5  14
                Z        2.05  10  15
            }
            poly   {
                RESET_B  2.05   6   8
            }
        }
    }
}

proc skelc::circuits::known {function} {
    variable planned
    expr {$function in $planned}
}

# the cells that have a circuit, in table order
proc skelc::circuits::built_cells {} {
    variable functions
    set cells {}
    dict for {function info} $functions {
        foreach drive [dict keys [dict get $info sizes]] {
            lappend cells [cell_name $function $drive 1]
        }
    }
    return $cells
}

proc skelc::circuits::is_built {cell} {
    expr {$cell in [built_cells]}
}

proc skelc::circuits::info_of {function} {
    variable functions
    if {![known $function]} {
        error "skelc: unknown function '$function'"
    }
    if {![dict exists $functions $function]} {
        error "skelc: function '$function' has no circuit yet"
    }
    dict get $functions $function
}

proc skelc::circuits::sizes {function drive} {
    set info [info_of $function]
    if {![dict exists $info sizes $drive]} {
        error "skelc: function '$function' has no sizes for drive $drive"
    }
    dict get $info sizes $drive
}

proc skelc::circuits::placement {function drive} {
    set info [info_of $function]
    if {![dict exists $info placement $drive]} {
        error "skelc: function '$function' has no placement for drive $drive"
    }
    dict get $info placement $drive
}

# the asserting edge of each pin that has one, as a dict PIN DIRECTION
proc skelc::circuits::asserting {function} {
    set info [info_of $function]
    if {[dict exists $info asserting]} {
        return [dict get $info asserting]
    }
    return {}
}

proc skelc::circuits::cell_name {function drive stack} {
    # the l variant is the one that -stack 2 selects
    set variant [expr {$stack == 2 ? "l" : ""}]
    return "${function}${variant}_${drive}"
}

# ----------------------------------------------------------------------
# device list
# ----------------------------------------------------------------------
# rows of {name type drain gate source width length role}, in um
proc skelc::circuits::devices {function drive} {
    set info [info_of $function]
    set size [sizes $function $drive]
    set lmin 0.13
    set rows {}
    foreach {name type drain gate source key} [dict get $info devices] {
        if {![dict exists $size $key]} {
            error "skelc: device $name of '$function' has no size '$key' at drive $drive"
        }
        lassign [dict get $size $key] width length
        if {$length eq ""} {
            set length $lmin
        }
        set role [lindex [split $key _] 0]
        lappend rows [list $name $type $drain $gate $source $width $length $role]
    }
    return $rows
}

proc skelc::circuits::ports {function} {
    set info [info_of $function]
    concat [dict get $info inputs] [dict get $info output] VDD VSS
}

package provide skelc::circuits 0.1
