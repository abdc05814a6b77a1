# ortus-wake build

PDK_ROOT ?= /opt/pdk
SHELL = /bin/bash
XSCHEM_FLAGS = -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS = ow_clockgen ow_path_array ow_follower ow_dac ow_comparator
NETLISTS = $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl test pytest signoff wake crossings steps clean

all: netlist rtl layout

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
	signoff run signoff/ow_path_array.toml

# One wake record at tt, without mismatch
wake: all
	signoff sim signoff/ortus_wake.toml wake --corner tt --samples 0

# Block benches at the crossing corners, outside CI
CROSSING_BENCHES = clockgen path dac comparator follower_pm
CROSSING_CORNERS = ss_cold_high,ff_hot_low,ss_cold_passives_low,ff_hot_passives_high
JOBS ?= 2

crossings: all
	set -o pipefail; signoff sim crossings/ow_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings | tee build/crossings.txt

# Clock generator counting at coarse integration steps, outside CI
steps: all
	set -o pipefail; signoff sim stress/ow_steps.toml clockgen_steps --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/steps | tee build/steps.txt

clean:
	rm -rf build

# layout begin
# The generator writes the path schematics, the array's symbols and its Magic script
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
PATH_ARRAY_SOURCES = xschem/ow_path.sch xschem/ow_path.sym xschem/ow_path_array.sch \
	xschem/ow_path_array.sym layout/ow_path_array.tcl

.PHONY: layout layout-png

layout: build/layout/ow_path_array.gds

$(PATH_ARRAY_SOURCES) &: scripts/gen_path_array.py
	python3 scripts/gen_path_array.py

build/layout/ow_path_array.gds: layout/ow_path_array.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ow_path_array.tcl
	@test -s $@

layout-png: doc/ow_path_array_layout.png

doc/ow_path_array_layout.png: build/layout/ow_path_array.gds layout/ow_path_array_png.py
	$(PYTHON_EXE) layout/ow_path_array_png.py $< $@
# layout end
