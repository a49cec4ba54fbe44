# ----------------------------------------------------------------------
# verilog.tcl    Verilog UDP and specify writer
# ----------------------------------------------------------------------

namespace eval skelc::verilog {
    # grid point of the specify delays, counted from 0: the second input
    # slew and the second load of the 7x7 delay tables
    variable slew_index 1
    variable load_index 1

    # The timescale precision is 1 ps, so a delay under 1 ps would
    # round to zero, which signoff reads as a missing delay. Such a
    # delay is refused.
    variable precision_ns 0.001

    # UDP name suffix of each behaviour
    variable suffixes {
        symmetric ""
        asp       asp
        asn       asn
        reset     r
        set       s
    }

    # pins that are not data inputs of the C-element
    variable control_pins {RESET_B SET}
}

# ----------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------
# liberty_read PATH -> dict: path, time_ns, load_pf, templates, cells
proc skelc::verilog::liberty_read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "skelc: cannot read Liberty $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\[ \t]*\r?\n} $text " " text

    lassign [split_group $text "Liberty $path"] own top
    set library ""
    foreach group $top {
        if {[lindex $group 0] eq "library"} {
            set library [lindex $group 2]
            break
        }
    }
    if {$library eq ""} {
        error "skelc: Liberty $path has no library group"
    }
    lassign [split_group $library "Liberty $path"] own groups

    # units
    set unit [attribute $own time_unit]
    if {![regexp {^([0-9.]+)\s*(ps|ns)$} $unit -> count name] ||
        ![string is double -strict $count]} {
        error "skelc: Liberty $path has no time_unit in ps or ns (found '$unit')"
    }
    set time_ns [expr {$name eq "ns" ? $count : $count / 1000.0}]
    set load [complex $own capacitive_load_unit]
    if {![regexp {^\s*([0-9.]+)\s*,\s*(pf|ff)\s*$} [string tolower $load] -> count name] ||
        ![string is double -strict $count]} {
        error "skelc: Liberty $path has no capacitive_load_unit in pf or ff (found '$load')"
    }
    set load_pf [expr {$name eq "pf" ? $count : $count / 1000.0}]

    # templates and cells
    set templates [dict create]
    set cells [dict create]
    foreach group $groups {
        lassign $group type name body
        switch -- $type {
            lu_table_template { dict set templates $name [lindex [split_group $body $name] 0] }
            cell              { dict set cells $name $body }
        }
    }
    dict create path $path time_ns $time_ns load_pf $load_pf \
        templates $templates cells $cells
}

