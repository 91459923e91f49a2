# =====================================================================
# Makefile               Dhavo receiver: simulation, tests, sign-off
# =====================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python
STAMP   := $(VENV)/installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/cosim/dhavo_seq_cosim.vvp

# post scripts call python3 from PATH, so the venv goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim test pytest signoff stimuli cosim crossing clean

all: sim

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ---------------------------------------------------------------------
# Main job: the whole receiver at typical
# ---------------------------------------------------------------------
sim: $(STAMP)
	signoff sim signoff/dhavo.toml rx_eye --corner typ --out build/sim
	cp build/sim/spec/rx_eye/typ/eye.png build/eye_typ.png
	@echo "eye diagram: build/eye_typ.png"

# ---------------------------------------------------------------------
# Logic for co-simulation
# ---------------------------------------------------------------------
cosim: $(COSIM)

$(COSIM): rtl/dhavo_seq.sv tb/dhavo_seq_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s dhavo_seq_cosim rtl/dhavo_seq.sv tb/dhavo_seq_cosim.sv

# ---------------------------------------------------------------------
# Stimuli, committed with their generator
# ---------------------------------------------------------------------
stimuli: $(STAMP)
	$(PYTHON) -m dhavo.stimuli

# ---------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------
test: pytest signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP) $(COSIM)
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------------
# Crossings, outside CI
# ---------------------------------------------------------------------
# Slow transistors against fast passives and HBT, cold, at low supply.
crossing: $(STAMP) $(COSIM)
	for bench in op core_ac core_loop replica_loop rail_loop slicer_dc; do \
	  signoff sim benches/crossing.toml $$bench --corner slow_cold_x --out build/crossing/$$bench; \
	done

clean:
	rm -rf build
