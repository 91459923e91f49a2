# =====================================================================
# Makefile               Dhavo receiver: simulation, tests, sign-off
# =====================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python
STAMP   := $(VENV)/installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/cosim/dhavo_seq_cosim.vvp
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/dhavo_*.tcl))
BLOCKS  := dhavo_bias dhavo_front dhavo_slicer dhavo_driver dhavo_lvlshift
MERGED  := $(patsubst %,build/merged/%.spice,$(BLOCKS) dhavo_rx)
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# post scripts call python3 from PATH, so the venv goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim test pytest signoff stimuli cosim layout merged plots crossing burst wake-count iref-range model-records noise sleep-records clean

all: sim

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ---------------------------------------------------------------------
# Main job: the whole receiver at typical
# ---------------------------------------------------------------------
sim: $(STAMP) $(LAYOUTS) $(MERGED)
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
# Drawn cells
# ---------------------------------------------------------------------
# Magic exits 0 even when a script fails, so the GDS is removed first
# and must exist afterwards. resmark.py then adds the resistor marks
# that Magic leaves out.
layout: $(LAYOUTS)

build/layout/dhavo_rx.gds: $(filter-out build/layout/dhavo_rx.gds,$(LAYOUTS))

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/resmark.py
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/resmark.py $@ >> build/layout/$*.log

# the slicer reads the pair's GDS
build/layout/dhavo_slicer.gds: build/layout/dhavo_slicer_pair.gds

# The netlists that the sign-off simulates: Magic's extraction with
# the parallel fingers of each MOS merged and couplings under 0.5 fF
# moved to ground, every net's total kept. signoff checks each against
# its schematic.
merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds spice/%.spice dhavo/fingers.py
	mkdir -p $(@D)
	signoff extract $(EXTRACT_VARS) --out build/extract/$* --to build/extract signoff/$*.toml $*
	python3 -m dhavo.fingers --lump 0.5f build/extract/$*.spice $@

# the top's configuration names this very file, so it is left out here
build/merged/dhavo_rx.spice: EXTRACT_VARS := -D netlist=

build/merged/dhavo_front.spice: spice/dhavo_core.spice spice/dhavo_replica.spice
build/merged/dhavo_slicer.spice: spice/dhavo_slicer_pair.spice
build/merged/dhavo_rx.spice: $(patsubst %,spice/%.spice,$(BLOCKS) dhavo_core dhavo_replica dhavo_slicer_pair)

# Datasheet plots, kept in doc/: the layouts, and the eyes,
# transimpedance and wake-up of a finished sign-off run (RUN).
RUN ?= build/signoff/dhavo

plots: $(STAMP) $(LAYOUTS)
	for gds in $(LAYOUTS); do \
	  $(PYTHON_EXE) layout/png.py $$gds doc/$$(basename $$gds .gds).png 900 800 || exit 1; \
	done
	$(PYTHON) -m dhavo.figures $(RUN) doc

# ---------------------------------------------------------------------
# Stimuli, committed with their generator
# ---------------------------------------------------------------------
stimuli: $(STAMP)
	$(PYTHON) -m dhavo.stimuli

# ---------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------
test: pytest signoff

pytest: $(STAMP) $(LAYOUTS)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP) $(COSIM) $(LAYOUTS) $(MERGED)
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------------
# Crossings and a long burst, outside CI
# ---------------------------------------------------------------------
# Each block's shortest bench at the crossings of benches/crossing.toml:
# slow and cold, fast and hot at low supply, passives and HBT against
# the transistors both ways. slow_hot_x is the slicer's own crossing,
# where rx_eye runs too.
CROSSINGS := slow_cold_x fast_hot_low slow_typ_x fast_hot_x slow_hot_x

crossing: $(STAMP) $(COSIM) $(LAYOUTS) $(MERGED)
	for corner in $(CROSSINGS); do \
	  for bench in op core_ac core_loop replica_loop rail_loop slicer_dc; do \
	    signoff sim benches/crossing.toml $$bench --corner $$corner --out build/crossing/$$corner/$$bench || exit 1; \
	  done; \
	done
	signoff sim benches/crossing.toml rx_eye --corner slow_hot_x --out build/crossing/slow_hot_x/rx_eye

