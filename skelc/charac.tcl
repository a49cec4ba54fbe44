# ----------------------------------------------------------------------
# charac.tcl    delay, slew, power and leakage tables of one cell
# ----------------------------------------------------------------------
# One deck per measured edge and input slew, holding one copy of the
# cell for each load of the grid, each copy on its own supply source.
# The edges and their side states are those of skelc::threshold::plan.

namespace eval skelc::charac {
    # the kit's 7 by 7 grid: 20-80 % input slew (ns) and load (pF)
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # times in ns
    variable side_edge   0.1
    variable side_start  0.5
    variable edge_start  2.0
    variable settle      8.0
    variable steps       60000

    # Largest time step. Against a 2 ps step, 5 ps moved no delay or slew
    # by more than 2 ps and no energy by more than 0.4 %, at less than
    # half the cost. A 10 ps step moved delays by up to 2 %.
    variable step        0.005

    # input slew whose deck gives the pin capacitance
    variable capacitance_slew 2

    # Held states settle this long, and the last part is averaged (ns).
    # A stack node beside an on device charges through it in weak
    # inversion and took microseconds to settle.
    variable leak_settle  10000.0
    variable leak_average 1000.0
    variable leak_step    100.0
}

# ----------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------
# ARGS: cell ports inputs output vdd header netlist row slew (ns)
proc skelc::charac::arc_deck {args} {
    variable loads
    variable side_edge
    variable side_start
    variable edge_start
    variable settle
    variable step
    variable steps
    dict with args {}
    set ramp [expr {$slew / 0.6}]
    set stop [expr {$edge_start + $ramp + $settle}]

    set lines {}
    lappend lines "* skelc arc deck: $cell [dict get $row input] [dict get $row direction], slew $slew ns"
    lappend lines $header
    lappend lines ".option method=gear"
    lappend lines ".include $netlist"
    lappend lines "vss vss 0 0"
    foreach name $inputs first [dict get $row start] enabled [dict get $row enable] {
        set net [string tolower $name]
        set from [expr {$first * $vdd}]
        if {$name eq [dict get $row input]} {
            set to [expr {(1 - $first) * $vdd}]
            set wave "0 $from ${edge_start}n $from [expr {$edge_start + $ramp}]n $to"
        } else {
            set to [expr {$enabled * $vdd}]
            set wave "0 $from ${side_start}n $from [expr {$side_start + $side_edge}]n $to"
        }
        lappend lines "v$net $net 0 pwl($wave)"
    }
    set index 0
    foreach load $loads {
        incr index
        lappend lines "vdd$index vdd$index 0 $vdd"
        lappend lines "xdut$index [copy_nets $ports $index $output] $cell"
        lappend lines "cload$index z$index 0 ${load}p"
    }

    set probes [list "v([string tolower [dict get $row input]])" \
        "i(v[string tolower [dict get $row input]])"]
    for {set i 1} {$i <= [llength $loads]} {incr i} {
        lappend probes "v(z$i)" "i(vdd$i)"
    }
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "stop after $steps"
    lappend lines "tran ${step}n ${stop}n 0 ${step}n"
    lappend lines "wrdata data.txt [join $probes]"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# nets of copy INDEX: its own output and supply, shared inputs
proc skelc::charac::copy_nets {ports index output} {
    set nets {}
    foreach port $ports {
        set name [string toupper $port]
        if {$name eq "VDD"} {
            lappend nets vdd$index
        } elseif {$name eq "VSS"} {
            lappend nets vss
        } elseif {$name eq [string toupper $output]} {
            lappend nets z$index
        } else {
            lappend nets [string tolower $port]
        }
    }
    return $nets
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

# Returns a list per load of {delay slew energy} (ns, ns, pJ) and the
# input charge (pC) over the edge, for one arc deck's table.
proc skelc::charac::read_arc {table row vdd slew} {
    variable loads
    variable edge_start
    variable settle
    set ramp [expr {$slew / 0.6}]
    set start [expr {$edge_start * 1e-9}]
    set end [expr {($edge_start + $ramp + $settle) * 1e-9}]
    set time [dict get $table time]
    set net [string tolower [dict get $row input]]
    set input [dict get $table "v($net)"]
    if {[lindex $time end] < $end * 0.999} {
        error "skelc: simulation ended at [lindex $time end] s, before the edge settled"
    }
    set input_direction [dict get $row direction]
    set output_direction [expr {[dict get $row stored] ? "down" : "up"}]
    set half [expr {$vdd / 2.0}]
    set t_in [crossing $time $input $half $start $input_direction]
    if {$t_in eq ""} {
        error "skelc: input $net never crossed VDD/2"
    }

    set out {}
    set index 0
    foreach load $loads {
        incr index
        set z [dict get $table "v(z$index)"]
        set supply [dict get $table "i(vdd$index)"]
        set t_out [crossing $time $z $half $start $output_direction]
        set t_20 [crossing $time $z [expr {0.2 * $vdd}] $start $output_direction]
        set t_80 [crossing $time $z [expr {0.8 * $vdd}] $start $output_direction]
        if {$t_out eq "" || $t_20 eq "" || $t_80 eq ""} {
            return -code error "skelc: the output of copy $index (load $load pF) did not switch"
        }
        set final [lindex $z end]
        set target [expr {$output_direction eq "up" ? $vdd : 0.0}]
        if {abs($final - $target) > 0.1 * $vdd} {
            return -code error "skelc: the output of copy $index (load $load pF) settled at $final V"
        }

        # energy drawn from this copy's supply, less its leakage and the
        # load's C VDD^2 where the supply charges it
        set leak [expr {-[value_at $time $supply [expr {$start - 0.1e-9}]]}]
        set drawn [expr {-$vdd * [integral $time $supply $start $end]}]
        set energy [expr {$drawn - $vdd * $leak * ($end - $start)}]
        if {$output_direction eq "up"} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }
        lappend out [list [expr {($t_out - $t_in) * 1e9}] \
            [expr {abs($t_80 - $t_20) * 1e9}] [expr {$energy * 1e12}]]
    }
    set charge [expr {abs([integral $time [dict get $table "i(v$net)"] $start $end]) * 1e12}]
    return [list $out $charge]
}

# ----------------------------------------------------------------------
# held states
# ----------------------------------------------------------------------
# every stored state of the cell: {vector z}, reached from a vector
# that forces z
proc skelc::charac::held_states {behaviour inputs} {
    set states {}
    foreach vector [skelc::threshold::vectors [llength $inputs]] {
        foreach z {0 1} {
            if {[skelc::threshold::next_state $behaviour $inputs $vector $z] != $z} continue
            set path ""
            foreach start [skelc::threshold::vectors [llength $inputs]] {
                if {[skelc::threshold::next_state $behaviour $inputs $start 0] == $z &&
                    [skelc::threshold::next_state $behaviour $inputs $start 1] == $z} {
                    set path $start
                    break
                }
            }
            if {$path eq ""} {
                error "skelc: no input vector stores Z=$z"
            }
            lappend states [dict create vector $vector z $z start $path]
        }
    }
    return $states
}

proc skelc::charac::leak_deck {args} {
    variable leak_settle
    variable leak_step
    variable side_start
    variable side_edge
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
                    set from [expr {[lindex [dict get $state start] $position] * $vdd}]
                    set to [expr {[lindex [dict get $state vector] $position] * $vdd}]
                    set net [string tolower $name]$index
                    lappend lines "v$net $net 0 pwl(0 $from ${side_start}n $from [expr {$side_start + $side_edge}]n $to)"
                    lappend nets $net
                    if {$to > 0} {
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
    lappend lines "tran 0.1n ${leak_settle}n 0 ${leak_step}n"
    lappend lines "wrdata data.txt [join $probes]"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Leakage power (pW) of each state, from its supply and from the input
# sources held high, whose gate current the driving cell supplies.
# Checks that Z held its value.
proc skelc::charac::read_leak {table states vdd inputs} {
    variable leak_settle
    variable leak_average
    set time [dict get $table time]
    set end [expr {$leak_settle * 1e-9}]
    if {[lindex $time end] < $end * 0.999} {
        error "skelc: leakage run ended at [lindex $time end] s"
    }
    set from [expr {($leak_settle - $leak_average) * 1e-9}]
    set out {}
    set index 0
    foreach state $states {
        incr index
        set z [lindex [dict get $table "v(z$index)"] end]
        if {abs($z - [dict get $state z] * $vdd) > 0.1 * $vdd} {
            error "skelc: held state [dict get $state vector] with Z=[dict get $state z] settled at Z=$z V"
        }
        set current [expr {-[integral $time [dict get $table "i(vdd$index)"] $from $end] / ($end - $from)}]
        foreach name $inputs value [dict get $state vector] {
            if {$value} {
                set column [dict get $table "i(v[string tolower $name]$index)"]
                set current [expr {$current - [integral $time $column $from $end] / ($end - $from)}]
            }
        }
        lappend out [expr {$current * $vdd * 1e12}]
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
# ARGS: cell behaviour inputs output netlist header vdd folder.
# Returns a dict: arcs (input -> direction -> {delay slew energy}
# tables, rows by slew, columns by load), capacitance (input ->
# {rise fall} in pF), leakage (list of {vector z power}).
proc skelc::charac::run_cell {args} {
    variable slews
    variable capacitance_slew
    dict with args {}
    set ports [skelc::spice::subckt_ports $netlist $cell]
    set netlist [file normalize $netlist]
    set rows [skelc::threshold::plan $behaviour $inputs]
    set states [held_states $behaviour $inputs]

    set jobs {}
    set number 0
    foreach row $rows {
        foreach slew $slews {
            incr number
            set name "${cell}_arc_$number"
            set deck [arc_deck cell $cell ports $ports inputs $inputs output $output \
                vdd $vdd header $header netlist $netlist row $row slew $slew]
            lappend jobs [dict create name $name folder [file join $folder $name] \
                deck $deck row $row slew $slew]
        }
    }
    set deck [leak_deck cell $cell ports $ports inputs $inputs vdd $vdd header $header \
        netlist $netlist states $states]
    lappend jobs [dict create name ${cell}_leak folder [file join $folder ${cell}_leak] deck $deck]

    set arcs [dict create]
    set charges [dict create]
    set leakage {}
    foreach job [skelc::spice::run $jobs] {
        if {[dict get $job status] ne "ok"} {
            error "skelc: [dict get $job message]"
        }
        set table [skelc::spice::read_table [file join [dict get $job folder] data.txt]]
        if {![dict exists $job row]} {
            foreach state $states power [read_leak $table $states $vdd $inputs] {
                lappend leakage [list [dict get $state vector] [dict get $state z] $power]
            }
            continue
        }
        set row [dict get $job row]
        if {[catch {read_arc $table $row $vdd [dict get $job slew]} result]} {
            error "$result, in [file join [dict get $job folder] deck.sp]"
        }
        lassign $result per_load charge
        set key [list [dict get $row input] [dict get $row direction]]
        dict lappend arcs $key [list [dict get $job slew] [dict get $row enable] $per_load]
        if {[dict get $job slew] == [lindex $slews $capacitance_slew]} {
            dict lappend charges $key $charge
        }
    }

    set tables [dict create]
    dict for {key entries} $arcs {
        lassign $key input direction
        dict set tables $input $direction [slowest $entries]
    }

    set capacitance [dict create]
    foreach input $inputs {
        set values {}
        foreach direction {up down} {
            set key [list $input $direction]
            if {![dict exists $charges $key]} {
                lappend values ""
                continue
            }
            set charge [skelc::threshold::greatest [dict get $charges $key]]
            lappend values [expr {$charge / [llength [set ::skelc::charac::loads]] / $vdd}]
        }
        dict set capacitance $input $values
    }
    dict create arcs $tables capacitance $capacitance leakage $leakage
}

package provide skelc::charac 0.1
