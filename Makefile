# sas-txclock: build, test and run the benches
CORNER ?= tt
RIPPLE ?= 10m
FM ?= 10e6
CONFIG := signoff/sscg.toml
export PDK := ihp-sg13g2

.PHONY: build test loop ring-psr ring-bands check-corner clean

build:
	$(MAKE) -C rtl cosim

test: build
	python3 -m pytest -q tests
	$(MAKE) -C rtl sim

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

clean:
	$(MAKE) -C rtl clean
	rm -rf build
