# ----------------------------------------------------------------------
# charac.tcl    delay, slew, power and leakage tables of one cell
# ----------------------------------------------------------------------

namespace eval skelc::charac {
    # the kit's 7 by 7 grid: 20-80 % input slew (ns) and load (pF)
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # times in ns
    variable edge_start  0.2
    variable steps       60000

    # Largest time step. Against a 2 ps step, 5 ps moved no delay or slew
    # by more than 2 ps and no energy by more than 0.4 %, at less than
    # half the cost. A 10 ps step moved delays by up to 2 %.
    variable step        0.005

    # From the fourth load of the grid on, the output is slow enough for a
    # 10 ps step at every input slew, since the simulator takes short steps
    # at the corners of the input ramp anyway. Against 5 ps it moved no
    # delay or slew by more than 1.6 ps and no energy by more than 0.63 %
    # over the grids of c2wf_1 at tt and c2cv_1 at ss.
    variable coarse_step 0.01
    variable coarse_load 0.0648

    # A transient stops once every output lies within settle_limit times
    # VDD of its rail, but not before settle_min after the ramp, and at
    # settle_max after it at the latest. Internal nodes still draw some
    # current once Z has settled, and settle_min kept the energy and
    # input charge of c2wf_1 within 0.61 % of runs 8 ns long.
    variable settle_limit 1e-3
    variable settle_min   1.0
    variable settle_max   40.0

    # input slew whose transients give the pin capacitance
    variable capacitance_slew 2

    # side edges of the leakage deck
    variable side_edge   0.1
    variable side_start  0.5
    variable walk_step   5.0

    # Held states settle this long, and the last part is averaged (ns).
    # A stack node beside an on device charges through it in weak
    # inversion and took microseconds to settle. The part before it
    # must agree within leak_drift, so a hold far too short for its
    # corner fails. A node that settles over milliseconds passes that
    # check: after 10 us, sg13g2_dlhrq_1 at D=0 Q=0 read 4 % low at tt,
    # so the leakage bench holds its states for 10 ms.
    variable leak_hold {settle 10000.0 average 1000.0 step 100.0}
    variable leak_drift 0.01
}

# ----------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------
# pwl points of the measured input of ROW at input SLEW (ns)
proc skelc::charac::edge_wave {inputs row vdd slew} {
    variable edge_start
    set position [lsearch -exact $inputs [dict get $row input]]
    set from [expr {[lindex [dict get $row enable] $position] * $vdd}]
    set to [expr {$vdd - $from}]
    list 0 $from ${edge_start}n $from [format %.6g [expr {$edge_start + $slew / 0.6}]]n $to
}

