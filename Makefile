# ==============================================================================
# Makefile  main job, tests and sign-off of the bidfront stage
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SINE    := build/signoff/bidfront.sim.sine/spec/sine/tt

.PHONY: deps sim check test signoff tables clean

# ------------------------------------------------------------------------------
# Python packages of the benches, the tests and the plot
# ------------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

# ------------------------------------------------------------------------------
# Main job: the stage converting the -1 dBFS 4.9 MHz sine at tt
# ------------------------------------------------------------------------------
sim: deps
	@echo "sim: one sine run at tt, about 15 minutes of one core"
	$(SIGNOFF) sim signoff/bidfront.toml sine --corner tt
	$(PYTHON) -m bidfront.plot $(SINE)/bench.raw build/plots/sine_tt.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
check: deps test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Sizing tables, slow sweeps kept out of the check
# ------------------------------------------------------------------------------
tables:
	cd sizing && $(PYTHON) gmid.py && $(PYTHON) switch.py && $(PYTHON) latch.py && $(PYTHON) stdcell_delay.py

clean:
	rm -rf build
