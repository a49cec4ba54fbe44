# ----------------------------------------------------------------------
# threshold.tcl    switching thresholds VTL and VTH of one cell
# ----------------------------------------------------------------------
# The method is that of "Robustness analysis and improvement of QDI
# self-timed circuits", sections 5.3.1 and 6.2, with one input moving at
# a time. Each measurement stores a known Z, moves the other inputs with
# 1 ns edges to a state that enables the edge, and then ramps the
# measured input. Every enabling state of the other inputs is measured.

namespace eval skelc::threshold {
    # times in seconds
    variable timing [dict create \
        settle     100e-9 \
        edge       1e-9   \
        ramp_start 300e-9 \
        tail       200e-9 \
    ]

    # ramp of the measured input
    variable ramp_rule [dict create \
        reference_vdd  1.2   \
        reference_ramp 10e-6 \
        doubling_volts 0.2   \
        steps          2500  \
    ]
    # Near a threshold the cell creeps over the edge of its held state,
    # more slowly at low supply, so the ramp doubles for every 0.2 V
    # below 1.2 V, and its maximum step is a fixed share of it. The runs
    # that set these values are in the design review, row C1.

    # Z must stay within this share of VDD of its stored level until
    # the ramp starts
    variable hold_share 0.1

    # Score of a measurement that fails: it holds no threshold, and every
    # figure built on it fails its row.
    variable no_threshold_pct -100.0

    # next-state behaviour of each function
    variable behaviours {
        c2wf  symmetric
        c2cv  symmetric
        c3wf  symmetric
        c2asp asp
        c2asn asn
        c2wfr reset
        c2wfs set
    }
}

# ----------------------------------------------------------------------
# behaviour
# ----------------------------------------------------------------------
# next_state BEHAVIOUR INPUTS VALUES Z -> the value Z settles to
proc skelc::threshold::next_state {behaviour inputs values z} {
    foreach name $inputs value $values {
        set level($name) $value
    }
    set data {}
    foreach name $inputs {
        if {$name ni {RESET_B SET}} {
            lappend data $level($name)
        }
    }
    set all_one  [expr {[lsearch -exact $data 0] < 0}]
    set all_zero [expr {[lsearch -exact $data 1] < 0}]
    switch -- $behaviour {
        inverter  { return [expr {!$level(A)}] }
        symmetric { set rise $all_one; set fall $all_zero }
        asp       { set rise $all_one; set fall [expr {!$level(A)}] }
        asn       { set rise $level(A); set fall $all_zero }
        reset {
            if {!$level(RESET_B)} { return 0 }
            set rise $all_one; set fall $all_zero
        }
        set {
            if {$level(SET)} { return 1 }
            set rise $all_one; set fall $all_zero
        }
        default { error "skelc: unknown behaviour '$behaviour'" }
    }
    if {$rise} { return 1 }
    if {$fall} { return 0 }
    return $z
}

# every vector of COUNT inputs over LEVELS, the first input slowest
proc skelc::threshold::vectors {count {levels {0 1}}} {
    set out {{}}
    for {set i 0} {$i < $count} {incr i} {
        set next {}
        foreach vector $out {
            foreach level $levels {
                lappend next [concat $vector $level]
            }
        }
        set out $next
    }
    return $out
}

# ----------------------------------------------------------------------
# measurement plan
# ----------------------------------------------------------------------
# One row per measurement: input, direction (up or down), stored Z, the
# starting levels of every input, the enabling levels they move to, and
# the role of the edge. ASSERTING names the asserting direction of a
# reset or set pin (RESET_B down). Its edges in that direction are the
# asserting ones and its other edges the release, and every other
# input's edges are measured.
proc skelc::threshold::plan {behaviour inputs {asserting {}}} {
    dict for {pin direction} $asserting {
        if {$pin ni $inputs || $direction ni {up down}} {
            error "skelc: asserting edge '$pin $direction' is not an input and up or down"
        }
    }
    set rows {}
    foreach input $inputs {
        set index [lsearch -exact $inputs $input]
        foreach direction {up down} {
            set from [expr {$direction eq "up" ? 0 : 1}]
            set to [expr {1 - $from}]
            foreach stored {0 1} {
                set start [forcing $behaviour $inputs $index $from $stored]
                if {$start eq ""} continue
                foreach vector [vectors [llength $inputs]] {
                    if {[lindex $vector $index] != $from} continue
                    set after [lreplace $vector $index $index $to]
                    if {[next_state $behaviour $inputs $vector $stored] != $stored} continue
                    if {[next_state $behaviour $inputs $after $stored] == $stored} continue
                    set role measured
                    if {[dict exists $asserting $input]} {
                        set role [expr {[dict get $asserting $input] eq $direction ? "asserting" : "release"}]
                    }
                    lappend rows [dict create input $input direction $direction \
                        stored $stored start $start enable $vector role $role]
                }
            }
        }
    }
    return $rows
}

