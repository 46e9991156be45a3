# Timvra build: netlists of the xschem leaf cells, the sequencer for d_cosim, tests and sign-off.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
# a failed run must not be hidden by the tee after it
SHELL := bash
.SHELLFLAGS := -o pipefail -c
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

# xschem fails without a .xschem folder in HOME, and runs in the same second can cut a netlist short
XSCHEM := HOME=$(abspath $(BUILD))/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath xschem)'

.PHONY: all netlists rtl layout flow converter test signoff datasheet runs drivers-corners input-cm crossing clean

all: netlists rtl layout

netlists: $(NETLISTS)

$(BUILD)/home/.xschem:
	mkdir -p $@

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | $(BUILD)/home/.xschem
	mkdir -p $(BUILD)/xschem
	cd xschem && $(XSCHEM) -o $(abspath $(BUILD))/xschem -N $*.spice $*.sch
	grep -q '^\.subckt $* ' $@

# OTA layout from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/ota.gds

# Magic exits 0 after a script error, so a stale GDS is removed first and a fresh one required
$(BUILD)/layout/ota.gds: layout/ota.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null > $(BUILD)/layout/ota.log 2>&1
	test -s $@ || (tail -20 $(BUILD)/layout/ota.log; exit 1)

rtl: $(BUILD)/rtl/timvra_sequencer.vvp

# d_cosim loads the compiled sequencer
$(BUILD)/rtl/timvra_sequencer.vvp: rtl/timvra_sequencer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s timvra_sequencer -o $@ $<

# Sequencer through the stock OpenROAD flow in build/flow, which also renews the wrapper's output delay
flow:
	flow/run.sh --update

# The whole converter at typical in fast mode, with its five codes
converter: all
	signoff sim signoff/timvra.toml converter --corner tt --samples 0

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/timvra.toml

# Datasheet plots from short bench runs at tt, and the OTA schematic's picture. The power plot adds the
# converter's rows where a signoff run of signoff/timvra.toml has left them in build/signoff/timvra.
datasheet: all
	python3 xschem/ota_png.py
	$${PYTHON_EXE:-python3} layout/ota_png.py
	PYTHONPATH=. python3 doc/plots.py

# Runs outside CI, each kept in build/runs/ and recorded in doc/design_review.rst
runs: drivers-corners input-cm crossing

# switch-driver timing against the phase generator at the extremes (no overlap, no glitch)
drivers-corners: all
	mkdir -p $(BUILD)/runs
	signoff sim signoff/timvra.toml drivers_timing --corner tt,ss_cold,ff_cold | tee $(BUILD)/runs/drivers_corners.log

# OTA benches at ss_cold with the input common mode 50 mV off 0.9 V
input-cm: all
	mkdir -p $(BUILD)/runs
	signoff sim signoff/timvra.toml ota_gain ota_loop tail_boost --corner ss_cold --at vicm=0.85,0.95 | tee $(BUILD)/runs/input_cm.log

# Every block's shortest bench at every corner of signoff/crossing.toml, two runs at a time
crossing: all
	mkdir -p $(BUILD)/runs
	signoff sim -j 2 signoff/crossing.toml ota_gain ota_loop tgate threshold_ladder bias_mirror bootstrap_switch \
		comparator drivers_timing mdac_settle mdac_steps | tee $(BUILD)/runs/crossing.log

clean:
	rm -rf $(BUILD)
