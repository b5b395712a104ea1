# sas-txclock: build, test and run the benches
CORNER ?= tt
RIPPLE ?= 10m
FM ?= 10e6
CONFIG := signoff/sscg.toml
export PDK := ihp-sg13g2

.PHONY: build test layout loop ring-psr ring-bands model-fit temp-ramp bist budget logic check-corner clean

build:
	$(MAKE) -C rtl cosim synth

test: build
	python3 -m pytest -q tests
	$(MAKE) -C rtl sim reset

# Ring layout: draw it, then the kit's DRC and LVS decks on it
KIT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
RING_GDS := $(CURDIR)/build/layout/ring.gds
layout:
	@test -n "$(PYTHON_EXE)" -a -n "$(PDK_ROOT)" || { echo "make layout: PYTHON_EXE and PDK_ROOT must be set"; exit 1; }
	$(PYTHON_EXE) layout/ring.py --png doc/ring_layout.png
	rm -rf build/layout/drc build/layout/lvs
	-$(PYTHON_EXE) $(KIT_TECH)/drc/run_drc.py --path=$(RING_GDS) --topcell=ring --run_dir=$(CURDIR)/build/layout/drc --no_density --mp=1 > build/layout/drc.log 2>&1
	-$(PYTHON_EXE) $(KIT_TECH)/lvs/run_lvs.py --layout=$(RING_GDS) --netlist=$(CURDIR)/spice/ring.sp --topcell=ring --run_dir=$(CURDIR)/build/layout/lvs > build/layout/lvs.log 2>&1; \
	  echo "kit LVS exit status $$? (build/layout/lvs.log):"; grep -i "outcome" build/layout/lvs.log | tail -1
	$(PYTHON_EXE) layout/markers.py build/layout/drc/*.lyrdb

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