# input levels, with input INDEX at FROM, that store Z whatever it held
proc skelc::threshold::forcing {behaviour inputs index from stored} {
    foreach vector [vectors [llength $inputs]] {
        if {[lindex $vector $index] != $from} continue
        if {[next_state $behaviour $inputs $vector 0] == $stored &&
            [next_state $behaviour $inputs $vector 1] == $stored} {
            return $vector
        }
    }
    return ""
}

# ----------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------
# ramp_time VDD -> length of the measured input's ramp at VDD (s)
proc skelc::threshold::ramp_time {vdd} {
    variable ramp_rule
    skelc::spice::check_vdd $vdd
    set doublings [expr {([dict get $ramp_rule reference_vdd] - $vdd) /
        [dict get $ramp_rule doubling_volts]}]
    set ramp [expr {[dict get $ramp_rule reference_ramp] * pow(2.0, $doublings)}]
    # whole nanoseconds keep the deck's times readable
    expr {round($ramp * 1e9) * 1e-9}
}

# ARGS: cell, ports (the subcircuit's order), inputs, output, vdd,
# header (model lines), netlist (path), row (a plan row), ramp (s)
proc skelc::threshold::deck {args} {
    variable timing
    variable ramp_rule
    set method gear
    dict with args {}
    foreach name {settle edge ramp_start tail} {
        set $name [dict get $timing $name]
    }
    set ramp_step [expr {$ramp / [dict get $ramp_rule steps]}]
    set ramp_end [expr {$ramp_start + $ramp}]
    set stop [expr {$ramp_end + $tail}]

    set lines {}
    lappend lines "* skelc threshold deck: $cell [dict get $row input] [dict get $row direction]"
    lappend lines $header
    # Near the edge of zone 3 the time step can collapse on a stack node
    # while the cell creeps over. Gear steps get through most such runs,
    # and the runner repeats the others with trapezoidal steps at a
    # tighter reltol, then with Gear steps at that reltol.
    switch -- $method {
        gear       {lappend lines ".option method=gear"}
        trap       {lappend lines ".option method=trap reltol=1e-4"}
        gear_tight {lappend lines ".option method=gear reltol=1e-4"}
        default    {error "skelc: unknown integration method '$method'"}
    }
    lappend lines ".include $netlist"
    lappend lines ".include [skelc::spice::kit_cells]"
    lappend lines "vdd vdd 0 $vdd"
    lappend lines "vss vss 0 0"

    foreach name $inputs first [dict get $row start] enabled [dict get $row enable] {
        set net [string tolower $name]
        if {$name eq [dict get $row input]} {
            set level_from [expr {$first * $vdd}]
            set level_to [expr {(1 - $first) * $vdd}]
            set wave "0 $level_from $ramp_start $level_from $ramp_end $level_to"
        } else {
            set level_from [expr {$first * $vdd}]
            set level_to [expr {$enabled * $vdd}]
            set wave "0 $level_from $settle $level_from [expr {$settle + $edge}] $level_to"
        }
        lappend lines "v$net $net 0 pwl($wave)"
    }

    set nets [skelc::spice::dut_nets $ports]
    set out [string tolower $output]
    lappend lines "xdut [join $nets] $cell"
    lappend lines "xload load $out vdd vss sg13g2_inv_1"

    set probes {}
    foreach name [concat $inputs [list $output]] {
        lappend probes "v([string tolower $name])"
    }
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "stop after $skelc::spice::max_steps"
    lappend lines "tran 0.1n $stop 0 $ramp_step"
    lappend lines "wrdata data.txt [join $probes]"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# reading one measurement
# ----------------------------------------------------------------------
# Returns a dict: status (ok, flipped, no_switch or late) and, when ok,
# threshold (V). A status other than ok holds no threshold.
proc skelc::threshold::measure {table row inputs output vdd ramp} {
    variable timing
    variable hold_share
    set time [dict get $table time]
    set input [dict get $table "v([string tolower [dict get $row input]])"]
    set z [dict get $table "v([string tolower $output])"]
    set ramp_start [dict get $timing ramp_start]
    set ramp_end [expr {$ramp_start + $ramp}]
    set half [expr {$vdd / 2.0}]
    set stored [dict get $row stored]
    set level [expr {$stored * $vdd}]

    if {[lindex $time end] < $ramp_end + [dict get $timing tail] * 0.99} {
        error "skelc: simulation ended at [lindex $time end] s, before the ramp and its tail"
    }

    # Z holds its level from halfway through the settling time, before
    # the side inputs move, until the ramp starts
    set watch [expr {[dict get $timing settle] / 2.0}]
    foreach t $time v $z {
        if {$t < $watch} continue
        if {$t > $ramp_start} break
        if {abs($v - $level) > $hold_share * $vdd} {
            return [dict create status flipped time $t]
        }
    }

    # first crossing of VDD/2 after the ramp starts
    set previous_t ""
    foreach t $time v $z x $input {
        if {$t < $ramp_start} {
            set previous_t $t; set previous_v $v; set previous_x $x
            continue
        }
        if {$previous_t ne "" &&
            (($stored == 0 && $previous_v < $half && $v >= $half) ||
             ($stored == 1 && $previous_v > $half && $v <= $half))} {
            set share [expr {($half - $previous_v) / ($v - $previous_v)}]
            set crossing [expr {$previous_t + $share * ($t - $previous_t)}]
            set threshold [expr {$previous_x + $share * ($x - $previous_x)}]
            if {$crossing > $ramp_end} {
                return [dict create status late time $crossing]
            }
            return [dict create status ok threshold $threshold time $crossing]
        }
        set previous_t $t; set previous_v $v; set previous_x $x
    }
    return [dict create status no_switch]
}

# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------
# RESULTS: list of dicts {input direction threshold status}. Returns a
# dict per input (vth, vtl, edges) and the cell's figures gap_pct,
# single_min_pct and single_max_pct, in % of VDD. VTH is the lowest
# threshold over the enabling states of the rising input and VTL the
# highest of the falling one, so the gap is the least one.
# The release edges of a reset or set pin are reported apart, in
# release_min_pct and release_max_pct, and enter neither the gap nor the
# one-edge figures.
proc skelc::threshold::figures {results vdd} {
    variable no_threshold_pct
    set per_input [dict create]
    set releases [dict create]
    set release_failed 0
    foreach result $results {
        set input [dict get $result input]
        set direction [dict get $result direction]
        if {[dict exists $result role] && [dict get $result role] eq "release"} {
            if {[dict get $result status] ne "ok"} {
                set release_failed 1
                dict lappend releases $input ""
            } else {
                dict lappend releases $input [dict get $result threshold]
            }
            continue
        }
        if {![dict exists $per_input $input]} {
            dict set per_input $input [dict create up {} down {} failed 0]
        }
        if {[dict get $result status] ne "ok"} {
            dict set per_input $input failed 1
            dict set per_input $input $direction \
                [concat [dict get $per_input $input $direction] [list {}]]
            continue
        }
        dict set per_input $input $direction \
            [concat [dict get $per_input $input $direction] [dict get $result threshold]]
    }

    set gaps {}
    set singles {}
    set single_failed 0
    set table [dict create]
    dict for {input data} $per_input {
        set up [dict get $data up]
        set down [dict get $data down]
        set failed [dict get $data failed]
        set vth [least [ok_values $up]]
        set vtl [greatest [ok_values $down]]
        if {[llength $up] && [llength $down]} {
            if {$failed || $vth eq "" || $vtl eq ""} {
                set gap $no_threshold_pct
            } else {
                set gap [expr {100.0 * ($vth - $vtl) / $vdd}]
            }
            lappend gaps $gap
            dict set table $input [dict create vth $vth vtl $vtl gap_pct $gap edges both]
        } else {
            set values [ok_values [concat $up $down]]
            if {$failed || ![llength $values]} {
                set single_failed 1
            }
            foreach value $values {
                lappend singles [expr {100.0 * $value / $vdd}]
            }
            dict set table $input [dict create vth [least [ok_values $up]] \
                vtl [greatest [ok_values $down]] gap_pct "" edges one]
        }
    }

    set figures [dict create inputs $table]
    if {[llength $gaps]} {
        dict set figures gap_pct [least $gaps]
    }
    if {[llength $singles] || $single_failed} {
        if {$single_failed} {
            dict set figures single_min_pct $no_threshold_pct
            dict set figures single_max_pct [expr {100.0 - $no_threshold_pct}]
        } else {
            dict set figures single_min_pct [least $singles]
            dict set figures single_max_pct [greatest $singles]
        }
    }

    set released {}
    dict for {input values} $releases {
        set ok [ok_values $values]
        if {![dict exists $table $input]} {
            dict set table $input [dict create vth "" vtl "" gap_pct "" edges one]
        }
        dict set table $input release [list [least $ok] [greatest $ok]]
        foreach value $ok {
            lappend released [expr {100.0 * $value / $vdd}]
        }
    }
    dict set figures inputs $table
    if {[dict size $releases]} {
        dict set figures release_failed $release_failed
        if {[llength $released]} {
            dict set figures release_min_pct [least $released]
            dict set figures release_max_pct [greatest $released]
        }
    }
    return $figures
}

# The input of FIGURES with the least gap, as a dict of input, vth, vtl
# and gap_pct, or "" when no input causes both edges. An input that
# holds no threshold has the gap no_threshold_pct, so it is the least.
# Of two equal gaps the first input is taken.
proc skelc::threshold::least_input {figures} {
    set best ""
    dict for {input data} [dict get $figures inputs] {
        if {[dict get $data edges] ne "both"} continue
        if {$best eq "" || [dict get $data gap_pct] < [dict get $best gap_pct]} {
            set best [dict create input $input vth [dict get $data vth] \
                vtl [dict get $data vtl] gap_pct [dict get $data gap_pct]]
        }
    }
    return $best
}

proc skelc::threshold::ok_values {values} {
    set out {}
    foreach value $values {
        if {$value ne ""} {
            lappend out $value
        }
    }
    return $out
}

proc skelc::threshold::least {values} {
    if {![llength $values]} { return "" }
    set best [lindex $values 0]
    foreach value $values {
        if {$value < $best} { set best $value }
    }
    return $best
}

proc skelc::threshold::greatest {values} {
    if {![llength $values]} { return "" }
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} { set best $value }
    }
    return $best
}

