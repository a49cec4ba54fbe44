# ----------------------------------------------------------------------
# lib.tcl    batch build of the cells that have a circuit
# ----------------------------------------------------------------------
# Run by `make lib`, `make cell` and `make layout` inside Magic.
# SKELC_CELLS, when set, names the cells to build, and by default every
# cell with a circuit is built. SKELC_VIEWS=no stops after extraction, for a
# planted fault whose cell can no longer be characterised.
# Magic exits 0 after a script error unless told otherwise, so every
# failure ends in "quit 1 -noprompt".

proc built_since {path start} {
    expr {[file exists $path] && [file size $path] > 0 && [file mtime $path] >= $start}
}

proc check_written {cell paths start} {
    foreach path $paths {
        if {![built_since $path $start]} {
            error "lib: $cell: $path was not written by this run"
        }
    }
}

if {[catch {
    set cells [skelc::circuits::built_cells]
    set views [expr {!([info exists env(SKELC_VIEWS)] && $env(SKELC_VIEWS) eq "no")}]
    if {[info exists env(SKELC_CELLS)]} {
        set cells $env(SKELC_CELLS)
        if {![llength $cells]} {
            error "lib: SKELC_CELLS names no cell"
        }
    }
    foreach cell $cells {
        skelc::check_cell $cell
    }

    # Magic's Tcl has no clock command, so a stamp file dates the run
    set stamp [file join $skelc::root build lib.stamp]
    file mkdir [file dirname $stamp]
    close [open $stamp w]
    set start [file mtime $stamp]

    foreach cell $cells {
        lassign [skelc::cell_parts $cell] function stack drive
        puts "skelc: $cell: drawing"
        set written [skelc::build $function -drive $drive -stack $stack]
        if {$views} {
            set written [concat $written [skelc::cell_views $cell [skelc::spec_corners]]]
        } else {
            skelc::extracted $cell
        }
        lappend written [file join $skelc::root build extracted $cell.spice]
        check_written $cell $written $start
        puts "skelc: $cell: done"
    }

    # The libraries and models are written once every cell is
    # characterised, so an interrupted run leaves the earlier ones whole.
    if {$views} {
        check_written libraries [skelc::library_views $cells] $start
        puts "skelc: libraries and Verilog models: done"
    }
} message]} {
    puts stderr $message
    quit 1 -noprompt
}
quit 0 -noprompt
