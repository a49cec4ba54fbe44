# ----------------------------------------------------------------------
# kit_cells.tcl    copy the kit cells a netlist uses for Icarus
# ----------------------------------------------------------------------
# Icarus cannot compile the kit's sg13g2_stdcell.v as shipped, because
# many of its specify blocks give an ifnone to an edge-sensitive path.
# Only the modules that the netlist instantiates are copied, with the
# kit's primitives they call, and a copied module that holds an ifnone
# is refused rather than edited. The netlist itself is read by
# netlist_cells.tcl.

proc fail {message} {
    puts stderr "kit_cells: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc uncommented {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text "" text
    return $text
}

if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/kit_cells.tcl NETLIST KIT_VERILOG_DIR OUTPUT"
}
lassign $argv netlist_path kit_dir output_path

set cells [slurp [file join $kit_dir sg13g2_stdcell.v]]
set udps  [slurp [file join $kit_dir sg13g2_udp.v]]

# ----------------------------------------------------------------------
# kit cells the netlist instantiates
# ----------------------------------------------------------------------
# The reader prints its own refusal on stderr.
set reader [file join [file dirname [file normalize [info script]]] netlist_cells.tcl]
if {[catch {exec [info nameofexecutable] $reader $netlist_path $kit_dir 2>@ stderr} used options]} {
    if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        exit 1
    }
    fail "cannot run $reader: $used"
}

# ----------------------------------------------------------------------
# module text and the primitives it calls
# ----------------------------------------------------------------------
set copied    {}
set primitives {}
foreach cell $used {
    if {![regexp -indices [format {\mmodule\s+%s\s*\(} $cell] $cells start]} {
        fail "$cell is not in the kit's Verilog models ([file join $kit_dir sg13g2_stdcell.v])"
    }
    set start [lindex $start 0]
    set end [string first "endmodule" $cells $start]
    set scale [string last "`timescale" $cells $start]
    if {$end < 0 || $scale < 0} {
        fail "$cell has no endmodule or no timescale in the kit's Verilog models"
    }
    set body [string range $cells $start [expr {$end + 8}]]
    set timescale [lindex [split [string range $cells $scale end] \n] 0]
    if {[regexp {\mifnone\M} $body]} {
        fail "$cell has an ifnone path in its specify block, which Icarus cannot compile"
    }
    lappend copied "$timescale\n`celldefine\n$body\n`endcelldefine\n"
    foreach {- name} [regexp -all -inline -line {^\s*(ihp_\w+)\M} [uncommented $body]] {
        lappend primitives $name
    }
}

# Each primitive of the kit sits in its own ifdef guard, which is copied
# with it.
foreach name [lsort -unique $primitives] {
    set start -1
    set end   -1
    if {[regexp -indices [format {`ifdef\s+_udp_def_%s_\M} $name] $udps found]} {
        set start [lindex $found 0]
        set end [string first "`endif" $udps [string first "endprimitive" $udps $start]]
    }
    if {$start < 0 || $end < 0 || ![regexp [format {\mprimitive\s+%s\s*\(} $name] \
            [string range $udps $start $end]]} {
        fail "primitive $name is not in the kit's [file join $kit_dir sg13g2_udp.v]"
    }
    lappend copied "[string range $udps $start [expr {$end + 5}]]\n"
}

# ----------------------------------------------------------------------
# output
# ----------------------------------------------------------------------
set rule "// [string repeat - 70]"
file mkdir [file dirname $output_path]
set channel [open $output_path w]
puts $channel $rule
puts $channel "// [file tail $output_path]    kit cells of [file tail $netlist_path]"
puts $channel $rule
puts $channel "// Written by scripts/kit_cells.tcl from [file join $kit_dir sg13g2_stdcell.v]"
puts $channel "// and sg13g2_udp.v; do not edit. Cells: [expr {[llength $used] ? [join $used { }] : {none}}]."
puts $channel ""
puts -nonewline $channel [join $copied \n]
close $channel
