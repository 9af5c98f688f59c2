PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mrf.toml
# A whole-macro ngspice run holds about 5.5 GiB, so parallel runs follow memory, not cores
JOBS ?= $(shell awk '/MemTotal/ {n = int($$2 / 5800000); print (n < 1) ? 1 : n}' /proc/meminfo)

GENERATED := netlist/mrf_array.spice netlist/mrf_top.spice benches/pattern_stim.spice benches/sleep_stim.spice

.PHONY: all rtl netlists test pytest signoff sim pending clean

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

clean:
	rm -rf build
