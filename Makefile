# seitia

PYTHON ?= python3
CONFIG := signoff/seitia.toml
RUNS := build/signoff
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all deps pulse test inductors sensitivity crossings layout layout-png coupling wiring-fit signoff clean

all: pulse

# Install the Python packages that the scripts and tests import
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Run the pulse bench at tt and plot its response
pulse: deps layout
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) -m seitia.plots pulse $(RUNS)/seitia.sim.pulse/spec/pulse/tt doc/plots/pulse_tt.png "core extracted, make pulse"

test: deps
	$(PYTHON) -m pytest -v tests

# Derive the spirals and write the chain model's report
inductors: deps
	$(PYTHON) -m seitia.inductors --report doc/inductors.md

# Move one factor at a time from tt and report the change in gain and bandwidth
sensitivity: deps layout
	$(PYTHON) -m seitia.sensitivity --report doc/sensitivity.md

# Run each block's shortest bench at the crossings that the locked corners leave out
crossings: deps layout
	$(PYTHON) -m seitia.crossings --report doc/crossings.md

# Draw the core with the kit's PCells into build/gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/seitia_core.py

# Render the drawn core for the README
layout-png: layout
	$(KLAYOUT_PYTHON) layout/render.py build/gds/seitia_core.gds doc/plots/seitia_core_layout.png

# Extract the core and print each signal net's wiring, split into its partners
coupling: layout
	signoff extract -j 1 signoff/seitia_core.toml seitia_core
	$(PYTHON) -m seitia.coupling build/extracted/seitia_core.spice --pair d3m inp

# Draw and extract width variants of the core and fit the wiring per um of device width
wiring-fit: deps
	$(PYTHON) tools/wiring_fit.py --report build/wiring_fit/report.txt

signoff: deps layout
	signoff run $(CONFIG)
	signoff run signoff/seitia_core.toml

clean:
	rm -rf build
