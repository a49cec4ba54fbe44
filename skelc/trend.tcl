# ----------------------------------------------------------------------
# trend.tcl    threshold gap and device currents against supply
# ----------------------------------------------------------------------

namespace eval skelc::trend {
    variable supplies {1.5 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6}
    variable corners  {tt ss}
    variable devices  {sg13_lv_nmos sg13_lv_pmos}

    # least drawn width and length of both lv devices (um), the wmin of
    # the kit's model cards and the rule book's minimum length
    variable width_least  0.15
    variable length_least 0.13
    variable width_factor 3

    # off current: drawn widths and lengths (um), and points {corner vdd}
    variable off_widths  {0.15 0.5 1.0}
    variable off_lengths {0.13 0.30 1.0}
    variable off_points  {tt 1.2 tt 0.8 ss 1.08 ss 0.8}

    # columns of each table, each with its kind
    variable tables {
        gap {
            cell word  corner word  temp_c number  vdd number
            vth gap  vtl gap  gap_mv gap  gap_pct gap  switches switches
        }
        ratio {
            device word  corner word  temp_c number  vdd number
            w_small_um number  w_large_um number
            id_small_ua number  id_large_ua number  ratio number
        }
        off {
            device word  l_um number  w_um number  corner word  temp_c number
            vdd number  ioff_pa_per_um number
        }
    }

    # yes, or no where an input did not move Z over VDD/2 within its
    # ramp, or flipped where Z left its stored level before the ramp
    variable switch_values {yes no flipped}
}

# ----------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------
proc skelc::trend::columns {kind} {
    variable tables
    if {![dict exists $tables $kind]} {
        error "skelc: unknown trend table '$kind', should be one of [join [dict keys $tables] {, }]"
    }
    dict get $tables $kind
}

proc skelc::trend::header {kind} {
    join [dict keys [columns $kind]] ,
}

# Refuses FIELDS that do not fit the columns of KIND. A gap column is a
# number where the cell switched and empty where it did not.
proc skelc::trend::check_row {kind fields} {
    variable switch_values
    set columns [columns $kind]
    if {[llength $fields] != [dict size $columns]} {
        error "[llength $fields] fields, expected [dict size $columns]"
    }
    set switched yes
    if {[dict exists $columns switches]} {
        set switched [lindex $fields [lsearch -exact [dict keys $columns] switches]]
        if {$switched ni $switch_values} {
            error "switches '$switched' is not one of [join $switch_values {, }]"
        }
    }
    foreach {name kind_of} $columns value $fields {
        switch -- $kind_of {
            word {
                if {![regexp {^[A-Za-z0-9_.]+$} $value]} {
                    error "$name '$value' is not a name"
                }
            }
            number {
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "$name '$value' is not a number"
                }
            }
            gap {
                if {$switched eq "yes"} {
                    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                        error "$name '$value' is not a number"
                    }
                } elseif {$value ne ""} {
                    error "$name '$value' is given where the cell did not switch"
                }
            }
        }
    }
}

proc skelc::trend::write_csv {kind path rows} {
    if {![llength $rows]} {
        error "skelc: no rows to write to $path"
    }
    set lines [list [header $kind]]
    foreach row $rows {
        if {[catch {check_row $kind $row} message]} {
            error "skelc: cannot write $path: row '[join $row ,]': $message"
        }
        lappend lines [join $row ,]
    }
    file mkdir [file dirname $path]
    skelc::spice::write_file $path "[join $lines \n]\n"
}

# Returns the rows of PATH as dicts under the column names.
proc skelc::trend::read_csv {kind path} {
    if {![file readable $path]} {
        error "skelc: no $path; run make trend first"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne [header $kind]} {
        error "skelc: $path has the header '[lindex $lines 0]', expected '[header $kind]'"
    }
    set names [dict keys [columns $kind]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[catch {check_row $kind $fields} message]} {
            error "skelc: $path, line $number: $message"
        }
        set row [dict create]
        foreach name $names value $fields {
            dict set row $name $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "skelc: $path holds no row"
    }
    return $rows
}

# The record of the run that wrote the tables, one key and its value a
# line. Returns it as a dict, which must hold date, command and commit.
proc skelc::trend::read_record {path} {
    if {![file readable $path]} {
        error "skelc: no $path; run make trend first"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set record [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^([a-z_]+) (\S.*)$} $line -> key value]} {
            error "skelc: $path, line $number: '$line' is not a key and a value"
        }
        dict set record $key [string trim $value]
    }
    foreach key {date command commit} {
        if {![dict exists $record $key]} {
            error "skelc: $path has no $key"
        }
    }
    return $record
}

