# ortus-wake build

PDK_ROOT ?= /opt/pdk
XSCHEM_FLAGS = -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS = ow_clockgen ow_path_array ow_follower ow_dac ow_comparator
NETLISTS = $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl test pytest signoff wake clean

all: netlist rtl

rtl: build/rtl/ow_trim_cosim.vvp

build/rtl/ow_trim_cosim.vvp: rtl/ow_trim.sv rtl/ow_trim_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build/netlist -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

test: pytest signoff

pytest:
	python3 -m pytest -v tests

signoff: all
	signoff run signoff/ortus_wake.toml

wake: all
	signoff sim signoff/ortus_wake.toml wake --corner tt

clean:
	rm -rf build
