# ----------------------------------------------------------------------
# flow_report.tcl    figures and route checks of a flow run
# ----------------------------------------------------------------------
# tclsh scripts/flow_report.tcl LOG_DIR WALL_SECONDS
#
# LOG_DIR is the flow's log folder of the design. Exits 1 when the
# detailed router left a violation or a net that breaks an antenna rule,
# or a pin has no access point, and 2 when a log or metric is missing or
# cannot be read.

package require json

proc fail {status message} {
    puts "flow_report: [expr {$status == 1 ? "FAIL" : "error"}]: $message"
    exit $status
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail 2 "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc metrics {path} {
    if {[catch {json::json2dict [slurp $path]} data] || [catch {dict size $data}]} {
        fail 2 "$path is not a JSON object"
    }
    return $data
}

proc metric {data path key} {
    if {![dict exists $data $key]} {
        fail 2 "$path has no $key"
    }
    set value [dict get $data $key]
    if {![string is double -strict $value] || $value < 0} {
        fail 2 "$path gives $key as '$value'"
    }
    return $value
}

# the count N of the one line "#NAME = N" of the router's log
proc counted {text path name} {
    set found [regexp -all -inline -line [format {^#%s\s*=\s*(\S+)\s*$} $name] $text]
    if {[llength $found] != 2} {
        fail 2 "$path has [expr {[llength $found] / 2}] lines #$name, not one"
    }
    set value [lindex $found 1]
    if {![string is entier -strict $value] || $value < 0} {
        fail 2 "$path gives #$name as '$value'"
    }
    return $value
}

if {[llength $argv] != 2} {
    fail 2 "usage: tclsh scripts/flow_report.tcl LOG_DIR WALL_SECONDS"
}
lassign $argv logs seconds
if {![string is double -strict $seconds] || $seconds <= 0} {
    fail 2 "the wall time '$seconds' is not a number of seconds"
}

# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------
set finish_path [file join $logs 6_report.json]
set route_path  [file join $logs 5_2_route.json]
set log_path    [file join $logs 5_2_route.log]
set finish [metrics $finish_path]
set route  [metrics $route_path]
set log    [slurp $log_path]

set core        [metric $finish $finish_path finish__design__core__area]
set cells       [metric $finish $finish_path finish__design__instance__area__stdcell]
set utilisation [metric $finish $finish_path finish__design__instance__utilization__stdcell]
set wire        [metric $route $route_path detailedroute__route__wirelength]
set violations  [metric $route $route_path detailedroute__route__drc_errors]
set antennas    [metric $route $route_path detailedroute__antenna__violating__nets]
set no_access   [expr {[counted $log $log_path stdCellPinNoAp] + [counted $log $log_path macroNoAp]}]

puts [format "%-28s %10.2f um2" "core area" $core]
puts [format "%-28s %10.2f um2" "cell area" $cells]
puts [format "%-28s %10.2f %%" "utilisation" [expr {100.0 * $utilisation}]]
puts [format "%-28s %10.0f um" "routed wire length" $wire]
puts [format "%-28s %10.0f" "detailed router violations" $violations]
puts [format "%-28s %10.0f" "nets breaking antenna rules" $antennas]
puts [format "%-28s %10d" "pins without access point" $no_access]
puts [format "%-28s %10.1f s" "flow wall time" $seconds]

# ----------------------------------------------------------------------
# route checks
# ----------------------------------------------------------------------
set faults {}
if {$violations > 0} {
    lappend faults "the detailed router left [format %.0f $violations] violations"
}
if {$antennas > 0} {
    lappend faults "[format %.0f $antennas] nets break an antenna rule"
}
if {$no_access > 0} {
    lappend faults "$no_access pins have no access point"
}
if {[llength $faults]} {
    fail 1 [join $faults ", "]
}
puts "flow_report: PASS"