# ----------------------------------------------------------------------
# threshold gap
# ----------------------------------------------------------------------
# one row of the gap table from a run of skelc::threshold::run_cell
proc skelc::trend::gap_row {cell corner run} {
    set temp [dict get [skelc::spice::corner $corner] temp]
    set vdd [dict get $run vdd]
    set statuses {}
    foreach result [dict get $run results] {
        lappend statuses [dict get $result status]
    }
    if {![llength $statuses]} {
        error "skelc: $cell at $corner, $vdd V holds no measurement"
    }
    set least [skelc::threshold::least_input [dict get $run figures]]
    if {$least eq ""} {
        error "skelc: $cell has no input that causes both edges"
    }
    set switches yes
    if {"flipped" in $statuses} {
        set switches flipped
    } elseif {[llength [lsearch -all -inline -not -exact $statuses ok]]} {
        set switches no
    }
    set point [list $cell $corner $temp [format %.2f $vdd]]
    if {$switches ne "yes"} {
        return [concat $point [list "" "" "" "" $switches]]
    }
    set vth [dict get $least vth]
    set vtl [dict get $least vtl]
    concat $point [list [format %.4f $vth] [format %.4f $vtl] \
        [format %.1f [expr {1e3 * ($vth - $vtl)}]] [format %.2f [dict get $least gap_pct]] yes]
}

# Threshold runs of CELLS at CORNERS and SUPPLIES on the extracted
# netlists, as a dict cell -> corner -> run_cell result, with the ramp
# multiplied by RAMP_SCALE.
proc skelc::trend::gap_runs {cells corners supplies folder {ramp_scale 1.0}} {
    set out [dict create]
    foreach cell $cells {
        skelc::check_cell $cell
        lassign [skelc::cell_parts $cell] function
        set info [skelc::circuits::info_of $function]
        set netlist [skelc::extracted $cell]
        foreach corner $corners {
            dict set out $cell $corner [skelc::threshold::run_cell cell $cell \
                behaviour [dict get $skelc::threshold::behaviours $function] \
                inputs [dict get $info inputs] output [dict get $info output] \
                asserting [skelc::circuits::asserting $function] \
                netlist $netlist header [skelc::spice::header $corner] \
                vdd_list $supplies folder [file join $folder $cell $corner] \
                ramp_scale $ramp_scale]
            puts "trend: gap of $cell at $corner done"
        }
    }
    return $out
}

proc skelc::trend::gap_rows {runs} {
    set rows {}
    dict for {cell by_corner} $runs {
        dict for {corner list} $by_corner {
            foreach run $list {
                lappend rows [gap_row $cell $corner $run]
            }
        }
    }
    return $rows
}

# The threshold runs of RUNS at SUPPLIES again with twice the ramp.
# Returns a dict: worst (the largest move of a threshold, V), at (where)
# and misses (thresholds that either run did not measure).
proc skelc::trend::ramp_check {runs supplies folder} {
    set doubled [gap_runs [dict keys $runs] [dict keys [lindex [dict values $runs] 0]] \
        $supplies $folder 2.0]
    set worst ""
    set at ""
    set misses {}
    dict for {cell by_corner} $runs {
        lassign [skelc::cell_parts $cell] function
        set inputs [dict get [skelc::circuits::info_of $function] inputs]
        dict for {corner list} $by_corner {
            set first {}
            foreach run $list {
                if {[dict get $run vdd] in $supplies} {
                    lappend first $run
                }
            }
            set found [skelc::threshold::compare $inputs $first \
                [dict get $doubled $cell $corner] 0.0]
            foreach miss [dict get $found misses] {
                if {![string match "*: moved *" $miss]} {
                    lappend misses "$cell $corner $miss"
                }
            }
            set move [dict get $found worst]
            if {$move ne "" && ($worst eq "" || $move > $worst)} {
                set worst $move
                set at "$cell, $corner, [dict get $found at]"
            }
        }
    }
    dict create worst $worst at $at misses $misses
}

# ----------------------------------------------------------------------
# device decks
# ----------------------------------------------------------------------
# A probe is a dict of name, device, w and l (um), bias (on: Vgs = Vds =
# VDD, off: Vgs = 0 and |Vds| = VDD) and count, the instances in
# parallel on one ammeter. The source and bulk sit on the rail, and the
# ammeter in the drain reads a positive current for either device.
proc skelc::trend::device_deck {corner vdd probes} {
    variable devices
    skelc::spice::check_vdd $vdd
    set lines [list "* skelc trend deck: drain currents at $corner, $vdd V"]
    lappend lines [skelc::spice::header $corner]
    lappend lines "vsup sup 0 $vdd"
    set vectors {}
    foreach probe $probes {
        skelc::spice::check_settings "device probe" $probe {name device w l bias count}
        dict with probe {}
        if {$device ni $devices} {
            error "skelc: unknown device '$device', should be one of [join $devices {, }]"
        }
        if {$bias ni {on off}} {
            error "skelc: unknown bias '$bias', should be on or off"
        }
        if {![string is digit -strict $count] || $count < 1} {
            error "skelc: instance count '$count' is not a whole number of at least 1"
        }
        if {$device eq "sg13_lv_nmos"} {
            set gate [expr {$bias eq "on" ? "sup" : "0"}]
            lappend lines "v$name sup d$name 0"
            set nodes "d$name $gate 0 0"
        } else {
            set gate [expr {$bias eq "on" ? "0" : "sup"}]
            lappend lines "v$name d$name 0 0"
            set nodes "d$name $gate sup sup"
        }
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "x${name}_$index $nodes $device w=${w}u l=${l}u"
        }
        lappend vectors "i(v$name)"
    }
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "dc vsup $vdd $vdd 1"
    lappend lines "wrdata data.txt [join $vectors]"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Runs one deck per {corner vdd probes} in POINTS. Returns, per point,
