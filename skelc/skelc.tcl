# ----------------------------------------------------------------------
# skelc.tcl    public commands of the skelc package
# ----------------------------------------------------------------------

namespace eval skelc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    namespace export build views thresholds leak

    # usage of the corner and temperature options
    variable corner_usage "?-corner typical|slow|fast|tt|ss|ff|sf|fs? ?-temp cold|room|hot|C?"
}

# ----------------------------------------------------------------------
# names signoff judges
# ----------------------------------------------------------------------
proc skelc::listed_cells {} {
    variable root
    set path [file join $root signoff skelc.toml]
    if {![file readable $path]} {
        error "skelc: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {(?:^|\n)\s*cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "skelc: $path has no cells list"
    }
    regexp -all -inline {[A-Za-z0-9_]+} $body
}

# parse_options USAGE ARGUMENTS DEFAULTS -> options dict
proc skelc::parse_options {usage arguments defaults} {
    if {[llength $arguments] % 2} {
        error "skelc: wrong arguments, should be: $usage"
    }
    set options $defaults
    set given {}
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "skelc: unknown option '$key', should be: $usage"
        }
        if {$name in $given} {
            error "skelc: option '$key' is given twice, should be: $usage"
        }
        lappend given $name
        dict set options $name $value
    }

    # corner and temperature words, as every command takes them
    if {[dict exists $options corner] && [dict get $options corner] ne ""} {
        dict set options corner [skelc::spice::process_of [dict get $options corner]]
    }
    if {[dict exists $options temp]} {
        set temp [dict get $options temp]
        if {$temp eq ""} {
            set temp [skelc::spice::corner_temp [dict get $options corner]]
        }
        dict set options temp [skelc::spice::temp_of $temp]
    }
    return $options
}

# corners of the specification: name -> {name process vdd temp}
proc skelc::spec_table {} {
    variable root
    skelc::liberty::corners [file join $root signoff skelc.limits.toml]
}

# the corner of the specification at a corner word
proc skelc::spec_corner {word} {
    set process [skelc::spice::process_of $word]
    set corners [spec_table]
    dict for {name corner} $corners {
        if {[dict get $corner process] eq $process} {
            return $name
        }
    }
    error "skelc: the specification has no corner '$process', only [join [dict keys $corners] {, }]"
}

# the leading word of a command's arguments, or the usage line
proc skelc::first_word {usage arguments} {
    if {![llength $arguments] || [string index [lindex $arguments 0] 0] eq "-"} {
        error "skelc: wrong arguments, should be: $usage"
    }
    return [lindex $arguments 0]
}

# ----------------------------------------------------------------------
# build
# ----------------------------------------------------------------------
proc skelc::build {args} {
    variable root
    set usage "skelc::build FUNCTION -drive 1|2 ?-stack 1|2?"
    set function [first_word $usage $args]
    set options [parse_options $usage [lrange $args 1 end] {drive 1 stack 1}]
    set drive [dict get $options drive]
    set stack [dict get $options stack]

    if {![skelc::circuits::known $function]} {
        error "skelc: unknown function '$function', should be one of\
            [join $skelc::circuits::planned {, }]"
    }
    if {$drive ni {1 2}} {
        error "skelc: drive must be 1 or 2, not '$drive'"
    }
    if {$stack ni {1 2}} {
        error "skelc: stack must be 1 or 2, not '$stack'"
    }
    set cell [skelc::circuits::cell_name $function $drive $stack]
    check_cell $cell

    # everything is computed before anything is written
    set layout [skelc::place::layout $function $drive]
    set schematic [skelc::netlist::text $cell $function $drive]
    if {[info commands ::magic::box] eq "" && [info commands ::box] eq ""} {
        error "skelc: build draws in Magic; start it with magic -dnull -noconsole -rcfile skelc/magicrc"
    }

    set folder [file join $root build mag]
    file mkdir $folder
    set mag [skelc::draw::cell $cell $layout $folder]
    set spice [file join $root schematic $cell.spice]
    file mkdir [file dirname $spice]
    skelc::spice::write_file $spice $schematic
    return [list $mag $spice]
}

