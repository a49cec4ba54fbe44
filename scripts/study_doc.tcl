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
            if {![string is double -strict $field] && $field ni {stop none flipped}} {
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

# sections 1 to 3, from the sweep tables of CELLS
proc keeper_sections {cells} {
    global root structures gap_min single_low single_high
    foreach cell $cells {
        read_sweep $cell
    }
    set out {}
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
    return $out
}

# ----------------------------------------------------------------------
# supply trend
# ----------------------------------------------------------------------
# off current per um at tt, 25 C and 1.2 V in skelc architecture,
# section 2.2, in pA
set architecture_off {
    sg13_lv_nmos {0.13 24 0.30 138 1.00 250}
    sg13_lv_pmos {0.13 42 0.30 7.3 1.00 3.0}
}

# rows of TABLE whose columns match the pairs of FILTER
proc pick {table args} {
    set out {}
    foreach row $table {
        set keep 1
        foreach {name value} $args {
            if {[dict get $row $name] ne $value} {
                set keep 0
                break
            }
        }
        if {$keep} {
            lappend out $row
        }
    }
    return $out
}

proc one {table args} {
    set rows [pick $table {*}$args]
    if {[llength $rows] != 1} {
        error "study_doc: [llength $rows] rows of [join $args { }], expected 1"
    }
    lindex $rows 0
}

# values of NAME in the order they first appear
proc distinct {table name} {
    set out {}
    foreach row $table {
        if {[dict get $row $name] ni $out} {
            lappend out [dict get $row $name]
        }
    }
    return $out
}

# supplies of TABLE, highest first
proc supplies_of {table} {
    lsort -real -decreasing -unique [distinct $table vdd]
}

# "rises from A at HIGH V to B at LOW V", "falls from ..." or "stays at A
# from HIGH V to LOW V", with the values in FORMAT and UNIT
proc movement {first last format unit high low} {
    set first_text [format $format $first]$unit
    set last_text [format $format $last]$unit
    if {$first_text eq $last_text} {
        return "stays at $first_text from $high V to $low V"
    }
    set verb [expr {$last > $first ? "rises" : "falls"}]
    return "$verb from $first_text at $high V to $last_text at $low V"
}

# the threshold ramp at VDD in us
proc ramp_us {vdd} {
    format %.3g [expr {1e6 * [skelc::threshold::ramp_time $vdd]}]
}

proc run_text {record} {
    return "the trend study of [dict get $record date] (``[dict get $record command]``,\
        commit [dict get $record commit])"
}

# TEXT filled to lines of at most WIDTH characters, then a blank line
proc wrap {text {width 72}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    lappend lines ""
    return $lines
}

proc gap_text_of {row} {
    switch -- [dict get $row switches] {
        yes     { return [list [dict get $row vtl] [dict get $row vth] \
                      [dict get $row gap_mv] [dict get $row gap_pct]] }
        no      { return [lrepeat 4 stop] }
        default { return [lrepeat 4 flipped] }
    }
}

# sentences on the gap of CELL at CORNER
proc gap_summary {gaps cell corner} {
    global gap_min
    set rows [pick $gaps cell $cell corner $corner]
    set supplies [supplies_of $rows]
    set high [one $rows vdd [lindex $supplies 0]]
    set low [one $rows vdd [lindex $supplies end]]
    set stopped {}
    set under {}
    foreach row $rows {
        if {[dict get $row switches] ne "yes"} {
            lappend stopped "[dict get $row vdd] V ([lindex [gap_text_of $row] 0])"
        } elseif {[dict get $row gap_pct] < $gap_min} {
            lappend under "[dict get $row vdd] V"
        }
    }
    set from [dict get $high vdd]
    set to [dict get $low vdd]
    set text "At $corner, [dict get $high temp_c] C,"
    if {[dict get $high switches] eq "yes" && [dict get $low switches] eq "yes"} {
        append text " the least gap of $cell\
            [movement [dict get $high gap_pct] [dict get $low gap_pct] %.1f " % of VDD" $from $to],\
            and in volts it\
            [movement [dict get $high gap_mv] [dict get $low gap_mv] %.0f " mV" $from $to]."
        if {[llength $stopped]} {
            append text " It fails to switch at [join $stopped {, }]."
        } else {
            append text " It switches at every supply."
        }
    } else {
        append text " $cell fails to switch at [join $stopped {, }]."
    }
    if {[llength $under]} {
        append text " The gap is under $gap_min % at [join $under {, }]."
    }
    return $text
}

# The sentence on the off current of DEVICE against length, over every
# width and point. Returns {more|less|neither sentence}, where more and
# less hold between the shortest and the longest device everywhere, and
# the sentence names every step of length that goes the other way.
proc length_sentence {offs device points lengths widths} {
    set ups 0
    set downs 0
    set factors {}
    set steps [dict create up {} down {}]
    foreach point $points {
        lassign $point corner temp vdd
        foreach width $widths {
            set values {}
            foreach length $lengths {
                lappend values [dict get [one $offs device $device l_um $length w_um $width \
                    corner $corner vdd $vdd] ioff_pa_per_um]
            }
            set ratio [expr {[lindex $values end] / [lindex $values 0]}]
            lappend factors $ratio
            if {$ratio > 1.0} { incr ups } else { incr downs }
            foreach a [lrange $values 0 end-1] b [lrange $values 1 end] \
                    from [lrange $lengths 0 end-1] to [lrange $lengths 1 end] {
                dict lappend steps [expr {$b > $a ? "up" : "down"}] \
                    "from $from to $to um at W = $width um, $corner, $vdd V"
            }
        }
    }
    set span "from [lindex $lengths 0] to [lindex $lengths end] um"
    if {$ups && $downs} {
        set factors [lsort -real $factors]
        return [list neither "$device leaks more $span at $ups and less at $downs of the\
            points and widths (a factor of [format %.3g [lindex $factors 0]] to\
            [format %.3g [lindex $factors end]])."]
    }
    if {$downs} {
        set factors [lmap factor $factors {expr {1.0 / $factor}}]
    }
    set factors [lsort -real $factors]
    set range "[format %.3g [lindex $factors 0]] to [format %.3g [lindex $factors end]]"
    if {$ups} {
        set text "$device leaks $range times more $span at every width and point"
        set against [dict get $steps down]
        set word less
    } else {
        set text "$device leaks $range times less $span at every width and point"
        set against [dict get $steps up]
        set word more
    }
    if {[llength $against]} {
        append text ", though it leaks $word [join $against {, and }]."
    } else {
        append text ", and at every step of length."
    }
    return [list [expr {$ups ? "more" : "less"}] $text]
}

proc trend_sections {folder} {
    global architecture_off gap_min
    set record [skelc::trend::read_record [file join $folder trend_run.txt]]
    foreach key {ramp_check_supplies ramp_check_mv ramp_check_at ramp_check_unmeasured} {
        if {![dict exists $record $key]} {
            error "study_doc: [file join $folder trend_run.txt] has no $key"
        }
    }
    set gaps [skelc::trend::read_csv gap [file join $folder gap_vs_vdd.csv]]
    set ratios [skelc::trend::read_csv ratio [file join $folder current_ratio.csv]]
    set offs [skelc::trend::read_csv off [file join $folder off_current.csv]]
    foreach name {study_gap.png study_ratio.png} {
        if {![file exists [file join $folder $name]]} {
            error "study_doc: no [file join $folder $name]; run scripts/trend_plot.py first"
        }
    }
    set run [run_text $record]
    set cells [distinct $gaps cell]
    set corners [distinct $gaps corner]
    set corner_words {}
    foreach corner $corners {
        lappend corner_words "$corner, [dict get [lindex [pick $gaps corner $corner] 0] temp_c] C"
    }
    set supplies [supplies_of $gaps]
    set devices [distinct $ratios device]
    set nmos [lindex $devices 0]
    set pmos [lindex $devices end]
    set small [dict get [lindex $ratios 0] w_small_um]
    set large [dict get [lindex $ratios 0] w_large_um]
    set high [lindex [supplies_of $ratios] 0]
    set low [lindex [supplies_of $ratios] end]

    set out {}
    lappend out "4  Supply trend" "===============" ""
    lappend out {*}[wrap "The thresholds of a C-element move with the supply, because its\
        input stage and its keeper do not lose current at the same rate as VDD falls.\
        This section repeats the study of \"Robustness analysis and improvement of QDI\
        self-timed circuits\", section 5.4.2, for [join $cells { and }], from\
        [lindex $supplies 0] V down to [lindex $supplies end] V at [join $corner_words { and }]."]

    # ------------------------------------------------------------------
    # method
    # ------------------------------------------------------------------
    lappend out "4.1  Method" "-----------" ""
    lappend out {*}[wrap "Each point is the threshold measurement of skelc::thresholds on the\
        extracted netlist (``build/extracted/CELL.spice``). The measured input ramps over\
        10 us at 1.2 V, and the ramp doubles for every 0.2 V below and halves for every\
        0.2 V above ([ramp_us [lindex $supplies 0]] us at [lindex $supplies 0] V,\
        [ramp_us [lindex $supplies end]] us at [lindex $supplies end] V). The gap VTH - VTL of an input is its lowest VTH less its\
        highest VTL over the states of the other inputs, and the tables give the input\
        with the least gap. \"stop\" marks a point at which some input did not move Z\
        across VDD/2 within its ramp, and \"flipped\" one at which Z left its stored level\
        before the ramp. Both are results of the cell, not failed runs."]
    set unmeasured [dict get $record ramp_check_unmeasured]
    set moved [dict get $record ramp_check_mv]
    set check "The ramp rule was set on the plateau between 0.8 and 1.2 V, so the\
        runs at [join [dict get $record ramp_check_supplies] { and }] V were repeated with\
        twice the ramp."
    if {$moved eq "none"} {
        append check " No threshold was measured in both runs."
    } elseif {![string is double -strict $moved]} {
        error "study_doc: ramp_check_mv '$moved' is not a number or none"
    } else {
        append check " The largest move of a threshold was $moved mV, for\
            [dict get $record ramp_check_at],\
            [expr {$moved < 2.0 ? "under" : "not under"}] the 2 mV that the rule allows."
    }
    if {$unmeasured} {
        append check " $unmeasured thresholds were not measured in one of the two runs."
    }
    lappend out {*}[wrap $check]
    lappend out {*}[wrap "The saturation current is the drain current at Vgs = Vds = VDD,\
        with source and bulk on the rail, of one device of the least width W = $small um\
        and of one $large um wide, both at the least length of\
        $skelc::trend::length_least um, with the kit's ngspice models at the same\
        corners. The ratio Id(W)/Id(3 W) is curve N1 of figure 5.7 of the thesis for\
        $nmos and P1 for $pmos. A current in proportion to the drawn width gives one\
        third."]

    # ------------------------------------------------------------------
    # gap
    # ------------------------------------------------------------------
    lappend out "4.2  Threshold gap" "------------------" ""
    foreach cell $cells {
        lappend out {*}[wrap "The following table gives the thresholds and the least gap\
            of $cell against VDD, from $run."]
        set header VDD
        foreach corner $corners {
            lappend header "VTL $corner (V)" "VTH $corner (V)" "gap $corner (mV)" "gap $corner (%)"
        }
        set table {}
        foreach vdd [supplies_of [pick $gaps cell $cell]] {
            set row [list $vdd]
            foreach corner $corners {
                lappend row {*}[gap_text_of [one $gaps cell $cell corner $corner vdd $vdd]]
            }
            lappend table $row
        }
        lappend out {*}[csv_table $header $table]
        set text {}
        foreach corner $corners {
            lappend text [gap_summary $gaps $cell $corner]
        }
        lappend out {*}[wrap [join $text " "]]
    }
    lappend out "Figure 1 shows the least gap against VDD." ""
    lappend out ".. figure:: study_gap.png" ""
    foreach line [wrap "Figure 1: least gap against VDD in % of VDD (left) and in mV\
            (right), solid at tt and dashed at ss, with the $gap_min % bar of the\
            specification dotted. Drawn by ``scripts/trend_plot.py`` from\
            ``build/study/gap_vs_vdd.csv`` of $run." 69] {
        lappend out [string trimright "   $line"]
    }

    # ------------------------------------------------------------------
    # current ratio
    # ------------------------------------------------------------------
    lappend out "4.3  Saturation current ratio" "-----------------------------" ""
    lappend out {*}[wrap "The following table gives the ratio Id(W)/Id(3 W) against VDD,\
        from $run."]
    set header VDD
    foreach device $devices {
        foreach corner $corners {
            lappend header "$device $corner"
        }
    }
    set table {}
    foreach vdd [supplies_of $ratios] {
        set row [list $vdd]
        foreach device $devices {
            foreach corner $corners {
                lappend row [dict get [one $ratios device $device corner $corner vdd $vdd] ratio]
            }
        }
        lappend table $row
    }
    lappend out {*}[csv_table $header $table]

    lappend out {*}[wrap "The following table gives the drain current in uA of the $small um\
        devices, and the ratio of the $nmos current to the $pmos current (figure 5.7(c)\
        of the thesis), from $run."]
    set header VDD
    foreach corner $corners {
        lappend header "$nmos $corner" "$pmos $corner" "ratio $corner"
    }
    set table {}
    foreach vdd [supplies_of $ratios] {
        set row [list $vdd]
        foreach corner $corners {
            set n [dict get [one $ratios device $nmos corner $corner vdd $vdd] id_small_ua]
            set p [dict get [one $ratios device $pmos corner $corner vdd $vdd] id_small_ua]
            lappend row [format %.3f $n] [format %.3f $p] [format %.3f [expr {$n / $p}]]
        }
        lappend table $row
    }
    lappend out {*}[csv_table $header $table]

    # the hand check of tests/trend.test, at its point
    set ratio [dict get [one $ratios device $nmos corner tt vdd 1.50] ratio]
    set excess [expr {100.0 * ($ratio * 3.0 - 1.0)}]
    set side [expr {$excess > 0 ? "above" : "below"}]
    set text "The test trend-2.1 of ``tests/trend.test`` compares the $nmos ratio at 1.5 V,\
        tt with the hand calculation W/3 W, one third, and allows 25 %. Here it is\
        [format %.4f $ratio], [format %.1f [expr {abs($excess)}]] % $side one third"
    if {abs($excess) <= 25.0} {
        append text ", within that."
    } else {
        append text ", so that test fails and is listed in ``tests/misses``. The test\
            trend-2.2 runs the same bench with the wide device drawn as three instances\
            of the narrow one, which must give one third within 0.1 %, so the difference\
            lies in the kit's model at the least width and not in the bench."
    }
    lappend out {*}[wrap $text]
    lappend out "Figure 2 shows the ratio against VDD." ""
    lappend out ".. figure:: study_ratio.png" ""
    foreach line [wrap "Figure 2: Id(W)/Id(3 W) at Vgs = Vds = VDD, solid at tt and\
            dashed at ss, with one third dotted. Drawn by ``scripts/trend_plot.py`` from\
            ``build/study/current_ratio.csv`` of $run." 69] {
        lappend out [string trimright "   $line"]
    }

    # ------------------------------------------------------------------
    # comparison
    # ------------------------------------------------------------------
    lappend out "4.4  Comparison with the thesis" "-------------------------------" ""
    lappend out {*}[wrap "The thesis measured another process, and its figures are context\
        only, so only the direction of each trend is compared."]

    set text "In section 5.4.2.1 of the thesis, N1 rises as VDD falls, because a\
        narrow device loses less of its saturation current than a wide one, and P1\
        rises less than N1."
    foreach corner $corners {
        set n_high [dict get [one $ratios device $nmos corner $corner vdd $high] ratio]
        set n_low [dict get [one $ratios device $nmos corner $corner vdd $low] ratio]
        set p_high [dict get [one $ratios device $pmos corner $corner vdd $high] ratio]
        set p_low [dict get [one $ratios device $pmos corner $corner vdd $low] ratio]
        set n_word [expr {$n_low > $n_high ? "as in the thesis" : "unlike the thesis"}]
        if {$p_low > $p_high && $p_low - $p_high < $n_low - $n_high} {
            set p_word "less than N1, as in the thesis"
        } elseif {$p_low > $p_high} {
            set p_word "more than N1, unlike the thesis"
        } else {
            set p_word "where the thesis has it rise"
        }
        append text " At $corner, N1 [movement $n_high $n_low %.3f "" $high $low], $n_word,\
            and P1 [movement $p_high $p_low %.3f "" $high $low], $p_word."
    }
    lappend out {*}[wrap $text]

    set text "In figure 5.7(c) of the thesis, the current of a minimum NMOS over that of\
        a minimum PMOS falls with VDD, so the input NMOS weakens against the keeper PMOS."
    foreach corner $corners {
        set n_high [dict get [one $ratios device $nmos corner $corner vdd $high] id_small_ua]
        set n_low [dict get [one $ratios device $nmos corner $corner vdd $low] id_small_ua]
        set p_high [dict get [one $ratios device $pmos corner $corner vdd $high] id_small_ua]
        set p_low [dict get [one $ratios device $pmos corner $corner vdd $low] id_small_ua]
        set r_high [expr {$n_high / $p_high}]
        set r_low [expr {$n_low / $p_low}]
        append text " At $corner it [movement $r_high $r_low %.2f "" $high $low],\
            [expr {$r_low < $r_high ? "as in the thesis" : "the opposite of the thesis"}]."
    }
    lappend out {*}[wrap $text]

    set text "In section 5.4.2.2 of the thesis, the gap of a Weak-Feedback C-element in\
        volts stays about constant as VDD falls, so a cell whose thresholds are in the\
        right order at the nominal supply stays correct. In section 5.4.2.3, a lower\
        supply does not correct the order of the thresholds of conventional and\
        symmetric C-elements that were wrong at the nominal supply."
    foreach cell $cells {
        foreach corner $corners {
            set rows [pick $gaps cell $cell corner $corner]
            set first [one $rows vdd [lindex [supplies_of $rows] 0]]
            set last [one $rows vdd [lindex [supplies_of $rows] end]]
            if {[dict get $first switches] ne "yes" || [dict get $last switches] ne "yes"} {
                append text " The gap of $cell at $corner has no figure at one end of the range."
                continue
            }
            append text " The gap of $cell at $corner\
                [movement [dict get $first gap_mv] [dict get $last gap_mv] %.0f " mV" \
                    [dict get $first vdd] [dict get $last vdd]]."
        }
    }
    set wrong {}
    foreach row $gaps {
        if {[dict get $row switches] ne "yes" || [dict get $row gap_mv] <= 0} {
            lappend wrong "[dict get $row cell] at [dict get $row corner], [dict get $row vdd] V"
        }
    }
    if {[llength $wrong]} {
        append text " The thresholds are in the wrong order, or the cell does not switch,\
            at [join $wrong {, }]."
    } else {
        append text " Both cells have VTL below VTH at every point, so neither needs the\
            correction that the thesis seeks from a lower supply."
    }
    lappend out {*}[wrap $text]

    # ------------------------------------------------------------------
    # off current
    # ------------------------------------------------------------------
    lappend out "5  Off current" "==============" ""
    set points {}
    foreach row $offs {
        set point [list [dict get $row corner] [dict get $row temp_c] [dict get $row vdd]]
        if {$point ni $points} {
            lappend points $point
        }
    }
    set point_words {}
    foreach point $points {
        lassign $point corner temp vdd
        lappend point_words "$corner, $temp C and $vdd V"
    }
    set widths [lsort -real [distinct $offs w_um]]
    set lengths [lsort -real [distinct $offs l_um]]
    lappend out {*}[wrap "The off current is the drain current of one sg13_lv_nmos or\
        sg13_lv_pmos at Vgs = 0 and |Vds| = VDD, with source and bulk on the rail, over\
        its drawn width. It holds the channel current, the gate current of the drain\
        overlap and the drain junction leakage. The following table gives it in pA per\
        um of width for W = [join $widths {, }] um at [join [lrange $point_words 0 end-1] {; }]\
        and [lindex $point_words end], from $run."]
    set header {device {L (um)} {W (um)}}
    foreach point $points {
        lassign $point corner temp vdd
        lappend header "$corner $vdd V"
    }
    set table {}
    foreach device [distinct $offs device] {
        foreach length $lengths {
            foreach width $widths {
                set row [list $device $length $width]
                foreach point $points {
                    lassign $point corner temp vdd
                    lappend row [dict get [one $offs device $device l_um $length w_um $width \
                        corner $corner vdd $vdd] ioff_pa_per_um]
                }
                lappend table $row
            }
        }
    }
    lappend out {*}[csv_table $header $table]

    set text {}
    set verdict ""
    foreach device [distinct $offs device] {
        lassign [length_sentence $offs $device $points $lengths $widths] trend sentence
        lappend text $sentence
        if {$device eq "sg13_lv_nmos"} {
            set verdict [expr {$trend eq "more" ? "confirmed" : "not confirmed"}]
        }
    }
    if {$verdict ne ""} {
        lappend text "That a longer NMOS leaks more in this kit is therefore $verdict at\
            these points."
    }
    lassign [lindex $points 0] corner temp vdd
    set length [lindex $lengths 0]
    set parts {}
    foreach device [distinct $offs device] {
        set values {}
        foreach width $widths {
            lappend values [format %.1f [dict get [one $offs device $device l_um $length \
                w_um $width corner $corner vdd $vdd] ioff_pa_per_um]]
        }
        lappend parts "[join $values {, }] pA per um for $device"
    }
    lappend text "The current per um depends on the width. At L = $length um, $corner,\
        $temp C and $vdd V, the widths [join $widths {, }] um give [join $parts { and }]."
    set worst ""
    foreach {device by_length} $architecture_off {
        foreach {length value} $by_length {
            set rows [pick $offs device $device l_um $length w_um 1.00 corner tt vdd 1.20]
            if {[llength $rows] != 1} continue
            set move [expr {abs([dict get [lindex $rows 0] ioff_pa_per_um] / $value - 1.0)}]
            if {$worst eq "" || $move > $worst} {
                set worst $move
            }
        }
    }
    if {$worst ne ""} {
        lappend text "At W = 1 um, tt, 25 C and 1.20 V the figures lie within\
            [format %.0f [expr {ceil(100.0 * $worst)}]] % of the table of skelc\
            architecture, section 2.2."
    }
    lappend out {*}[wrap [join $text " "]]
    return $out
}

# ----------------------------------------------------------------------
# keeper sections of the committed document
# ----------------------------------------------------------------------
# Sections 1 to 3 of PATH, from its title "1  Method" up to section 4 or
# the end. The keeper sweep takes hours, so make trend keeps its tables
# as committed rather than writing a document without them.
proc committed_keeper {path} {
    if {![file readable $path]} {
        error "study_doc: no $path to take the keeper sweep from"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines "1  Method"]
    set choice [lsearch -exact $lines "3  Choice"]
    if {$start < 0 || $choice < $start} {
        error "study_doc: $path holds no keeper sweep (sections 1 to 3)"
    }
    set end [llength $lines]
    for {set index $choice} {$index < [llength $lines]} {incr index} {
        if {[string match {4  *} [lindex $lines $index]]} {
            set end $index
            break
        }
    }
    set out [lrange $lines $start [expr {$end - 1}]]
    while {[llength $out] && [string trim [lindex $out end]] eq ""} {
        set out [lrange $out 0 end-1]
    }
    return $out
}

proc write_doc {keeper source trend} {
    set title "Keeper sweep and supply trend"
    set rule [string repeat = [string length $title]]
    set out {}
    lappend out ".. generated by scripts/study_doc.tcl (make study or make trend); do not edit"
    lappend out ".. sections 1 to 3: $source"
    lappend out ".. sections 4 and 5: the trend study of scripts/trend.tcl"
    lappend out ""
    lappend out $rule $title $rule ""
    lappend out {*}$keeper
    if {[lindex $out end] ne ""} {
        lappend out ""
    }
    lappend out {*}$trend
    return "[join $out \n]\n"
}

# With -keeper committed, sections 1 to 3 are taken from the committed
# document and no sweep table is read.
proc main {arguments} {
    global root
    set usage "usage: tclsh scripts/study_doc.tcl CELL ... | -keeper committed"
    set path [file join $root doc study.rst]
    if {[lindex $arguments 0] eq "-keeper"} {
        if {$arguments ne {-keeper committed}} {
            error $usage
        }
        set keeper [committed_keeper $path]
        set source "the keeper sweep as committed, not run again"
    } else {
        if {![llength $arguments]} {
            error $usage
        }
        set keeper [keeper_sections $arguments]
        set source "the keeper sweep of scripts/keeper_sweep.tcl"
    }
    set trend [trend_sections [file join $root build study]]
    skelc::spice::write_file $path [write_doc $keeper $source $trend]
    puts "study_doc: wrote $path"
}

# tests source this file for its procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