# ----------------------------------------------------------------------
# one cell at one corner
# ----------------------------------------------------------------------
# ARGS: cell, behaviour, inputs, output, netlist, header, vdd_list,
# folder, and optionally ramp_scale (a factor on ramp_time, default 1)
# and measured (the inputs to ramp, default all). Returns a list of
# dicts per supply: vdd, ramp, results (one per plan row), figures.
proc skelc::threshold::run_cell {args} {
    results [skelc::spice::run [jobs {*}$args]]
}

# The pool jobs of run_cell, so that a caller can run them in a pool
# with others. Each job carries its supply, plan row, inputs and output.
proc skelc::threshold::jobs {args} {
    set known {cell behaviour inputs output netlist header vdd_list folder ramp_scale measured asserting}
    foreach key [dict keys $args] {
        if {$key ni $known} {
            error "skelc: run_cell: unknown setting '$key', should be one of [join $known {, }]"
        }
    }
    set ramp_scale 1.0
    set asserting {}
    dict with args {}
    if {![info exists measured]} {
        set measured $inputs
    }
    set ports [skelc::spice::subckt_ports $netlist $cell]
    set rows {}
    foreach row [plan $behaviour $inputs $asserting] {
        if {[dict get $row input] in $measured} {
            lappend rows $row
        }
    }
    if {![llength $rows]} {
        error "skelc: $cell has nothing to measure"
    }

    set jobs {}
    foreach vdd $vdd_list {
        set ramp [expr {$ramp_scale * [ramp_time $vdd]}]
        set index 0
        foreach row $rows {
            incr index
            set name "${cell}_[format %.2f $vdd]_$index"
            set settings [list cell $cell ports $ports inputs $inputs output $output \
                vdd $vdd header $header netlist [file normalize $netlist] row $row \
                ramp $ramp]
            lappend jobs [dict create name $name folder [file join $folder $name] \
                deck [deck {*}$settings] \
                fallbacks [list [deck {*}$settings method trap] [deck {*}$settings method gear_tight]] \
                vdd $vdd ramp $ramp row $row inputs $inputs output $output]
        }
    }
    return $jobs
}