# ----------------------------------------------------------------------
# views
# ----------------------------------------------------------------------
# LEF (in Magic) and the characterisation at each corner of the
# specification, or at the one given, then the libraries of all
# characterised cells and, after a typical characterisation, the Verilog
# model. Returns the files written.
proc skelc::views {args} {
    set usage "skelc::views CELL ?-corner typical|slow|tt|ss?"
    set cell [first_word $usage $args]
    set options [parse_options $usage [lrange $args 1 end] {corner ""}]
    check_cell $cell
    set corners [spec_corners [dict get $options corner]]
    set written [cell_views $cell $corners]
    concat $written [library_views [expr {"tt" in $corners ? [list $cell] : {}}]]
}

# names of the corners of the specification, or the one at PROCESS
proc skelc::spec_corners {{process ""}} {
    if {$process ne ""} {
        return [list [spec_corner $process]]
    }
    dict keys [spec_table]
}

# the LEF and the Liberty groups of one cell
proc skelc::cell_views {cell corners} {
    variable root
    check_cell $cell
    set mag [file join $root build mag $cell.mag]
    if {![file exists $mag]} {
        error "skelc: no layout $mag; run skelc::build first"
    }
    set written {}
    if {[info commands ::magic::box] ne "" || [info commands ::box] ne ""} {
        puts "skelc: $cell: LEF"
        lappend written [write_lef $cell]
    }
    foreach name $corners {
        lappend written [characterise $cell $name]
    }
    return $written
}

# the libraries, and the Verilog model of each of CELLS from the typical one
proc skelc::library_views {cells} {
    variable root
    set written [libraries]
    foreach cell $cells {
        puts "skelc: $cell: Verilog model"
        lappend written [skelc::verilog::write $cell [file join $root build lib skelc_tt.lib] \
            [file join $root build verilog]]
    }
    return $written
}

# Characterises CELL at one corner of the specification and writes its
# Liberty group. Returns the path written.
proc skelc::characterise {cell word} {
    variable root
    check_cell $cell
    set name [spec_corner $word]
    set corner [dict get [spec_table] $name]
    lassign [cell_parts $cell] function stack drive
    set info [skelc::circuits::info_of $function]
    set behaviour [dict get $skelc::threshold::behaviours $function]
    set inputs [dict get $info inputs]
    set output [dict get $info output]
    set netlist [extracted $cell]
    set layout [skelc::place::layout $function $drive]
    set area [expr {[dict get $layout width] * [dict get $skelc::template::row row_height]}]

    puts "skelc: $cell: characterisation at $name"
    set data [skelc::charac::run_cell cell $cell behaviour $behaviour inputs $inputs \
        output $output netlist $netlist vdd [dict get $corner vdd] \
        header [skelc::spice::models [dict get $corner process] [dict get $corner temp]] \
        folder [file join $root build runs charac $cell $name]]
    set text [skelc::liberty::cell_group cell $cell behaviour $behaviour inputs $inputs \
        asserting [skelc::circuits::asserting $function] output $output area $area data $data]
    set path [file join $root build lib cells $name $cell.lib]
    file mkdir [file dirname $path]
    skelc::spice::write_file $path $text
    return $path
}

# every corner's library, from the cells characterised so far
proc skelc::libraries {} {
    variable root
    set written {}
    dict for {name corner} [spec_table] {
        set cells {}
        foreach cell [listed_cells] {
            set path [file join $root build lib cells $name $cell.lib]
            if {[file exists $path]} {
                set channel [open $path]
                lappend cells [read $channel]
                close $channel
            }
        }
        set path [file join $root build lib skelc_$name.lib]
        skelc::spice::write_file $path [skelc::liberty::library skelc_$name $corner $cells]
        lappend written $path
    }
    return $written
}

