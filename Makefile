# Build and test the reset-opamp sample-and-hold-and-gain stage

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := bias opamp cmfb sampler divider mux clockgen
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test unit signoff typical clean

all: netlist

netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem, and an in-memory undo store when several run at once
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< > build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no subcircuit $*"; exit 1)

clean:
	rm -rf build