# ARGS: cell ports inputs output vdd header netlist rows load.
# One copy of the cell for each plan row, all with the same load, and
# one transient for each input slew, written to data_N.txt.
proc skelc::charac::arc_deck {args} {
    variable slews
    variable edge_start
    variable step
    variable steps
    variable coarse_step
    variable coarse_load
    variable settle_limit
    variable settle_min
    variable settle_max
    dict with args {}

    set lines {}
    lappend lines "* skelc arc deck: $cell, load $load pF"
    lappend lines $header
    lappend lines ".option method=gear"
    lappend lines ".include $netlist"
    lappend lines "vss vss 0 0"
    lappend lines "vhigh high 0 $vdd"

    # The side inputs hold their levels from the start, and the operating
    # point is solved with Z forced to its stored level, so every node of
    # a copy starts settled. With a side edge 1.4 ns before the measured
    # one, a stack node was still charging in weak inversion, its current
    # was taken for leakage, and fast delays moved by up to 0.9 %.
    set probes {}
    set settled {}
    set index 0
    foreach row $rows {
        incr index
        set measured [dict get $row input]
        set stored [dict get $row stored]
        set nets {}
        foreach port $ports {
            set name [string toupper $port]
            set position [lsearch -exact $inputs $name]
            if {$name eq "VDD"} {
                lappend nets vdd$index
            } elseif {$name eq "VSS"} {
                lappend nets vss
            } elseif {$name eq [string toupper $output]} {
                lappend nets z$index
            } elseif {$position < 0} {
                error "skelc: port $port of $cell is no input, output or supply"
            } elseif {$name eq $measured} {
                lappend nets in$index
            } else {
                lappend nets [expr {[lindex [dict get $row enable] $position] ? "high" : "vss"}]
            }
        }
        set levels {}
        foreach name $inputs value [dict get $row enable] {
            lappend levels $name=$value
        }
        lappend lines "* copy $index: $measured [dict get $row direction] from [join $levels]\
            and $output=$stored"
        lappend lines "vdd$index vdd$index 0 $vdd"
        lappend lines "vin$index in$index 0 pwl([edge_wave $inputs $row $vdd [lindex $slews 0]])"
        lappend lines "xdut$index [join $nets] $cell"
        lappend lines "cload$index z$index 0 ${load}p"
        lappend lines ".ic v(z$index)=[expr {$stored * $vdd}]"
        lappend probes "v(in$index)" "i(vin$index)" "v(z$index)" "i(vdd$index)"
        if {$stored} {
            lappend settled "when v(z$index) < [format %.6g [expr {$settle_limit * $vdd}]]"
        } else {
            lappend settled "when v(z$index) > [format %.6g [expr {(1 - $settle_limit) * $vdd}]]"
        }
    }

    # one transient per slew
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    set number 0
    foreach slew $slews {
        incr number
        set ramp_end [expr {$edge_start + $slew / 0.6}]
        set stop [format %.6g [expr {$ramp_end + $settle_max}]]
        set largest [expr {$load >= $coarse_load ? $coarse_step : $step}]
        lappend lines "delete all"
        set index 0
        foreach row $rows {
            incr index
            lappend lines "alter @vin$index\[pwl\] = \[ [edge_wave $inputs $row $vdd $slew] \]"
        }
        lappend lines "stop after $steps"
        lappend lines "stop [join $settled] when time > [format %.6g [expr {$ramp_end + $settle_min}]]n"
        lappend lines "tran ${largest}n ${stop}n 0 ${largest}n"
        lappend lines "wrdata data_$number.txt [join $probes]"
    }
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# reading an arc deck
# ----------------------------------------------------------------------
# time at which COLUMN first crosses LEVEL after FROM, moving in
# DIRECTION (up or down), linearly interpolated, or "" if never
proc skelc::charac::crossing {time column level from direction} {
    set previous_t ""
    foreach t $time v $column {
        if {$t < $from} {
            set previous_t $t; set previous_v $v
            continue
        }
        if {$previous_t ne "" &&
            (($direction eq "up" && $previous_v < $level && $v >= $level) ||
             ($direction eq "down" && $previous_v > $level && $v <= $level))} {
            return [expr {$previous_t + ($level - $previous_v) / ($v - $previous_v) * ($t - $previous_t)}]
        }
        set previous_t $t; set previous_v $v
    }
    return ""
}

# integral of COLUMN over FROM..TO (trapezoids on the simulator's steps)
proc skelc::charac::integral {time column from to} {
    set sum 0.0
    set previous_t ""
    foreach t $time v $column {
        if {$previous_t ne "" && $t > $from && $previous_t < $to} {
            set left [expr {max($previous_t, $from)}]
            set right [expr {min($t, $to)}]
            set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
            set v_left [expr {$previous_v + $slope * ($left - $previous_t)}]
            set v_right [expr {$previous_v + $slope * ($right - $previous_t)}]
            set sum [expr {$sum + 0.5 * ($v_left + $v_right) * ($right - $left)}]
        }
        set previous_t $t; set previous_v $v
    }
    return $sum
}

# value of COLUMN at time AT, linearly interpolated
proc skelc::charac::value_at {time column at} {
    set previous_t ""
    foreach t $time v $column {
        if {$t >= $at} {
            if {$previous_t eq "" || $t == $previous_t} { return $v }
            return [expr {$previous_v + ($v - $previous_v) * ($at - $previous_t) / ($t - $previous_t)}]
        }
        set previous_t $t; set previous_v $v
    }
    error "skelc: no simulation data at $at s"
}

# column NAME of a simulation table
proc skelc::charac::column {table name} {
    if {![dict exists $table $name]} {
        error "skelc: the simulation output has no column $name"
    }
    dict get $table $name
}

# Reads the table of one transient of an arc deck, whose copies measure
# ROWS with LOAD. Returns a list per row of delay (ns), slew (ns),
# energy (pJ) and input charge (pC).
proc skelc::charac::read_arc {table rows vdd load} {
    variable edge_start
    variable settle_limit
    set start [expr {$edge_start * 1e-9}]
    set before [expr {$start - 0.1e-9}]
    set time [column $table time]
    set end [lindex $time end]
    set half [expr {$vdd / 2.0}]

    set out {}
    set index 0
    foreach row $rows {
        incr index
        set input [column $table "v(in$index)"]
        set z [column $table "v(z$index)"]
        set supply [column $table "i(vdd$index)"]
        set stored [dict get $row stored]
        set output_direction [expr {$stored ? "down" : "up"}]

        # held level, crossings and the level reached
        set held [value_at $time $z $start]
        if {abs($held - $stored * $vdd) > 0.1 * $vdd} {
            error "skelc: the output of copy $index stood at $held V before its edge, not at Z=$stored"
        }
        set t_in [crossing $time $input $half $start [dict get $row direction]]
        if {$t_in eq ""} {
            error "skelc: the input of copy $index never crossed VDD/2"
        }
        set t_out [crossing $time $z $half $start $output_direction]
        set t_20 [crossing $time $z [expr {0.2 * $vdd}] $start $output_direction]
        set t_80 [crossing $time $z [expr {0.8 * $vdd}] $start $output_direction]
        if {$t_out eq "" || $t_20 eq "" || $t_80 eq ""} {
            error "skelc: the output of copy $index (load $load pF) did not switch"
        }
        set final [lindex $z end]
        set target [expr {$output_direction eq "up" ? $vdd : 0.0}]
        if {abs($final - $target) > $settle_limit * $vdd} {
            error "skelc: the output of copy $index (load $load pF) ended at $final V,\
                not within [expr {$settle_limit * 100}] % of VDD of its rail"
        }

        # Energy drawn from this copy's supply, less its leakage and the
        # charge it put on the load. The load term takes the swing reached,
        # so the charge still to come is left out on both sides.
        set leak [expr {-[value_at $time $supply $before]}]
        set drawn [expr {-$vdd * [integral $time $supply $start $end]}]
        set energy [expr {$drawn - $vdd * $leak * ($end - $start)}]
        if {$output_direction eq "up"} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * ($final - $held)}]
        }
        set charge [expr {abs([integral $time [column $table "i(vin$index)"] $start $end]) * 1e12}]
        lappend out [list [expr {($t_out - $t_in) * 1e9}] [expr {abs($t_80 - $t_20) * 1e9}] \
            [expr {$energy * 1e12}] $charge]
    }
    return $out
}