proc skelc::write_lef {cell} {
    variable root
    set mag [file join $root build mag $cell.mag]
    set folder [file join $root build lef]
    file mkdir $folder
    set path [file join $folder $cell.lef]

    # Magic writes a hidden file beside the view, so an interrupted run
    # leaves the old LEF in place
    set raw [file join $folder .$cell.[pid].lef]
    set here [pwd]
    cd [file dirname $mag]
    try {
        load $cell -silent
        # -nomaster leaves the GatPoly of the gates out of pins and OBS, as
        # in the kit's LEF, so every pin is Metal1 only
        lef write $raw -nomaster
        if {![file exists $raw]} {
            error "skelc: Magic wrote no LEF of $cell"
        }

        # Magic 8.3 writes NOWIREEXTENSIONATPIN into every header and has
        # no option to leave it out, so the line is dropped here. LEF 5.6
        # made it obsolete, and OpenROAD warns on every file that carries it.
        set channel [open $raw]
        set lines [split [read $channel] \n]
        close $channel
        set kept [lsearch -all -inline -not -regexp $lines {^\s*NOWIREEXTENSIONATPIN\M}]
        skelc::spice::write_file $path [join $kept \n]
    } finally {
        cd $here
        file delete -force $raw
    }
    return $path
}

# ----------------------------------------------------------------------
# cell names and extracted netlists
# ----------------------------------------------------------------------
# cell_parts CELL -> {function stack drive}
proc skelc::cell_parts {cell} {
    if {![regexp {^(c\d[a-z]+)_(\d+)$} $cell -> stem drive]} {
        error "skelc: '$cell' is not a cell name"
    }
    if {[skelc::circuits::known $stem]} {
        return [list $stem 1 $drive]
    }
    if {[string index $stem end] eq "l" &&
        [skelc::circuits::known [string range $stem 0 end-1]]} {
        return [list [string range $stem 0 end-1] 2 $drive]
    }
    error "skelc: '$cell' names no known function"
}

proc skelc::check_listed {cell} {
    if {$cell ni [listed_cells]} {
        error "skelc: cell '$cell' is not listed in signoff/skelc.toml; the cells with a circuit are\
            [join [skelc::circuits::built_cells] {, }]"
    }
}

# a listed cell that has a circuit
proc skelc::check_cell {cell} {
    check_listed $cell
    if {![skelc::circuits::is_built $cell]} {
        error "skelc: cell '$cell' has no circuit yet; the cells with a circuit are\
            [join [skelc::circuits::built_cells] {, }]"
    }
}

# The extracted netlist, extracted again when it is missing or older
# than the layout or the schematic.
proc skelc::extracted {cell} {
    variable root
    set netlist [file join $root build extracted $cell.spice]
    set mag [file join $root build mag $cell.mag]
    set schematic [file join $root schematic $cell.spice]
    foreach source [list $mag $schematic] {
        if {![file exists $source]} {
            error "skelc: no $source; run skelc::build first"
        }
    }
    if {[file exists $netlist] &&
        [file mtime $netlist] >= [file mtime $mag] &&
        [file mtime $netlist] >= [file mtime $schematic]} {
        return $netlist
    }
    set here [pwd]
    cd $root
    puts "skelc: $cell: extraction"
    try {
        exec signoff extract signoff/skelc.toml $cell 2>@1
    } on error message {
        error "skelc: signoff extract of $cell failed: $message"
    } finally {
        cd $here
    }
    if {![file exists $netlist]} {
        error "skelc: signoff extract wrote no $netlist"
    }
    return $netlist
}

