# ----------------------------------------------------------------------
# slope.tcl    slow-request and slow-acknowledge edge counts
# ----------------------------------------------------------------------
# The circuit is the single-rail pair of half-buffers of figure 4.6 of
# "Robustness analysis and improvement of QDI self-timed circuits". Two
# copies of the cell are chained, C1 (request inq, enable neta, output
# netq) and C2 (request netq, enable outa, output outq). Each completion
# detector is a kit NOR gate whose second input is the removed rail,
# tied low: N1 gives ina from netq, N2 gives neta from outq, N3 gives
# the output environment's acknowledge from outq.
#
# In the request case (section 4.2) inq is a slow source and N3 drives
# outa, a fast output environment. In the acknowledge case (section 4.3)
# outa is a slow source, N3 only loads outq, and two kit inverters
# return ina to inq, a fast input environment.

namespace eval skelc::slope {
    # times in seconds
    variable timing [dict create \
        reset_end   0.2e-6 \
        edge        1e-9   \
        first_ramp  0.5e-6 \
        second_ramp 6.5e-6 \
        ramp        5e-6   \
        stop        12.5e-6 \
        max_step    5e-9   \
    ]

    # A clean run takes about 3000 steps and an oscillating cell hundreds
    # of thousands (c2wf_1 without its keeper, 169000 in the request
    # case at tt 1.2 V). A run stopped at the limit is judged up to there
    # and counts when it already holds an extra edge (run_cell).
    variable max_steps 20000

    # With the default trtol of 7 a 5 ns step gave false edges both ways.
    # Gear steps left outq at 0.62 V for 10 us (c2wf_1, tt 1.2 V) and
    # trapezoidal steps gave c2cv_1 a false outq pulse at tt and ss 1.2 V,
    # where steps of 0.1 ns in either method switched cleanly. Trapezoidal
    # steps with trtol=1 collapsed where netq falls, so gear is used.
    variable options ".option method=gear reltol=1e-4 trtol=1"

    # edge thresholds in shares of VDD
    variable low_share  0.2
    variable high_share 0.8

    variable nets {inq ina netq neta outq outa}

    # the C-element outputs that the figure judges
    variable judged {netq outq}

    # Expected edges of each net in each window of the run. The windows
    # are [0, first_ramp), [first_ramp, second_ramp) and [second_ramp,
    # stop]. In the acknowledge case the input environment sends its
    # first request at once, so the token is in C2 before the first ramp.
    variable expected {
        request {
            inq  {{} rise fall}
            ina  {{} fall rise}
            netq {{} rise fall}
            neta {{} fall rise}
            outq {{} rise fall}
            outa {{} fall rise}
        }
        acknowledge {
            inq  {{fall rise} fall rise}
            ina  {{fall rise} fall rise}
            netq {{rise fall} rise fall}
            neta {fall rise fall}
            outq {rise fall rise}
            outa {{} fall rise}
        }
    }

    # The cell input that takes the request and the enable of its stage.
    # An asp cell falls on A alone, which is the protocol only when A
    # falls after B. The request falls last where the request is slow,
    # and the enable where the acknowledge is slow, so A takes that one.
    # RESET_B is no handshake signal. It is held low for reset_end and
    # gives the starting state in place of the .ic of the other cells.
    variable wiring {
        symmetric {
            request     {A request B enable}
            acknowledge {A request B enable}
        }
        asp {
            request     {A request B enable}
            acknowledge {A enable B request}
        }
        reset {
            request     {A request B enable}
            acknowledge {A request B enable}
        }
    }
}

# ----------------------------------------------------------------------
# edge counter
# ----------------------------------------------------------------------
# edges TIMES VALUES VDD -> list of {time rise|fall}. An edge is counted
# when the net passes 80 % of VDD after last being below 20 %, or the
# reverse, at the interpolated time of the second crossing. The first
# sample must be at a rail.
proc skelc::slope::edges {times values vdd} {
    variable low_share
    variable high_share
    if {[llength $times] != [llength $values]} {
        error "skelc: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "skelc: a waveform needs two samples or more"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "skelc: supply '$vdd' is not a positive number"
    }
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v] ||
            [regexp -nocase {nan|inf} "$t $v"]} {
            error "skelc: sample '$t $v' is not a pair of numbers"
        }
    }
    set low [expr {$low_share * $vdd}]
    set high [expr {$high_share * $vdd}]

    set first [lindex $values 0]
    if {$first <= $low} {
        set state low
    } elseif {$first >= $high} {
        set state high
    } else {
        error "skelc: waveform starts at $first V, between the edge thresholds"
    }

    set out {}
    set previous_t [lindex $times 0]
    set previous_v $first
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t < $previous_t} {
            error "skelc: time runs back from $previous_t to $t"
        }
        if {$state eq "low" && $v >= $high} {
            lappend out [list [crossing $previous_t $previous_v $t $v $high] rise]
            set state high
        } elseif {$state eq "high" && $v <= $low} {
            lappend out [list [crossing $previous_t $previous_v $t $v $low] fall]
            set state low
        }
        set previous_t $t
        set previous_v $v
    }
    return $out
}

