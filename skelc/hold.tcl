# ----------------------------------------------------------------------
# hold.tcl    retention of every held state of one cell
# ----------------------------------------------------------------------

namespace eval skelc::hold {
    # times in seconds
    variable timing [dict create \
        settle   100e-9 \
        edge     1e-9   \
        hold     1e-3   \
        max_step 1e-6   \
    ]

    # Z must lie within this share of VDD of its stored level when the
    # last input moves, or the state was never reached
    variable reach_share 0.1
}

# ----------------------------------------------------------------------
# held states and their paths
# ----------------------------------------------------------------------
# vector forces Z to STORED whatever Z held
proc skelc::hold::forces {behaviour inputs vector stored} {
    expr {[skelc::threshold::next_state $behaviour $inputs $vector 0] == $stored &&
          [skelc::threshold::next_state $behaviour $inputs $vector 1] == $stored}
}

# Every held state: a vector that keeps either value of Z, once with
# each value. Returns dicts of vector, stored and path, the vectors from
# one that forces the stored value to the held one, one input moving at
# a time.
proc skelc::hold::states {behaviour inputs} {
    set states {}
    foreach vector [skelc::threshold::vectors [llength $inputs]] {
        if {[skelc::threshold::next_state $behaviour $inputs $vector 0] != 0 ||
            [skelc::threshold::next_state $behaviour $inputs $vector 1] != 1} {
            continue
        }
        foreach stored {0 1} {
            set path [path $behaviour $inputs $vector $stored]
            if {![llength $path]} {
                error "skelc: no path of inputs reaches [levels $inputs $vector] with Z=$stored"
            }
            lappend states [dict create vector $vector stored $stored path $path]
        }
    }
    if {![llength $states]} {
        error "skelc: behaviour '$behaviour' holds no state"
    }
    return $states
}

