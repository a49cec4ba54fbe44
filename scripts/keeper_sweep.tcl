# ----------------------------------------------------------------------
# keeper_sweep.tcl    threshold gap against keeper strength
# ----------------------------------------------------------------------
# Below k = 1 the keeper lengths are divided by k instead of the widths
# multiplied, because the keepers are drawn near the minimum width. In
# the rows of scale "both", the size columns give the PMOS keeper. The
# one-edge columns hold the least and greatest threshold of the inputs
# that cause one edge, and are empty for a cell without such an input.
# The release columns hold the release threshold of a reset or set pin.

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

set scales   {0.25 0.35 0.5 0.7 1 1.4 2 2.8 4 5.6 8}
set supplies {1.2 1.0 0.8}
set corners  {tt ss ff sf_cold sf_hot fs_cold fs_hot}

proc snap {value} {
    expr {round($value * 200.0) / 200.0}
}

# keeper size {width length} scaled by k
proc scaled {size k} {
    lassign $size width length
    if {$k >= 1} {
        return [list [snap [expr {$width * $k}]] $length]
    }
    return [list $width [snap [expr {$length / $k}]]]
}

proc sweep_cell {cell} {
    global root scales supplies corners
    lassign [skelc::cell_parts $cell] function stack drive
    set info [skelc::circuits::info_of $function]
    set table_sizes [skelc::circuits::sizes $function $drive]
    set behaviour [dict get $skelc::threshold::behaviours $function]
    set folder [file join $root build study $cell]
    file mkdir $folder

    set lines [list "scale,corner,vdd,k,keeper_w,keeper_l,gap_pct,single_min_pct,single_max_pct,release_min_pct,release_max_pct,status"]
    foreach side {n p both} {
        set keepers [expr {$side eq "both" ? {n p} : $side}]
        foreach k $scales {
            set sizes $table_sizes
            foreach keeper $keepers {
                dict set sizes keeper_$keeper [scaled [dict get $table_sizes keeper_$keeper] $k]
            }
            dict set skelc::circuits::functions $function sizes $drive $sizes
            set netlist [file join $folder ${side}_$k.spice]
            set channel [open $netlist w]
            puts -nonewline $channel [skelc::netlist::text $cell $function $drive]
            close $channel

            foreach corner $corners {
                set runs [skelc::threshold::run_cell cell $cell behaviour $behaviour \
                    inputs [dict get $info inputs] output [dict get $info output] \
                    asserting [skelc::circuits::asserting $function] \
                    netlist $netlist header [skelc::spice::header $corner] \
                    vdd_list $supplies folder [file join $folder runs]]
                foreach run $runs {
                    set status ok
                    foreach result [dict get $run results] {
                        if {[dict get $result status] ne "ok"} {
                            set status [dict get $result status]
                            break
                        }
                    }
                    set figures [dict get $run figures]
                    set single {}
                    foreach name {single_min_pct single_max_pct release_min_pct release_max_pct} {
                        if {[dict exists $figures $name]} {
                            lappend single [format %.3f [dict get $figures $name]]
                        } else {
                            lappend single ""
                        }
                    }
                    lassign [dict get $sizes keeper_[lindex $keepers end]] width length
                    lappend lines [format "%s,%s,%.2f,%s,%s,%s,%.3f,%s,%s,%s,%s,%s" $side $corner \
                        [dict get $run vdd] $k $width $length \
                        [dict get $figures gap_pct] {*}$single $status]
                }
            }
            puts "keeper_sweep: $cell $side k=$k done"
        }
    }
    dict set skelc::circuits::functions $function sizes $drive $table_sizes

    set path [file join $root build study keeper_$cell.csv]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "keeper_sweep: wrote $path"
}

if {![llength $argv]} {
    puts stderr "usage: tclsh scripts/keeper_sweep.tcl CELL ..."
    exit 1
}
if {[catch {
    foreach cell $argv {
        sweep_cell $cell
    }
} message]} {
    puts stderr $message
    exit 1
}
