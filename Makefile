# nenquad build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(CELLS))

.PHONY: all setup netlists layout extract pictures test osc trim-reach crossings d1-switch-clock \
  d4-settled-start d10-neighbours flow signoff clean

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

# drawn cells
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := cint miota
LAYOUTS := $(patsubst %,$(BUILD)/layout/%.gds,$(DRAWN))
EXTRACTED := $(patsubst %,$(BUILD)/extracted/%.spice,$(DRAWN))

layout: $(LAYOUTS)

# Magic prints its own DRC count, and a cell with errors must not pass as built
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(BUILD)/layout/$*.log 2>&1
	@grep -q '^$*: Magic DRC errors 0$$' $(BUILD)/layout/$*.log || { grep -A40 'Magic DRC' $(BUILD)/layout/$*.log; rm -f $@; exit 1; }

# pictures of the drawn cells for doc/
pictures: $(LAYOUTS)
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/cint.gds doc/layout_cint.png
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/miota.gds doc/layout_miota.png

# extracted netlists of the drawn cells, which the benches simulate
extract: $(EXTRACTED)

$(EXTRACTED) &: $(LAYOUTS) $(patsubst %,$(BUILD)/netlist/%.spice,$(DRAWN)) signoff/core.toml
	signoff extract signoff/core.toml $(DRAWN)
	@for cell in $(DRAWN); do test -s $(BUILD)/extracted/$$cell.spice || { echo "extraction of $$cell failed"; exit 1; }; done

# measurement code and the test-mode logic
test: setup netlists cosim extract
	python3 -m pytest -q tests

# the oscillator bench once, at typical, with a plot of the three outputs
osc: setup netlists cosim extract
	signoff sim signoff/nenquad.toml osc --corner tt --samples 0 --at temp=27 --at vdd=1.8
	python3 scripts/plot_outputs.py build/signoff/nenquad.sim.osc/spec/osc/tt_temp_27.0_vdd_1.8/whole.txt build/osc_tt.png

# trimmed frequency over every pairing of transistor and passive corners, outside CI
trim-reach: setup netlists
	python3 scripts/trim_reach.py --out $(BUILD)/trim_reach.md

# block benches at the crossings of the specification's ranges, outside CI; rewrites doc/crossings.md
crossings: setup netlists cosim extract
	python3 scripts/crossings.py --out doc/crossings.md

# review runs on the whole circuit and the core, outside CI, into build/review/
d1-switch-clock d4-settled-start d10-neighbours: setup netlists cosim extract
	python3 scripts/review_runs.py $@ --out $(BUILD)/review/$@.md

# OpenROAD flow of the test-mode logic, into build/flow/
flow:
	bash flow/run.sh

# the whole sign-off, as CI runs it
signoff: netlists cosim extract
	signoff run signoff/nenquad.toml

clean:
	rm -rf $(BUILD)

-include rtl/cosim.mk