# The shortest path from a forcing vector to TARGET along which Z keeps
# STORED, or an empty list. Ties go to the first forcing vector and the
# first input, so the path is the same on every run.
proc skelc::hold::path {behaviour inputs target stored} {
    set queue {}
    set seen [dict create]
    foreach vector [skelc::threshold::vectors [llength $inputs]] {
        if {[forces $behaviour $inputs $vector $stored]} {
            lappend queue [list $vector]
            dict set seen $vector 1
        }
    }
    while {[llength $queue]} {
        set trail [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set last [lindex $trail end]
        if {$last eq $target} {
            return $trail
        }
        for {set index 0} {$index < [llength $inputs]} {incr index} {
            set next [lreplace $last $index $index [expr {1 - [lindex $last $index]}]]
            if {[dict exists $seen $next] ||
                [skelc::threshold::next_state $behaviour $inputs $next $stored] != $stored} {
                continue
            }
            dict set seen $next 1
            lappend queue [concat $trail [list $next]]
        }
    }
    return {}
}

proc skelc::hold::levels {inputs vector} {
    set words {}
    foreach name $inputs level $vector {
        lappend words "$name=$level"
    }
    join $words " "
}

# the held state and the vector it was reached from
proc skelc::hold::label {inputs state} {
    set path [dict get $state path]
    format "%s Z=%d, from %s" [levels $inputs [dict get $state vector]] \
        [dict get $state stored] [levels $inputs [lindex $path end-1]]
}

# ----------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------
# Times of a path of COUNT vectors held for HOLD: the move to each
# vector after the first, the start of the hold and the end of the run.
proc skelc::hold::times {count hold} {
    variable timing
    set settle [dict get $timing settle]
    set moves {}
    for {set index 1} {$index < $count} {incr index} {
        lappend moves [expr {$index * $settle}]
    }
    set hold_start [expr {[lindex $moves end] + [dict get $timing edge]}]
    dict create moves $moves hold_start $hold_start stop [expr {$hold_start + $hold}]
}

# ARGS: cell, ports (the subcircuit's order), inputs, output, vdd,
# header (model lines), netlist (path), state, and optionally hold (s)
# and probes (more vectors to write, such as v(xdut.y))
proc skelc::hold::deck {args} {
    variable timing
    set hold [dict get $timing hold]
    set probes {}
    dict with args {}
    set edge [dict get $timing edge]
    set path [dict get $state path]
    set when [times [llength $path] $hold]

    set lines {}
    lappend lines "* skelc hold deck: $cell [label $inputs $state]"
    lappend lines $header
    lappend lines ".option method=gear"
    lappend lines ".include $netlist"
    lappend lines ".include [skelc::spice::kit_cells]"
    lappend lines "vdd vdd 0 $vdd"
    lappend lines "vss vss 0 0"

    set index -1
    foreach name $inputs {
        incr index
        set level [expr {[lindex $path 0 $index] * $vdd}]
        set wave [list 0 $level]
        foreach vector [lrange $path 1 end] move [dict get $when moves] {
            set next [expr {[lindex $vector $index] * $vdd}]
            if {$next != $level} {
                lappend wave [format %.6g $move] $level [format %.6g [expr {$move + $edge}]] $next
                set level $next
            }
        }
        lappend lines "v[string tolower $name] [string tolower $name] 0 pwl([join $wave])"
    }

    set nets [skelc::spice::dut_nets $ports]
    set out [string tolower $output]
    lappend lines "xdut [join $nets] $cell"
    lappend lines "xload load $out vdd vss sg13g2_inv_1"

    set written {}
    foreach name [concat $inputs [list $output]] {
        lappend written "v([string tolower $name])"
    }
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "stop after $skelc::spice::max_steps"
    lappend lines [format "tran %g %.9g 0 %g" $edge [dict get $when stop] [dict get $timing max_step]]
    lappend lines "wrdata data.txt [join [concat $written $probes]]"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# reading one held state
# ----------------------------------------------------------------------
# Returns a dict: status (ok or unreached), reached (V of Z when the
# last input moves) and, when ok, droop (V), the largest departure of Z
# from its stored rail from the start of the hold to its end, at (s),
# where it was, and final (V), the departure at the end.
proc skelc::hold::measure {table state output vdd {hold ""}} {
    variable timing
    variable reach_share
    if {$hold eq ""} {
        set hold [dict get $timing hold]
    }
    set column "v([string tolower $output])"
    if {![dict exists $table $column]} {
        error "skelc: simulation output holds no $column"
    }
    set time [dict get $table time]
    set z [dict get $table $column]
    set when [times [llength [dict get $state path]] $hold]
    set last_move [lindex [dict get $when moves] end]
    set hold_start [dict get $when hold_start]
    set stop [dict get $when stop]
    set level [expr {[dict get $state stored] * $vdd}]

    if {[lindex $time end] < $stop - 0.5 * [dict get $timing edge]} {
        error [format "skelc: simulation ended at %.6g s, before the end of the hold at %.6g s" \
            [lindex $time end] $stop]
    }

    set reached ""
    foreach t $time v $z {
        if {$t > $last_move} break
        set reached $v
    }
    if {$reached eq ""} {
        error "skelc: simulation output holds no point before the last input moves"
    }
    if {abs($reached - $level) > $reach_share * $vdd} {
        return [dict create status unreached reached $reached]
    }

    # 1 % over the step limit allows for rounding of the time points
    set limit [expr {[dict get $timing max_step] * 1.01}]
    set droop 0.0
    set at ""
    set previous ""
    foreach t $time v $z {
        if {$t < $hold_start} continue
        if {$previous ne "" && $t - $previous > $limit} {
            error [format "skelc: the hold was stepped by %.3g s at %.6g s, over its %.3g s limit" \
                [expr {$t - $previous}] $t [dict get $timing max_step]]
        }
        set previous $t
        set departure [expr {abs($v - $level)}]
        if {$at eq "" || $departure > $droop} {
            set droop $departure
            set at $t
        }
    }
    dict create status ok reached $reached droop $droop at $at final $departure
}

# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------
# RESULTS: one dict per held state with status and droop. Returns
# droop_pct, the largest departure over every state in % of VDD, and
# worst, the index of its state. A state that was not reached has no
# departure, so it is an error and not a figure.
proc skelc::hold::figures {results vdd} {
    if {![llength $results]} {
        error "skelc: no held state was run"
    }
    set worst ""
    set index 0
    foreach result $results {
        if {[dict get $result status] ne "ok"} {
            error "skelc: held state [expr {$index + 1}] was never reached"
        }
        set droop [dict get $result droop]
        # string is double takes nan and inf
        if {![string is double -strict $droop] || [regexp -nocase {nan|inf} $droop]} {
            error "skelc: held state [expr {$index + 1}] has no departure"
        }
        if {$worst eq "" || $droop > [dict get [lindex $results $worst] droop]} {
            set worst $index
        }
        incr index
    }
    set droop [dict get [lindex $results $worst] droop]
    dict create droop_pct [expr {100.0 * $droop / $vdd}] worst $worst
}

# ----------------------------------------------------------------------
# one cell at one supply
# ----------------------------------------------------------------------
# ARGS: cell, behaviour, inputs, output, netlist, header, vdd, folder.
# Returns a dict: vdd and results (one per held state, with its state
# and deck). A failed run is an error that names its deck.
proc skelc::hold::run_cell {args} {
    skelc::spice::check_settings "hold run_cell" $args {cell behaviour inputs output netlist header vdd folder}
    dict with args {}
    skelc::spice::check_vdd $vdd
    set ports [skelc::spice::subckt_ports $netlist $cell]

    set jobs {}
    set index 0
    foreach state [states $behaviour $inputs] {
        incr index
        set name "${cell}_[format %.2f $vdd]_hold_$index"
        lappend jobs [dict create name $name folder [file join $folder $name] \
            deck [deck cell $cell ports $ports inputs $inputs output $output vdd $vdd \
                header $header netlist [file normalize $netlist] state $state] \
            state $state]
    }

    set results {}
    foreach job [skelc::spice::run $jobs] {
        if {[dict get $job status] ne "ok"} {
            error "skelc: [dict get $job message]"
        }
        set deck [file join [dict get $job folder] deck.sp]
        set table [skelc::spice::read_table [file join [dict get $job folder] data.txt]]
        set result [measure $table [dict get $job state] $output $vdd]
        dict set result state [dict get $job state]
        dict set result deck $deck
        lappend results $result
    }
    dict create vdd $vdd results $results
}

# one line per held state, for logs and bench output
proc skelc::hold::describe {inputs result vdd} {
    set text [label $inputs [dict get $result state]]
    if {[dict get $result status] ne "ok"} {
        return [format "%s: never reached, Z at %.4f V when the last input moved" \
            $text [dict get $result reached]]
    }
    set droop [dict get $result droop]
    format "%s: Z departed %.4f mV (%.4f %% of VDD) at %.1f us, %.4f mV at the end" $text \
        [expr {$droop * 1e3}] [expr {100.0 * $droop / $vdd}] [expr {[dict get $result at] * 1e6}] \
        [expr {[dict get $result final] * 1e3}]
}

package provide skelc::hold 0.1
