# ----------------------------------------------------------------------
# draw.tcl    paints a placed layout into Magic
# ----------------------------------------------------------------------

namespace eval skelc::draw {}

# ----------------------------------------------------------------------
# implant subcell in GDS
# ----------------------------------------------------------------------
# Magic derives pSD from pdiff only, so the full-width strips go into a
# read-only GDS subcell that Magic keeps as drawn.
proc skelc::draw::gds_record {type data} {
    binary format Sa* [expr {[string length $data] + 4}] $type$data
}

proc skelc::draw::gds_string {type text} {
    if {[string length $text] % 2} {
        append text \0
    }
    gds_record [binary format H4 $type] $text
}

proc skelc::draw::implant_gds {path cell rects} {
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set stream ""
    append stream [gds_record [binary format H4 0002] [binary format S 600]]
    append stream [gds_record [binary format H4 0102] $stamp]
    append stream [gds_string 0206 skelc]
    # 1e-3 um per unit, 1e-9 m per unit, as GDS eight-byte reals
    append stream [gds_record [binary format H4 0305] [binary format H32 3E4189374BC6A7EF3944B82FA09B5A53]]
    append stream [gds_record [binary format H4 0502] $stamp]
    append stream [gds_string 0606 $cell]
    foreach item $rects {
        lassign $item layer datatype x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append stream [gds_record [binary format H4 0800] ""]
        append stream [gds_record [binary format H4 0D02] [binary format S $layer]]
        append stream [gds_record [binary format H4 0E02] [binary format S $datatype]]
        append stream [gds_record [binary format H4 1003] [binary format I* $points]]
        append stream [gds_record [binary format H4 1100] ""]
    }
    append stream [gds_record [binary format H4 0700] ""]
    append stream [gds_record [binary format H4 0400] ""]
    set channel [open $path wb]
    puts -nonewline $channel $stream
    close $channel
}

# ----------------------------------------------------------------------
# paint one cell
# ----------------------------------------------------------------------
proc skelc::draw::um {value} {
    return "${value}um"
}

proc skelc::draw::paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc skelc::draw::cell {cell layout folder} {
    set width [dict get $layout width]
    set height [dict get $skelc::template::row row_height]
    set implant_cell ${cell}_psd
    set implants {}
    foreach shape [dict get $layout shapes] {
        if {[lindex $shape 0] eq "psd_strip"} {
            lappend implants [list 14 0 {*}[lrange $shape 1 end]]
        }
    }

    # a stale .mag keeps its subcells through erase, so start clean
    foreach old [list $cell.mag $implant_cell.mag $implant_cell.gds] {
        file delete -force [file join $folder $old]
    }
    set here [pwd]
    cd $folder
    try {
        implant_gds $implant_cell.gds $implant_cell $implants
        gds readonly true
        gds rescale false
        gds read $implant_cell.gds

        load $cell -silent
        select top cell
        erase *
        foreach shape [dict get $layout shapes] {
            lassign $shape layer x1 y1 x2 y2
            if {$layer eq "psd_strip"} {
                continue
            }
            paint_box $layer $x1 $y1 $x2 $y2
        }

        box values 0 0 0 0
        getcell $implant_cell child 0 0 parent 0 0

        set index 0
        foreach label [dict get $layout labels] {
            lassign $label name x1 y1 x2 y2
            incr index
            box values [um $x1] [um $y1] [um $x2] [um $y2]
            label $name c metal1
            select area label
            port make $index
            switch -- $name {
                VDD     { port class bidirectional; port use power; port shape abutment }
                VSS     { port class bidirectional; port use ground; port shape abutment }
                Z       { port class output; port use signal }
                default { port class input; port use signal }
            }
        }

        property FIXED_BBOX "0 0 $width $height"
        property LEFclass CORE
        property LEFsite CoreSite
        property LEFsymmetry "X Y"
        select clear
        save $cell
        writeall force $implant_cell
    } finally {
        cd $here
    }
    return [file join $folder $cell.mag]
}

package provide skelc::draw 0.1
