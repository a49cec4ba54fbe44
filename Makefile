# ----------------------------------------------------------------------
# Makefile    build, test and sign off the skelc library
# ----------------------------------------------------------------------

MAGIC    ?= magic
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/skelc.toml

# The kit default of .ci/run and of skelc::spice::pdk_root, used when
# PDK_ROOT is unset or empty.
ifeq ($(strip $(PDK_ROOT)),)
PDK_ROOT := /opt/pdk
endif
export PDK_ROOT
KIT_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# the cells that have a circuit, from the circuit table
BUILT     = $(shell $(TCLSH) scripts/cells.tcl)

# Magic is exec'd, so a SIGTERM that make passes to its shell reaches
# Magic itself, whose end stops every ngspice run it started.
MAGIC_RUN = exec $(MAGIC) -dnull -noconsole -rcfile skelc/magicrc scripts/lib.tcl </dev/null

.PHONY: help kit lib cell layout views test signoff study trend compare explore block block-test \
        corners datasheet clean

help:
	@echo "make lib          draw, extract and characterise every built cell, write its views"
	@echo "make cell CELL=   one cell and its views"
	@echo "make layout CELL= one cell's layout and extracted netlist"
	@echo "make views        copy the views of the last make lib over the committed ones"
	@echo "make test         every test; the last line is \"N passed, N failed\""
	@echo "make signoff      signoff run $(CONFIG)"
	@echo "make study        keeper sweep of every built cell and the supply trend, into doc/study.rst"
	@echo "make trend        supply trend of c2wf_1 and c2cv_1 and the off current, into doc/study.rst"
	@echo "make compare      built cells beside the kit-built C-element and sg13g2_dlhrq_1"
	@echo "make explore      every lane of the block netlist under unbounded gate delays"
	@echo "make block-test   token test of a block netlist (NETLIST=, BLOCK_FLAGS=)"
	@echo "make block        place and route the FIFO, check it and run its token test"
	@echo "make corners      libraries at further corners (not built yet)"
	@echo "make datasheet    thresholds and layout pictures of every built cell, into doc/datasheet.rst"
	@echo "make kit          check that the IHP SG13G2 kit is found under PDK_ROOT"
	@echo "make clean        remove build/"
	@echo "make help         this list"

kit:
	@test -f "$(KIT_RC)" || { \
	    echo "make: the IHP SG13G2 kit is not found: no $(KIT_RC) (PDK_ROOT=$(PDK_ROOT))" >&2; \
	    exit 1; }

# every cell with a circuit: draw, extract, LEF, Liberty at each corner, Verilog
lib: kit
	$(MAGIC_RUN)

# one cell and its views (make cell CELL=c2wf_1), or its layout and
# extracted netlist alone (make layout CELL=c2wf_1)
cell layout: kit
	@test -n "$(CELL)" || { echo "make $@: name the cell, as in make $@ CELL=c2wf_1" >&2; exit 1; }
	SKELC_CELLS="$(CELL)" SKELC_VIEWS=$(if $(filter layout,$@),no,yes) $(MAGIC_RUN)

# copy the views of the last make lib over the committed ones, which
# [[rebuilt]] compares
views:
	@test -n "$(BUILT)" || { echo "make views: no cell has a circuit" >&2; exit 1; }
	mkdir -p lef lib verilog
	for cell in $(BUILT); do \
	    cp build/lef/$$cell.lef lef/ && cp build/verilog/$$cell.v verilog/ || exit 1; \
	done
	cp build/lib/skelc_tt.lib build/lib/skelc_ss.lib lib/

test: kit
	$(TCLSH) tests/all.tcl

signoff: kit
	$(SIGNOFF) run $(CONFIG)

# every lane of the block netlist under unbounded gate delays
explore: kit
	$(PYTHON) block/explore.py block/fifo.v

# Python with the plotting packages, in a venv under build; targets that
# plot depend on PLOT_STAMP and run PLOT_PYTHON
PLOT_PYTHON = build/venv/bin/python3
PLOT_STAMP  = build/venv/installed

