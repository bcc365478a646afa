# tonslope build

export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := tonslope_bias tonslope_ramp tonslope_node tonslope_steering tonslope_comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists cosim clean

all: netlists cosim

netlists: $(NETLISTS)

# netlist leaf schematics
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

clean:
	rm -rf build