# The per-supply results of FINISHED jobs of one cell, in the order of
# their supplies.
proc skelc::threshold::results {finished} {
    set supplies {}
    foreach job $finished {
        if {[dict get $job vdd] ni $supplies} {
            lappend supplies [dict get $job vdd]
        }
    }
    set out {}
    foreach vdd $supplies {
        set results {}
        foreach job $finished {
            if {[dict get $job vdd] != $vdd} continue
            if {[dict get $job status] ne "ok"} {
                error "skelc: [dict get $job message]"
            }
            set inputs [dict get $job inputs]
            set table [skelc::spice::read_table [file join [dict get $job folder] data.txt]]
            set row [dict get $job row]
            set ramp [dict get $job ramp]
            set result [measure $table $row $inputs [dict get $job output] $vdd $ramp]
            dict set result input [dict get $row input]
            dict set result direction [dict get $row direction]
            dict set result enable [dict get $row enable]
            dict set result stored [dict get $row stored]
            dict set result role [dict get $row role]
            dict set result deck [file join [dict get $job folder] deck.sp]
            lappend results $result
        }
        lappend out [dict create vdd $vdd ramp $ramp results $results \
            figures [figures $results $vdd]]
    }
    return $out
}

# one line per measurement, for logs and bench output
proc skelc::threshold::describe {inputs result} {
    set text [label $inputs $result]
    switch -- [dict get $result status] {
        ok        { append text ": threshold [format %.4f [dict get $result threshold]] V" }
        flipped   { append text ": Z left its stored value before the ramp" }
        no_switch { append text ": Z did not switch during the ramp" }
        late      { append text ": Z switched after the ramp ended" }
    }
    return $text
}

