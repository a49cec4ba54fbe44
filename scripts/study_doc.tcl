# ----------------------------------------------------------------------
# study_doc.tcl    keeper sweep tables and choice for doc/study.rst
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

# the structure of each function, for the choice of k
set structures {c2wf weak_feedback c2cv conventional}
# the least gap of the vt_order rows of the specification, and the
# margin of the sizing rule
set gap_min 5.0
set margin 1.3

proc read_sweep {cell {path ""}} {
    global root
    if {$path eq ""} {
        set path [file join $root build study keeper_$cell.csv]
    }
    if {![file readable $path]} {
        error "study_doc: no $path; run scripts/keeper_sweep.tcl $cell first"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "scale,corner,vdd,k,keeper_w,keeper_l,gap_pct,status"} {
        error "study_doc: $path has an unknown header"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 8} {
            error "study_doc: $path: cannot read '$line'"
        }
        lassign $fields side corner vdd k width length gap status
        foreach value [list $vdd $k $width $length $gap] {
            if {![string is double -strict $value]} {
                error "study_doc: $path: '$value' is not a number in '$line'"
            }
        }
        lappend rows [dict create side $side corner $corner vdd $vdd k $k \
            width $width length $length gap $gap status $status]
    }
    if {![llength $rows]} {
        error "study_doc: $path holds no sweep point"
    }
    return $rows
}

# ----------------------------------------------------------------------
# zones of one scale
# ----------------------------------------------------------------------
# Returns a dict: points (corner/vdd -> k -> {gap status}), k5, kmax,
# empty (points whose zone 2 is empty), dips (points whose gap falls
# under the bar again at a larger k) and scales (sorted k values).
proc zones {rows side} {
    global gap_min
    set points [dict create]
    set scales {}
    foreach row $rows {
        if {[dict get $row side] ne $side} continue
        set point "[dict get $row corner] [dict get $row vdd]"
        dict set points $point [dict get $row k] [list [dict get $row gap] [dict get $row status]]
        lappend scales [dict get $row k]
    }
    set scales [lsort -real -unique $scales]

    set k5 ""
    set kmax ""
    set empty {}
    set dips {}
    dict for {point by_k} $points {
        set first_ok ""
        set first_stop ""
        foreach k $scales {
            if {![dict exists $by_k $k]} {
                error "study_doc: point $point has no run at k=$k"
            }
            lassign [dict get $by_k $k] gap status
            if {$status ne "ok"} {
                if {$first_stop eq ""} { set first_stop $k }
                continue
            }
            if {$first_ok eq "" && $first_stop eq "" && $gap >= $gap_min} {
                set first_ok $k
            } elseif {$first_ok ne "" && $first_stop eq "" && $gap < $gap_min &&
                      $point ni $dips} {
                lappend dips $point
            }
        }
        if {$first_ok eq ""} {
            lappend empty $point
        } elseif {$k5 eq "" || $first_ok > $k5} {
            set k5 $first_ok
        }
        if {$first_stop ne "" && ($kmax eq "" || $first_stop < $kmax)} {
            set kmax $first_stop
        }
    }
    dict create points $points k5 $k5 kmax $kmax empty $empty dips $dips scales $scales
}

# chosen k by the rule of the structure, or "" with the reason
proc choose {structure k5 kmax} {
    global margin
    if {$k5 eq ""} {
        return [list "" "no k reaches the gap at every point"]
    }
    if {$structure eq "conventional"} {
        return [list [expr {$margin * $k5}] "1.3 k5, no zone 3 being expected"]
    }
    if {$kmax eq ""} {
        return [list "" "no zone 3 was found, so the geometric mean is undefined"]
    }
    set k [expr {sqrt($k5 * $kmax)}]
    if {$k / $k5 < $margin || $kmax / $k < $margin} {
        return [list "" "zone 2 is narrower than a factor of [expr {$margin * $margin}]"]
    }
    return [list $k "geometric mean of k5 and kmax"]
}

# ----------------------------------------------------------------------
# document
# ----------------------------------------------------------------------
proc gap_text {entry} {
    lassign $entry gap status
    if {$status ne "ok"} { return "stop" }
    format %.1f $gap
}

# aligned csv-table block, numbers right-aligned
proc csv_table {header rows} {
    set widths {}
    set numeric {}
    foreach name $header {
        lappend widths [expr {[string length $name] + 1}]
        lappend numeric 1
    }
    foreach row $rows {
        set index 0
        foreach field $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $field] + 1)}]
            if {![string is double -strict $field] && $field ni {stop none}} {
                lset numeric $index 0
            }
            incr index
        }
    }
    set out {}
    lappend out ".. csv-table::"
    lappend out "   :header: [join $header {, }]"
    lappend out ""
    foreach row $rows {
        set line "  "
        set index 0
        foreach field $row width $widths right $numeric {
            if {$index < [llength $row] - 1} {
                set field "$field,"
            }
            if {$right} {
                append line " " [format "%*s" $width $field]
            } else {
                append line " " [format "%-*s" $width $field]
            }
            incr index
        }
        lappend out [string trimright $line]
    }
    lappend out ""
    return $out
}

# date of the newest sweep table of CELLS
proc sweep_date {cells} {
    global root
    set newest 0
    foreach cell $cells {
        set newest [expr {max($newest, [file mtime [file join $root build study keeper_$cell.csv]])}]
    }
    clock format $newest -format %Y-%m-%d -gmt 1
}

