# Modulator: Icarus testbench and the co-simulation image for ngspice
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := ../build/rtl

SOURCES := mash111.sv

.PHONY: sim cosim clean

sim: $(BUILD)/tb_mash111.vvp
	$(VVP) -n $< | tee $(BUILD)/tb_mash111.log
	@grep -q '^PASS' $(BUILD)/tb_mash111.log

cosim: $(BUILD)/mash_cosim.vvp $(BUILD)/mash_sequence.vvp

$(BUILD)/tb_mash111.vvp: tb_mash111.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s tb_mash111 $^

$(BUILD)/mash_cosim.vvp: mash_cosim.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s mash_cosim $^

$(BUILD)/mash_sequence.vvp: mash_sequence.sv mash_cosim.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s mash_sequence $^

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/tb_mash111.vvp $(BUILD)/tb_mash111.log $(BUILD)/mash_cosim.vvp $(BUILD)/mash_sequence.vvp
