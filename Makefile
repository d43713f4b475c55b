# nenquad build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(CELLS))

.PHONY: all setup netlists test osc trim-reach signoff clean

all: netlists

# Python packages the benches and tests import
setup:
	python3 -m pip install --quiet -r requirements.txt


netlists: $(NETLISTS)

# xschem wants its user folder, and parallel runs must not share undo files
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< >/dev/null
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "netlist of $* failed"; rm -f $@; exit 1; }

# measurement code and the test-mode logic
test: setup netlists cosim
	python3 -m pytest -q tests

# the oscillator bench once, at typical, with a plot of the three outputs
osc: setup netlists cosim
	signoff sim signoff/nenquad.toml osc --corner tt --samples 0 --at temp=27 --at vdd=1.8
	python3 scripts/plot_outputs.py build/signoff/nenquad.sim.osc/spec/osc/tt/whole.txt build/osc_tt.png

# trimmed frequency over every pairing of transistor and passive corners, outside CI
trim-reach: setup netlists
	python3 scripts/trim_reach.py --out $(BUILD)/trim_reach.md

# the whole sign-off, as CI runs it
signoff: netlists cosim
	signoff run signoff/nenquad.toml

clean:
	rm -rf $(BUILD)

-include rtl/cosim.mk