# the measured edge and the levels of the other inputs
proc skelc::threshold::label {inputs result} {
    set others {}
    foreach name $inputs level [dict get $result enable] {
        if {$name ne [dict get $result input]} {
            lappend others "$name=$level"
        }
    }
    return "[dict get $result input] [dict get $result direction] ([join $others {, }])"
}

# ----------------------------------------------------------------------
# comparing two runs
# ----------------------------------------------------------------------
# FIRST and SECOND are run_cell results of one cell over the same
# supplies and measurements, such as a ramp and twice that ramp. Returns
# a dict: worst (the largest move of a threshold, V), at (where it was)
# and misses, a line for every threshold that moved by LIMIT (V) or more
# or that either run did not measure.
proc skelc::threshold::compare {inputs first second limit} {
    if {[llength $first] != [llength $second]} {
        error "skelc: compare: [llength $first] supplies against [llength $second]"
    }
    set worst ""
    set at ""
    set misses {}
    foreach run $first other $second {
        set vdd [dict get $run vdd]
        if {[dict get $other vdd] != $vdd} {
            error "skelc: compare: $vdd V against [dict get $other vdd] V"
        }
        set results [dict get $run results]
        set others [dict get $other results]
        if {[llength $results] != [llength $others]} {
            error "skelc: compare: [llength $results] measurements at $vdd V against [llength $others]"
        }
        foreach result $results twin $others {
            set where "$vdd V [label $inputs $result]"
            if {[label $inputs $twin] ne [label $inputs $result]} {
                error "skelc: compare: $where against [label $inputs $twin]"
            }
            if {[dict get $result status] ne "ok" || [dict get $twin status] ne "ok"} {
                lappend misses "$where: [dict get $result status] and [dict get $twin status]"
                continue
            }
            set move [expr {abs([dict get $twin threshold] - [dict get $result threshold])}]
            if {$worst eq "" || $move > $worst} {
                set worst $move
                set at $where
            }
            if {$move >= $limit} {
                lappend misses [format "%s: moved %.2f mV" $where [expr {$move * 1e3}]]
            }
        }
    }
    dict create worst $worst at $at misses $misses
}

package provide skelc::threshold 0.1
