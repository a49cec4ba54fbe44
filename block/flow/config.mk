# ----------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the FIFO block
# ----------------------------------------------------------------------
# SKELC is the project's root, set by make block.

export DESIGN_NAME       = fifo
export DESIGN_NICKNAME   = fifo
export PLATFORM          = ihp-sg13g2

# structural netlist taken as the synthesis result
export VERILOG_FILES       = $(SKELC)/block/fifo.v
export SYNTH_NETLIST_FILES = $(SKELC)/block/fifo.v
export SDC_FILE            = $(SKELC)/block/flow/fifo.sdc
export POST_SYNTH_TCL      = $(SKELC)/block/flow/keep.tcl

# skelc views beside the kit's
export ADDITIONAL_LEFS      = $(wildcard $(SKELC)/lef/*.lef)
export ADDITIONAL_TYP_LIBS  = $(SKELC)/lib/skelc_tt.lib
export ADDITIONAL_SLOW_LIBS = $(SKELC)/lib/skelc_ss.lib
export ADDITIONAL_GDS       = $(wildcard $(SKELC)/build/extracted/*.gds)

# the kit's power ring needs a core of about 100 um a side
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