# ----------------------------------------------------------------------
# held states
# ----------------------------------------------------------------------
# Every stored state of the cell: {vector z}, reached by a walk of
# input vectors from one that forces z. The walk is one step where every
# order in which its edges can land keeps z, and otherwise moves one
# input at a time (c2asn has to pass A=B=1 to hold Z=1 at A=0 B=1).
proc skelc::charac::held_states {behaviour inputs} {
    set states {}
    foreach vector [skelc::threshold::vectors [llength $inputs]] {
        foreach z {0 1} {
            if {[skelc::threshold::next_state $behaviour $inputs $vector $z] != $z} continue
            set path ""
            foreach start [skelc::threshold::vectors [llength $inputs]] {
                if {[forces $behaviour $inputs $start $z]} {
                    set path $start
                    break
                }
            }
            if {$path eq ""} {
                error "skelc: no input vector stores Z=$z"
            }
            set walk [list $path $vector]
            foreach mixed [step_orders $path $vector] {
                if {[skelc::threshold::next_state $behaviour $inputs $mixed $z] != $z} {
                    set walk [single_walk $behaviour $inputs $vector $z]
                    set path [lindex $walk 0]
                    break
                }
            }
            lappend states [dict create vector $vector z $z start $path walk $walk]
        }
    }
    return $states
}

proc skelc::charac::forces {behaviour inputs vector z} {
    expr {[skelc::threshold::next_state $behaviour $inputs $vector 0] == $z &&
          [skelc::threshold::next_state $behaviour $inputs $vector 1] == $z}
}

