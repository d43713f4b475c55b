# nenquad build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(CELLS))

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# xschem wants its user folder, and parallel runs must not share undo files
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< >/dev/null
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "netlist of $* failed"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

-include rtl/cosim.mk
