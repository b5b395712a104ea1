# sas-txclock: build, test and run the benches
CORNER ?= tt
RIPPLE ?= 10m
FM ?= 10e6
CONFIG := signoff/sscg.toml
export PDK := ihp-sg13g2

.PHONY: build test loop ring-psr ring-bands model-fit temp-ramp bist budget logic check-corner clean

build:
	$(MAKE) -C rtl cosim synth

test: build
	python3 -m pytest -q tests
	$(MAKE) -C rtl sim reset

check-corner:
	@python3 -m sscg.corners $(CORNER)

# Whole transistor loop: lock, static phase error, power
loop: check-corner build
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Ring supply rejection: sinusoid of RIPPLE volts at FM hertz on vcc
ring-psr: check-corner
	RIPPLE=$(RIPPLE) FM=$(FM) signoff sim $(CONFIG) ring_psr --corner $(CORNER)

ring-bands: check-corner
	signoff sim $(CONFIG) ring_bands --corner $(CORNER)

# Phase-domain model: fit to the block benches at CORNER and print the parameters
model-fit: check-corner
	signoff sim $(CONFIG) model_fit --corner $(CORNER)

# Model with the logic: 165 C up and down in 200 us each, spread on, lock losses counted
temp-ramp: check-corner
	signoff sim $(CONFIG) temp_ramp --corner $(CORNER)

# Model with the logic: the monitor against the model's true mean and depth, PHASES prescaler phases
PHASES ?= 8
bist: check-corner
	PHASES=$(PHASES) signoff sim $(CONFIG) bist --corner $(CORNER)

# Random-jitter estimate (model) at the worst corner, and the phase-noise plot from it
BUDGET_CORNER ?= slow
budget:
	@python3 -m sscg.corners $(BUDGET_CORNER)
	signoff sim $(CONFIG) budget --corner $(BUDGET_CORNER) --out build/budget
	python3 doc/plot_phase_noise.py build/budget/spec/budget/$(BUDGET_CORNER)/budget/phase_noise.csv doc/phase_noise.png

# Control logic: Icarus reset test and the cocotb cases around the model
logic:
	python3 benches/logic.py

clean:
	$(MAKE) -C rtl clean
	rm -rf build
