# ----------------------------------------------------------------------
# loop_probe.tcl    one half loop of the routed FIFO from a path report
# ----------------------------------------------------------------------
# Run as  sta -no_init -exit tests/loop_probe.tcl  with NETLIST, SPEF
# and LIBERTY (a list of files) in the environment, for the test
# routed-4.1. Prints the path from in_req1 through a falling Z of l1_s1
# to a rising B of l1_s1, as OpenSTA's own path report gives it, in lines
#   probe PIN EDGE TIME SLEW CAP
# and ends with "probe: done". The arc from B to Z of l1_s1 is not in
# the report: OpenSTA breaks the loop there.

proc main {} {
    foreach library $::env(LIBERTY) {
        read_liberty $library
    }
    read_verilog $::env(NETLIST)
    link_design fifo
    read_spef $::env(SPEF)
    set_load 0.005 [all_outputs]
    sta::redirect_string_begin
    report_checks -unconstrained -fall_through [get_pins l1_s1/Z] \
        -rise_to [get_pins l1_s1/B] -digits 6 -fields {slew cap}
    set report [sta::redirect_string_end]
    # a pin line: [cap] slew delay time edge pin (cell)
    foreach line [split $report \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 7 && [lindex $words 4] in {^ v}} {
            lassign $words cap slew delay time edge pin
        } elseif {[llength $words] == 6 && [lindex $words 3] in {^ v}} {
            lassign $words slew delay time edge pin
            set cap -
        } else {
            continue
        }
        puts "probe $pin [expr {$edge eq "^" ? "rise" : "fall"}] $time $slew $cap"
    }
    puts "probe: done"
}

if {[catch main message]} {
    puts "probe: error: $message"
}