# ----------------------------------------------------------------------
# thresholds
# ----------------------------------------------------------------------
proc skelc::thresholds {args} {
    variable root
    variable corner_usage
    set usage "skelc::thresholds CELL ?-vdd {1.2 1.0 0.8}? $corner_usage"
    set cell [first_word $usage $args]
    set options [parse_options $usage [lrange $args 1 end] {vdd {1.2 1.0 0.8} corner tt temp ""}]
    set supplies [dict get $options vdd]
    set process [dict get $options corner]
    set temp [dict get $options temp]
    check_cell $cell
    if {![llength $supplies]} {
        error "skelc: no supply given"
    }
    foreach vdd $supplies {
        skelc::spice::check_vdd $vdd
    }
    set header [skelc::spice::models $process $temp]
    set corner "$process, $temp C"
    lassign [cell_parts $cell] function
    set netlist [extracted $cell]
    set info [skelc::circuits::info_of $function]

    set inputs [dict get $info inputs]
    set runs [skelc::threshold::run_cell cell $cell \
        behaviour [dict get $skelc::threshold::behaviours $function] \
        inputs $inputs output [dict get $info output] \
        asserting [skelc::circuits::asserting $function] \
        netlist $netlist header $header vdd_list $supplies \
        folder [file join $root build runs thresholds $cell ${process}_${temp}C]]

    # a release is the threshold of a reset or set pin's other edge
    puts "$cell thresholds at $corner"
    puts [format "%-8s %-8s %6s %9s %9s %8s %9s" corner input vdd VTL VTH gap release]
    foreach run $runs {
        dict for {input data} [dict get $run figures inputs] {
            set release "-"
            if {[dict exists $data release]} {
                lassign [dict get $data release] least greatest
                set release [volts $least]
                if {$greatest != $least} {
                    set release "[format %.4f $least] to [volts $greatest]"
                }
            }
            puts [format "%-8s %-8s %6.2f %9s %9s %8s %9s" $process $input [dict get $run vdd] \
                [volts [dict get $data vtl]] [volts [dict get $data vth]] \
                [percent [dict get $data gap_pct]] $release]
        }
        foreach result [dict get $run results] {
            if {[dict get $result status] ne "ok"} {
                puts "         [skelc::threshold::describe $inputs $result]"
            }
        }
    }
    return $runs
}

# ----------------------------------------------------------------------
# leak
# ----------------------------------------------------------------------
# Every option is checked before the netlist is extracted, so a refused
# call writes nothing. Returns the rows printed, each {cell state power_pw}.
proc skelc::leak {args} {
    variable root
    variable corner_usage
    set usage "skelc::leak CELL $corner_usage ?-vdd 1.2?"
    set cell [first_word $usage $args]
    set options [parse_options $usage [lrange $args 1 end] {corner tt temp "" vdd 1.2}]
    set process [dict get $options corner]
    set temp [dict get $options temp]
    set vdd [skelc::spice::check_vdd [dict get $options vdd]]
    check_cell $cell
    set kit [skelc::spice::kit_cells]
    if {![file readable $kit]} {
        error "skelc: cannot read the kit's cell netlist $kit"
    }

    lassign [cell_parts $cell] function
    set info [skelc::circuits::info_of $function]
    set netlist [extracted $cell]
    set results [skelc::leakage::run cell $cell \
        behaviour [dict get $skelc::threshold::behaviours $function] \
        inputs [dict get $info inputs] output [dict get $info output] \
        netlist $netlist header [skelc::spice::models $process $temp] vdd $vdd \
        folder [file join $root build runs leak $cell ${process}_${temp}C_${vdd}V]]

    puts [skelc::leakage::table $results \
        "$cell leakage at $process, $temp C, $vdd V (from VDD and the inputs held high)"]
    set rows {}
    foreach result $results {
        lassign $result name pins pin states
        foreach row $states {
            lappend rows [list $name [skelc::leakage::state_label $pins $pin $row] \
                [format %.2f [dict get $row power]]]
        }
    }
    return $rows
}

proc skelc::volts {value} {
    if {$value eq ""} { return "-" }
    format "%.4f V" $value
}

proc skelc::percent {value} {
    if {$value eq ""} { return "-" }
    format "%.1f %%" $value
}

package provide skelc 0.1
