# ----------------------------------------------------------------------
# Makefile    skelc: build, test and sign off the C-element library
# ----------------------------------------------------------------------
# make lib      draw every built cell in Magic, write its LEF, extract it
# make lef      copy the built LEF over the committed one (after review
#               of the diff; [[rebuilt]] compares the two)
# make test     the project's own tests
# make signoff  the whole sign-off run; its last line is the verdict
# make study    keeper sweep of the central cells into doc/study.rst

MAGIC    ?= magic
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
CONFIG   := signoff/skelc.toml
BUILT    := c2wf_1 c2cv_1

.PHONY: lib lef test signoff study clean

lib:
	$(MAGIC) -dnull -noconsole -rcfile skelc/magicrc scripts/lib.tcl </dev/null
	@for cell in $(BUILT); do \
	    test -s build/mag/$$cell.mag || { echo "make lib: no build/mag/$$cell.mag" >&2; exit 1; }; \
	    test -s build/lef/$$cell.lef || { echo "make lib: no build/lef/$$cell.lef" >&2; exit 1; }; \
	done
	$(SIGNOFF) extract $(CONFIG) $(BUILT)

lef: lib
	@for cell in $(BUILT); do cp build/lef/$$cell.lef lef/$$cell.lef; done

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
