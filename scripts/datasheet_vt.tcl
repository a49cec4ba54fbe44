# ----------------------------------------------------------------------
# datasheet_vt.tcl    threshold table of the built cells
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]
package require skelc

# the supplies of the vt rows of the specification
set supplies {1.2 1.0 0.8}
set header   "cell,corner,temp_c,vdd,input,edges,vtl_v,vth_v,gap_pct,single_min_v,single_max_v,release_min_v,release_max_v"

proc number {value} {
    if {$value eq ""} { return "" }
    format %.4f $value
}

# rows of one cell at one corner of the specification
proc cell_rows {cell corner} {
    global root supplies
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    lassign [skelc::cell_parts $cell] function
    set info [skelc::circuits::info_of $function]
    set inputs [dict get $info inputs]
    set runs [skelc::threshold::run_cell cell $cell \
        behaviour [dict get $skelc::threshold::behaviours $function] \
        inputs $inputs output [dict get $info output] \
        asserting [skelc::circuits::asserting $function] \
        netlist [skelc::extracted $cell] \
        header [skelc::spice::models $process $temp] vdd_list $supplies \
        folder [file join $root build runs datasheet $cell ${process}_${temp}C]]
    table_rows $cell $process $temp $inputs $runs
}

# Rows of the runs of skelc::threshold::run_cell. A measurement that did
# not switch the cell stops the table, because a datasheet figure must
# not stand in for a failed run.
proc table_rows {cell process temp inputs runs} {
    set rows {}
    foreach run $runs {
        set vdd [dict get $run vdd]
        foreach result [dict get $run results] {
            if {[dict get $result status] ne "ok"} {
                error "datasheet_vt: $cell at $process, $temp C, $vdd V:\
                    [skelc::threshold::describe $inputs $result]"
            }
        }
        set table [dict get $run figures inputs]

        # one-edge thresholds over every enabling state, where the
        # figures keep the extreme one alone
        set singles [dict create]
        foreach result [dict get $run results] {
            if {[dict get $result role] eq "release"} continue
            dict lappend singles [dict get $result input] [dict get $result threshold]
        }

        foreach input $inputs {
            if {![dict exists $table $input]} {
                error "datasheet_vt: $cell at $process, $vdd V: no threshold of $input"
            }
            set data [dict get $table $input]
            set release_min ""
            set release_max ""
            if {[dict exists $data release]} {
                lassign [dict get $data release] release_min release_max
            }
            set single_min ""
            set single_max ""
            if {[dict get $data edges] eq "one" && [dict exists $singles $input]} {
                set values [dict get $singles $input]
                set single_min [skelc::threshold::least $values]
                set single_max [skelc::threshold::greatest $values]
            }
            set gap [dict get $data gap_pct]
            if {$gap ne ""} {
                set gap [format %.3f $gap]
            }
            lappend rows [join [list $cell $process $temp [format %.2f $vdd] $input \
                [dict get $data edges] [number [dict get $data vtl]] \
                [number [dict get $data vth]] \
                $gap \
                [number $single_min] [number $single_max] \
                [number $release_min] [number $release_max]] ,]
        }
    }
    return $rows
}

proc main {cells} {
    global root header
    if {![llength $cells]} {
        error "usage: tclsh scripts/datasheet_vt.tcl CELL ..."
    }
    foreach cell $cells {
        skelc::check_cell $cell
    }
    set lines [list $header]
    set corners [skelc::spec_table]
    foreach cell $cells {
        foreach name [dict keys $corners] {
            puts "datasheet_vt: $cell at $name"
            lappend lines {*}[cell_rows $cell [dict get $corners $name]]
        }
    }

    # written whole or not at all
    set path [file join $root build datasheet thresholds.csv]
    file mkdir [file dirname $path]
    set partial [file join [file dirname $path] .thresholds.csv.[pid].partial]
    set channel [open $partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $partial $path
    puts "datasheet_vt: wrote $path"
}

# tests source this file for its procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
