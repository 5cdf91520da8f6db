# Instar build and test

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/instar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RXRUN := build/signoff/instar.sim.rx/spec/rx/tt

.PHONY: all sizing size nodesets rx eye-sample powerup unit signoff pending test clean

all: rx

# Sweep the kit into gm/ID tables
sizing:
	$(PYTHON) sizing/sweep.py

# Print every key device's size
size: sizing
	$(PYTHON) sizing/size.py

# Write the receiver's operating-point guesses
nodesets:
	$(PYTHON) scripts/nodesets.py

# Run the receiver at typical and plot it
rx: sizing nodesets
	signoff sim $(CONFIG) rx --corner tt
	$(PYTHON) scripts/plot_rx.py $(RXRUN)/rx_wave.txt doc/rx_tt.png

# Run the eye on the lowest-gain mismatch sample of the psrr bench
eye-sample: nodesets
	$(PYTHON) scripts/eye_sample.py

# Run power-up and brown-out with dout held high; too long for CI
powerup: nodesets
	signoff sim signoff/long/powerup.toml powerup brownout --corner tt,slow,fast -j 2 --out build/powerup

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

test: sizing nodesets unit pending signoff

clean:
	rm -rf build
