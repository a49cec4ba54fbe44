# ----------------------------------------------------------------------
# netlist_cells.tcl    read a block netlist through Yosys
# ----------------------------------------------------------------------
# The netlist may hold only instances of skelc cells and kit cells, and
# connections of one net to another. Yosys reads it alone and writes it
# as RTLIL, so attributes and escaped names need no parsing here.

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

proc fail {message} {
    puts stderr "netlist_cells: $message"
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

# file:line of a Yosys src attribute such as "fifo.v:24.5-24.80"
proc where {src fallback} {
    if {[regexp {^(.+):(\d+)(?:\.\d+-\d+\.\d+)?$} [lindex [split $src |] 0] -> file line]} {
        return "$file:$line"
    }
    return $fallback
}

# the constants in an RTLIL signal such as "{ \a 1'0 }"
proc constants {signal} {
    lmap word [regexp -all -inline {\S+} $signal] {
        if {![regexp {^\d+'[01xzm-]*$} $word]} continue
        set word
    }
}

proc bare {name} {
    regsub {^\\} $name "" name
    return $name
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/netlist_cells.tcl NETLIST KIT_VERILOG_DIR"
}
lassign $argv netlist_path kit_dir

# ----------------------------------------------------------------------
# cells a netlist may instantiate
# ----------------------------------------------------------------------
if {![file isfile $netlist_path]} {
    fail "no file $netlist_path"
}
if {[catch {skelc::listed_cells} listed]} {
    fail $listed
}
set skelc_cells [lsort -unique [concat $listed \
    [lmap path [glob -nocomplain -directory [file join $root verilog] *.v] {
        file rootname [file tail $path]
    }]]]

set kit_path [file join $kit_dir sg13g2_stdcell.v]
set kit_cells [lsort -unique [lmap {- name} \
    [regexp -all -inline {\mmodule\s+(sg13g2_\w+)} [slurp $kit_path]] {set name}]]
if {![llength $kit_cells]} {
    fail "$kit_path defines no sg13g2 cell"
}

# ----------------------------------------------------------------------
# netlist through Yosys
# ----------------------------------------------------------------------
if {[regexp {["\\;]} $netlist_path]} {
    fail "$netlist_path: a quote, backslash or semicolon in the path cannot be passed to Yosys"
}
close [file tempfile rtlil_path netlist_cells.il]
set yosys_script "read_verilog -specify \"$netlist_path\"; write_rtlil \"$rtlil_path\""
set failed [catch {exec yosys -q -p $yosys_script 2>@1} output options]
set rtlil ""
if {!$failed && [file isfile $rtlil_path]} {
    set rtlil [slurp $rtlil_path]
}
file delete $rtlil_path

if {$failed} {
    if {[lindex [dict get $options -errorcode] 0] eq "POSIX"} {
        fail "cannot run yosys: $output"
    }

    # Yosys 0.69 names line 1 for an unexpected end of file, so the last
    # line of the file is named instead.
    if {[regexp -line {^(.*):(\d+): ERROR: (.*)$} $output -> file line message]} {
        if {[string match "*unexpected end of file*" $message] && [file isfile $file]} {
            set line [llength [split [string trimright [slurp $file] \n] \n]]
        }
        fail "$file:$line: $message"
    }
    if {[regexp -line {^ERROR: (.*)$} $output -> message]} {
        fail "$netlist_path: $message"
    }
    fail "$netlist_path: yosys failed: [string trim $output]"
}
if {$rtlil eq ""} {
    fail "$netlist_path: yosys wrote no RTLIL"
}

# ----------------------------------------------------------------------
# every module, cell, process and connection
# ----------------------------------------------------------------------
# Every block that ends with "end" is kept on a stack, so that a line
# Yosys writes inside a process is told from a line it writes elsewhere.
set refused {}
set used    {}
set modules 0
set blocks  {}
set src     ""
foreach line [split $rtlil \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[regexp {^attribute \\src "(.*)"$} $line -> value]} {
        set src $value
        continue
    }
    if {[regexp {^attribute } $line]} continue
    set at [where $src $netlist_path]
    set src ""
    set inside [lindex $blocks end]

    switch -regexp -matchvar match -- $line {
        {^autoidx \d+$} {}
        {^module (\S+)$} {
            incr modules
            lappend blocks module
            set module [bare [lindex $match 1]]
            set wires [dict create]
            if {$module in $skelc_cells || $module in $kit_cells} {
                lappend refused "$at: module $module redefines a cell"
            }
        }
        {^wire (?:.* )?(\S+)$} {
            dict set wires [bare [lindex $match 1]] $at
        }
        {^cell (\S+) (\S+)$} {
            set type [bare [lindex $match 1]]
            set cell [bare [lindex $match 2]]
            set cell_at $at
            if {[string index $type 0] eq "\$"} {
                lappend refused "$at: $type is not a cell instance"
                lappend blocks logic
            } else {
                lappend blocks cell
                if {$type in $kit_cells} {
                    lappend used $type
                } elseif {$type ni $skelc_cells} {
                    lappend refused "$at: $type ($cell) is neither a skelc cell nor a kit cell"
                }
            }
        }
        {^parameter } {}
        {^connect (\S+) (.*)$} {
            set tied [join [constants [lindex $match 2]] " "]
            if {$tied eq "" || $inside eq "logic"} continue
            if {$inside eq "cell"} {
                lappend refused "$cell_at: pin [bare [lindex $match 1]] of $cell is tied to $tied"
            } elseif {[regexp {^connect \\(\S+)} $line -> net] && [dict exists $wires $net]} {
                lappend refused "[dict get $wires $net]: $net is tied to $tied"
            } else {
                lappend refused "$netlist_path: a net is tied to $tied ($line)"
            }
        }
        {^process } {
            lappend refused "$at: a process (an always or initial block) is not a cell instance"
            lappend blocks process
        }
        {^switch } {
            lappend blocks switch
        }
        {^end$} {
            set blocks [lrange $blocks 0 end-1]
        }
        default {
            if {"process" ni $blocks} {
                fail "$netlist_path: unread RTLIL line from yosys: $line"
            }
        }
    }
}

if {!$modules} {
    fail "$netlist_path holds no module"
}
if {[llength $refused]} {
    foreach message [lsort -dictionary $refused] {
        puts stderr "netlist_cells: $message"
    }
    exit 1
}
puts [join [lsort -unique $used] \n]
