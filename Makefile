# HOMAD build, simulation and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl demo test unit signoff pending clean

all: netlist rtl

# netlist leaf cells
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(dir $@) $<
	@test -s $@

# compile the pointer logic for d_cosim
rtl: build/rtl/dwa.vvp

build/rtl/dwa.vvp: rtl/dwa.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# run the modulator at typical, fast speed, and plot its spectrum
demo: all
	signoff sim signoff/homad.toml modulator_sine --corner tt --at speed=1
	$(PYTHON) -m homad.spectrum build/signoff/homad.sim.modulator_sine/spec/modulator_sine build/demo/spectrum.png

# unit tests of the measurements
unit:
	$(PYTHON) -m pytest -q tests

# every bench at every corner
signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/homad.toml

test: unit signoff

clean:
	rm -rf build