# a dict of probe name to drain current (A).
proc skelc::trend::currents {points folder} {
    set jobs {}
    set index 0
    foreach point $points {
        lassign $point corner vdd probes
        incr index
        set name "${corner}_[format %.2f $vdd]_$index"
        lappend jobs [dict create name $name folder [file join $folder $name] \
            deck [device_deck $corner $vdd $probes] probes $probes]
    }
    set out {}
    foreach job [skelc::spice::run $jobs] {
        if {[dict get $job status] ne "ok"} {
            error "skelc: [dict get $job message]"
        }
        set path [file join [dict get $job folder] data.txt]
        set table [skelc::spice::read_table $path v-sweep]
        set found [dict create]
        foreach probe [dict get $job probes] {
            set name [dict get $probe name]
            if {![dict exists $table "i(v$name)"]} {
                error "skelc: simulation output $path has no current i(v$name)"
            }
            set values [dict get $table "i(v$name)"]
            if {[llength $values] != 1} {
                error "skelc: simulation output $path holds [llength $values] points, expected 1"
            }
            set current [lindex $values 0]
            if {$current <= 0} {
                error "skelc: drain current of $name is $current A in $path, expected a positive current"
            }
            dict set found $name $current
        }
        lappend out $found
    }
    return $out
}

# ----------------------------------------------------------------------
# saturation current ratio
# ----------------------------------------------------------------------
# Rows of the ratio table. The small device is the least width and the
# large one WIDTH_FACTOR times wider. With REPEAT, the large device is
# instead WIDTH_FACTOR instances of the small one, which must give the
# ratio 1/WIDTH_FACTOR exactly.
proc skelc::trend::ratios {corners supplies folder {repeat 0}} {
    variable devices
    variable width_least
    variable length_least
    variable width_factor
    set large [format %.2f [expr {$width_factor * $width_least}]]
    set points {}
    foreach corner $corners {
        foreach vdd $supplies {
            set probes {}
            foreach device $devices {
                lappend probes [dict create name ${device}_small device $device \
                    w $width_least l $length_least bias on count 1]
                if {$repeat} {
                    lappend probes [dict create name ${device}_large device $device \
                        w $width_least l $length_least bias on count $width_factor]
                } else {
                    lappend probes [dict create name ${device}_large device $device \
                        w $large l $length_least bias on count 1]
                }
            }
            lappend points [list $corner $vdd $probes]
        }
    }
    set rows {}
    foreach point $points found [currents $points $folder] {
        lassign $point corner vdd
        set temp [dict get [skelc::spice::corner $corner] temp]
        foreach device $devices {
            set small [dict get $found ${device}_small]
            set big [dict get $found ${device}_large]
            lappend rows [list $device $corner $temp [format %.2f $vdd] \
                [format %.2f $width_least] $large \
                [format %.4f [expr {$small * 1e6}]] [format %.4f [expr {$big * 1e6}]] \
                [format %.4f [expr {$small / $big}]]]
        }
    }
    return $rows
}

# ----------------------------------------------------------------------
# off current
# ----------------------------------------------------------------------
# Rows of the off-current table at POINTS ({corner vdd} pairs), per um
# of drawn width, at WIDTHS (um).
proc skelc::trend::off_currents {points folder {widths ""}} {
    variable devices
    variable off_widths
    variable off_lengths
    if {$widths eq ""} {
        set widths $off_widths
    }
    set decks {}
    foreach {corner vdd} $points {
        set probes {}
        foreach device $devices {
            foreach length $off_lengths {
                foreach width $widths {
                    lappend probes [dict create name [off_name $device $length $width] \
                        device $device w $width l $length bias off count 1]
                }
            }
        }
        lappend decks [list $corner $vdd $probes]
    }
    set rows {}
    foreach deck $decks found [currents $decks $folder] {
        lassign $deck corner vdd
        set temp [dict get [skelc::spice::corner $corner] temp]
        foreach device $devices {
            foreach length $off_lengths {
                foreach width $widths {
                    set current [dict get $found [off_name $device $length $width]]
                    lappend rows [list $device [format %.2f $length] [format %.2f $width] \
                        $corner $temp [format %.2f $vdd] \
                        [format %.3f [expr {$current * 1e12 / $width}]]]
                }
            }
        }
    }
    return $rows
}

# a probe name without the point of the length, which ngspice would
# read inside a vector name
proc skelc::trend::off_name {device length width} {
    return [string map {. p} ${device}_${length}_$width]
}

package provide skelc::trend 0.1
