# ----------------------------------------------------------------------
# study_doc.tcl    keeper sweep tables and choice for doc/study.rst
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

# the structure of each function, for the choice of k
set structures {c2wf weak_feedback c2cv conventional c2asp weak_feedback c2wfr weak_feedback}
# the least gap of the vt_order rows of the specification, the window
# of its vt_single rows, and the margin of the sizing rule
set gap_min     5.0
set single_low  20.0
set single_high 80.0
set margin      1.3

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
    # tables swept before the release columns hold none
    set start "scale,corner,vdd,k,keeper_w,keeper_l,gap_pct,single_min_pct,single_max_pct"
    switch -- [lindex $lines 0] \
        "$start,status"                                 { set count 10 } \
        "$start,release_min_pct,release_max_pct,status" { set count 12 } \
        default {
            error "study_doc: $path has an unknown header"
        }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != $count} {
            error "study_doc: $path: cannot read '$line'"
        }
        set release_low ""
        set release_high ""
        if {$count == 12} {
            lassign $fields side corner vdd k width length gap low high \
                release_low release_high status
        } else {
            lassign $fields side corner vdd k width length gap low high status
        }
        set numbers [list $vdd $k $width $length $gap]
        # the one-edge and the release columns are each empty together,
        # for a cell without such an input
        if {$low ne "" || $high ne ""} {
            lappend numbers $low $high
        }
        if {$release_low ne "" || $release_high ne ""} {
            lappend numbers $release_low $release_high
        }
        foreach value $numbers {
            if {![string is double -strict $value]} {
                error "study_doc: $path: '$value' is not a number in '$line'"
            }
        }
        lappend rows [dict create side $side corner $corner vdd $vdd k $k \
            width $width length $length gap $gap low $low high $high \
            release_low $release_low release_high $release_high status $status]
    }
    if {![llength $rows]} {
        error "study_doc: $path holds no sweep point"
    }
    return $rows
}

