# ----------------------------------------------------------------------
# keep.tcl    dont_touch on every net and instance of the block
# ----------------------------------------------------------------------
# The order matters. global_connect skips an instance marked dont_touch,
# and pdn cannot add a terminal to a dont_touch supply net, so the nets
# are marked while VDD and VSS do not exist yet, the supplies are then
# connected, and the instances are marked last.

set block [ord::get_db_block]

foreach net [$block getNets] {
    $net setDoNotTouch 1
}

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

foreach inst [$block getInsts] {
    $inst setDoNotTouch 1
}
