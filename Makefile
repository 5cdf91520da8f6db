# Instar build and test

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/instar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RXRUN := build/signoff/instar.sim.rx/spec/rx/tt
DATASHEET := build/datasheet
# CSV of the model's bit error rate sweep (prf_dbm, corner, ber, bits); none by default
BER ?=

.PHONY: all deps sizing size nodesets layout extract rules layout-plot rx model crossings eye-sample powerup halving reset flow wake-stand-in ber-sweep datasheet unit signoff pending test clean

all: rx

# Install the Python packages that the scripts import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# Sweep the kit into gm/ID tables
sizing: deps
	$(PYTHON) sizing/sweep.py

# Print every key device's size
size: sizing
	$(PYTHON) sizing/size.py

# Extract the drawn core
extract: layout
	signoff extract signoff/core.toml core

# Write the receiver's operating-point guesses on the drawn core
nodesets: extract
	$(PYTHON) scripts/nodesets.py

# Draw the detector core
layout: deps
	$(PYTHON) layout/core.py

# Measure latch-up and wide-line spacing on the core
rules: layout
	$(PYTHON) layout/rules.py build/gds/core.gds

# Redraw the committed layout picture
layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/core.gds doc/core_layout.png

# Run the receiver at typical and plot it
rx: sizing nodesets layout
	signoff sim $(CONFIG) rx --corner tt
	$(PYTHON) scripts/plot_rx.py $(RXRUN)/rx_wave.txt doc/rx_tt.png

# Compile the front-end model
model:
	mkdir -p build/model
	openvaf model/instar_afe.va -o build/model/instar_afe.osdi

# Run each block's shortest bench at the crossings, outside CI
crossings: sizing nodesets layout
	JOBS=$(JOBS) $(PYTHON) scripts/crossings.py

# Run the eye on the lowest-gain mismatch sample of the psrr bench
eye-sample: nodesets
	JOBS=$(JOBS) $(PYTHON) scripts/eye_sample.py

# Run power-up, brown-out and dropout with dout held high; too long for CI
powerup: nodesets
	signoff sim signoff/long/powerup.toml powerup brownout dropout --corner tt,slow,fast -j 4 --out build/powerup

# Run the RF benches' detector step at a halved step and a tighter reltol, and both
# detectors on one carrier; too long for CI
halving: nodesets
	HALVING_JOBS=2 signoff sim signoff/long/halving.toml halving envdet_twin --corner tt,slow,fast -j 3 --out build/halving

# Sweep the bit error rate against input power on the model; too long for CI
ber-sweep: nodesets
	JOBS=$(JOBS) $(PYTHON) scripts/ber_sweep.py

# Run the correlator's reset test in Icarus
reset:
	$(PYTHON) scripts/reset.py

# Run the correlator through the stock OpenROAD flow into build/flow
flow:
	$(PYTHON) flow/run.py

# Check the wake bench's harness on a digital stand-in for the receiver
wake-stand-in:
	mkdir -p build/wake-stand-in
	SIGNOFF_DIR=build/wake-stand-in $(PYTHON) scripts/wake.py --stand-in

# Run the datasheet's benches at every corner on the extracted core and draw its plots
# signoff sim exits 1 on the listed miss slicer_noise, so exit 1 is let through, and the
# plot script fails on any run, curve or sample that is missing. Exit 2 is an error.
datasheet: nodesets
	rm -rf $(DATASHEET)
	signoff sim $(CONFIG) noise psrr preamp offset --corner tt,slow,fast -j 2 --out $(DATASHEET) || test $$? -eq 1
	$(PYTHON) scripts/plot_datasheet.py --runs $(DATASHEET)/spec --out doc $(if $(BER),--ber $(BER))

unit:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration
signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

test: sizing nodesets layout unit rules pending signoff

clean:
	rm -rf build
