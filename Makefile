PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mrf.toml
# A whole-macro ngspice run holds about 5.5 GiB, so parallel runs follow memory, not cores
JOBS ?= $(shell awk '/MemTotal/ {n = int($$2 / 5800000); print (n < 1) ? 1 : n}' /proc/meminfo)

GENERATED := netlist/mrf_array.spice netlist/mrf_top.spice benches/pattern_stim.spice benches/sleep_stim.spice

.PHONY: all rtl netlists test pytest signoff sim pending clean crossings crossings-blocks crossings-sleep mismatch

# SWEEPS OUTSIDE CI
SWEEPS := sweeps/mrf_sweeps.toml
CROSSINGS := ff_1v7_hot ff_1v9_cold ss_1v7_hot sf_1v7_cold fs_1v7_cold sf_1v9_hot fs_1v9_hot ff_cap_high ss_cap_low
BLOCK_BENCHES := wtr droop snm hdr
BLOCK_JOBS ?= 4
MISMATCH_CORNERS ?= ss ff

all: rtl netlists

rtl: build/rtl/mrf_seq.vvp

build/rtl/mrf_seq.vvp: rtl/mrf_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

netlists: $(GENERATED)

netlist/mrf_array.spice netlist/mrf_top.spice: netlist/generate.py
	$(PYTHON) netlist/generate.py

benches/pattern_stim.spice benches/sleep_stim.spice: benches/generate.py benches/array_model.py
	$(PYTHON) benches/generate.py

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

test: pytest signoff pending

sim: all
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt

# A missed row or a failed run makes the target fail, after its table is written.
crossings:
	$(MAKE) -k crossings-blocks crossings-sleep

crossings-blocks: all
	@mkdir -p build/sweeps
	@status=0; \
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim $(SWEEPS) $(BLOCK_BENCHES) --corner $$corner --samples 0 -j $(BLOCK_JOBS) \
	    --out build/sweeps/crossings/$$corner || status=1; \
	done; \
	$(PYTHON) benches/sweep_table.py $(SWEEPS) $(addprefix build/sweeps/crossings/,$(CROSSINGS)) \
	  > build/sweeps/crossings_blocks.rst || status=1; \
	cat build/sweeps/crossings_blocks.rst; exit $$status

crossings-sleep: all
	@mkdir -p build/sweeps
	@status=0; \
	$(SIGNOFF) sim $(SWEEPS) sleep --corner ff_1v9_cold --samples 0 \
	  --out build/sweeps/crossings/sleep_ff_1v9_cold || status=1; \
	$(PYTHON) benches/sweep_table.py $(SWEEPS) build/sweeps/crossings/sleep_ff_1v9_cold \
	  > build/sweeps/crossings_sleep.rst || status=1; \
	cat build/sweeps/crossings_sleep.rst; exit $$status

mismatch: all
	@mkdir -p build/sweeps
	@status=0; \
	for corner in $(MISMATCH_CORNERS); do \
	  $(SIGNOFF) sim $(SWEEPS) pattern_mismatch --corner $$corner -j $(JOBS) \
	    --out build/sweeps/mismatch/$$corner || status=1; \
	done; \
	$(PYTHON) benches/sweep_table.py $(SWEEPS) $(addprefix build/sweeps/mismatch/,$(MISMATCH_CORNERS)) \
	  > build/sweeps/mismatch.rst || status=1; \
	cat build/sweeps/mismatch.rst; exit $$status

clean:
	rm -rf build
