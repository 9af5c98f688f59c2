PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIG := signoff/mrf.toml
# A whole-macro ngspice run holds up to 5.6 GiB (5,840,000 kB resident), and four of them beside
# smaller runs on 24 GiB were killed for memory, so parallel runs take 6.3 GB each and one core each
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemTotal/ {n = int($$2 / 6300000); if (n > cores) n = cores; print (n < 1) ? 1 : n}' /proc/meminfo)

GENERATED := netlist/mrf_array.spice netlist/mrf_top.spice benches/pattern_stim.spice benches/sleep_stim.spice

.PHONY: all rtl netlists layout plot curves test pytest signoff sim pending clean crossings crossings-blocks crossings-sleep mismatch

# SWEEPS OUTSIDE CI
SWEEPS := sweeps/mrf_sweeps.toml
CROSSINGS := ff_1v7_hot ff_1v9_cold ss_1v7_hot sf_1v7_cold fs_1v7_cold sf_1v9_hot fs_1v9_hot ff_cap_high ss_cap_low
BLOCK_BENCHES := wtr droop snm hdr stack
BLOCK_JOBS ?= 4
MISMATCH_CORNERS ?= ss ff

all: rtl netlists layout

rtl: build/rtl/mrf_seq.vvp

build/rtl/mrf_seq.vvp: rtl/mrf_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

netlists: $(GENERATED)

layout: build/layout/mrf_halfcol.gds build/layout/mrf_halfcol_x3.gds

# The script exits non-zero on any Tcl error, and the old GDS is removed first, so a failed
# Magic run stops make instead of leaving a stale layout for sign-off.
build/layout/mrf_halfcol.gds: layout/mrf_halfcol.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/mrf_halfcol.tcl </dev/null >build/layout/mrf_halfcol.log 2>&1 || { tail -20 build/layout/mrf_halfcol.log; exit 1; }
	test -s $@

# The array places the half column's GDS as it is. Magic would regenerate the implants of the
# whole array and close the gaps at the seams, which would hide them from DRC.
build/layout/mrf_halfcol_x3.gds: build/layout/mrf_halfcol.gds layout/array.py
	rm -f $@
	$(KLAYOUT_PYTHON) layout/array.py build/layout/mrf_halfcol.gds $@
	test -s $@

# The picture is committed; it is redrawn only on request.
plot: build/layout/mrf_halfcol.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/mrf_halfcol.gds doc/mrf_halfcol_layout.png

# DATASHEET CURVES
# The pictures are committed and redrawn only on request. The supply plot also marks the
# write-to-read of every crossing, so it needs the tables of make crossings.
CURVES := build/curves
CURVE_CONFIGS := --corners-from signoff/mrf.limits.toml --corners-from $(SWEEPS)
curves: all
	for corner in ss tt ff; do \
	  $(SIGNOFF) sim $(CONFIG) wtr --corner $$corner --samples 0 --at vdd=1.7,1.8,1.9 -j 2 \
	    --out $(CURVES)/wtr_$$corner || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) sleep --corner tt --out $(CURVES)/sleep_tt
	$(SIGNOFF) sim sweeps/schematic.toml wtr --samples 0 --out $(CURVES)/wtr_schematic
	$(PYTHON) doc/plots.py write-read $(CURVES)/wtr_ss/spec/wtr/ss_vdd_1.7/wtr.raw doc/wtr_ss.png \
	  --title "ss, 1.7 V, -40 C, data at the clock edge"
	$(PYTHON) doc/plots.py wake $(CURVES)/sleep_tt/spec/sleep/tt/sleep.raw doc/wake_tt.png \
	  --title "Wake-up at tt, 1.8 V, 27 C, whole macro, extracted half column"
	$(PYTHON) doc/plots.py supply doc/wtr_supply.png $(CURVE_CONFIGS) \
	  $(foreach corner,ss tt ff,--table $(CURVES)/wtr_$(corner)/spec/values.csv) \
	  $(foreach corner,$(CROSSINGS),--crossings build/sweeps/crossings/$(corner)/spec/values.csv)

netlist/mrf_array.spice netlist/mrf_top.spice: netlist/generate.py
	$(PYTHON) netlist/generate.py

benches/pattern_stim.spice benches/sleep_stim.spice: benches/generate.py benches/array_model.py
	$(PYTHON) benches/generate.py

pytest: all
	$(PYTHON) -m pytest -q tests

# The CPU time of each run includes every simulation it starts, which CI must keep
# within 180 minutes in all.
TIMED = /usr/bin/time -f "CPU time of $(1): %U s user, %S s system, %e s wall"

signoff: all
	$(call TIMED,signoff/mrf.toml) $(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(call TIMED,signoff/halfcol.toml) $(SIGNOFF) run signoff/halfcol.toml -j $(JOBS)

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

test: pytest signoff pending

sim: all
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt --at tclk_ns=5.0

# SEQUENCER BENCHES
# Icarus only, so neither needs the netlists or the layout.
.PHONY: seq
seq:
	$(call TIMED,seq) $(SIGNOFF) sim $(CONFIG) seq
	$(call TIMED,seqreset) $(SIGNOFF) sim $(CONFIG) seqreset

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

# SEQUENCER FLOW
# The stock OpenROAD flow on mrf_seq through its bench. flow-cells reruns it and rewrites
# the committed cell list of the routed netlist, which the sleep figure reads.
.PHONY: flow flow-cells

flow:
	$(call TIMED,the flow bench) $(SIGNOFF) sim $(CONFIG) flow

flow-cells:
	flow/run.sh --update

clean:
	rm -rf build
