# tonslope build

export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

CELLS := tonslope_bias tonslope_ramp tonslope_node tonslope_steering tonslope_comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all setup netlists cosim layout picture plots channel search flow sequencer sequencer-reset signoff crossings test clean

all: netlists cosim layout

netlists: $(NETLISTS)

# netlist leaf schematics
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

# core layout, drawn in batch by Magic from the kit's device generators.
# The rc file names the IHP kit outright, because the environment's PDK may
# name another kit and keep the default above from applying.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CELLS := tonslope_node tonslope_steering tonslope_comparator

layout: build/layout/tonslope_core.gds build/lvs/tonslope_core.spice

build/layout/tonslope_core.gds: layout/tonslope_core.tcl
	$(MAGIC) layout/tonslope_core.tcl </dev/null
	@test -s $@

# core schematic for LVS: a drawn block carries no estimated wire loads
build/lvs/tonslope_core.spice: $(CORE_CELLS:%=build/xschem/%.spice) spice/tonslope_core.spice
	@mkdir -p build/lvs
	grep -hvw cparasitic $^ > $@

# layout picture for the documents, with a Python that has the klayout module
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

picture: build/layout/tonslope_core.gds
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/tonslope_core.gds doc/tonslope_core.png

# datasheet plots from the last signoff run of tonslope.toml
plots:
	python3 doc/plots.py

# cosimulation library
COSIM_SOURCES := rtl/tonslope_sequencer.sv rtl/tonslope_sequencer_cosim.sv
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

cosim: build/cosim/tonslope_sequencer_cosim.so

# vlnggen names its output after the first argument ending in .v and writes
# to the current directory, so it runs in build/cosim on a .v link to the
# wrapper. It exits with status 0 even when Verilator fails, hence the test.
build/cosim/tonslope_sequencer_cosim.so: $(COSIM_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s $(CURDIR)/rtl/tonslope_sequencer_cosim.sv build/cosim/tonslope_sequencer_cosim.v
	cd build/cosim && ngspice -b $(VLNGGEN) -- -j 2 --top-module tonslope_sequencer_cosim \
		$(CURDIR)/rtl/tonslope_sequencer.sv tonslope_sequencer_cosim.v
	@test -s $@

# The search on transistors decides each step on one pair: a transient run is
# noise-free, so the repeats of a close step would all read the same difference.
build/search/tonslope_sequencer_cosim.so: $(COSIM_SOURCES)
	rm -rf build/search
	mkdir -p build/search
	ln -s $(CURDIR)/rtl/tonslope_sequencer_cosim.sv build/search/tonslope_sequencer_cosim.v
	cd build/search && ngspice -b $(VLNGGEN) -- -j 2 --top-module tonslope_sequencer_cosim -GCLOSE_PAIRS=1 \
		$(CURDIR)/rtl/tonslope_sequencer.sv tonslope_sequencer_cosim.v
	@test -s $@

# whole power-up search on transistors once a corner, outside CI
search: all build/search/tonslope_sequencer_cosim.so
	python3 benches/search_runs.py

# python packages the benches and tests import
setup:
	python3 -m pip install --quiet -r requirements.txt

# channel at typical, codes on the terminal
channel: setup all
	signoff sim signoff/tonslope.toml channel --corner tt

# sequencer from RTL to a routed layout, with its timing at both corners
flow:
	python3 flow/run.py

# sequencer bench around the model, and its reset test, in Icarus
sequencer:
	python3 benches/sequencer.py

sequencer-reset:
	python3 benches/sequencer_reset.py

# whole sign-off run
signoff: all
	signoff run signoff/tonslope.toml

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	python3 benches/crossings.py

# unit and smoke tests
test: setup all
	python3 -m pytest -v tests

clean:
	rm -rf build
