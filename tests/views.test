# ----------------------------------------------------------------------
# views.test    the committed libraries beside the kit's own
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require skelc

set kit_folder [file join [file dirname [file dirname [skelc::spice::kit_cells]]] lib]
set kit_lib [file join $kit_folder sg13g2_stdcell_typ_1p20V_25C.lib]
set libraries [list [file join $root lib skelc_tt.lib] [file join $root lib skelc_ss.lib]]
set function_iq [file join $cases skelc_tt_function_iq.lib]
file mkdir [file join $root build tests]
set tmp [file join $root build tests views.[pid]]
file mkdir $tmp

test views-1.1 {OpenSTA reads both libraries beside the kit's with no warning} -body {
    set script [file join $tmp read.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $kit_lib"
    foreach library $libraries {
        puts $channel "read_liberty $library"
    }
    puts $channel {puts "cells [llength [get_lib_cells skelc_tt/*]]"}
    puts $channel "exit"
    close $channel
    lassign [run sta -no_init -exit $script] code out
    list $code [regexp -nocase {warning|error} $out] [regexp {cells (\d+)} $out -> count] \
        [expr {$count >= 2}]
} -result {0 0 1 1}

test views-1.2 {Yosys reads both libraries beside the kit's with no warning} -body {
    set commands "read_liberty -lib $kit_lib"
    foreach library $libraries {
        append commands "; read_liberty -lib $library"
    }
    lassign [run yosys -q -p $commands] code out
    list $code [regexp -nocase {warning|error} $out]
} -result {0 0}

test views-1.3 {a garbled library makes OpenSTA complain} -body {
    set script [file join $tmp garbled.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [file join $cases verilog_garbled.lib]"
    puts $channel "exit"
    close $channel
    lassign [run sta -no_init -exit $script] code out
    regexp -nocase {warning|error} $out
} -result 1

# ----------------------------------------------------------------------
# mapping with ABC
# ----------------------------------------------------------------------
# abc_map KIT LIBRARY -> {exit-code kit-cells skelc-cells} of Yosys
# mapping (a & b) | c with ABC on both libraries. ABC can hang when
# TMPDIR is a long path, so Yosys runs with TMPDIR=/tmp.
proc abc_map {kit library} {
    global tmp
    set design [file join $tmp and_or.v]
    set channel [open $design w]
    puts $channel "module and_or (input a, input b, input c, output y);"
    puts $channel "  assign y = (a & b) | c;"
    puts $channel "endmodule"
    close $channel
    set netlist [file join $tmp and_or_mapped.v]
    file delete -force $netlist
    set commands [join [list \
        "read_liberty -lib $kit" "read_liberty -lib $library" \
        "read_verilog $design" "synth -top and_or" \
        "abc -liberty $kit -liberty $library" "write_verilog -noattr $netlist"] "; "]
    lassign [run env TMPDIR=/tmp yosys -q -p $commands] code out
    set kit_cells {}
    set own_cells {}
    if {[file exists $netlist]} {
        set channel [open $netlist]
        foreach {line name} [regexp -all -inline -line {^\s*(\w+)\s+\S+\s*\($} [read $channel]] {
            if {[string match sg13g2_* $name]} {
                lappend kit_cells $name
            } else {
                lappend own_cells $name
            }
        }
        close $channel
    }
    list $code [llength $kit_cells] [llength $own_cells]
}

test views-2.1 {ABC maps a gate with the typical libraries of the kit and skelc} -body {
    lassign [abc_map $kit_lib [file join $root lib skelc_tt.lib]] code kit_cells own_cells
    list $code [expr {$kit_cells > 0}] $own_cells
} -result {0 1 0}

test views-2.2 {ABC maps a gate with the slow libraries of the kit and skelc} -body {
    lassign [abc_map [file join $kit_folder sg13g2_stdcell_slow_1p08V_125C.lib] \
        [file join $root lib skelc_ss.lib]] code kit_cells own_cells
    list $code [expr {$kit_cells > 0}] $own_cells
} -result {0 1 0}

test views-2.3 {ABC stops on a library whose Z has a function on an undeclared IQ} -body {
    lassign [abc_map $kit_lib $function_iq] code kit_cells own_cells
    list [expr {$code != 0}] $kit_cells $own_cells
} -result {1 0 0}

# ----------------------------------------------------------------------
# pin directions in OpenSTA
# ----------------------------------------------------------------------
# pin_directions LIBRARY -> {exit-code {CELL/PIN DIRECTION ...} unread}
proc pin_directions {library} {
    global tmp
    set script [file join $tmp directions.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $library"
    puts $channel {foreach cell [get_lib_cells */*] {
        foreach pin [get_lib_pins -of_objects $cell] {
            puts "PIN [get_name $cell]/[get_name $pin] [get_property $pin direction]"
        }
    }}
    puts $channel "exit"
    close $channel
    lassign [run sta -no_init -exit $script] code out
    set pins {}
    set unread 0
    foreach line [split $out \n] {
        if {[regexp {^PIN (\S+) (\S+)$} $line -> pin direction]} {
            lappend pins $pin $direction
        } elseif {[string match PIN* $line]} {
            incr unread
        }
    }
    list $code $pins $unread
}

test views-3.1 {OpenSTA knows the direction of every pin of both libraries} -body {
    set found {}
    foreach library $libraries {
        lassign [pin_directions $library] code pins unread
        set unknown {}
        dict for {pin direction} $pins {
            if {$direction ni {input output internal}} {
                lappend unknown $pin
            }
        }
        lappend found $code [dict size $pins] $unread $unknown
    }
    set found
} -result [lrepeat 2 0 [tcl::mathop::+ {*}[lmap cell [skelc::circuits::built_cells] {
    expr {[llength [dict get [skelc::circuits::info_of [lindex [skelc::cell_parts $cell] 0]] inputs]] + 2}
}]] 0 {}]

test views-3.2 {OpenSTA gives IQ no direction where it is undeclared} -body {
    lassign [pin_directions $function_iq] code pins unread
    list $code [dict get $pins c2wf_1/IQ] [dict get $pins c2cv_1/IQ]
} -result {0 unknown unknown}

# ----------------------------------------------------------------------
# cell group
# ----------------------------------------------------------------------
test views-4.1 {a cell group declares IQ as an internal pin and Z reads it} -body {
    set rows {}
    foreach slew $skelc::charac::slews {
        set row {}
        foreach load $skelc::charac::loads {
            lappend row {0.1 0.05 0.002}
        }
        lappend rows $row
    }
    set data [dict create \
        leakage {{{0 0} 0 10.0} {{1 1} 1 20.0}} \
        arcs [dict create A [dict create up $rows down $rows] B [dict create up $rows down $rows]] \
        capacitance [dict create A {0.002 0.002} B {0.003 0.003}]]
    set text [skelc::liberty::cell_group cell c2wf_1 behaviour symmetric inputs {A B} \
        output Z area 12.7 data $data]
    list [regexp {pin \(IQ\) \{\s*direction : "internal";\s*internal_node : "IQ";\s*\}} $text] \
        [regexp {pin \(Z\) \{\s*direction : "output";\s*state_function : "IQ";} $text] \
        [regexp {\mfunction :} $text] \
        [expr {[string first "statetable (\"A B\", \"IQ\")" $text] < [string first "pin (Z)" $text]}]
} -result {1 1 0 1}

# ----------------------------------------------------------------------
# an input that causes one edge
# ----------------------------------------------------------------------
# written data of the shape skelc::charac::run_cell gives for c2asp_1:
# B has an up arc only, and no falling capacitance
proc asp_data {} {
    set rows {}
    foreach slew $skelc::charac::slews {
        set row {}
        foreach load $skelc::charac::loads {
            lappend row {0.1 0.05 0.002}
        }
        lappend rows $row
    }
    dict create \
        leakage {{{0 0} 0 10.0} {{0 1} 0 11.0} {{1 0} 0 12.0} {{1 0} 1 13.0} {{1 1} 1 14.0}} \
        arcs [dict create A [dict create up $rows down $rows] B [dict create up $rows]] \
        capacitance [dict create A {0.002 0.002} B {0.003 {}}]
}

set asp_group [skelc::liberty::cell_group cell c2asp_1 behaviour asp inputs {A B} \
    output Z area 11.8 data [asp_data]]
set asp_library [file join $tmp skelc_asp_tt.lib]
skelc::spice::write_file $asp_library [skelc::liberty::library skelc_asp_tt \
    [dict create name tt process tt vdd 1.2 temp 25] [list $asp_group]]

# the body of the timing or internal_power group of RELATED in GROUP
# The first quantifier is lazy, so the whole match is the shortest.
proc pin_group {group type related} {
    set pattern "$type \\(\\) \\{\\s*?related_pin : \"$related\";(.*?)\\n      \\}"
    if {![regexp $pattern $group -> body]} {
        return "no $type group for $related"
    }
    set tables {}
    foreach {whole name} [regexp -all -inline {\m([a-z_]+) \((?:TIMING|POWER)_} $body] {
        lappend tables $name
    }
    lsort $tables
}

test views-5.1 {the c2asp_1 statetable falls on A alone and holds on A=1 B=0} -body {
    list [skelc::liberty::statetable asp {A B}] \
        [regexp {pin \(IQ\) \{\s*direction : "internal";\s*internal_node : "IQ";\s*\}} $asp_group] \
        [regexp {pin \(Z\) \{\s*direction : "output";\s*state_function : "IQ";} $asp_group]
} -result {{{L L : - : L} {L H : - : L} {H L : - : N} {H H : - : H}} 1 1}

test views-5.2 {B of c2asp_1 has rising tables only, A has both} -body {
    list [pin_group $asp_group timing A] [pin_group $asp_group timing B] \
        [pin_group $asp_group internal_power A] [pin_group $asp_group internal_power B] \
        [regexp -all {timing_sense : positive_unate;} $asp_group]
} -result {{cell_fall cell_rise fall_transition rise_transition} {cell_rise rise_transition} {fall_power rise_power} rise_power 2}

test views-5.3 {B of c2asp_1 gives its rising capacitance alone} -body {
    regexp {pin \(B\) \{[^\}]*\}} $asp_group block
    list [regexp {rise_capacitance : 0.003;} $block] [regexp {fall_capacitance} $block] \
        [regexp {\n\s*capacitance : 0.003;} $block]
} -result {1 0 1}

test views-5.4 {OpenSTA reads c2asp_1 beside the kit with no warning and only its real arcs} -body {
    set script [file join $tmp read_asp.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $kit_lib"
    puts $channel "read_liberty $asp_library"
    puts $channel "report_lib_cell skelc_asp_tt/c2asp_1"
    puts $channel "exit"
    close $channel
    lassign [run sta -no_init -exit $script] code out
    set arcs [string range $out [string first "Timing arcs" $out] end]
    list $code [regexp -nocase {warning|error} $out] \
        [regsub -all {\s+} [string trim $arcs] " "]
} -result {0 0 {Timing arcs A -> Z combinational ^ -> ^ v -> v B -> Z combinational ^ -> ^}}

test views-5.5 {Yosys reads c2asp_1 beside the kit with no warning} -body {
    lassign [run yosys -q -p "read_liberty -lib $kit_lib; read_liberty -lib $asp_library"] code out
    list $code [regexp -nocase {warning|error} $out]
} -result {0 0}

test views-5.6 {ABC maps a gate with the kit's library and one holding c2asp_1} -body {
    lassign [abc_map $kit_lib $asp_library] code kit_cells own_cells
    list $code [expr {$kit_cells > 0}] $own_cells
} -result {0 1 0}

# ----------------------------------------------------------------------
# a reset pin
# ----------------------------------------------------------------------
# written data of the shape skelc::charac::run_cell gives for c2wfr_1
proc reset_data {} {
    set rows {}
    foreach slew $skelc::charac::slews {
        set row {}
        foreach load $skelc::charac::loads {
            lappend row {0.1 0.05 0.002}
        }
        lappend rows $row
    }
    dict create \
        leakage {{{0 0 1} 0 10.0} {{1 1 1} 1 14.0} {{1 1 0} 0 12.0}} \
        arcs [dict create A [dict create up $rows down $rows] B [dict create up $rows down $rows] \
            RESET_B [dict create up $rows down $rows]] \
        capacitance [dict create A {0.002 0.002} B {0.003 0.003} RESET_B {0.002 0.002}]
}

set reset_group [skelc::liberty::cell_group cell c2wfr_1 behaviour reset inputs {A B RESET_B} \
    asserting {RESET_B down} output Z area 14.5 data [reset_data]]
set reset_library [file join $tmp skelc_reset_tt.lib]
skelc::spice::write_file $reset_library [skelc::liberty::library skelc_reset_tt \
    [dict create name tt process tt vdd 1.2 temp 25] [list $reset_group]]

# timing types of RELATED in GROUP, each with its tables
proc timing_types {group related} {
    set found {}
    set pattern "timing \\(\\) \\{\\s*?related_pin : \"$related\";\\s*timing_sense : (\\S+);\\s*timing_type : (\\S+);(.*?)\\n      \\}"
    foreach {whole sense type body} [regexp -all -inline $pattern $group] {
        set tables {}
        foreach {table name} [regexp -all -inline {\m([a-z_]+) \(TIMING_} $body] {
            lappend tables $name
        }
        lappend found [list $type $sense [lsort $tables]]
    }
    return $found
}

test views-6.1 {RESET_B falling is a clear arc and its release an arc of its own} -body {
    list [timing_types $reset_group RESET_B] [timing_types $reset_group A]
} -result {{{clear positive_unate {cell_fall fall_transition}} {combinational positive_unate {cell_rise rise_transition}}} {{combinational positive_unate {cell_fall cell_rise fall_transition rise_transition}}}}

test views-6.2 {a set pin's asserting edge is a preset arc} -body {
    set data [reset_data]
    dict set data arcs SET [dict get $data arcs RESET_B]
    dict unset data arcs RESET_B
    dict set data capacitance SET {0.002 0.002}
    dict set data leakage {{{0 0 0} 0 10.0} {{1 1 0} 1 14.0} {{0 0 1} 1 12.0}}
    set group [skelc::liberty::cell_group cell c2wfs_1 behaviour set inputs {A B SET} \
        asserting {SET up} output Z area 14.5 data $data]
    timing_types $group SET
} -result {{preset positive_unate {cell_rise rise_transition}} {combinational positive_unate {cell_fall fall_transition}}}

test views-6.3 {OpenSTA reads the reset cell beside the kit with its clear arc} -body {
    set script [file join $tmp read_reset.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $kit_lib"
    puts $channel "read_liberty $reset_library"
    puts $channel "report_lib_cell skelc_reset_tt/c2wfr_1"
    puts $channel "exit"
    close $channel
    lassign [run sta -no_init -exit $script] code out
    set arcs [string range $out [string first "Timing arcs" $out] end]
    list $code [regexp -nocase {warning|error} $out] \
        [regexp {RESET_B -> Z\s+Reg Set/Clr\s+v -> v\s+RESET_B -> Z\s+combinational\s+\^ -> \^} $arcs]
} -result {0 0 1}

# ----------------------------------------------------------------------
# writers
# ----------------------------------------------------------------------
# Each writer runs in a fresh tclsh or Magic on a scratch root whose
# views hold "left by an earlier run". An interrupt is planted at the
# last moment before a view is replaced: the process exits at its first
# file rename. A view must then be the old one, and nothing new may lie
# where the views are globbed.
set tclsh [info nameofexecutable]
set old_text "left by an earlier run\n"

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a scratch root with the layouts and libraries of make lib, and every
# view replaced by the old text
proc writer_root {name} {
    global root tmp old_text
    set folder [scratch_root [file join $tmp $name]]
    file mkdir [file join $folder build] [file join $folder schematic]
    foreach item {mag lib} {
        file copy [file join $root build $item] [file join $folder build]
    }
    foreach path {build/lef/c2wf_1.lef build/lib/skelc_tt.lib build/lib/skelc_ss.lib
                  build/verilog/c2wf_1.v schematic/c2wf_1.spice} {
        file mkdir [file dirname [file join $folder $path]]
        skelc::spice::write_file [file join $folder $path] $old_text
    }
    return $folder
}

# runs CALL in SHELL (tclsh or magic) on FOLDER, stopping at the first
# file rename -> {exit-code said-interrupted}
proc interrupted_writer {folder shell call} {
    global tclsh magic
    set quit [expr {$shell eq "magic" ? "quit 1 -noprompt" : "exit 1"}]
    set lines {}
    if {$shell eq "tclsh"} {
        lappend lines "set ::auto_path \[linsert \$::auto_path 0 [list [file join $folder skelc]]\]" \
            "package require skelc"
    }
    lappend lines \
        "rename ::file ::real_file" \
        "proc ::file {args} \{" \
        "    if {\[lindex \$args 0\] eq {rename}} { puts INTERRUPTED; $quit }" \
        "    uplevel 1 \[list ::real_file {*}\$args\]" \
        "\}" \
        "if {\[catch {$call} message\]} { puts \"REFUSED \$message\" }" \
        $quit
    set script [file join $folder writer.tcl]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    if {$shell eq "magic"} {
        lassign [run $magic -dnull -noconsole -rcfile [file join $folder skelc magicrc] $script \
            < /dev/null] code out
    } else {
        lassign [run $tclsh $script] code out
    }
    list $code [regexp -line {^INTERRUPTED$} $out]
}

# the views of FOLDER: {path old-or-new} for every globbed view
proc views_of {folder} {
    global old_text
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder build/lef/*.lef build/lib/*.lib \
            build/verilog/*.v schematic/*.spice]] {
        lappend found [string range $path [string length $folder/] end] \
            [expr {[read_text $path] eq $old_text ? "old" : "new"}]
    }
    return $found
}

set old_views [list build/lef/c2wf_1.lef old build/lib/skelc_ss.lib old build/lib/skelc_tt.lib old \
    build/verilog/c2wf_1.v old schematic/c2wf_1.spice old]

test views-7.1 {an interrupted Verilog writer leaves the old model} -body {
    set folder [writer_root verilog_cut]
    file copy -force [file join $root build lib skelc_tt.lib] [file join $folder build lib skelc_tt.lib]
    set result [interrupted_writer $folder tclsh "skelc::verilog::write c2wf_1\
        [list [file join $folder build lib skelc_tt.lib]] [list [file join $folder build verilog]]"]
    list $result [dict get [views_of $folder] build/verilog/c2wf_1.v]
} -result {{1 1} old}

test views-7.2 {an interrupted library writer leaves the old libraries} -body {
    set folder [writer_root libraries_cut]
    list [interrupted_writer $folder tclsh skelc::libraries] [views_of $folder]
} -result [list {1 1} $old_views]

test views-7.3 {an interrupted LEF writer in Magic leaves the old LEF} -body {
    set folder [writer_root lef_cut]
    list [interrupted_writer $folder magic {skelc::write_lef c2wf_1}] [views_of $folder]
} -result [list {1 1} $old_views]

test views-7.4 {an interrupted build in Magic leaves the old schematic} -body {
    set folder [writer_root schematic_cut]
    list [interrupted_writer $folder magic {skelc::build c2wf -drive 1}] [views_of $folder]
} -result [list {1 1} $old_views]

test views-7.5 {a Verilog writer refused on a garbled library leaves the old model} -body {
    set folder [writer_root verilog_garbled]
    set code [catch {skelc::verilog::write c2wf_1 [file join $cases verilog_garbled.lib] \
        [file join $folder build verilog]}]
    list $code [views_of $folder] \
        [glob -nocomplain -types {f hidden} -directory [file join $folder build verilog] *]
} -result [list 1 $old_views {}]

test views-7.6 {a write that fails at the rename leaves the old file and no partial one} -body {
    set folder [file join $tmp failed_rename]
    file mkdir $folder
    set path [file join $folder c2wf_1.lef]
    skelc::spice::write_file $path $old_text
    rename ::file ::real_file
    proc ::file {args} {
        if {[lindex $args 0] eq "rename"} {
            error "planted failure of the rename"
        }
        uplevel 1 [list ::real_file {*}$args]
    }
    try {
        set code [catch {skelc::spice::write_file $path "a new view\n"} message]
    } finally {
        rename ::file {}
        rename ::real_file ::file
    }
    list $code $message [expr {[read_text $path] eq $old_text}] \
        [lsort [glob -nocomplain -types {f hidden} -directory $folder *]] \
        [lsort [glob -nocomplain -directory $folder *]]
} -result [list 1 {planted failure of the rename} 1 {} [list [file join $tmp failed_rename c2wf_1.lef]]]

test views-7.7 {a whole write replaces the file and leaves no partial one} -body {
    set folder [file join $tmp whole_write]
    file mkdir $folder
    set path [file join $folder c2wf_1.v]
    skelc::spice::write_file $path $old_text
    skelc::spice::write_file $path "a new view\n"
    list [read_text $path] [glob -nocomplain -types {f hidden} -directory $folder *]
} -result [list "a new view\n" {}]

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
