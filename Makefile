# Build and test the reset-opamp sample-and-hold-and-gain stage

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS := bias opamp cmfb sampler divider mux clockgen vgref
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/sequencer.spice build/logic/sequencer_cosim.vvp

STANDARD_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
SLOW_LIBERTY := $(STANDARD_CELLS)/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := function step stability startup sfdr noise leak hold muxread model logic flow

.PHONY: all netlist layout layout-png logic flow plots datasheet test unit signoff typical clean FORCE

all: netlist

netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem, and an in-memory undo store when several run at once
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< > build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no subcircuit $*"; exit 1)

# Sequencer gate netlist on the standard cells, mapped at the slow Liberty view, as a SPICE
# subcircuit for the stage testbenches
build/logic/sequencer.json build/logic/sequencer.v &: rtl/sequencer.sv rtl/synth.py
	@mkdir -p $(@D)
	$(PYTHON) rtl/synth.py --liberty $(SLOW_LIBERTY) --log build/logic/synth.log \
	  build/logic/sequencer.json build/logic/sequencer.v

# The same gate netlist on the kit's Verilog models, for co-simulation with ngspice
build/logic/sequencer_cosim.vvp: build/logic/sequencer.v benches/cosim/timescale.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s sequencer -o $@ \
	  benches/cosim/timescale.v build/logic/sequencer.v \
	  $(STANDARD_CELLS)/verilog/primitives.v $(STANDARD_CELLS)/verilog/sky130_fd_sc_hd.v

build/netlist/sequencer.spice: build/logic/sequencer.json rtl/spice.py
	@mkdir -p $(@D)
	$(PYTHON) rtl/spice.py $< $(STANDARD_CELLS)/spice/sky130_fd_sc_hd.spice $@ --top sequencer

# Sequencer bench and reset tests in Icarus, and its stock OpenROAD flow into build/flow
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

# Layout of the core, drawn by Magic in layout/. The script exits 1 on a Tcl error or on
# any error in Magic's full DRC, but a file that does not parse exits 0, so core.mag must
# be there afterwards.
layout: layout/core.mag

layout/core.mag: layout/core.tcl
	@mkdir -p build/layout
	rm -f layout/*.mag
	cd layout && magic -dnull -noconsole -rcfile $(MAGICRC) core.tcl > ../build/layout/core.log 2>&1 \
	  || (cat ../build/layout/core.log; rm -f core.mag; exit 1)
	@test -s $@ || (cat build/layout/core.log; echo "$@ was not written"; exit 1)
	@grep '^core: ' build/layout/core.log

# Picture of the core for the documents, from the GDS that Magic writes
layout-png: doc/layout/core.png

doc/layout/core.png: layout/core.mag layout/picture.py
	@test -n "$(PYTHON_EXE)" || (echo "PYTHON_EXE must name a Python with the klayout module"; exit 1)
	@mkdir -p build/layout $(@D)
	rm -f build/layout/core.gds
	cd layout && echo 'gds write ../build/layout/core.gds; quit -noprompt' \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) core > ../build/layout/gds.log 2>&1
	@test -s build/layout/core.gds || (cat build/layout/gds.log; echo "no GDS written"; exit 1)
	$(PYTHON_EXE) layout/picture.py build/layout/core.gds $@

# Datasheet plots from the testbenches of a sign-off run. RUN may name several folders, for
# example the build/signoff/stage.sim.BENCH folders that signoff sim leaves.
RUN ?= build/signoff/stage
RUN_NAME ?= signoff run signoff/stage.toml

plots:
	$(PYTHON) doc/plots.py $(RUN) --out doc/plots

datasheet: plots
	$(PYTHON) doc/results.py $(RUN)/spec/values.csv doc/results.rst --run "$(RUN_NAME)"

# Own tests of the measurement scripts
unit:
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration; prints the open items first. The configurations run at
# once, because the stage's last testbench (the production test) runs alone for about ten
# minutes, and each log is printed when all have finished.
signoff: netlist
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/signoff
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.status) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/signoff/$$name.log; \
	  test "$$(cat build/signoff/$$name.status)" = 0 || status=1; \
	done; exit $$status

test: netlist layout unit signoff

# Main job: the stage testbenches at the typical corner, then one results table
TABLES := $(TYPICAL:%=build/signoff/stage.sim.%/spec/table.md)

typical: $(TABLES)
	@echo
	@head -n 2 $(firstword $(TABLES))
	@for table in $(TABLES); do tail -n +3 $$table; done

# A missed row makes signoff sim exit non-zero; the table must still be written
build/signoff/stage.sim.%/spec/table.md: $(NETLISTS) layout/core.mag FORCE
	@mkdir -p build/signoff
	-signoff sim signoff/stage.toml $* --corner tt --samples 0 > build/signoff/stage.sim.$*.log 2>&1
	@test -s $@ || (cat build/signoff/stage.sim.$*.log; echo "$*: no results table"; exit 1)

FORCE:

clean:
	rm -rf build
