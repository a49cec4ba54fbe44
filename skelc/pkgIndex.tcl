# ----------------------------------------------------------------------
# pkgIndex.tcl    package index of skelc
# ----------------------------------------------------------------------

package ifneeded skelc 0.1 [list apply {{dir} {
    foreach file {template circuits netlist place spice threshold hold slope charac leakage trend compare liberty verilog lef skelc} {
        source [file join $dir $file.tcl]
    }
    if {[info commands ::box] ne "" || [info commands ::magic::box] ne ""} {
        source [file join $dir draw.tcl]
    }
}} $dir]