# every vector between FROM and TO that takes some of the changed inputs
proc skelc::charac::step_orders {from to} {
    set mixes [list $from]
    set position -1
    foreach old $from new $to {
        incr position
        if {$old == $new} continue
        set more {}
        foreach mix $mixes {
            lappend more [lreplace $mix $position $position $new]
        }
        lappend mixes {*}$more
    }
    return $mixes
}

# The shortest walk to VECTOR that moves one input at a time, from a
# vector that forces Z and through vectors that keep it.
proc skelc::charac::single_walk {behaviour inputs vector z} {
    set reached [dict create]
    set front {}
    foreach start [skelc::threshold::vectors [llength $inputs]] {
        if {[forces $behaviour $inputs $start $z]} {
            dict set reached $start [list $start]
            lappend front $start
        }
    }
    while {[llength $front]} {
        set next {}
        foreach from $front {
            set walk [dict get $reached $from]
            if {$from eq $vector} {
                return $walk
            }
            for {set position 0} {$position < [llength $from]} {incr position} {
                set to [lreplace $from $position $position [expr {1 - [lindex $from $position]}]]
                if {[dict exists $reached $to] ||
                    [skelc::threshold::next_state $behaviour $inputs $to $z] != $z} continue
                dict set reached $to [concat $walk [list $to]]
                lappend next $to
            }
        }
        set front $next
    }
    error "skelc: no walk of single input edges reaches [join $vector {}] with Z=$z"
}

# pwl points of input POSITION along WALK, a list of input vectors.
# The second vector is applied at side_start and every later one
# walk_step after the one before.
proc skelc::charac::walk_wave {walk position vdd} {
    variable side_start
    variable side_edge
    variable walk_step
    set level [expr {[lindex $walk 0 $position] * $vdd}]
    set points [list 0 $level]
    set at $side_start
    foreach vector [lrange $walk 1 end] {
        set next [expr {[lindex $vector $position] * $vdd}]
        lappend points ${at}n $level [expr {$at + $side_edge}]n $next
        set level $next
        set at [expr {$at + $walk_step}]
    }
    return [join $points]
}

