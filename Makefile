# Build and test the reset-opamp sample-and-hold-and-gain stage

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := bias opamp cmfb sampler divider mux clockgen vgref
NETLISTS := $(CELLS:%=build/netlist/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := function step stability startup sfdr noise leak hold muxread

.PHONY: all netlist test unit signoff typical clean FORCE

all: netlist

netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem, and an in-memory undo store when several run at once
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< > build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no subcircuit $*"; exit 1)

# Own tests of the measurement scripts
unit:
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration; prints the open items first
signoff: netlist
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: netlist unit signoff

# Main job: the stage testbenches at the typical corner, then one results table
TABLES := $(TYPICAL:%=build/signoff/stage.sim.%/spec/table.md)

typical: $(TABLES)
	@echo
	@head -n 2 $(firstword $(TABLES))
	@for table in $(TABLES); do tail -n +3 $$table; done

# A missed row makes signoff sim exit non-zero; the table must still be written
build/signoff/stage.sim.%/spec/table.md: $(NETLISTS) FORCE
	@mkdir -p build/signoff
	-signoff sim signoff/stage.toml $* --corner tt --samples 0 > build/signoff/stage.sim.$*.log 2>&1
	@test -s $@ || (cat build/signoff/stage.sim.$*.log; echo "$*: no results table"; exit 1)

FORCE:

clean:
	rm -rf build
