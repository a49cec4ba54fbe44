# ----------------------------------------------------------------------
# timing.tcl    loop delays of the routed FIFO in OpenSTA
# ----------------------------------------------------------------------
# Run as  sta -no_init -exit block/timing.tcl  with NETLIST, SPEF and
# LIBERTY (a list of files) in the environment.
#
# Each stage S whose B input is driven by an inverter of a later stage's
# output K forms one loop: Z of S runs forward along A pins to Z of K,
# through the inverter and back into B of S. OpenSTA breaks every such
# loop by disabling the B to Z arcs, so their delays are taken from
# report_dcalc, which computes a disabled arc with the slews and loads of
# the graph. A half loop starts with one edge of Z at S and ends with the
# other; a loop whose two halves both have arcs is a full cycle of its
# stages under a producer and consumer that answer at once.

proc fail {message} {
    puts "timing: error: $message"
    exit 2
}

# ----------------------------------------------------------------------
# netlist queries
# ----------------------------------------------------------------------
proc instance_of {pin} {
    get_full_name [get_cells -of_objects $pin]
}

proc port_of {pin} {
    lindex [split [get_full_name $pin] /] end
}

proc master {instance} {
    get_property [get_cells $instance] ref_name
}

proc is_element {instance} {
    string match c\[0-9\]* [master $instance]
}

# the pins on the net of PIN, other than PIN
proc others {pin} {
    set net [get_nets -of_objects $pin]
    lmap other [get_pins -of_objects $net] {
        if {[get_full_name $other] eq [get_full_name $pin]} continue
        set other
    }
}

proc driver {pin} {
    foreach other [others $pin] {
        if {[get_property $other direction] eq "output"} {
            return $other
        }
    }
    return ""
}

# ----------------------------------------------------------------------
# delays
# ----------------------------------------------------------------------
# Edge names are rise and fall; the arcs of report_dcalc are written
# with ^ and v.
proc arrow {edge} {
    expr {$edge eq "rise" ? "^" : "v"}
}

proc opposite {edge} {
    expr {$edge eq "rise" ? "fall" : "rise"}
}

proc wire_delay {from to edge} {
    set edges [get_timing_edges -from $from -to $to]
    if {[llength $edges] != 1} {
        fail "no single wire from [get_full_name $from] to [get_full_name $to]"
    }
    get_property [lindex $edges 0] delay_max_$edge
}

# the delay of the arc of INSTANCE from IN to OUT for an input EDGE, or
# "" where the library has no such arc
proc arc_delay {instance in out edge} {
    set from [get_pins $instance/$in]
    set to [get_pins $instance/$out]
    # with_output_to_variable runs its body in its own frame, so the
    # redirection is called directly
    sta::redirect_string_begin
    set status [catch {report_dcalc -from $from -to $to -digits 6} message]
    set report [sta::redirect_string_end]
    if {$status} {
        fail "report_dcalc of $instance $in to $out: $message"
    }
    set delays [dict create]
    set input ""
    foreach line [split $report \n] {
        if {[regexp {^\S+ ([v^]) -> \S+ [v^]$} $line -> input]} continue
        if {$input ne "" && [regexp {^Delay = (\S+)$} $line -> delay]} {
            if {![string is double -strict $delay]} {
                fail "unreadable delay '$delay' of $instance $in to $out"
            }
            dict set delays $input $delay
            set input ""
        }
    }
    if {![dict exists $delays [arrow $edge]]} {
        return ""
    }
    dict get $delays [arrow $edge]
}

# ----------------------------------------------------------------------
# loops
# ----------------------------------------------------------------------
# the stages from the one after START to the one whose Z is END, along
# A pins
proc forward {start end} {
    set chain {}
    set here $start
    for {set count 0} {$count < 64} {incr count} {
        if {$here eq $end} {
            return $chain
        }
        set next ""
        foreach load [others [get_pins $here/Z]] {
            set instance [instance_of $load]
            if {[is_element $instance] && [port_of $load] eq "A"} {
                set next $instance
            }
        }
        if {$next eq ""} {
            return ""
        }
        lappend chain $next
        set here $next
    }
    return ""
}

# the request port that starts the lane of STAGE, back along A pins
proc lane_of {stage} {
    set here $stage
    for {set count 0} {$count < 64} {incr count} {
        set pin [get_pins $here/A]
        set source [driver $pin]
        if {$source eq ""} {
            set ports [get_ports -of_objects [get_nets -of_objects $pin]]
            if {[llength $ports] != 1} {
                fail "A of $here is driven by neither a stage nor one port"
            }
            return [get_full_name [lindex $ports 0]]
        }
        set here [instance_of $source]
        if {![is_element $here]} {
            fail "A of $stage is driven by [master $here], not a stage"
        }
    }
    fail "no request port found back from $stage"
}

