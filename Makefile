# Build and test the reset-opamp sample-and-hold-and-gain stage

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := bias opamp cmfb sampler divider mux clockgen
NETLISTS := $(CELLS:%=build/netlist/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := function step stability startup sfdr leak hold muxread

.PHONY: all netlist test unit signoff typical clean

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

# Main job: the stage testbenches at the typical corner, then the results table
typical: netlist
	@for bench in $(TYPICAL); do signoff sim signoff/stage.toml $$bench --corner tt || exit 1; done
	@cat build/signoff/stage.sim.*/spec/table.md 2>/dev/null || true

clean:
	rm -rf build
