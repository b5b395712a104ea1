# sas-txclock: build, test and run the benches
CORNER ?= tt
RIPPLE ?= 10m
FM ?= 10e6
CONFIG := signoff/sscg.toml
export PDK := ihp-sg13g2

.PHONY: build test layout layout-gds loop ring-psr ring-bands model-fit temp-ramp bist budget logic datasheet \
	check-corner check-kit check-python check-ripple check-phases clean

build:
	$(MAKE) -C rtl cosim synth

test: build
	python3 -m pytest -q tests
	$(MAKE) -C rtl sim reset

# Ring layout. layout-gds draws build/layout/ring.gds alone (CI and the layout
# fault need no more); layout also writes the picture, runs the kit's KLayout DRC
# and LVS decks (LVS against the CDL that layout/cdl.py writes, as the deck reads
# only element lines as devices), signoff's extraction with the bias lines'
# coupling to vcc, and ring_bands at CORNER on the extracted ring and on the
# schematic, side by side.
KIT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
RING_GDS := $(CURDIR)/build/layout/ring.gds
LAYOUT_PYTHON := $(PYTHON_EXE)
layout-gds: check-kit check-python
	$(LAYOUT_PYTHON) layout/ring.py

# Every bench that holds the ring simulates its extraction, so the benches' targets
# draw the GDS first when it is missing or older than its script or schematic.
$(RING_GDS): layout/ring.py spice/ring.sp
	@python3 -m sscg.arguments python
	$(LAYOUT_PYTHON) layout/ring.py

layout: check-corner check-kit check-python
	$(LAYOUT_PYTHON) layout/ring.py --png doc/ring_layout.png
	rm -rf build/layout/drc build/layout/lvs
	-$(LAYOUT_PYTHON) $(KIT_TECH)/drc/run_drc.py --path=$(RING_GDS) --topcell=ring --run_dir=$(CURDIR)/build/layout/drc --no_density --mp=1 > build/layout/drc.log 2>&1
	$(LAYOUT_PYTHON) layout/markers.py build/layout/drc/*.lyrdb
	python3 layout/cdl.py spice/ring.sp build/layout/ring.cdl
	-$(LAYOUT_PYTHON) $(KIT_TECH)/lvs/run_lvs.py --layout=$(RING_GDS) --netlist=$(CURDIR)/build/layout/ring.cdl --topcell=ring --run_dir=$(CURDIR)/build/layout/lvs > build/layout/lvs.log 2>&1
	@echo "kit LVS (build/layout/lvs.log):"; grep -h "Outcome" build/layout/lvs.log | tail -1
	@grep -q "Comparison mode: PASS" build/layout/lvs.log || { echo "make layout: the kit's LVS deck finds no match"; exit 1; }
	signoff extract signoff/ring.toml ring
	python3 layout/coupling.py build/extracted/ring.spice
	signoff sim signoff/ring.toml ring_bands --corner $(CORNER) --out build/layout/extracted > build/layout/bands_extracted.log 2>&1
	signoff sim signoff/ring.toml ring_bands --corner $(CORNER) --schematic --out build/layout/schematic > build/layout/bands_schematic.log 2>&1
	python3 layout/compare_bands.py $(CORNER) build/layout/schematic/spec/ring_bands/$(CORNER)/command.log build/layout/extracted/spec/ring_bands/$(CORNER)/command.log

# Argument and environment checks, ahead of any simulation
check-corner:
	@python3 -m sscg.corners '$(CORNER)'

check-kit:
	@python3 -m sscg.arguments kit

check-python:
	@python3 -m sscg.arguments python

check-ripple:
	@python3 -m sscg.arguments ripple '$(RIPPLE)'
	@python3 -m sscg.arguments frequency '$(FM)'

check-phases:
	@python3 -m sscg.arguments count PHASES '$(PHASES)'

# Whole transistor loop: lock, static phase error, power
loop: check-corner check-kit $(RING_GDS) build
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Ring supply rejection: sinusoid of RIPPLE volts at FM hertz on vcc
ring-psr: check-corner check-ripple check-kit $(RING_GDS)
	PSR_DETAIL=1 RIPPLE=$(RIPPLE) FM=$(FM) signoff sim $(CONFIG) ring_psr --corner $(CORNER)

ring-bands: check-corner check-kit $(RING_GDS)
	signoff sim $(CONFIG) ring_bands --corner $(CORNER)

# Phase-domain model: fit to the block benches at CORNER and print the parameters
model-fit: check-corner check-kit $(RING_GDS)
	signoff sim $(CONFIG) model_fit --corner $(CORNER)

# Model with the logic: 165 C up and down in 200 us each, spread on, lock losses counted
temp-ramp: check-corner check-kit $(RING_GDS)
	signoff sim $(CONFIG) temp_ramp --corner $(CORNER)

# Model with the logic: the monitor against the model's true mean and depth, PHASES prescaler phases
PHASES ?= 8
bist: check-corner check-phases check-kit $(RING_GDS)
	PHASES=$(PHASES) signoff sim $(CONFIG) bist --corner $(CORNER)

# Random-jitter estimate (model) at the worst corner, and the phase-noise plot from it.
# CORNER on the command line takes the place of BUDGET_CORNER.
BUDGET_CORNER ?= slow
budget: CORNER = $(BUDGET_CORNER)
budget: check-corner check-kit $(RING_GDS)
	signoff sim $(CONFIG) budget --corner $(CORNER) --out build/budget
	python3 doc/plot_phase_noise.py build/budget/spec/budget/$(CORNER)/budget/phase_noise.csv doc/phase_noise.png

# Datasheet from the last sign-off of every configuration by .ci/run, with the
# tuning curves and the phase noise drawn again from that run
datasheet:
	python3 doc/make_datasheet.py --replot

# Control logic: Icarus reset test and the cocotb cases around the model
logic:
	python3 benches/logic.py

clean:
	$(MAKE) -C rtl clean
	rm -rf build