proc skelc::slope::crossing {t0 v0 t1 v1 level} {
    if {$v1 == $v0} {
        return $t1
    }
    expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}
}

# ----------------------------------------------------------------------
# judging
# ----------------------------------------------------------------------
# wrong COUNTED EXPECTED -> {extra missing} for two lists of directions.
# Edges beyond the longest common subsequence are extra, and expected
# edges outside it are missing, so a fall where a rise was due is one
# of each.
proc skelc::slope::wrong {counted expected} {
    set rows [llength $counted]
    set columns [llength $expected]
    for {set i 0} {$i <= $rows} {incr i} {
        for {set j 0} {$j <= $columns} {incr j} {
            if {$i == 0 || $j == 0} {
                set common($i,$j) 0
            } elseif {[lindex $counted $i-1] eq [lindex $expected $j-1]} {
                set common($i,$j) [expr {$common([expr {$i - 1}],[expr {$j - 1}]) + 1}]
            } else {
                set common($i,$j) [expr {max($common([expr {$i - 1}],$j),
                                             $common($i,[expr {$j - 1}]))}]
            }
        }
    }
    set shared $common($rows,$columns)
    list [expr {$rows - $shared}] [expr {$columns - $shared}]
}

# window_edges EDGES BOUNDS -> the directions of EDGES in each window,
# where BOUNDS are the window starts after the first. An edge past the
# last bound falls in the last window.
proc skelc::slope::window_edges {edges bounds} {
    set out [lrepeat [expr {[llength $bounds] + 1}] {}]
    foreach edge $edges {
        lassign $edge time direction
        set index 0
        foreach bound $bounds {
            if {$time < $bound} break
            incr index
        }
        lset out $index [concat [lindex $out $index] $direction]
    }
    return $out
}

# judge TABLE CASE VDD ?PARTIAL? -> dict of nets, each with windows
# (directions counted per window), extra and missing, and extra and
# missing summed over the judged nets. With PARTIAL the table may end
# early, and only extra edges are counted, since the edges that were
# still due cannot be told from missing ones.
proc skelc::slope::judge {table case vdd {partial 0}} {
    variable expected
    variable judged
    variable timing
    if {![dict exists $expected $case]} {
        error "skelc: unknown slope case '$case'"
    }
    if {![dict exists $table time]} {
        error "skelc: the waveform table has no time column"
    }
    set times [dict get $table time]
    if {!$partial && [lindex $times end] < [dict get $timing stop] * 0.999} {
        error "skelc: the waveforms end at [lindex $times end] s, before the run does"
    }
    set bounds [list [dict get $timing first_ramp] [dict get $timing second_ramp]]
    set out [dict create extra 0 missing 0]
    dict for {net windows} [dict get $expected $case] {
        if {![dict exists $table "v($net)"]} {
            error "skelc: the waveform table has no column v($net)"
        }
        set counted [window_edges [edges $times [dict get $table "v($net)"] $vdd] $bounds]
        set extra 0
        set missing 0
        foreach got $counted due $windows {
            lassign [wrong $got $due] more fewer
            incr extra $more
            if {!$partial} {
                incr missing $fewer
            }
        }
        dict set out nets $net [dict create windows $counted extra $extra missing $missing]
        if {$net in $judged} {
            dict incr out extra $extra
            dict incr out missing $missing
        }
    }
    return $out
}