# split_group TEXT WHERE -> {own groups}: the text outside nested groups,
# and {type name body} for each group at the top level of TEXT
proc skelc::verilog::split_group {text where} {
    set own ""
    set groups {}
    set depth 0
    set after 0
    foreach brace [regexp -all -indices -inline {[{}]} $text] {
        set index [lindex $brace 0]
        if {[string index $text $index] eq "\{"} {
            if {$depth == 0} {
                set head [string range $text $after [expr {$index - 1}]]
                append own $head
                set open $index
            }
            incr depth
            continue
        }
        incr depth -1
        if {$depth < 0} {
            error "skelc: $where: a closing brace has no opening one"
        }
        if {$depth == 0} {
            if {![regexp {([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*$} $head -> type name]} {
                error "skelc: $where: a group has no name before its brace"
            }
            set name [string trim $name " \t\r\n\""]
            lappend groups [list $type $name \
                [string range $text [expr {$open + 1}] [expr {$index - 1}]]]
            append own ";"
            set after [expr {$index + 1}]
        }
    }
    if {$depth != 0} {
        error "skelc: $where: a group is not closed"
    }
    append own [string range $text $after end]
    list $own $groups
}

# value of a simple attribute (name : value;), or ""
proc skelc::verilog::attribute {own name} {
    if {[regexp "(?:^|\[;\\s\])$name\\s*:(\[^;\]*);" $own -> value]} {
        return [string trim [string trim $value] \"]
    }
    return ""
}

# arguments of a complex attribute (name (...);), or ""
proc skelc::verilog::complex {own name} {
    if {[regexp "(?:^|\[;\\s\])$name\\s*\\((\[^()\]*)\\)\\s*;" $own -> value]} {
        return $value
    }
    return ""
}

# rows of numbers in the quoted strings of a complex attribute
proc skelc::verilog::number_rows {raw where} {
    if {[regsub -all {"[^"]*"} $raw "" rest] == 0 || ![regexp {^[\s,]*$} $rest]} {
        error "skelc: $where is not a list of quoted rows"
    }
    set rows {}
    set number 0
    foreach {whole inner} [regexp -all -inline {"([^"]*)"} $raw] {
        incr number
        set row {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {![string is double -strict $item]} {
                error "skelc: $where, row $number holds '$item', not a number"
            }
            lappend row $item
        }
        lappend rows $row
    }
    return $rows
}

# liberty_tables LIBRARY CELL PIN RELATED KIND -> one dict per timing
# group of PIN with RELATED among its related pins: values, index_1,
# index_2, variable_1, variable_2
proc skelc::verilog::liberty_tables {library cell pin related kind} {
    set path [dict get $library path]
    if {![dict exists $library cells $cell]} {
        error "skelc: Liberty $path has no cell '$cell'"
    }
    lassign [split_group [dict get $library cells $cell] "cell $cell"] own groups

    set body ""
    foreach group $groups {
        lassign $group type names content
        if {$type ne "pin"} continue
        foreach name [split $names ,] {
            if {[string trim $name " \t\r\n\""] eq $pin} {
                set body $content
            }
        }
    }
    if {$body eq ""} {
        error "skelc: Liberty $path: cell $cell has no pin $pin"
    }

    set where "Liberty $path: cell $cell pin $pin related_pin $related"
    set arcs 0
    set tables {}
    foreach group [lindex [split_group $body "cell $cell pin $pin"] 1] {
        lassign $group type name content
        if {$type ne "timing"} continue
        lassign [split_group $content "cell $cell pin $pin timing"] arc_own arc_groups
        if {$related ni [split [attribute $arc_own related_pin]]} continue
        incr arcs
        foreach table $arc_groups {
            lassign $table table_type template table_body
            if {$table_type ne $kind} continue
            lappend tables [table_of $library $template $table_body "$where $kind"]
        }
    }
    if {!$arcs} {
        error "skelc: Liberty $path: cell $cell pin $pin has no timing group with related_pin $related"
    }
    if {![llength $tables]} {
        error "skelc: $where has no $kind table"
    }
    return $tables
}

# one table, its index taken from the template when it gives none
proc skelc::verilog::table_of {library template body where} {
    set own [lindex [split_group $body $where] 0]
    if {![dict exists $library templates $template]} {
        error "skelc: $where names the template '$template', which the library does not define"
    }
    set template_own [dict get $library templates $template]
    set table [dict create where $where \
        variable_1 [attribute $template_own variable_1] \
        variable_2 [attribute $template_own variable_2]]
    foreach name {index_1 index_2} {
        set raw [complex $own $name]
        if {$raw eq ""} {
            set raw [complex $template_own $name]
        }
        if {$raw eq ""} {
            error "skelc: $where has no $name, nor has its template '$template'"
        }
        set rows [number_rows $raw "$where $name"]
        if {[llength $rows] != 1} {
            error "skelc: $where $name holds [llength $rows] rows, not one"
        }
        dict set table $name [lindex $rows 0]
    }

    set raw [complex $own values]
    if {$raw eq ""} {
        error "skelc: $where has no readable values block"
    }
    set values [number_rows $raw "$where values"]
    set count_1 [llength [dict get $table index_1]]
    set count_2 [llength [dict get $table index_2]]
    if {[llength $values] != $count_1} {
        error "skelc: $where values hold [llength $values] rows, but index_1 has $count_1 points"
    }
    set number 0
    foreach row $values {
        incr number
        if {[llength $row] != $count_2} {
            error "skelc: $where values row $number holds [llength $row] numbers, but index_2 has $count_2 points"
        }
    }
    dict set table values $values
    return $table
}

# liberty_value LIBRARY CELL PIN RELATED KIND ROW COLUMN -> the value at
# (ROW, COLUMN), counted from 0, in the library's time unit. Where
# several timing groups hold the table (one per side state), the
# greatest value is taken, that of the slowest side state.
proc skelc::verilog::liberty_value {library cell pin related kind row column} {
    set best ""
    foreach table [liberty_tables $library $cell $pin $related $kind] {
        set value [table_at $table $row $column]
        if {$best eq "" || $value > $best} {
            set best $value
        }
    }
    return $best
}

# liberty_point: the index values at (ROW, COLUMN), which must be the
# same in every table of the arc
proc skelc::verilog::liberty_point {library cell pin related kind row column} {
    set point ""
    foreach table [liberty_tables $library $cell $pin $related $kind] {
        table_at $table $row $column
        set here [dict create \
            [dict get $table variable_1] [lindex [dict get $table index_1] $row] \
            [dict get $table variable_2] [lindex [dict get $table index_2] $column]]
        if {$point ne "" && $here ne $point} {
            error "skelc: Liberty [dict get $library path]: cell $cell pin $pin related_pin $related\
                has $kind tables on different grids"
        }
        set point $here
    }
    return $point
}

proc skelc::verilog::table_at {table row column} {
    set values [dict get $table values]
    if {$row < 0 || $column < 0 || $row >= [llength $values] ||
        $column >= [llength [lindex $values 0]]} {
        error "skelc: [dict get $table where] is [llength $values] by\
            [llength [lindex $values 0]] and has no entry ($row, $column)"
    }
    lindex $values $row $column
}

# ----------------------------------------------------------------------
# UDP
# ----------------------------------------------------------------------
proc skelc::verilog::udp_name {behaviour inputs} {
    variable suffixes
    variable control_pins
    if {![dict exists $suffixes $behaviour]} {
        error "skelc: no UDP name for behaviour '$behaviour'"
    }
    set data 0
    foreach input $inputs {
        if {$input ni $control_pins} {
            incr data
        }
    }
    return "skelc_udp_c$data[dict get $suffixes $behaviour]"
}

# every 0/1 vector that an input vector with x levels can stand for
proc skelc::verilog::completions {vector} {
    set out {{}}
    foreach level $vector {
        set choices [expr {$level eq "x" ? {0 1} : [list $level]}]
        set next {}
        foreach partial $out {
            foreach choice $choices {
                lappend next [concat $partial $choice]
            }
        }
        set out $next
    }
    return $out
}

# distinct next states over every completion of VECTOR and each of STATES
proc skelc::verilog::outcomes {behaviour inputs vector states} {
    set found {}
    foreach levels [completions $vector] {
        foreach stored $states {
            lappend found [skelc::threshold::next_state $behaviour $inputs $levels $stored]
        }
    }
    lsort -unique $found
}

# udp_rows BEHAVIOUR INPUTS -> rows {levels state next}, the state ? when
# the next state does not depend on it. Vectors of 0 and 1 come first,
# then those with x that next_state decides for both values of each x.
# Any other vector matches no row, so the UDP gives X.
proc skelc::verilog::udp_rows {behaviour inputs} {
    set count [llength $inputs]
    set known {}
    set unknown {}
    foreach vector [skelc::threshold::vectors $count {0 1 x}] {
        if {"x" in $vector} {
            lappend unknown $vector
        } else {
            lappend known $vector
        }
    }

    set rows {}
    foreach vector [concat $known $unknown] {
        set next [outcomes $behaviour $inputs $vector {0 1}]
        if {[llength $next] == 1} {
            lappend rows [list $vector ? $next]
            continue
        }
        foreach stored {0 1} {
            set next [outcomes $behaviour $inputs $vector $stored]
            if {[llength $next] == 1} {
                lappend rows [list $vector $stored $next]
            }
        }
    }
    return $rows
}

proc skelc::verilog::udp_text {name behaviour inputs output} {
    set guard [string toupper $name]
    set width [expr {max(1, [string length [join $inputs]])}]
    set lines {}
    lappend lines "`ifndef $guard"
    lappend lines "`define $guard"
    lappend lines "primitive $name ($output, [join $inputs {, }]);"
    lappend lines "    output $output;"
    lappend lines "    reg $output;"
    lappend lines "    input [join $inputs {, }];"
    lappend lines ""
    lappend lines "    table"
    lappend lines [format "    // %-*s : state : next" $width [join $inputs]]
    foreach row [udp_rows $behaviour $inputs] {
        lassign $row levels stored next
        set text ""
        foreach level $levels name $inputs {
            append text [format "%-*s " [string length $name] $level]
        }
        lappend lines [format "       %-*s :   %s   :  %s;" $width [string trimright $text] $stored $next]
    }
    lappend lines "    endtable"
    lappend lines "endprimitive"
    lappend lines "`endif"
    join $lines \n
}

# ----------------------------------------------------------------------
# model
# ----------------------------------------------------------------------
# caused_edges BEHAVIOUR INPUTS INPUT -> dict: each output edge (rise,
# fall) that INPUT causes, with the input edge (posedge, negedge) that
# causes it, from the measurement plan
proc skelc::verilog::caused_edges {behaviour inputs input} {
    set edges [dict create]
    foreach row [skelc::threshold::plan $behaviour $inputs] {
        if {[dict get $row input] ne $input} continue
        set output_edge [expr {[dict get $row stored] ? "fall" : "rise"}]
        dict set edges $output_edge [expr {[dict get $row direction] eq "up" ? "posedge" : "negedge"}]
    }
    if {![dict size $edges]} {
        error "skelc: $input causes no output edge"
    }
    return $edges
}

# delays of every input from LIBRARY: dict input -> {rise fall} in ns,
# with "" for an edge that the input does not cause, and the grid point,
# as a dict slew_ns load_pf
proc skelc::verilog::delays {library cell behaviour inputs output} {
    variable slew_index
    variable load_index
    variable precision_ns
    set time_ns [dict get $library time_ns]
    set delays [dict create]
    set point ""
    foreach input $inputs {
        set edges [caused_edges $behaviour $inputs $input]
        set pair {}
        foreach kind {cell_rise cell_fall} edge {rise fall} {
            if {![dict exists $edges $edge]} {
                lappend pair ""
                continue
            }
            set grid [liberty_point $library $cell $output $input $kind $slew_index $load_index]
            if {[lsort [dict keys $grid]] ne {input_net_transition total_output_net_capacitance}} {
                error "skelc: Liberty [dict get $library path]: cell $cell $kind of $input is not\
                    indexed by input_net_transition and total_output_net_capacitance"
            }
            set here [dict create \
                slew_ns [expr {[dict get $grid input_net_transition] * $time_ns}] \
                load_pf [expr {[dict get $grid total_output_net_capacitance] * [dict get $library load_pf]}]]
            if {$point eq ""} {
                set point $here
            } elseif {$here ne $point} {
                error "skelc: Liberty [dict get $library path]: cell $cell has delay tables on\
                    different grids, so no one grid point can be stated"
            }
            set value [expr {[liberty_value $library $cell $output $input $kind \
                $slew_index $load_index] * $time_ns}]
            if {$value < $precision_ns} {
                error "skelc: Liberty [dict get $library path]: cell $cell $kind of $input is\
                    $value ns, under the 1 ps precision of the model, so it would read as missing"
            }
            lappend pair $value
        }
        dict set delays $input $pair
    }
    list $delays $point
}

proc skelc::verilog::model_text {cell behaviour inputs output liberty delays point} {
    variable slew_index
    variable load_index
    set udp [udp_name $behaviour $inputs]
    set lines {}
    lappend lines "// [string repeat - 70]"
    lappend lines "// $cell.v    Verilog model of $cell"
    lappend lines "// [string repeat - 70]"
    lappend lines "// Generated by skelc::verilog::write in skelc/verilog.tcl; do not edit."
    lappend lines "// Delays are the entry ($slew_index, $load_index), counted from 0, of the cell_rise and"
    lappend lines "// cell_fall tables of $output in [display_path $liberty]:"
    lappend lines [format "// input slew %g ns, load %g pF." \
        [dict get $point slew_ns] [dict get $point load_pf]]
    lappend lines ""
    lappend lines "`timescale 1ns/1ps"
    lappend lines ""
    lappend lines [udp_text $udp $behaviour $inputs $output]
    lappend lines ""
    lappend lines "`celldefine"
    lappend lines "module $cell ($output, [join $inputs {, }]);"
    lappend lines "    output $output;"
    lappend lines "    input [join $inputs {, }];"
    lappend lines ""
    lappend lines "    $udp state ($output, [join $inputs {, }]);"
    lappend lines ""
    lappend lines "    specify"
    set width [expr {max(1, [tcl::mathfunc::max {*}[lmap input $inputs {string length $input}]])}]
    foreach input $inputs {
        lassign [dict get $delays $input] rise fall
        if {$rise ne "" && $fall ne ""} {
            lappend lines [format "        (%-*s => %s) = (%.6g, %.6g);" $width $input $output $rise $fall]
            continue
        }

        # one output edge: an edge-sensitive path, so that no delay is
        # stated for the edge that the input never causes
        set edges [caused_edges $behaviour $inputs $input]
        set output_edge [lindex [dict keys $edges] 0]
        set input_edge [dict get $edges $output_edge]
        set polarity [expr {($input_edge eq "posedge") == ($output_edge eq "rise") ? "+" : "-"}]
        set value [expr {$output_edge eq "rise" ? $rise : $fall}]
        lappend lines [format "        (%s %s => (%s %s: %s)) = %.6g;" \
            $input_edge $input $output $polarity $input $value]
    }
    lappend lines "    endspecify"
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    return "[join $lines \n]\n"
}

# a path under the project root is given from the root
proc skelc::verilog::display_path {path} {
    set full [file normalize $path]
    set root [file normalize $skelc::root]
    if {[string first "$root/" $full] == 0} {
        return [string range $full [string length "$root/"] end]
    }
    return $full
}

# ----------------------------------------------------------------------
# write
# ----------------------------------------------------------------------
# Everything is read and checked before the file is written.
proc skelc::verilog::write {cell liberty {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $skelc::root verilog]
    }
    skelc::check_cell $cell
    lassign [skelc::cell_parts $cell] function
    set info [skelc::circuits::info_of $function]
    if {![dict exists $skelc::threshold::behaviours $function]} {
        error "skelc: function '$function' has no behaviour"
    }
    set behaviour [dict get $skelc::threshold::behaviours $function]
    set inputs [dict get $info inputs]
    set output [dict get $info output]

    set library [liberty_read $liberty]
    lassign [delays $library $cell $behaviour $inputs $output] delays point
    set text [model_text $cell $behaviour $inputs $output $liberty $delays $point]

    file mkdir $folder
    set path [file join $folder $cell.v]
    skelc::spice::write_file $path $text
    return $path
}

package provide skelc::verilog 0.1
