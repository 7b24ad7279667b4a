# thalobe_uwb_pulser

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/uwb_pulser.toml
CORNER ?= tt
BENCH ?= pulser
JOBS ?= $(shell nproc)

LEAVES := delay_cell tap_gate pa_unit bias phase_detector
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all packages netlists rtl layout extract picture sim bench mismatch crossings flow plots budget model-tables \
	model-calibration model-yield transistor-yield pytest signoff test clean

all: netlists rtl layout extract

# Install the Python packages that the post scripts, tests and plots import
PACKAGES := numpy pytest matplotlib
packages: build/packages.stamp

build/packages.stamp:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	$(PYTHON) -c "import numpy, pytest, matplotlib"
	@touch $@

# Netlist the xschem leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# Draw the PA unit array
layout: build/gds/pa_array.gds

build/gds/pa_array.gds: layout/pa_array.py
	$(KLAYOUT_PYTHON) layout/pa_array.py $@

# Extract the array and merge its fingers for the whole-circuit runs, which are ten times slower finger by finger
extract: build/extracted/pa_array_merged.spice

build/extracted/pa_array_merged.spice: build/gds/pa_array.gds spice/pa_array.spice build/xschem/pa_unit.spice layout/merge_fingers.py
	sed '/^extracted = /d' signoff/pa_array.toml > build/pa_array_magic.toml
	signoff extract build/pa_array_magic.toml pa_array
	$(PYTHON) layout/merge_fingers.py build/extracted/pa_array.spice $@

# Picture of the array for the notes
picture: doc/pa_array_layout.png

doc/pa_array_layout.png: layout/pa_array_png.py build/gds/pa_array.gds
	$(KLAYOUT_PYTHON) layout/pa_array_png.py build/gds/pa_array.gds $@

# Compile cal_sar for d_cosim
rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Run the whole circuit at typical
sim: all packages
	signoff sim $(CONFIG) pulser --corner tt

# Run one bench at one corner
bench: all packages
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the line and ratio benches with 30 mismatch samples
mismatch: all packages
	signoff sim $(CONFIG) line_mismatch ratio --corner tt --samples 30 -j $(JOBS)

# Run each block's shortest bench and the pulser at the crossings of the ranges, outside CI
CROSSINGS := ff_hot_low ss_hot_bcs ff_cold_wcs
crossings: all packages
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in line_mismatch ratio calibration pulser; do \
	    signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/signoff/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	  done & \
	done; wait; grep -h "^[a-z_]* [a-z_]*:" build/crossings/*.log

# Take cal_sar through the stock OpenROAD flow into build/flow
flow:
	$(PYTHON) flow/run.py

# Run the model bench at every corner and keep each corner's delay table and block figures under model/corners
model-tables: all packages
	JOBS=$(JOBS) $(PYTHON) benches/model_records.py tables

# Record the model's trim search at every target with every corner's delay table, outside CI
model-calibration: rtl packages
	JOBS=$(JOBS) $(PYTHON) benches/model_records.py calibration

# Record the model's rejection yield against -35 dBc over mismatch drawn from the line and ratio benches, outside CI
model-yield: all packages
	JOBS=$(JOBS) $(PYTHON) benches/model_records.py yield

# Record the whole generator's rejection over 30 mismatch samples at tt, each at its own calibrated code, and the
# model driven by each sample's measured block errors, outside CI
transistor-yield: all packages
	JOBS=$(JOBS) $(PYTHON) benches/transistor_yield.py

# Redraw the datasheet's plots from the signoff run of uwb_pulser
plots: packages
	$(PYTHON) doc/plots.py build/signoff/uwb_pulser/spec

# Regenerate the error budget document
budget: packages
	$(PYTHON) -m uwb_measure.budget

pytest: packages
	$(PYTHON) -m pytest -q tests

signoff: all packages
	signoff run $(CONFIG) -j $(JOBS)

# CI's test command: sign-off, the project's own tests, and the open items
test: all packages
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
