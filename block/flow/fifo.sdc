# ----------------------------------------------------------------------
# fifo.sdc    constraints of the FIFO block
# ----------------------------------------------------------------------
# The block has no clock. Loads only, so the resizer has no target.

set_load 0.005 [all_outputs]
