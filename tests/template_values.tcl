# ----------------------------------------------------------------------
# template_values.tcl    print the row template values for kit_template.py
# ----------------------------------------------------------------------
# Usage: tclsh tests/template_values.tcl TEMPLATE_TCL
#
# Sources TEMPLATE_TCL (skelc/template.tcl, or a modified copy of it) and
# prints every value of its row and device dicts as "name value" lines on
# stdout, in um.  A list value such as boundary_layer is printed with its
# elements separated by spaces ("boundary_layer 189 4").

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh [file tail [info script]] TEMPLATE_TCL"
    exit 2
}
set template [lindex $argv 0]
if {![file isfile $template]} {
    puts stderr "template_values: no template file '$template'"
    exit 2
}
if {[catch {source $template} msg]} {
    puts stderr "template_values: cannot source '$template': $msg"
    exit 2
}
if {![info exists ::skelc::template::row]} {
    puts stderr "template_values: '$template' defines no skelc::template::row"
    exit 2
}

foreach dictName {row device} {
    if {![info exists ::skelc::template::$dictName]} {
        continue
    }
    dict for {name value} [set ::skelc::template::$dictName] {
        puts "$name [join $value { }]"
    }
}