# 750 bits after a wake at the two corners where vdl settles slowest
# and fastest.
burst: $(STAMP) $(COSIM) $(LAYOUTS) $(MERGED)
	for corner in slow_hot fast_cold; do \
	  signoff sim benches/burst.toml rx_burst --corner $$corner --out build/burst/$$corner || exit 1; \
	done

# ---------------------------------------------------------------------
# Power-up and sleep exit records, outside CI
# ---------------------------------------------------------------------
# The supply's peak current on a power-up with vdd first at the five
# corners, and the dark exit over 30 mismatch samples at slow_cold and
# fast_hot. The rows of benches/sleep.toml are printed, not signed off.
sleep-records: $(STAMP) $(LAYOUTS) $(MERGED)
	signoff sim benches/sleep.toml powerup --corner typ,slow_cold,slow_hot,fast_cold,fast_hot \
	  --out build/sleep_records/powerup
	signoff sim benches/sleep.toml sleep_exit_dark --corner slow_cold,fast_hot --samples 30 \
	  --out build/sleep_records/exit

# ---------------------------------------------------------------------
# Margins of the wake count and of iref, outside CI
# ---------------------------------------------------------------------
# rx_wake with the sequencer built for one count fewer than the default,
# at every corner. The run uses a tree of links to the project whose
# build/cosim holds that build, so the decks stay as they are.
WAKE_SHORT := 6
SHORT_TREE := build/wake_count/tree

wake-count: $(STAMP) $(LAYOUTS) $(MERGED)
	rm -rf $(SHORT_TREE)
	mkdir -p $(SHORT_TREE)/build/cosim
	for item in benches dhavo rtl signoff spice tb tests; do ln -s $(CURDIR)/$$item $(SHORT_TREE)/$$item; done
	ln -s $(CURDIR)/build/layout $(SHORT_TREE)/build/layout
	ln -s $(CURDIR)/build/merged $(SHORT_TREE)/build/merged
	iverilog -g2012 -P dhavo_seq_cosim.WAKE_CYCLES=$(WAKE_SHORT) -o $(SHORT_TREE)/build/cosim/dhavo_seq_cosim.vvp \
	  -s dhavo_seq_cosim rtl/dhavo_seq.sv tb/dhavo_seq_cosim.sv
	cd $(SHORT_TREE) && signoff sim signoff/dhavo.toml rx_wake --corner typ,slow_cold,slow_hot,fast_cold,fast_hot \
	  --out $(CURDIR)/build/wake_count/runs

# The eye, bandwidth and wake at 10 % less and more iref, at the two
# corners of least and greatest gm.
IREF_RANGE := 45u,55u

iref-range: $(STAMP) $(COSIM) $(LAYOUTS) $(MERGED)
	signoff sim signoff/dhavo.toml rx_eye core_ac rx_wake --corner slow_hot,fast_cold \
	  --at iref_current=$(IREF_RANGE) --out build/iref_range

# ---------------------------------------------------------------------
# Long records of the compiled model, outside CI
# ---------------------------------------------------------------------
# The model bench at typ writes its fitted card into its run folder, and
# the records run the compiled model from that card: PRBS15 at 1 Gb/s
# for each peak current, at the threshold code of half the peak.
MODEL_CARD := build/model/typ/spec/model/typ/dhavo_core_fit.spice

model-records: $(STAMP) $(LAYOUTS) $(MERGED)
	signoff sim signoff/dhavo.toml model --corner typ --out build/model/typ
	$(PYTHON) -m dhavo.records --card $(MODEL_CARD) --out build/model/records

# ---------------------------------------------------------------------
# Input-referred noise, an estimate from .noise, outside CI
# ---------------------------------------------------------------------
noise: $(STAMP) $(LAYOUTS) $(MERGED)
	for corner in typ slow_cold slow_hot fast_cold fast_hot; do \
	  signoff sim signoff/dhavo.toml core_noise --corner $$corner --out build/noise/$$corner || exit 1; \
	done

clean:
	rm -rf build
