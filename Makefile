# ----------------------------------------------------------------------
# Makefile    skelc: build, test and sign off the C-element library
# ----------------------------------------------------------------------
# make lib      draw every built cell in Magic, extract it, write its LEF,
#               characterise it and write the Liberty and Verilog views
# make views    copy the built views over the committed ones (after a
#               look at the diff; [[rebuilt]] compares the two)
# make test     the project's own tests
# make signoff  the whole sign-off run; its last line is the verdict
# make study    keeper sweep of the central cells into doc/study.rst

MAGIC    ?= magic
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
CONFIG   := signoff/skelc.toml
BUILT    := c2wf_1 c2cv_1

.PHONY: lib views test signoff study clean

lib:
	$(MAGIC) -dnull -noconsole -rcfile skelc/magicrc scripts/lib.tcl </dev/null
	@for cell in $(BUILT); do \
	    for file in build/mag/$$cell.mag build/lef/$$cell.lef build/extracted/$$cell.spice \
	                build/verilog/$$cell.v; do \
	        test -s $$file || { echo "make lib: no $$file" >&2; exit 1; }; \
	    done; \
	done
	@for file in build/lib/skelc_tt.lib build/lib/skelc_ss.lib; do \
	    test -s $$file || { echo "make lib: no $$file" >&2; exit 1; }; \
	done

views: lib
	mkdir -p lef lib verilog
	@for cell in $(BUILT); do \
	    cp build/lef/$$cell.lef lef/ && cp build/verilog/$$cell.v verilog/; \
	done
	cp build/lib/skelc_tt.lib build/lib/skelc_ss.lib lib/

test:
	$(TCLSH) tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

STUDIED := c2wf_1 c2cv_1

study:
	$(TCLSH) scripts/keeper_sweep.tcl $(STUDIED)
	$(TCLSH) scripts/study_doc.tcl $(STUDIED)

clean:
	rm -rf build
