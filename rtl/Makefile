# Control logic and modulator: Icarus tests, co-simulation images, synthesis check
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
BUILD := ../build/rtl

SOURCES := mash111.sv
CONTROL := gray_sampler.sv band_search.sv drift_track.sv ssc_profile.sv lock_detect.sv \
	freq_monitor.sv startup_seq.sv sscg_regs.sv mash111.sv sscg_ctrl.sv

.PHONY: sim cosim reset synth sources clean

sim: $(BUILD)/tb_mash111.vvp
	$(VVP) -n $< | tee $(BUILD)/tb_mash111.log
	@grep -q '^PASS' $(BUILD)/tb_mash111.log

cosim: $(BUILD)/mash_cosim.vvp $(BUILD)/mash_sequence.vvp

# prints unknown_outputs; fails on any unknown output after reset
reset: $(BUILD)/tb_sscg_reset.vvp
	$(VVP) -n $< | tee $(BUILD)/tb_sscg_reset.log
	@grep -q '^PASS' $(BUILD)/tb_sscg_reset.log

synth: | $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth.log -p 'read_slang $(CONTROL) --top sscg_ctrl; synth -top sscg_ctrl; stat'

$(BUILD)/tb_mash111.vvp: tb_mash111.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s tb_mash111 $^

$(BUILD)/mash_cosim.vvp: mash_cosim.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s mash_cosim $^

$(BUILD)/mash_sequence.vvp: mash_sequence.sv mash_cosim.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s mash_sequence $^

$(BUILD)/tb_sscg_reset.vvp: tb_sscg_reset.sv $(CONTROL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s tb_sscg_reset $^

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/tb_mash111.vvp $(BUILD)/tb_mash111.log $(BUILD)/mash_cosim.vvp \
		$(BUILD)/mash_sequence.vvp $(BUILD)/tb_sscg_reset.vvp $(BUILD)/tb_sscg_reset.log \
		$(BUILD)/synth.log

# source list for the cocotb bench
sources:
	@echo $(CONTROL)
