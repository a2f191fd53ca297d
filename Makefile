# seitia

PYTHON ?= python3
CONFIG := signoff/seitia.toml
RUNS := build/signoff

.PHONY: all deps pulse test inductors sensitivity crossings signoff clean

all: pulse

# Install the Python packages that the scripts and tests import
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Run the pulse bench at tt and plot its response
pulse: deps
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) -m seitia.plots pulse $(RUNS)/seitia.sim.pulse/spec/pulse/tt doc/plots/pulse_tt.png

test: deps
	$(PYTHON) -m pytest -v tests

# Derive the spirals and write the chain model's report
inductors: deps
	$(PYTHON) -m seitia.inductors --report doc/inductors.md

# Move one factor at a time from tt and report the change in gain and bandwidth
sensitivity: deps
	$(PYTHON) -m seitia.sensitivity --report doc/sensitivity.md

# Run each block's shortest bench at the crossings that the locked corners leave out
crossings: deps
	$(PYTHON) -m seitia.crossings --report doc/crossings.md

signoff: deps
	signoff run $(CONFIG)

clean:
	rm -rf build
