# ----------------------------------------------------------------------
# lib.tcl    batch build of every cell that has a circuit
# ----------------------------------------------------------------------
# Run by `make lib` inside magic -dnull -noconsole -rcfile skelc/magicrc.
# Builds each cell, writes its LEF into build/lef/, and quits with
# status 1 on the first error.

set cells {
    {c2wf 1 1}
    {c2cv 1 1}
}
if {[catch {
    foreach row $cells {
        lassign $row function drive stack
        set written [skelc::build $function -drive $drive -stack $stack]
        set cell [file rootname [file tail [lindex $written 0]]]
        puts "skelc: built $cell"
        puts "skelc: wrote [skelc::views $cell]"
    }
} message]} {
    puts stderr $message
    quit -noprompt 1
}
quit -noprompt