$(PLOT_STAMP): scripts/requirements.txt
	rm -rf build/venv
	$(PYTHON) -m venv build/venv
	build/venv/bin/pip install --quiet -r scripts/requirements.txt
	touch $@

# Supply trend: threshold gap, saturation current ratio and off current
# into build/study, its plots beside doc/study.rst, and the document.
# make trend keeps the keeper sweep of the committed document, which
# make study runs again.
TREND_CELLS = c2wf_1 c2cv_1

define TREND_RUN
@for cell in $(TREND_CELLS); do \
    test -f build/extracted/$$cell.spice || { \
        echo "make $@: no extracted netlist of $$cell; run make lib first" >&2; exit 1; }; \
done
$(TCLSH) scripts/trend.tcl -run "make $@" $(TREND_CELLS)
$(PLOT_PYTHON) scripts/trend_plot.py build/study
cp build/study/study_gap.png build/study/study_ratio.png doc/
endef

trend: kit $(PLOT_STAMP)
	$(TREND_RUN)
	$(TCLSH) scripts/study_doc.tcl -keeper committed

study: kit $(PLOT_STAMP)
	@test -n "$(BUILT)" || { echo "make study: no cell has a circuit" >&2; exit 1; }
	$(TCLSH) scripts/keeper_sweep.tcl $(BUILT)
	$(TREND_RUN)
	$(TCLSH) scripts/study_doc.tcl $(BUILT)

# every built cell beside a C-element of kit cells and the kit's latch,
# into build/compare/compare.csv; not part of CI
compare: kit
	@test -n "$(BUILT)" || { echo "make compare: no cell has a circuit" >&2; exit 1; }
	$(TCLSH) scripts/compare.tcl $(BUILT)

# placed and routed block: the flow in one run folder, its figures and
# route checks, the routed netlist against block/fifo.v, the loop delays
# and the token test on the routed netlist
FLOW_HOME  ?= /opt/orfs/flow
NUM_CORES  ?= $(shell nproc)
ORFS_WORK   = build/orfs
ORFS_LOGS   = $(ORFS_WORK)/logs/ihp-sg13g2/fifo/base
ORFS_OUT    = $(ORFS_WORK)/results/ihp-sg13g2/fifo/base
ROUTED      = build/block
TYP_LIBS    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib lib/skelc_tt.lib

block: kit
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make block: no OpenROAD flow at FLOW_HOME=$(FLOW_HOME)" >&2; exit 1; }
	@for cell in $(BUILT); do \
	    test -f build/extracted/$$cell.gds && test -f build/mag/$$cell.mag || { \
	        echo "make block: no layout of $$cell; run make lib first" >&2; exit 1; }; \
	done
	rm -rf $(ORFS_WORK) $(ROUTED)
	mkdir -p $(ORFS_WORK) $(ROUTED)
	@start=$$(date +%s%N); \
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/flow/config.mk \
	    SKELC=$(CURDIR) WORK_HOME=$(CURDIR)/$(ORFS_WORK) NUM_CORES=$(NUM_CORES) \
	    > $(ORFS_WORK)/flow.log 2>&1; status=$$?; \
	end=$$(date +%s%N); \
	echo $$(( (end - start) / 1000000 )) | awk '{ printf "%.1f\n", $$1 / 1000 }' > $(ORFS_WORK)/wall_seconds; \
	if [ $$status -ne 0 ]; then \
	    tail -n 30 $(ORFS_WORK)/flow.log; \
	    echo "make block: the flow failed; its log is $(ORFS_WORK)/flow.log" >&2; exit 1; \
	fi
	cp $(ORFS_OUT)/6_final.odb $(ORFS_OUT)/6_final.gds $(ORFS_OUT)/6_final.v $(ORFS_OUT)/6_final.spef $(ROUTED)/
	@$(TCLSH) scripts/flow_report.tcl $(ORFS_LOGS) $$(cat $(ORFS_WORK)/wall_seconds) \
	    > $(ROUTED)/flow_report.txt; status=$$?; cat $(ROUTED)/flow_report.txt; exit $$status
	$(PYTHON) block/compare.py block/fifo.v $(ROUTED)/6_final.v
	@NETLIST=$(ROUTED)/6_final.v SPEF=$(ROUTED)/6_final.spef LIBERTY="$(TYP_LIBS)" \
	    sta -no_init -exit block/timing.tcl > $(ROUTED)/timing.txt 2>&1; status=$$?; \
	    sed -n '/^lane /,$$p' $(ROUTED)/timing.txt; \
	    tail -n 1 $(ROUTED)/timing.txt | grep -q '^timing: [0-9]* loops, [0-9]* lanes$$' && [ $$status -eq 0 ] || { \
	        tail -n 5 $(ROUTED)/timing.txt; echo "make block: the loop delays failed" >&2; exit 1; }
	$(MAKE) --no-print-directory block-test NETLIST=$(ROUTED)/6_final.v BLOCK_DIR=$(ROUTED)/token

