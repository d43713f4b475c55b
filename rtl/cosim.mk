# Icarus builds of the test-mode logic

COSIM := $(BUILD)/cosim
IVERILOG := iverilog -g2012 -Wall

.PHONY: cosim testmode-tb

all: cosim

cosim: $(COSIM)/testmode.vvp

# d_cosim takes the ports of the one top module it finds, so nothing else goes in here
$(COSIM)/testmode.vvp: rtl/testmode.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s testmode -o $@ $<

$(BUILD)/logic/testmode_tb.vvp: rtl/testmode.sv rtl/testmode_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s testmode_tb -o $@ $^

testmode-tb: $(BUILD)/logic/testmode_tb.vvp
	vvp -n $<