proc write_doc {cells} {
    global root structures gap_min
    set out {}
    lappend out ".. generated by scripts/study_doc.tcl (make study) from the keeper sweep"
    lappend out ".. of scripts/keeper_sweep.tcl; do not edit"
    lappend out ""
    lappend out "================"
    lappend out "Keeper sweep"
    lappend out "================"
    lappend out ""
    lappend out "The keeper of each central cell is sized by the method of \"Robustness"
    lappend out "analysis and improvement of QDI self-timed circuits\", section 5.4.1. A"
    lappend out "scale k multiplies the keeper widths, or divides the keeper lengths"
    lappend out "where k is below 1, so that no device falls under the minimum width."
    lappend out "The NMOS and PMOS keepers are scaled apart, the other held at its"
    lappend out "size in the circuit table, and then together. Each point is the"
    lappend out "threshold measurement of skelc::thresholds on the schematic netlist,"
    lappend out "with the gap VTH - VTL in % of VDD taken as the least over the"
    lappend out "inputs. \"stop\" marks a point at which some input no longer switched"
    lappend out "the cell (zone 3)."
    lappend out ""
    lappend out "At each point, the first k at which the gap reaches $gap_min % is taken"
    lappend out "from the sweep grid, and k5 is the largest of these over all points."
    lappend out "kmax is the smallest k at which any point stops. A Weak-Feedback cell"
    lappend out "takes the geometric mean of k5 and kmax, and a conventional cell"
    lappend out "takes 1.3 k5. The grid steps by a factor of about 1.4, so k5 and kmax"
    lappend out "are known to one step."
    lappend out ""
    lappend out "The figures come from the sweep of [sweep_date $cells] with the circuit"
    lappend out "table of that day."
    lappend out ""

    set section 0
    set summary {}
    foreach cell $cells {
        incr section
        lassign [skelc::cell_parts $cell] function stack drive
        set structure [dict get $structures $function]
        set rows [read_sweep $cell]
        set sizes [skelc::circuits::sizes $function $drive]
        lappend out "$section  $cell"
        lappend out [string repeat = [string length "$section  $cell"]]
        lappend out ""
        set least ""
        foreach row $rows {
            if {[dict get $row k] == 1 && ($least eq "" || [dict get $row gap] < $least)} {
                set least [dict get $row gap]
            }
        }
        if {$least eq ""} {
            error "study_doc: the sweep of $cell has no run at k=1"
        }
        lappend out "At k = 1, the sizes of the circuit table, the least gap over all"
        lappend out "points is [format %.1f $least] % of VDD."
        lappend out ""
        set sub 0
        foreach side {n p both} {
            incr sub
            set zone [zones $rows $side]
            set scales [dict get $zone scales]
            lassign [dict get $sizes keeper_n] n_width n_length
            lassign [dict get $sizes keeper_p] p_width p_length
            switch -- $side {
                n    { set name "NMOS keeper"
                       set what "its NMOS keeper, whose table size is $n_width/$n_length um" }
                p    { set name "PMOS keeper"
                       set what "its PMOS keeper, whose table size is $p_width/$p_length um" }
                both { set name "both keepers"
                       set what "both keepers together, from $n_width/$n_length um NMOS and $p_width/$p_length um PMOS" }
            }
            set title "$section.$sub  [string toupper $name 0 0]"
            lappend out $title
            lappend out [string repeat - [string length $title]]
            lappend out ""
            lappend out "The following table gives the gap of $cell in % of VDD against"
            lappend out "the scale of $what."
            lappend out ""
            set header [list corner VDD]
            foreach k $scales {
                lappend header k=$k
            }
            set table {}
            dict for {point by_k} [dict get $zone points] {
                lassign $point corner vdd
                set row [list $corner $vdd]
                foreach k $scales {
                    lappend row [gap_text [dict get $by_k $k]]
                }
                lappend table $row
            }
            lappend out {*}[csv_table $header $table]
            lassign [choose $structure [dict get $zone k5] [dict get $zone kmax]] k reason
            set k5 [expr {[dict get $zone k5] eq "" ? "none" : [dict get $zone k5]}]
            set kmax [expr {[dict get $zone kmax] eq "" ? "above [lindex $scales end]" : [dict get $zone kmax]}]
            set chosen [expr {$k eq "" ? "none" : [format %.2f $k]}]
            lappend summary [list $cell $name $k5 $kmax $chosen $reason]
            foreach point [dict get $zone empty] {
                lappend out "Zone 2 is empty at $point V: no k of the grid reaches $gap_min % there."
                lappend out ""
            }
            if {[llength [dict get $zone dips]]} {
                lappend out "The gap is not monotonic in k here. At [llength [dict get $zone dips]]\
                    of [dict size [dict get $zone points]] points it falls under $gap_min %\
                    again at a larger k, so k5 does not bound zone 2 from below."
                lappend out ""
            }
        }
    }

    incr section
    lappend out "$section  Choice"
    lappend out [string repeat = [string length "$section  Choice"]]
    lappend out ""
    lappend out "The following table gives k5, kmax and the k that the rule gives for"
    lappend out "each keeper. The circuit table holds k = 1. Where the rule gives a"
    lappend out "k below 1 for a conventional cell, the table keeps the shorter"
    lappend out "keeper, because a long NMOS leaks more in this kit."
    lappend out ""
    set table {}
    foreach row $summary {
        lassign $row cell name k5 kmax chosen reason
        lappend table [list $cell $name $k5 $kmax $chosen "\"$reason\""]
    }
    lappend out {*}[csv_table {cell keeper k5 kmax {k by the rule} reason} $table]
    lappend out ""
    return [join $out \n]
}

proc main {cells} {
    global root
    if {![llength $cells]} {
        error "usage: tclsh scripts/study_doc.tcl CELL ..."
    }
    set text [write_doc $cells]
    set path [file join $root doc study.rst]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "study_doc: wrote $path"
}

# tests source this file for its procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