# the delay of the half loop of STAGE that starts with EDGE of its Z
proc half {stage chain inverter edge} {
    set total 0.0
    set from [get_pins $stage/Z]
    foreach next $chain {
        set total [expr {$total + [wire_delay $from [get_pins $next/A] $edge]}]
        set delay [arc_delay $next A Z $edge]
        if {$delay eq ""} {
            return ""
        }
        set total [expr {$total + $delay}]
        set from [get_pins $next/Z]
    }
    set total [expr {$total + [wire_delay $from [get_pins $inverter/A] $edge]}]
    set total [expr {$total + [arc_delay $inverter A Y $edge]}]
    set back [opposite $edge]
    set total [expr {$total + [wire_delay [get_pins $inverter/Y] [get_pins $stage/B] $back]}]
    set delay [arc_delay $stage B Z $back]
    if {$delay eq ""} {
        return ""
    }
    expr {$total + $delay}
}

# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------
proc main {} {
    foreach name {NETLIST SPEF LIBERTY} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    foreach path [list $::env(NETLIST) $::env(SPEF) {*}$::env(LIBERTY)] {
        if {![file isfile $path]} {
            fail "no file $path"
        }
    }


    # design and parasitics
    foreach library $::env(LIBERTY) {
        if {![read_liberty $library]} {
            fail "cannot read $library"
        }
    }
    if {![read_verilog $::env(NETLIST)] || ![link_design fifo]} {
        fail "cannot link fifo from $::env(NETLIST)"
    }
    if {![read_spef $::env(SPEF)]} {
        fail "cannot read $::env(SPEF)"
    }
    sta::redirect_string_begin
    report_parasitic_annotation
    set annotation [sta::redirect_string_end]
    if {![regexp {Found 0 unannotated drivers} $annotation]
            || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
        fail "the parasitics of $::env(SPEF) do not cover every driver: [string trim $annotation]"
    }
    set_load 0.005 [all_outputs]

    if {[llength [get_nets *]] == 0} {
        fail "the netlist has no nets"
    }

    # loops, and the slowest full loop of each lane
    puts [format "%-10s %-8s %-24s %-10s %-10s %s" lane loop path \
        "rise (ns)" "fall (ns)" "cycle (ns)"]
    set loops 0
    set cycles [dict create]
    foreach stage [lsort [lmap cell [get_cells *] {get_full_name $cell}]] {
        if {![is_element $stage]} continue
        set source [driver [get_pins $stage/B]]
        if {$source eq ""} {
            fail "B of $stage has no driver"
        }
        set inverter [instance_of $source]
        if {![string match sg13g2_inv_* [master $inverter]]} {
            fail "B of $stage is driven by [master $inverter], not an inverter"
        }
        set origin [driver [get_pins $inverter/A]]
        if {$origin eq ""} {
            # acknowledge of the consumer, outside the block
            continue
        }
        set acknowledger [instance_of $origin]
        if {![is_element $acknowledger]} {
            fail "the inverter $inverter on B of $stage reads $acknowledger, not a stage"
        }
        set chain [forward $stage $acknowledger]
        if {$chain eq ""} {
            fail "no path along A pins from $stage to $acknowledger"
        }

        set rise [half $stage $chain $inverter rise]
        set fall [half $stage $chain $inverter fall]
        set lane [lane_of $stage]
        # a number left to expr would lose its trailing zeros
        set shown [lmap value [list $rise $fall] {
            if {$value eq ""} { string cat - } else { format %.4f $value }
        }]
        if {$rise ne "" && $fall ne ""} {
            set cycle [expr {$rise + $fall}]
            lappend shown [format %.4f $cycle]
            if {![dict exists $cycles $lane] || $cycle > [lindex [dict get $cycles $lane] 0]} {
                dict set cycles $lane [list $cycle $stage]
            }
        } else {
            lappend shown -
        }
        puts [format "%-10s %-8s %-24s %-10s %-10s %s" $lane $stage \
            "[join $chain " "] $inverter" {*}$shown]
        incr loops
    }
    if {$loops == 0} {
        fail "the netlist has no loop of a stage and its acknowledge"
    }
    dict for {lane worst} $cycles {
        lassign $worst cycle stage
        puts [format "cycle %-10s %.4f ns, loop of %s" $lane $cycle $stage]
    }
    if {[dict size $cycles] == 0} {
        fail "no loop has arcs for both edges"
    }
    puts "timing: $loops loops, [dict size $cycles] lanes"
}

# An error of OpenSTA ends its script with status 0, so every error is
# caught here and ends the run with status 2.
if {[catch main message]} {
    fail $message
}
