# ==============================================================================
# Makefile  main job, tests and sign-off of the bidfront stage
# ==============================================================================
PYTHON   ?= python3
SIGNOFF  ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SINE     := build/signoff/bidfront.sim.sine/spec/sine/tt

.PHONY: deps sim check test gds extraction signoff crossings slope tables calibration reset clean

# ------------------------------------------------------------------------------
# Python packages of the benches, the tests and the plot
# ------------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib gdstk

# ------------------------------------------------------------------------------
# Main job: the stage converting the -1 dBFS 4.9 MHz sine at tt
# ------------------------------------------------------------------------------
sim: deps extraction
	@echo "sim: one sine run at tt, 16 to 33 minutes of one core by the machine's speed"
	$(SIGNOFF) sim signoff/bidfront.toml sine --corner tt
	$(PYTHON) -m bidfront.plot $(SINE)/bench.raw build/plots/sine_tt.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
check: deps test extraction signoff

test:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Drawn sampler, built here and never committed
# ------------------------------------------------------------------------------
gds: deps
	$(PYTHON) layout/sampler.py build/gds/sampler.gds

# Magic's extraction with the fingers joined, which every bench simulates.
# The empty merged entry lets signoff extract run before the joined netlist
# that the configuration names exists.
extraction: gds
	$(SIGNOFF) extract -D merged= signoff/bidfront.toml sampler
	$(PYTHON) layout/merge.py build/extracted/sampler.spice build/extracted/sampler_merged.spice

doc/sampler_layout.png: gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
	    -rd gds=build/gds/sampler.gds -rd png=$@ -r layout/capacitor_field.py

signoff:
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Crossings of the specification's ranges, each block's shortest bench
# ------------------------------------------------------------------------------
# Slow and cold is the locked ss_cold corner, fast and hot at low supply moves
# ff_cold to 1.08 V and 85 C, and crossings/bidfront.toml and
# crossings/sampler.toml add ss transistors with bcs passives and ff
# transistors with wcs passives. The overstress bench belongs to the sampler's
# own configuration. Every bench runs its nominal sample and two mismatch
# seeds. All crossings run even when one misses, and the target fails at the
# end if any did.
SHORT := ota settling recovery comparator

crossings:
	@mkdir -p build/crossings; status=0; \
	$(SIGNOFF) sim signoff/bidfront.toml $(SHORT) --corner ss_cold --samples 2 \
	    --out build/crossings/slow_cold > build/crossings/slow_cold.txt 2>&1 || status=1; \
	$(SIGNOFF) sim signoff/bidfront.toml $(SHORT) --corner ff_cold --at vdd=1.08 --at temp=85 \
	    --samples 2 --out build/crossings/fast_hot_low > build/crossings/fast_hot_low.txt 2>&1 || status=1; \
	$(SIGNOFF) sim crossings/bidfront.toml $(SHORT) --corner ss_bcs,ff_wcs --samples 2 \
	    --out build/crossings/passives > build/crossings/passives.txt 2>&1 || status=1; \
	$(SIGNOFF) sim signoff/sampler.toml overstress --corner ss_cold --samples 2 \
	    --out build/crossings/sampler_slow_cold > build/crossings/sampler_slow_cold.txt 2>&1 || status=1; \
	$(SIGNOFF) sim signoff/sampler.toml overstress --corner ff_cold --at vdd=1.08 --at temp=85 \
	    --samples 2 --out build/crossings/sampler_fast_hot_low > build/crossings/sampler_fast_hot_low.txt 2>&1 || status=1; \
	$(SIGNOFF) sim crossings/sampler.toml overstress --corner ss_bcs,ff_wcs --samples 2 \
	    --out build/crossings/sampler_passives > build/crossings/sampler_passives.txt 2>&1 || status=1; \
	cat build/crossings/*.txt; exit $$status

# Residue error of an input slewing at the tone's peak slope in the amplify
# phase, one run at tt
slope: deps extraction
	$(SIGNOFF) sim crossings/bidfront.toml slope --corner tt

# ------------------------------------------------------------------------------
# Calibration engine benches in Icarus
# ------------------------------------------------------------------------------
# Both compile afresh on every run, so a patched engine is never judged by an
# older build. A compile or run error, or a log without its figures, fails.
IVERILOG    ?= iverilog -g2012
VVP         ?= vvp -n
ENGINE      := rtl/calibration_engine.sv
STAGE_MODEL := model/bidfront_model.sv model/backend_model.sv
CALIBRATION := tests/cases/calibration_typical.params

calibration:
	@mkdir -p build
	@$(IVERILOG) -o build/calibration.vvp verify/calibration_tb.sv $(ENGINE) $(STAGE_MODEL)
	@$(VVP) build/calibration.vvp +params=$(CALIBRATION) +noise=0 > build/calibration.log; \
	    status=$$?; cat build/calibration.log; \
	    test $$status -eq 0 && grep -q '^failures = [0-9]' build/calibration.log \
	        && grep -q '^cycles = [0-9]' build/calibration.log

reset:
	@mkdir -p build
	@$(IVERILOG) -o build/reset.vvp verify/reset_tb.sv $(ENGINE)
	@$(VVP) build/reset.vvp > build/reset.log; \
	    status=$$?; cat build/reset.log; \
	    test $$status -eq 0 && grep -q '^unknown_outputs = [0-9]' build/reset.log

# ------------------------------------------------------------------------------
# Sizing tables, slow sweeps kept out of the check
# ------------------------------------------------------------------------------
tables:
	cd sizing && $(PYTHON) gmid.py && $(PYTHON) switch.py && $(PYTHON) latch.py && $(PYTHON) stdcell_delay.py

clean:
	rm -rf build
