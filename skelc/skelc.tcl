# ----------------------------------------------------------------------
# skelc.tcl    public commands of the skelc package
# ----------------------------------------------------------------------

namespace eval skelc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    namespace export build views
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

proc skelc::parse_options {usage arguments defaults} {
    if {[llength $arguments] % 2} {
        error "skelc: wrong arguments, should be: $usage"
    }
    set options $defaults
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "skelc: unknown option '$key', should be: $usage"
        }
        dict set options $name $value
    }
    return $options
}

# ----------------------------------------------------------------------
# build
# ----------------------------------------------------------------------
proc skelc::build {function args} {
    variable root
    set usage "skelc::build FUNCTION -drive 1|2 ?-stack 1|2?"
    set options [parse_options $usage $args {drive 1 stack 1}]
    set drive [dict get $options drive]
    set stack [dict get $options stack]

    if {![skelc::circuits::known $function]} {
        error "skelc: unknown function '$function'"
    }
    if {$drive ni {1 2}} {
        error "skelc: drive must be 1 or 2, not '$drive'"
    }
    if {$stack ni {1 2}} {
        error "skelc: stack must be 1 or 2, not '$stack'"
    }
    set cell [skelc::circuits::cell_name $function $drive $stack]
    if {$cell ni [listed_cells]} {
        error "skelc: cell '$cell' is not listed in signoff/skelc.toml"
    }
    if {![skelc::circuits::is_built $cell]} {
        error "skelc: cell '$cell' has no circuit yet"
    }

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
    set channel [open $spice w]
    puts -nonewline $channel $schematic
    close $channel
    return [list $mag $spice]
}

# ----------------------------------------------------------------------
# views
# ----------------------------------------------------------------------
# Liberty and Verilog views are not written yet; only the LEF abstract.
proc skelc::views {cell} {
    variable root
    if {$cell ni [listed_cells]} {
        error "skelc: cell '$cell' is not listed in signoff/skelc.toml"
    }
    set mag [file join $root build mag $cell.mag]
    if {![file exists $mag]} {
        error "skelc: no layout $mag; run skelc::build first"
    }
    if {[info commands ::magic::box] eq "" && [info commands ::box] eq ""} {
        error "skelc: views needs Magic; start it with magic -dnull -noconsole -rcfile skelc/magicrc"
    }
    set folder [file join $root build lef]
    file mkdir $folder
    set here [pwd]
    cd [file dirname $mag]
    try {
        load $cell -silent
        lef write [file join $folder $cell.lef]
    } finally {
        cd $here
    }
    return [file join $folder $cell.lef]
}

package provide skelc 0.1
