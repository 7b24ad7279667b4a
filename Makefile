# thalobe_uwb_pulser

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/uwb_pulser.toml
CORNER ?= tt

LEAVES := delay_cell tap_gate pa_unit bias phase_detector
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl sim test signoff clean

all: netlists rtl

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

clean:
	rm -rf build