# ----------------------------------------------------------------------
# zones of one scale
# ----------------------------------------------------------------------
# A point meets the rows at k when it switches, its gap reaches gap_min
# and its one-edge thresholds lie in the window. Returns a dict: points
# (corner/vdd -> k -> {gap status low high release_low release_high}),
# k5, kmax, kwin (the least
# k at which a point that met the rows has a one-edge threshold outside
# the window, or ""), empty (points whose zone 2 is empty), dips (points
# whose gap falls under the bar again at a larger k) and scales (sorted
# k values). A stronger keeper moves a one-edge threshold towards the
# end of its input's swing, which is 80 % for a rising input and 20 %
# for a falling one, so leaving the window bounds zone 2 from above.
# The release thresholds are carried along and judge nothing.
proc zones {rows side} {
    global gap_min single_low single_high
    set points [dict create]
    set scales {}
    foreach row $rows {
        if {[dict get $row side] ne $side} continue
        set point "[dict get $row corner] [dict get $row vdd]"
        dict set points $point [dict get $row k] [list [dict get $row gap] \
            [dict get $row status] [dict get $row low] [dict get $row high] \
            [dict get $row release_low] [dict get $row release_high]]
        lappend scales [dict get $row k]
    }
    set scales [lsort -real -unique $scales]

    set k5 ""
    set kmax ""
    set kwin ""
    set empty {}
    set dips {}
    dict for {point by_k} $points {
        set first_ok ""
        set first_stop ""
        set first_out ""
        foreach k $scales {
            if {![dict exists $by_k $k]} {
                error "study_doc: point $point has no run at k=$k"
            }
            lassign [dict get $by_k $k] gap status low high
            if {$status ne "ok"} {
                if {$first_stop eq ""} { set first_stop $k }
                continue
            }
            set outside [expr {$low ne "" && ($low < $single_low || $high > $single_high)}]
            set under [expr {$gap < $gap_min}]
            if {$first_ok eq ""} {
                if {$first_stop eq "" && !$outside && !$under} {
                    set first_ok $k
                }
                continue
            }
            if {$outside && $first_out eq ""} {
                set first_out $k
            }
            if {$under && $first_stop eq "" && $point ni $dips} {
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
        if {$first_out ne "" && ($kwin eq "" || $first_out < $kwin)} {
            set kwin $first_out
        }
    }
    dict create points $points k5 $k5 kmax $kmax kwin $kwin empty $empty dips $dips \
        scales $scales
}

# Chosen k by the rule of the structure, or "" with the reason. KWIN,
# where given, bounds zone 2 from above like kmax, and the lesser of the
# two is taken.
proc choose {structure k5 kmax {kwin ""}} {
    global margin
    if {$k5 eq ""} {
        return [list "" "no k meets the rows at every point"]
    }
    if {$structure eq "conventional"} {
        set k [expr {$margin * $k5}]
        if {$kwin ne "" && $kwin / $k < $margin} {
            return [list "" "1.3 k5 lies within a factor of 1.3 of kwin"]
        }
        return [list $k "1.3 k5, no zone 3 being expected"]
    }
    set upper $kmax
    set bound kmax
    if {$kwin ne "" && ($upper eq "" || $kwin < $upper)} {
        set upper $kwin
        set bound kwin
    }
    if {$upper eq ""} {
        return [list "" "no zone 3 was found, so the geometric mean is undefined"]
    }
    set k [expr {sqrt($k5 * $upper)}]
    if {$k / $k5 < $margin || $upper / $k < $margin} {
        return [list "" "zone 2 is narrower than a factor of [format %.2f [expr {$margin * $margin}]]"]
    }
    return [list $k "geometric mean of k5 and $bound"]
}

# ----------------------------------------------------------------------
# document
# ----------------------------------------------------------------------
# rows of corner, supply and TEXT of each scale, for every sweep point
proc point_table {zone scales text} {
    set table {}
    dict for {point by_k} [dict get $zone points] {
        lassign $point corner vdd
        set row [list $corner $vdd]
        foreach k $scales {
            lappend row [$text [dict get $by_k $k]]
        }
        lappend table $row
    }
    return $table
}

proc gap_text {entry} {
    lassign $entry gap status
    if {$status ne "ok"} { return "stop" }
    format %.1f $gap
}

# the one-edge thresholds of a point, one figure where they agree
proc single_text {entry} {
    lassign $entry gap status low high
    if {$status ne "ok"} { return "stop" }
    set low [format %.1f $low]
    set high [format %.1f $high]
    if {$low eq $high} { return $low }
    return "$low to $high"
}

# the release thresholds of a point, as single_text does
proc release_text {entry} {
    lassign $entry gap status low high release_low release_high
    single_text [list $gap $status $release_low $release_high]
}

# inputs of FUNCTION that cause one output edge, where a reset or set
# pin counts by its asserting edge alone
proc one_edge_inputs {function} {
    set info [skelc::circuits::info_of $function]
    set behaviour [dict get $skelc::threshold::behaviours $function]
    set inputs [dict get $info inputs]
    set edges [dict create]
    foreach row [skelc::threshold::plan $behaviour $inputs \
            [skelc::circuits::asserting $function]] {
        if {[dict get $row role] eq "release"} continue
        dict lappend edges [dict get $row input] [dict get $row stored]
    }
    set out {}
    foreach input $inputs {
        if {[llength [lsort -unique [dict get $edges $input]]] == 1} {
            lappend out $input
        }
    }
    return $out
}

# reset and set pins of FUNCTION that have a release edge
proc release_inputs {function} {
    set info [skelc::circuits::info_of $function]
    set behaviour [dict get $skelc::threshold::behaviours $function]
    set out {}
    foreach row [skelc::threshold::plan $behaviour [dict get $info inputs] \
            [skelc::circuits::asserting $function]] {
        if {[dict get $row role] eq "release" && [dict get $row input] ni $out} {
            lappend out [dict get $row input]
        }
    }
    return $out
}

# Widest keeper of zone 2 on the grid: the largest k under the lesser of
# kmax and kwin, with the least and greatest one-edge threshold over all
# points there. Returns {} when zone 2 has no upper bound or no such k.
proc widest {zone} {
    set upper [dict get $zone kmax]
    set kwin [dict get $zone kwin]
    if {$kwin ne "" && ($upper eq "" || $kwin < $upper)} {
        set upper $kwin
    }
    if {$upper eq "" || [dict get $zone k5] eq ""} {
        return {}
    }
    set k ""
    foreach scale [dict get $zone scales] {
        if {$scale < $upper && $scale >= [dict get $zone k5]} {
            set k $scale
        }
    }
    if {$k eq ""} {
        return {}
    }
    set low ""
    set high ""
    dict for {point by_k} [dict get $zone points] {
        lassign [dict get $by_k $k] gap status single_low single_high
        if {$single_low eq ""} {
            return {}
        }
        if {$low eq "" || $single_low < $low} { set low $single_low }
        if {$high eq "" || $single_high > $high} { set high $single_high }
    }
    list $k $low $high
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
    global root structures gap_min single_low single_high
    set out {}
    lappend out ".. generated by scripts/study_doc.tcl (make study) from the keeper sweep"
    lappend out ".. of scripts/keeper_sweep.tcl; do not edit"
    lappend out ""
    lappend out "================"
    lappend out "Keeper sweep"
    lappend out "================"
    lappend out ""
    lappend out "1  Method"
    lappend out "========="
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
    lappend out "An input that causes one output edge has no gap. Its threshold must"
    lappend out "lie between [format %.0f $single_low] % and [format %.0f $single_high] % of VDD, and a stronger keeper moves"
    lappend out "it towards the end of the input's swing. For a cell with such an"
    lappend out "input, a point meets the rows only where that threshold is also in"
    lappend out "this window. kwin is the smallest k at which a point that has met"
    lappend out "the rows leaves the window again, and the rule takes the lesser of"
    lappend out "kmax and kwin in place of kmax."
    lappend out ""
    lappend out "A reset pin counts as an input that causes one edge, by its asserting"
    lappend out "edge alone (RESET_B falling from Z = 1 in every state of the data"
    lappend out "inputs that holds Z at 1). Its release, where every data input is 1,"
    lappend out "is given in a table of its own and bounds nothing, but a point at"
    lappend out "which the release no longer switched the cell is marked stop like"
    lappend out "any other."
    lappend out ""
    lappend out "The figures come from the sweep of [sweep_date $cells] with the circuit"
    lappend out "table of that day."
    lappend out ""
    lappend out "2  Sweeps"
    lappend out "========="
    lappend out ""

    # cells are 2.N, so that the choice stays section 3
    set section 0
    set summary {}
    foreach cell $cells {
        incr section
        lassign [skelc::cell_parts $cell] function stack drive
        set structure [dict get $structures $function]
        set rows [read_sweep $cell]
        set sizes [skelc::circuits::sizes $function $drive]
        lappend out "2.$section  $cell"
        lappend out [string repeat - [string length "2.$section  $cell"]]
        lappend out ""
        set singles [one_edge_inputs $function]
        set least ""
        set low ""
        set high ""
        foreach row $rows {
            if {[dict get $row k] != 1} continue
            if {$least eq "" || [dict get $row gap] < $least} {
                set least [dict get $row gap]
            }
            if {[dict get $row low] ne "" && ($low eq "" || [dict get $row low] < $low)} {
                set low [dict get $row low]
            }
            if {[dict get $row high] ne "" && ($high eq "" || [dict get $row high] > $high)} {
                set high [dict get $row high]
            }
        }
        if {$least eq ""} {
            error "study_doc: the sweep of $cell has no run at k=1"
        }
        if {[llength $singles] && $low eq ""} {
            error "study_doc: the sweep of $cell holds no threshold of [join $singles {, }]"
        }
        lappend out "At k = 1, the sizes of the circuit table, the least gap over all"
        if {$low eq ""} {
            lappend out "points is [format %.1f $least] % of VDD."
        } else {
            lappend out "points is [format %.1f $least] % of VDD, and the threshold of [join $singles { and }]"
            lappend out "lies between [format %.1f $low] % and [format %.1f $high] % of VDD."
        }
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
            set title "2.$section.$sub  [string toupper $name 0 0]"
            lappend out $title
            lappend out [string repeat ~ [string length $title]]
            lappend out ""
            lappend out "The following table gives the gap of $cell in % of VDD against"
            lappend out "the scale of $what."
            lappend out ""
            set header [list corner VDD]
            foreach k $scales {
                lappend header k=$k
            }
            lappend out {*}[csv_table $header [point_table $zone $scales gap_text]]
            if {[llength $singles]} {
                lappend out "The following table gives the threshold of [join $singles { and }], which"
                lappend out "causes one edge, in % of VDD against the same scale."
                lappend out ""
                lappend out {*}[csv_table $header [point_table $zone $scales single_text]]
            }
            foreach input [release_inputs $function] {
                lappend out "The following table gives the release threshold of $input in % of"
                lappend out "VDD against the same scale, where every data input is 1."
                lappend out ""
                lappend out {*}[csv_table $header [point_table $zone $scales release_text]]
            }
            if {[llength $singles] && [llength [set edge [widest $zone]]]} {
                lassign $edge k_edge low_edge high_edge
                lappend out "At k = $k_edge, the widest keeper of zone 2 on the grid, the threshold"
                lappend out "of [join $singles { and }] lies between [format %.1f $low_edge] % and\
                    [format %.1f $high_edge] % of VDD over all points."
                lappend out ""
            }
            lassign [choose $structure [dict get $zone k5] [dict get $zone kmax] \
                [dict get $zone kwin]] k reason
            set k5 [expr {[dict get $zone k5] eq "" ? "none" : [dict get $zone k5]}]
            set kmax [expr {[dict get $zone kmax] eq "" ? "above [lindex $scales end]" : [dict get $zone kmax]}]
            if {![llength $singles]} {
                set kwin "none"
            } else {
                set kwin [expr {[dict get $zone kwin] eq "" ? "above [lindex $scales end]" : [dict get $zone kwin]}]
            }
            set chosen [expr {$k eq "" ? "none" : [format %.2f $k]}]
            lappend summary [list $cell $name $k5 $kmax $kwin $chosen $reason]
            if {[dict get $zone k5] ne "" && [dict get $zone k5] == [lindex $scales 0]} {
                lappend out "Every point meets the rows at the least k of the grid, so k5 lies"
                lappend out "at or below [lindex $scales 0]. The rule takes [lindex $scales 0], which moves the"
                lappend out "choice towards the stronger keeper."
                lappend out ""
            }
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

    lappend out "3  Choice"
    lappend out "========="
    lappend out ""
    lappend out "The following table gives k5, kmax, kwin and the k that the rule"
    lappend out "gives for each keeper. The circuit table holds k = 1. Where the rule"
    lappend out "gives a k below 1 for a conventional cell, the table keeps the"
    lappend out "shorter keeper, because a long NMOS leaks more in this kit."
    lappend out ""
    set table {}
    foreach row $summary {
        lassign $row cell name k5 kmax kwin chosen reason
        lappend table [list $cell $name $k5 $kmax $kwin $chosen "\"$reason\""]
    }
    lappend out {*}[csv_table {cell keeper k5 kmax kwin {k by the rule} reason} $table]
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