# ----------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------
# ARGS: cell, ports (the subcircuit's order), behaviour, case, vdd,
# header, netlist, and step_scale (a factor on max_step, default 1)
proc skelc::slope::deck {args} {
    variable timing
    variable wiring
    variable nets
    variable max_steps
    variable options
    set step_scale 1
    dict with args {}
    if {![dict exists $wiring $behaviour $case]} {
        error "skelc: no slope wiring for behaviour '$behaviour' in case '$case'"
    }
    foreach name [dict keys $timing] {
        set $name [dict get $timing $name]
    }
    set first_end [expr {$first_ramp + $ramp}]
    set second_end [expr {$second_ramp + $ramp}]

    set lines {}
    lappend lines "* skelc slope deck: $cell $case"
    lappend lines $header
    lappend lines $options
    lappend lines ".include $netlist"
    lappend lines ".include [skelc::spice::kit_cells]"
    lappend lines "vdd vdd 0 $vdd"
    lappend lines "vss vss 0 0"

    # slow source
    if {$case eq "request"} {
        set from 0
        set to $vdd
        set slow inq
    } else {
        set from $vdd
        set to 0
        set slow outa
    }
    set points [list 0 $from $first_ramp $from $first_end $to $second_ramp $to $second_end $from]
    lappend lines "v$slow $slow 0 pwl([join [lmap value $points {format %.6g $value}]])"

    # two stages
    set stages {
        c1 {request inq  enable neta output netq}
        c2 {request netq enable outa output outq}
    }
    set pins [dict get $wiring $behaviour $case]
    dict for {stage nodes} $stages {
        set connections {}
        foreach port $ports {
            set name [string toupper $port]
            if {[dict exists $pins $name]} {
                lappend connections [dict get $nodes [dict get $pins $name]]
            } else {
                switch -- $name {
                    Z       { lappend connections [dict get $nodes output] }
                    RESET_B { lappend connections reset_b }
                    VDD     { lappend connections vdd }
                    VSS     { lappend connections vss }
                    default { error "skelc: slope bench cannot connect port $port of $cell" }
                }
            }
        }
        lappend lines "x$stage [join $connections] $cell"
    }

    # completion detectors, the second rail tied low
    lappend lines "xn1 ina netq vss vdd vss sg13g2_nor2_1"
    lappend lines "xn2 neta outq vss vdd vss sg13g2_nor2_1"
    if {$case eq "request"} {
        lappend lines "xn3 outa outq vss vdd vss sg13g2_nor2_1"
    } else {
        lappend lines "xn3 done outq vss vdd vss sg13g2_nor2_1"
        lappend lines "xi1 ina_b ina vdd vss sg13g2_inv_1"
        lappend lines "xi2 inq ina_b vdd vss sg13g2_inv_1"
    }

    # starting state: both stages empty
    if {"RESET_B" in [string toupper $ports]} {
        set points [list 0 0 $reset_end 0 [expr {$reset_end + $edge}] $vdd]
        lappend lines "vreset reset_b 0 pwl([join [lmap value $points {format %.6g $value}]])"
    } else {
        lappend lines ".ic v(netq)=0 v(outq)=0"
    }

    set probes {}
    foreach net $nets {
        lappend probes "v($net)"
    }
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "stop after [expr {round($max_steps / double($step_scale))}]"
    lappend lines "tran 1n $stop 0 [format %.4g [expr {$step_scale * $max_step}]]"
    lappend lines "wrdata data.txt [join $probes]"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# one cell at one corner and supply
# ----------------------------------------------------------------------
# ARGS: cell, behaviour, netlist, header, vdd, folder. Returns a dict:
# wrong_edges, extra, missing, and cases, each case with its judge
# result, its deck and stopped (the time a run reached its step limit,
# or ""). A stopped run that holds no extra edge is an error, because
# it decides nothing, and one that holds some gives a lower bound.
proc skelc::slope::run_cell {args} {
    skelc::spice::check_settings "slope run_cell" $args {cell behaviour netlist header vdd folder}
    dict with args {}
    skelc::spice::check_vdd $vdd
    set ports [skelc::spice::subckt_ports $netlist $cell]

    set jobs {}
    foreach case {request acknowledge} {
        set settings [list cell $cell ports $ports behaviour $behaviour case $case \
            vdd $vdd header $header netlist [file normalize $netlist]]
        lappend jobs [dict create name $case folder [file join $folder $case] \
            deck [deck {*}$settings] fallbacks [list [deck {*}$settings step_scale 0.5]] case $case]
    }

    set out [dict create extra 0 missing 0 cases {}]
    foreach job [skelc::spice::run $jobs] {
        set data [file join [dict get $job folder] data.txt]
        set stopped ""
        if {[dict get $job status] ne "ok"} {
            if {![regexp {: stopped after \d+ steps$} [dict get $job message]]} {
                error "skelc: [dict get $job message]"
            }
            set table [skelc::spice::read_table $data]
            set result [judge $table [dict get $job case] $vdd 1]
            if {[dict get $result extra] == 0} {
                error "skelc: [dict get $job message], with no extra edge so far"
            }
            set stopped [lindex [dict get $table time] end]
        } else {
            set result [judge [skelc::spice::read_table $data] [dict get $job case] $vdd]
        }
        dict set result stopped $stopped
        dict set result deck [file join [dict get $job folder] deck.sp]
        dict set out cases [dict get $job case] $result
        dict incr out extra [dict get $result extra]
        dict incr out missing [dict get $result missing]
    }
    dict set out wrong_edges [expr {[dict get $out extra] + [dict get $out missing]}]
    return $out
}

# one line per net and case, for logs and bench output
proc skelc::slope::describe {result} {
    variable judged
    set lines {}
    dict for {case data} [dict get $result cases] {
        dict for {net counts} [dict get $data nets] {
            set windows {}
            foreach window [dict get $counts windows] {
                switch -- [llength $window] {
                    0       { lappend windows - }
                    1 - 2 - 3 { lappend windows [join $window ,] }
                    default { lappend windows "[llength $window] edges" }
                }
            }
            set mark [expr {$net in $judged ? "judged" : "shown"}]
            lappend lines [format "%-11s %-4s %-6s %-34s extra %d, missing %d" $case $net $mark \
                [join $windows " | "] [dict get $counts extra] [dict get $counts missing]]
        }
        if {[dict get $data stopped] ne ""} {
            lappend lines [format "%-11s stopped at the step limit at %.4g s, so its\
                extra edges are a lower bound and its missing edges are not counted" \
                $case [dict get $data stopped]]
        }
    }
    return $lines
}

package provide skelc::slope 0.1
