# seitia

PYTHON ?= python3
CONFIG := signoff/seitia.toml
RUNS := build/signoff
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MODEL_RUNS := $(RUNS)/seitia.sim.model/spec/model
STAMP := $(RUNS)/seitia.commit
COMMIT = $(shell git rev-parse --short HEAD)
TREE = $(shell test -z "$$(git status --porcelain --untracked-files=no)" && echo clean || echo changed)

.PHONY: all deps pulse test inductors sensitivity crossings layout layout-png coupling wiring-fit signoff \
	model pulse-train aggressor replica plots datasheet clean mismatch-split low-gain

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

# Run the ac bench over mismatch with one group of devices mismatched at a time
mismatch-split: deps
	$(PYTHON) -m seitia.mismatch_split --corner ff_hot_1v08 --report doc/mismatch-split.md \
		--label "on $(COMMIT) ($(TREE))"

# Evaluate the plan's low-gain split on a copy, ideal and with transmission gates, in both modes
low-gain: deps layout
	$(PYTHON) tools/low_gain.py -j 6 --samples 20 --report doc/low-gain.md --label "on $(COMMIT) ($(TREE))"

# Move one factor at a time from tt and report the change in gain and bandwidth
sensitivity: deps layout
	$(PYTHON) -m seitia.sensitivity --report doc/sensitivity.md

# Run every bench that prints a row at the crossings that the locked corners leave out
crossings: deps layout
	$(PYTHON) -m seitia.crossings --report doc/crossings.md --jobs 3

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

# Sign off both configurations, stamping the commit that the run was made on
signoff: deps layout
	mkdir -p $(RUNS)
	echo "$(COMMIT) $(TREE)" > $(STAMP)
	signoff run $(CONFIG)
	signoff run signoff/seitia_core.toml

# Fit the model at every corner
model: deps layout
	signoff sim $(CONFIG) model

# Run the long records on the model fitted at every corner
pulse-train: model
	$(PYTHON) -m seitia.records pulse-train --runs $(MODEL_RUNS) --out-md doc/pulse-train.md \
		--out-png doc/plots/pulse_train.png --label "model fitted by signoff sim model on $(COMMIT) ($(TREE))"

aggressor: model
	$(PYTHON) -m seitia.records aggressor --runs $(MODEL_RUNS) --out-md doc/aggressor.md \
		--out-png doc/plots/aggressor.png --label "model fitted by signoff sim model on $(COMMIT) ($(TREE))"

# Measure the replica chain's share of current and noise on the schematic at tt
replica: deps
	$(PYTHON) -m seitia.replica --corner tt --folder build/replica --out build/replica/replica.json

# Draw the datasheet's plots from the last make signoff
plots: deps
	test -f $(STAMP)
	$(PYTHON) -m seitia.plots ac-corners $(RUNS)/seitia/spec doc/plots/ac_corners.png "core extracted, signoff run on $$(cut -d' ' -f1 $(STAMP))"
	$(PYTHON) -m seitia.plots noise-corners $(RUNS)/seitia/spec doc/plots/noise_corners.png "core extracted, signoff run on $$(cut -d' ' -f1 $(STAMP))"
	$(PYTHON) -m seitia.plots supply-samples $(RUNS)/seitia/spec doc/plots/supply_samples.png "core extracted, signoff run on $$(cut -d' ' -f1 $(STAMP))"
	$(PYTHON) -m seitia.plots model-fit $(RUNS)/seitia/spec doc/plots/model_fit.png "core extracted, signoff run on $$(cut -d' ' -f1 $(STAMP))"
	$(PYTHON) -m seitia.plots pulse $(RUNS)/seitia/spec/pulse/tt doc/plots/pulse_tt.png "core extracted, signoff run on $$(cut -d' ' -f1 $(STAMP))"
	$(PYTHON) -m seitia.plots pulse $(RUNS)/seitia/spec/pulse/ff_cold doc/plots/pulse_ff_cold.png "core extracted, signoff run on $$(cut -d' ' -f1 $(STAMP))"

# Write doc/datasheet.md from the last make signoff
datasheet: replica plots
	$(PYTHON) -m seitia.datasheet --out doc/datasheet.md

clean:
	rm -rf build
