# HOMAD build, simulation and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
PYTHON ?= python3
CORES := $(shell nproc)

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist drawn rtl layout python demo test unit signoff sndr crossings mismatch datasheet clean

all: netlist drawn rtl layout

# netlist leaf cells
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(dir $@) $<
	@test -s $@

# the netlists that the drawn first integrator is matched against: its own and its leaves' without the
# estimated wire loads, which its extraction replaces
DRAWN := build/drawn/ota.spice build/drawn/dac_unit.spice build/drawn/integrator1.spice

drawn: $(DRAWN)

build/drawn/%.spice: build/netlist/%.spice
	@mkdir -p $(dir $@)
	grep -v cparasitic $< > $@

# its capacitor values come in through the configuration, ahead of it
build/drawn/integrator1.spice: netlist/integrator1.spice
	@mkdir -p $(dir $@)
	grep -v 'cparasitic\|^\.include' $< > $@

# compile the pointer logic for d_cosim
rtl: build/rtl/dwa.vvp

build/rtl/dwa.vvp: rtl/dwa.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# draw the first integrator with Magic
layout: build/gds/integrator1.gds

build/gds/integrator1.gds: layout/integrator1.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && GDS_OUT=$(abspath $@) magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(abspath $<) > integrator1.log
	@test -s $@

# install the Python packages that the measurements and plots import
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# run the modulator at typical and plot its spectrum
demo: all python
	signoff sim signoff/homad.toml modulator_sine --corner tt --at speed=1
	$(PYTHON) -m homad.spectrum build/signoff/homad.sim.modulator_sine/spec/modulator_sine build/demo/spectrum.png 10e6

# unit tests of the measurements
unit: python
	$(PYTHON) -m pytest -q tests

# every bench at every corner, and the drawn first integrator's checks beside them
# The integrator's checks run on one core beside the modulator's, which take every core. They end in under half an
# hour, and the modulator's runs would leave that core idle for the rest of the run.
signoff: all python
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build
	signoff run signoff/integrator1.toml -j 1 > build/integrator1.signoff.log 2>&1 & \
	drawn=$$!; \
	signoff run signoff/homad.toml -j $(CORES); \
	homad=$$?; \
	wait $$drawn; \
	integrator1=$$?; \
	cat build/integrator1.signoff.log; \
	exit $$((homad | integrator1))

test: unit signoff

# the transistor SNDR over its full record at typical, both speeds, run by hand and never in CI
sndr: all python
	signoff sim sndr/homad.toml sndr_tt --corner tt --at speed=0,1 --out $(or $(SNDR_DIR),build/sndr) -j 2

# mismatch samples at typical, run by hand and never in CI (MISMATCH_DIR holds the runs)
mismatch: all python
	signoff sim mismatch/homad.toml thresholds --corner tt --out $(or $(MISMATCH_DIR),build/mismatch)/thresholds -j 4; \
	thresholds=$$?; \
	signoff sim mismatch/homad.toml modulator_dc --corner tt --out $(or $(MISMATCH_DIR),build/mismatch)/modulator_dc -j 4; \
	exit $$((thresholds | $$?))

# each block bench at the crossing corners, run by hand and never in CI (CROSSINGS_DIR holds the runs)
crossings: all python
	$(PYTHON) -m homad.crossings run $(or $(CROSSINGS_DIR),build/crossings) -j 2
	$(PYTHON) -m homad.crossings write $(or $(CROSSINGS_DIR),build/crossings) doc/crossings.md

# the datasheet's plots from a sign-off run's model and modulator_sine runs and the make sndr records
# SIGNOFF_RUN, SNDR_DIR and the model runs named by TYPICAL and WORST say where they are.
SIGNOFF_RUN ?= build/signoff/homad
TYPICAL ?= tt_speed_1_sample_1
WORST ?= ss_hot_speed_1_sample_1

datasheet: python
	$(PYTHON) -m homad.datasheet doc/datasheet --typical $(SIGNOFF_RUN)/spec/model/$(TYPICAL) \
		--worst $(SIGNOFF_RUN)/spec/model/$(WORST) \
		--sndr-record $(or $(SNDR_DIR),build/sndr)/spec/sndr_tt/tt_speed_1.0 \
		--sine-record $(SIGNOFF_RUN)/spec/modulator_sine/tt_speed_1

clean:
	rm -rf build