# ARGS: cell ports inputs vdd header netlist states, and optionally
# hold (settle, average and step in ns). One copy of the cell for each
# held state, each walked to its state and then held.
proc skelc::charac::leak_deck {args} {
    variable leak_hold
    set hold $leak_hold
    dict with args {}
    set lines {}
    lappend lines "* skelc leakage deck: $cell"
    lappend lines $header
    lappend lines ".option method=gear abstol=1e-16"
    lappend lines ".include $netlist"
    lappend lines "vss vss 0 0"
    set index 0
    set probes {}
    foreach state $states {
        incr index
        set nets {}
        foreach port $ports {
            switch -- [string toupper $port] {
                VDD     { lappend nets vdd$index }
                VSS     { lappend nets vss }
                default {
                    set name [string toupper $port]
                    set position [lsearch -exact $inputs $name]
                    if {$position < 0} {
                        lappend nets z$index
                        continue
                    }
                    set net [string tolower $name]$index
                    lappend lines "v$net $net 0 pwl([walk_wave [dict get $state walk] $position $vdd])"
                    lappend nets $net
                    if {[lindex [dict get $state vector] $position]} {
                        lappend probes "i(v$net)"
                    }
                }
            }
        }
        lappend lines "vdd$index vdd$index 0 $vdd"
        lappend lines "xdut$index [join $nets] $cell"
        lappend probes "i(vdd$index)" "v(z$index)"
    }
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "stop after 20000"
    lappend lines "tran 0.1n [dict get $hold settle]n 0 [dict get $hold step]n"
    lappend lines "wrdata data.txt [join $probes]"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Mean currents of each held state over the last part of its HOLD, as
# {supply input total} in A: the current drawn from VDD, that drawn from
# the input sources held high, whose gate current the driving cell
# supplies, and their sum. Checks that Z held its value and that the sum of the two
# had settled.
proc skelc::charac::state_currents {table states vdd inputs {hold ""}} {
    variable leak_hold
    variable leak_drift
    if {$hold eq ""} {
        set hold $leak_hold
    }
    set time [column $table time]
    set settle [dict get $hold settle]
    set average [dict get $hold average]
    set end [expr {$settle * 1e-9}]
    set from [expr {($settle - $average) * 1e-9}]
    set earliest [expr {($settle - 2 * $average) * 1e-9}]
    if {[lindex $time end] < $end * 0.999} {
        error "skelc: leakage run ended at [lindex $time end] s"
    }
    set out {}
    set index 0
    foreach state $states {
        incr index
        set z [lindex [column $table "v(z$index)"] end]
        if {abs($z - [dict get $state z] * $vdd) > 0.1 * $vdd} {
            error "skelc: held state [dict get $state vector] with Z=[dict get $state z] settled at Z=$z V"
        }
        set columns [list [column $table "i(vdd$index)"]]
        foreach name $inputs value [dict get $state vector] {
            if {$value} {
                lappend columns [column $table "i(v[string tolower $name]$index)"]
            }
        }
        set supply [expr {-[integral $time [lindex $columns 0] $from $end] / ($end - $from)}]
        set total $supply
        foreach current [lrange $columns 1 end] {
            set total [expr {$total - [integral $time $current $from $end] / ($end - $from)}]
        }
        set input [expr {$total - $supply}]

        # the same sum over the part of the hold before
        set earlier 0.0
        foreach current $columns {
            set earlier [expr {$earlier - [integral $time $current $earliest $from] / ($from - $earliest)}]
        }
        if {abs($total - $earlier) > $leak_drift * abs($total)} {
            error "skelc: held state [dict get $state vector] with Z=[dict get $state z] had not\
                settled: [format %.4g [expr {$earlier * 1e12}]] pA, then\
                [format %.4g [expr {$total * 1e12}]] pA over the last [dict get $hold average] ns"
        }
        lappend out [list $supply $input $total]
    }
    return $out
}

# ARGS: cell inputs netlist header vdd states folder, and optionally
# hold. The pool job of one leakage deck.
proc skelc::charac::leak_job {args} {
    variable leak_hold
    set hold $leak_hold
    dict with args {}
    set ports [skelc::spice::subckt_ports $netlist $cell]
    set deck [leak_deck cell $cell ports $ports inputs $inputs vdd $vdd header $header \
        netlist $netlist states $states hold $hold]
    dict create name ${cell}_leak folder [file join $folder ${cell}_leak] deck $deck hold $hold
}

# Rows of a finished leakage job, one dict per state: vector, z,
# supply and input (A), power (pW).
proc skelc::charac::leak_result {job states vdd inputs} {
    if {[dict get $job status] ne "ok"} {
        error "skelc: [dict get $job message]"
    }
    set path [file join [dict get $job folder] data.txt]
    set table [skelc::spice::read_table $path]
    if {[catch {state_currents $table $states $vdd $inputs [dict get $job hold]} currents]} {
        error "$currents, in $path"
    }
    set out {}
    foreach state $states measured $currents {
        lassign $measured supply input total
        set power [expr {$total * $vdd * 1e12}]
        if {$power <= 0} {
            error "skelc: held state [dict get $state vector] with Z=[dict get $state z]\
                draws [format %.4g $power] pW, in $path"
        }
        lappend out [dict create vector [dict get $state vector] z [dict get $state z] \
            supply $supply input $input power $power]
    }
    return $out
}

# The slowest side state sets each table entry. ENTRIES: {slew enable
# per_load} per run. Returns the table, rows by slew.
proc skelc::charac::slowest {entries} {
    variable slews
    set table {}
    foreach slew $slews {
        set worst ""
        foreach entry $entries {
            lassign $entry entry_slew enable per_load
            if {$entry_slew != $slew} continue
            if {$worst eq ""} {
                set worst $per_load
                continue
            }
            set merged {}
            foreach mine $per_load theirs $worst {
                lappend merged [expr {[lindex $mine 0] > [lindex $theirs 0] ? $mine : $theirs}]
            }
            set worst $merged
        }
        if {$worst eq ""} {
            error "skelc: no run at input slew $slew ns"
        }
        lappend table $worst
    }
    return $table
}

# ----------------------------------------------------------------------
# one cell at one corner
# ----------------------------------------------------------------------
# ARGS: cell ports inputs output vdd header netlist rows folder. One
# job per load, the heaviest first, since it runs longest.
proc skelc::charac::arc_jobs {args} {
    variable loads
    dict with args {}
    set jobs {}
    set number [llength $loads]
    foreach load [lreverse $loads] {
        set name "${cell}_arc_$number"
        set deck [arc_deck cell $cell ports $ports inputs $inputs output $output vdd $vdd \
            header $header netlist $netlist rows $rows load $load]
        lappend jobs [dict create name $name folder [file join $folder $name] deck $deck \
            load $load stops 1]
        incr number -1
    }
    return $jobs
}

# Results of finished arc jobs: a dict from {row number, slew, load} to
# {delay slew energy charge}, rows numbered from 1.
proc skelc::charac::read_arcs {jobs rows vdd} {
    variable slews
    set results [dict create]
    foreach job $jobs {
        if {[dict get $job status] ne "ok"} {
            error "skelc: [dict get $job message]"
        }
        set load [dict get $job load]
        set number 0
        foreach slew $slews {
            incr number
            set path [file join [dict get $job folder] data_$number.txt]
            set table [skelc::spice::read_table $path]
            if {[catch {read_arc $table $rows $vdd $load} measured]} {
                error "$measured, in $path"
            }
            set index 0
            foreach result $measured {
                dict set results [list [incr index] $slew $load] $result
            }
        }
    }
    return $results
}

# Tables of the plan ROWS from the results of read_arcs. Returns a dict:
# arcs ({input direction} -> {slew enable per_load} entries) and
# charges ({input direction} -> input charge of each row at the
# capacitance slew, the mean over the loads, pC).
proc skelc::charac::collect {rows results} {
    variable slews
    variable loads
    variable capacitance_slew
    set arcs [dict create]
    set charges [dict create]
    set number 0
    foreach row $rows {
        incr number
        set key [list [dict get $row input] [dict get $row direction]]
        foreach slew $slews {
            set per_load {}
            set charge 0.0
            foreach load $loads {
                set point [list $number $slew $load]
                if {![dict exists $results $point]} {
                    error "skelc: no result for [dict get $row input] [dict get $row direction]\
                        from [dict get $row enable] at slew $slew ns and load $load pF"
                }
                lassign [dict get $results $point] delay transition energy copy_charge
                lappend per_load [list $delay $transition $energy]
                set charge [expr {$charge + $copy_charge}]
            }
            dict lappend arcs $key [list $slew [dict get $row enable] $per_load]
            if {$slew == [lindex $slews $capacitance_slew]} {
                dict lappend charges $key [expr {$charge / [llength $loads]}]
            }
        }
    }
    dict create arcs $arcs charges $charges
}

# ARGS: cell behaviour inputs output netlist header vdd folder.
# Returns a dict: arcs (input -> direction -> {delay slew energy}
# tables, rows by slew, columns by load), capacitance (input ->
# {rise fall} in pF), leakage (list of {vector z power}).
proc skelc::charac::run_cell {args} {
    dict with args {}
    set ports [skelc::spice::subckt_ports $netlist $cell]
    set netlist [file normalize $netlist]
    set rows [skelc::threshold::plan $behaviour $inputs]
    set states [held_states $behaviour $inputs]

    set jobs [arc_jobs cell $cell ports $ports inputs $inputs output $output vdd $vdd \
        header $header netlist $netlist rows $rows folder $folder]
    lappend jobs [leak_job cell $cell inputs $inputs netlist $netlist header $header \
        vdd $vdd states $states folder $folder]
    set finished [skelc::spice::run $jobs]
    set collected [collect $rows [read_arcs [lrange $finished 0 end-1] $rows $vdd]]

    set leakage {}
    foreach row [leak_result [lindex $finished end] $states $vdd $inputs] {
        lappend leakage [list [dict get $row vector] [dict get $row z] [dict get $row power]]
    }

    set tables [dict create]
    dict for {key entries} [dict get $collected arcs] {
        lassign $key input direction
        dict set tables $input $direction [slowest $entries]
    }

    set capacitance [dict create]
    foreach input $inputs {
        set values {}
        foreach direction {up down} {
            set key [list $input $direction]
            if {![dict exists $collected charges $key]} {
                lappend values ""
                continue
            }
            set charge [skelc::threshold::greatest [dict get $collected charges $key]]
            lappend values [expr {$charge / $vdd}]
        }
        dict set capacitance $input $values
    }
    dict create arcs $tables capacitance $capacitance leakage $leakage
}

package provide skelc::charac 0.1
