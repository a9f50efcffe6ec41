# ZAPCAP build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

CELLS := zapcap_opamp zapcap_capacitor_array zapcap_pseudoresistor zapcap_switch zapcap_bias zapcap_window
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim layout channel plots
all: netlists cosim layout

netlists: $(NETLISTS)

# Leaf cells
# xschem needs a user folder even in batch mode, and parallel runs need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Schematic typed out by its script
xschem/zapcap_capacitor_array.sch: xschem/zapcap_capacitor_array.py
	$(PYTHON) $< > $@

# Drawn core
# Each script places the kit's device generators and writes build/layout/CELL.gds.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := build/layout/zapcap_opamp.gds build/layout/zapcap_capacitor_array.gds \
	build/layout/zapcap_pseudoresistor.gds build/layout/zapcap_switch.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< > magic.log 2>&1 < /dev/null
	@test -f build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds $@

# Sequencer for d_cosim
# vlnggen names its library after a .v source and finds none among .sv files, so it
# writes a bare ".so", which is renamed here.
RTL := rtl/zapcap_sequencer.sv rtl/zapcap_sequencer_cosim.sv
COSIM := build/cosim/zapcap_sequencer_cosim.so build/cosim/zapcap_sequencer_pair_cosim.so

cosim: $(COSIM)

build/cosim/zapcap_sequencer_cosim.so: $(RTL)
build/cosim/zapcap_sequencer_pair_cosim.so: $(RTL) rtl/zapcap_sequencer_pair_cosim.sv

build/cosim/%.so:
	@rm -rf build/cosim/$* && mkdir -p build/cosim/$*
	cd build/cosim/$* && ngspice vlnggen -- --timescale 1ns/1ps --top-module $* \
		$(addprefix ../../../,$^) > vlnggen.log 2>&1
	@test -f build/cosim/$*/.so || { cat build/cosim/$*/vlnggen.log; exit 1; }
	mv build/cosim/$*/.so $@

# Sequencer benches
# The Verilator bench is rebuilt on every run, so a patched copy of the RTL is never judged
# by a model left over from the clean one.
.PHONY: sequencer-bench reset-test
sequencer-bench:
	@rm -rf build/sequencer/bench && mkdir -p build/sequencer/bench
	@verilator --cc --exe --build -j 1 --public-flat-rw --top-module zapcap_sequencer \
		-Mdir build/sequencer/bench -o sequencer_bench rtl/zapcap_sequencer.sv tb/sequencer_bench.cpp \
		> build/sequencer/bench.log 2>&1 || { tail -20 build/sequencer/bench.log; exit 1; }
	@build/sequencer/bench/sequencer_bench

reset-test:
	@mkdir -p build/sequencer
	@iverilog -g2012 -s sequencer_reset_test -o build/sequencer/reset_test.vvp \
		rtl/zapcap_sequencer.sv tb/sequencer_reset_test.sv > build/sequencer/reset_test.log 2>&1 \
		|| { cat build/sequencer/reset_test.log; exit 1; }
	@vvp -n build/sequencer/reset_test.vvp

# Sequencer through the stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	@sh flow/run.sh

# Tests and sign-off
# Only the last line of each signoff run is its verdict, so the open list is printed first.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "Open items (signoff/pending):"; cat signoff/pending; echo
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# One signoff sim of a bench outside CI: config, bench, corner, run folder, extra options.
# signoff sim exits non-zero on any missed row (at tt, gmin_shift, which is held at ff only),
# which is a result here, so a bench that printed no figures is the failure. The log lands
# beside the run folder, as FOLDER.BENCH.log.
bench_run = signoff sim $(1) $(2) --corner $(3) --out $(4) $(5) > $(4).$(2).log 2>&1; \
	grep -q "^$(2) $(3)" $(4).$(2).log || { tail -5 $(4).$(2).log; exit 1; }

# Whole channel at typical, and the datasheet's figures
channel: all
	signoff sim signoff/zapcap.toml channel --corner tt_27C_1v80

# Each block's shortest bench once at every crossing outside the three corners (outside CI)
CROSSINGS := ss_85C_1v62 ff_m20C_1v98 ff_85C_1v62 sf_27C_1v80 fs_27C_1v80 tt_27C_1v80_rchigh \
	tt_27C_1v80_rclow ss_m20C_1v62_rclow ff_85C_1v98_rchigh
CROSSING_BENCHES := pseudoresistor switch array bias startup opamp window ac noise stability supply steady wake channel

.PHONY: crossings
crossings: all $(CROSSINGS:%=build/crossings/%.txt)
	@cat $(CROSSINGS:%=build/crossings/%.txt)

build/crossings/%.txt:
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		at=""; [ $$bench = channel ] && at="--at release_phase=-90"; \
		$(call bench_run,signoff/crossings/zapcap_crossings.toml,$$bench,$*,build/crossings/$*,$$at); \
		grep -h "^row\|^$$bench " build/crossings/$*.$$bench.log; done > $@.part
	@mv $@.part $@

# Mean of OUT under a 5 and a 2 mVpp tone at ff and 85 C, over 2 s (CI runs the same bench)
.PHONY: drift
drift: all
	@mkdir -p build/drift
	@for tone in 0.005 0.002; do \
		$(call bench_run,signoff/zapcap.toml,drift,ff_85C_1v98,build/drift/tone$$tone,--at tone=$$tone); \
		grep -h "^drift " build/drift/tone$$tone.drift.log; done

plots: all model-records
	@mkdir -p build/plots
	@for bench in ac stability wake channel recovery; do \
		$(call bench_run,signoff/zapcap.toml,$$bench,tt_27C_1v80,build/plots/$$bench,); \
	done
	$(PYTHON) scripts/plot_datasheet.py
	$(PYTHON_EXE) scripts/plot_layout.py zapcap_opamp build/layout/zapcap_opamp.gds doc/figures/layout_opamp.png
	$(PYTHON_EXE) scripts/plot_layout.py zapcap_capacitor_array build/layout/zapcap_capacitor_array.gds \
		doc/figures/layout_array.png
	$(PYTHON_EXE) scripts/plot_layout.py zapcap_pseudoresistor build/layout/zapcap_pseudoresistor.gds \
		doc/figures/layout_pseudoresistor.png 2000
	$(PYTHON_EXE) scripts/plot_layout.py zapcap_switch build/layout/zapcap_switch.gds doc/figures/layout_switch.png

# Model records at the three corners (outside CI)
# The records read the block runs that signoff's own model bench leaves in build/model.
MODEL_CORNERS := tt_27C_1v80 ss_m20C_1v62 ff_85C_1v98
RUN ?= local

.PHONY: model-records
model-records: all
	@mkdir -p build/model
	@for corner in $(MODEL_CORNERS); do \
		$(call bench_run,signoff/zapcap.toml,model,$$corner,build/model/$$corner,); \
	done
	$(PYTHON) -m model.records build/model doc/model_records.rst "$(RUN)"