corners:
	@echo "make corners: the libraries at further corners are not built yet; stage 2 builds them" >&2; exit 1

# The datasheet reads the comparison of make compare and the off-current
# figures of make trend, which run first. With DATASHEET_NEEDS= left
# empty, the files must be there.
COMPARE_CSV     ?= build/compare/compare.csv
OFF_CURRENT_CSV ?= build/study/off_current.csv
DATASHEET_NEEDS ?= compare trend
KLAYOUT_PYTHON  ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),/opt/eda/bin/python3)

# thresholds, layout pictures and figures of every built cell, into
# doc/datasheet.rst beside its pictures doc/datasheet_CELL.png
datasheet: kit $(DATASHEET_NEEDS)
	@test -n "$(BUILT)" || { echo "make datasheet: no cell has a circuit" >&2; exit 1; }
	@test -f "$(COMPARE_CSV)" || { \
	    echo "make datasheet: no comparison $(COMPARE_CSV); make compare writes it" >&2; exit 1; }
	@test -f "$(OFF_CURRENT_CSV)" || { \
	    echo "make datasheet: no off-current figures $(OFF_CURRENT_CSV); the device study writes them" >&2; exit 1; }
	@for cell in $(BUILT); do \
	    test -f build/extracted/$$cell.gds || { \
	        echo "make datasheet: no layout of $$cell; run make lib first" >&2; exit 1; }; \
	done
	$(TCLSH) scripts/datasheet_vt.tcl $(BUILT)
	$(KLAYOUT_PYTHON) scripts/datasheet_layout.py $(BUILT)
	$(PYTHON) scripts/datasheet.py --compare $(COMPARE_CSV) --off-current $(OFF_CURRENT_CSV) $(BUILT)

# token test of a block netlist (make block-test NETLIST=...), in its own
# run folder BLOCK_DIR; BLOCK_FLAGS passes iverilog options such as
# -Pfifo_tb.TOKENS=50. kit_cells.tcl reads the netlist alone through
# Yosys first, so a netlist that is not made of cells never reaches Icarus.
NETLIST     ?= block/fifo.v
BLOCK_DIR   ?= build/block
BLOCK_FLAGS ?=
KIT_VERILOG  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: block-test
block-test: kit
	@test -f "$(NETLIST)" || { echo "make block-test: no netlist $(NETLIST)" >&2; exit 1; }
	mkdir -p $(BLOCK_DIR)
	$(TCLSH) scripts/kit_cells.tcl $(NETLIST) $(KIT_VERILOG) $(BLOCK_DIR)/kit_cells.v
	iverilog -gspecify -s fifo_tb $(BLOCK_FLAGS) -o $(BLOCK_DIR)/fifo_tb.vvp \
	    block/fifo_tb.v $(NETLIST) $(wildcard verilog/*.v) $(BLOCK_DIR)/kit_cells.v
	@vvp -n $(BLOCK_DIR)/fifo_tb.vvp > $(BLOCK_DIR)/fifo_tb.log 2>&1; status=$$?; \
	cat $(BLOCK_DIR)/fifo_tb.log; \
	if [ $$status -ne 0 ] || ! tail -n 1 $(BLOCK_DIR)/fifo_tb.log | grep -q '^fifo_tb: PASS '; then \
	    echo "make block-test: the token test failed on $(NETLIST)" >&2; exit 1; \
	fi

clean:
	rm -rf build
