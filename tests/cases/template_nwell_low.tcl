# ======================================================================
# DELIBERATELY WRONG COPY of skelc/template.tcl, for tests/template.test.
# nwell_bottom is 1.55, below the lowest NWell bottom edge in the kit
# (1.595, sg13g2_dlhq_1); tests/kit_template.py must fail it.
# Do not use it for anything else; the real template is skelc/template.tcl.
# ======================================================================
# ----------------------------------------------------------------------
# template.tcl    row template of the sg13g2_stdcell CoreSite
# ----------------------------------------------------------------------
# Values in um, read from the kit's sg13g2_inv_1, sg13g2_nand2_1,
# sg13g2_a21oi_1 and sg13g2_dlhrq_1 layouts.

namespace eval skelc::template {
    variable row [dict create \
        site_width          0.48 \
        row_height          3.78 \
        rail_half_height    0.22 \
        tie_half_height     0.15 \
        tie_cut             0.16 \
        tie_cut_first_x     0.24 \
        tie_cut_pitch       0.48 \
        nwell_bottom        1.55 \
        nwell_top           4.17 \
        nwell_side          0.24 \
        psd_pmos_bottom     1.76 \
        psd_pmos_top        3.60 \
        psd_tie_half_height 0.18 \
        psd_side            0.07 \
        boundary_layer      {189 4} \
    ]

    # vertical limits for devices drawn in the row
    variable device [dict create \
        ndiff_top_max       1.44 \
        pdiff_bottom_min    2.06 \
        rail_clearance      0.18 \
        pfet_to_ntap        0.30 \
        nfet_to_ptap        0.30 \
    ]
}

proc skelc::template::value {name} {
    variable row
    variable device
    if {[dict exists $row $name]} {
        return [dict get $row $name]
    }
    if {[dict exists $device $name]} {
        return [dict get $device $name]
    }
    error "skelc: template has no value '$name'"
}

package provide skelc::template 0.1
