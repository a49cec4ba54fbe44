# ----------------------------------------------------------------------
# liberty.tcl    Liberty libraries with state tables
# ----------------------------------------------------------------------
# Units, thresholds, templates and grid follow the kit's own Liberty
# files, so that skelc libraries can be read beside them.

namespace eval skelc::liberty {
    variable max_transition  2.5074
    variable max_capacitance 0.3
}

proc skelc::liberty::number {value} {
    format %.6g $value
}

proc skelc::liberty::quoted_list {values} {
    set out {}
    foreach value $values {
        lappend out [number $value]
    }
    return "\"[join $out {, }]\""
}

# ----------------------------------------------------------------------
# corners of the specification
# ----------------------------------------------------------------------
# Reads the [[corner]] blocks of a limits file: name -> {process vdd temp}
proc skelc::liberty::corners {path} {
    if {![file readable $path]} {
        error "skelc: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set corners [dict create]
    set blocks [regexp -all -inline {\[\[corner\]\][^\[]*} $text]
    foreach block $blocks {
        set entry [dict create]
        foreach key {name process vdd temp} {
            if {![regexp -line "^\\s*$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                error "skelc: a corner of $path has no $key"
            }
            dict set entry $key $value
        }
        dict set corners [dict get $entry name] $entry
    }
    if {![dict size $corners]} {
        error "skelc: $path has no corner"
    }
    return $corners
}

# ----------------------------------------------------------------------
# cell group
# ----------------------------------------------------------------------
proc skelc::liberty::statetable {behaviour inputs} {
    set rows {}
    foreach vector [skelc::threshold::vectors [llength $inputs]] {
        set low [skelc::threshold::next_state $behaviour $inputs $vector 0]
        set high [skelc::threshold::next_state $behaviour $inputs $vector 1]
        set levels {}
        foreach value $vector {
            lappend levels [expr {$value ? "H" : "L"}]
        }
        if {$low == $high} {
            set next [expr {$low ? "H" : "L"}]
        } else {
            set next N
        }
        lappend rows "[join $levels] : - : $next"
    }
    return $rows
}

proc skelc::liberty::table {name template index_1 index_2 rows} {
    set lines {}
    lappend lines "        $name ($template) \{"
    lappend lines "          index_1 ([quoted_list $index_1]);"
    lappend lines "          index_2 ([quoted_list $index_2]);"
    set values {}
    foreach row $rows {
        lappend values "            [quoted_list $row]"
    }
    lappend lines "          values ( \\"
    lappend lines "[join $values ", \\\n"] \\"
    lappend lines "          );"
    lappend lines "        \}"
    return [join $lines \n]
}

# column FIELD (0 delay, 1 slew, 2 energy) of a characterised table
proc skelc::liberty::field {rows field} {
    set out {}
    foreach row $rows {
        set values {}
        foreach entry $row {
            lappend values [lindex $entry $field]
        }
        lappend out $values
    }
    return $out
}

# ARGS: cell behaviour inputs output area data (skelc::charac::run_cell)
proc skelc::liberty::cell_group {args} {
    variable max_transition
    variable max_capacitance
    set asserting {}
    dict with args {}
    set slews $skelc::charac::slews
    set loads $skelc::charac::loads

    set lines {}
    lappend lines "  cell ($cell) \{"
    lappend lines "    area : [number $area];"

    # leakage of every held state
    set total 0.0
    set states [dict get $data leakage]
    foreach state $states {
        set total [expr {$total + [lindex $state 2]}]
    }
    lappend lines "    cell_leakage_power : [number [expr {$total / [llength $states]}]];"
    foreach state $states {
        lassign $state vector z power
        set terms {}
        foreach name $inputs value $vector {
            lappend terms [expr {$value ? $name : "!$name"}]
        }
        lappend terms [expr {$z ? $output : "!$output"}]
        lappend lines "    leakage_power () \{"
        lappend lines "      value : [number $power];"
        lappend lines "      when : \"[join $terms &]\";"
        lappend lines "    \}"
    }

    # state and output
    # IQ is an internal pin that Z reads through state_function, as in the
    # kit's sg13g2_lgcp_1, because ABC stops on a plain function that names
    # an undeclared node.
    lappend lines "    statetable (\"[join $inputs]\", \"IQ\") \{"
    lappend lines "      table : \"[join [statetable $behaviour $inputs] ", \\\n               "]\";"
    lappend lines "    \}"
    lappend lines "    pin (IQ) \{"
    lappend lines "      direction : \"internal\";"
    lappend lines "      internal_node : \"IQ\";"
    lappend lines "    \}"
    lappend lines "    pin ($output) \{"
    lappend lines "      direction : \"output\";"
    lappend lines "      state_function : \"IQ\";"
    lappend lines "      min_capacitance : [number [lindex $loads 0]];"
    lappend lines "      max_capacitance : [number $max_capacitance];"
    foreach input $inputs {
        if {![dict exists $data arcs $input]} continue
        set arcs [dict get $data arcs $input]
        set rise ""
        set fall ""
        set senses {}
        foreach row [skelc::threshold::plan $behaviour $inputs] {
            if {[dict get $row input] ne $input} continue
            set direction [dict get $row direction]
            set output_rises [expr {[dict get $row stored] == 0}]
            lappend senses [expr {($direction eq "up") == $output_rises ? "positive" : "negative"}]
            if {$output_rises} {
                set rise [dict get $arcs $direction]
            } else {
                set fall [dict get $arcs $direction]
            }
        }
        set senses [lsort -unique $senses]
        set sense [expr {[llength $senses] == 1 ? "[lindex $senses 0]_unate" : "non_unate"}]

        # A reset pin's asserting edge is a clear arc and a set pin's a
        # preset arc, as in the kit's latches, and its release is an
        # ordinary arc of its own.
        set groups [list combinational $rise $fall]
        if {[dict exists $asserting $input]} {
            if {[dict get $asserting $input] eq "down"} {
                set groups [list clear "" $fall combinational $rise ""]
            } else {
                set groups [list preset $rise "" combinational "" $fall]
            }
        }
        foreach {type group_rise group_fall} $groups {
            lappend lines "      timing () \{"
            lappend lines "        related_pin : \"$input\";"
            lappend lines "        timing_sense : $sense;"
            lappend lines "        timing_type : $type;"
            if {$group_rise ne ""} {
                lappend lines [table cell_rise TIMING_DELAY_7x7ds1 $slews $loads [field $group_rise 0]]
                lappend lines [table rise_transition TIMING_DELAY_7x7ds1 $slews $loads [field $group_rise 1]]
            }
            if {$group_fall ne ""} {
                lappend lines [table cell_fall TIMING_DELAY_7x7ds1 $slews $loads [field $group_fall 0]]
                lappend lines [table fall_transition TIMING_DELAY_7x7ds1 $slews $loads [field $group_fall 1]]
            }
            lappend lines "      \}"
        }
        lappend lines "      internal_power () \{"
        lappend lines "        related_pin : \"$input\";"
        if {$rise ne ""} {
            lappend lines [table rise_power POWER_7x7ds1 $slews $loads [field $rise 2]]
        }
        if {$fall ne ""} {
            lappend lines [table fall_power POWER_7x7ds1 $slews $loads [field $fall 2]]
        }
        lappend lines "      \}"
    }
    lappend lines "    \}"

    # inputs
    foreach input $inputs {
        lassign [dict get $data capacitance $input] up down
        set present {}
        foreach value [list $up $down] {
            if {$value ne ""} { lappend present $value }
        }
        if {![llength $present]} {
            error "skelc: no capacitance of $cell/$input"
        }
        set mean [expr {([tcl::mathop::+ {*}$present]) / [llength $present]}]
        lappend lines "    pin ($input) \{"
        lappend lines "      direction : \"input\";"
        lappend lines "      max_transition : [number $max_transition];"
        lappend lines "      capacitance : [number $mean];"
        if {$up ne ""} { lappend lines "      rise_capacitance : [number $up];" }
        if {$down ne ""} { lappend lines "      fall_capacitance : [number $down];" }
        lappend lines "    \}"
    }

    lappend lines "  \}"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# library
# ----------------------------------------------------------------------
proc skelc::liberty::library {name corner cells} {
    variable max_transition
    set slews $skelc::charac::slews
    set loads $skelc::charac::loads
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set lines [list \
        "/* $name: generated by skelc::liberty (make lib) from the project's own" \
        "   ngspice runs on the netlists of signoff extract; do not edit */" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.006;" \
        "  default_input_pin_cap : 0.006;" \
        "  default_leakage_power_density : 0;" \
        "  default_max_transition : [number $max_transition];" \
        "  default_output_pin_cap : 0;" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : [number $temp];" \
        "  nom_voltage : [number $vdd];" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : [number $temp];" \
        "    voltage : [number $vdd];" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  power_lut_template (POWER_7x7ds1) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([quoted_list $slews]);" \
        "    index_2 ([quoted_list $loads]);" \
        "  \}" \
        "  lu_table_template (TIMING_DELAY_7x7ds1) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([quoted_list $slews]);" \
        "    index_2 ([quoted_list $loads]);" \
        "  \}" \
    ]
    return "[join $lines \n]\n[join $cells {}]\}\n"
}

package provide skelc::liberty 0.1
