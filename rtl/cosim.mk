# Icarus builds of the test-mode logic

COSIM := $(BUILD)/cosim
IVERILOG := iverilog -g2012 -Wall

.PHONY: cosim logic

all: cosim

cosim: $(COSIM)/testmode.vvp

# d_cosim takes the ports of the one top module it finds, so nothing else goes in here
$(COSIM)/testmode.vvp: rtl/testmode.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s testmode -o $@ $<

# testbench on the real-number model, as the sign-off runs it
logic:
	python3 benches/logic.py
