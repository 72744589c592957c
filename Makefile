# whelkmux build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := prot tgate ota bias precharge prot33 limbias

# benches that place the channel, which the variant with 3.3 V inputs runs with its own
CHANNEL_DECKS := $(shell grep -l '^\.include \$$ROOT/spice/channel\.spice$$' bench/*.sp)
DECKS33 := $(CHANNEL_DECKS:bench/%=build/decks33/%)

# xschem refuses to start without a settings folder, and clashes when many start at once
XSCHEM = mkdir -p "$$HOME/.xschem" && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1'

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim test check clean
.SECONDEXPANSION:

all: netlists cosim sizing layout

netlists: $(LEAVES:%=build/%.spice) $(LEAVES:%=build/lvs/%.spice) build/lvs/core.spice \
	build/lvs/whelkmux.spice build/lvs/whelkmux33.spice \
	build/stress/whelkmux_save.spice build/stress/whelkmux33_save.spice $(DECKS33)

# simulation view, with the estimated wire loads
build/%.spice: blocks/$$*/$$*.sch | build
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# LVS view, without the wire loads
build/lvs/%.spice: blocks/$$*/$$*.sch | build/lvs
	$(XSCHEM) --tcl 'set lvs_ignore 1; set lvs_netlist 1' -o build/lvs -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# core for LVS, reaching the leaves' LVS views
build/lvs/core.spice: spice/core.spice build/lvs/ota.spice build/lvs/bias.spice build/lvs/precharge.spice
	cat $^ > $@

# whole channel for the macro's LVS, without the loads of the wires between the leaves
build/lvs/whelkmux.spice: spice/whelkmux.spice spice/mux8.spice build/lvs/prot.spice build/lvs/tgate.spice build/lvs/core.spice
	grep -v ' wire_loads$$' spice/whelkmux.spice > $@.part
	cat $(filter-out spice/whelkmux.spice,$^) >> $@.part
	mv $@.part $@

build/lvs/whelkmux33.spice: spice/whelkmux33.spice spice/mux8.spice build/lvs/prot33.spice build/lvs/tgate.spice \
		build/lvs/limbias.spice build/lvs/core.spice
	grep -v ' wire_loads$$' spice/whelkmux33.spice > $@.part
	cat $(filter-out spice/whelkmux33.spice,$^) >> $@.part
	mv $@.part $@

build build/lvs build/layout:
	mkdir -p $@

# 1.8 V devices of each variant's channel, as .save lines and a list for the stress bench
STRESS_NETLISTS := $(LEAVES:%=build/%.spice) spice/core.spice spice/mux8.spice spice/wire_loads.spice
STRESS_LEVELS_whelkmux := spice/whelkmux.spice spice/channel.spice
STRESS_LEVELS_whelkmux33 := spice/whelkmux33.spice spice/channel33.spice

build/stress/%_save.spice: bench/stress.sp $(STRESS_NETLISTS) $$(STRESS_LEVELS_$$*) signoff/%.toml \
		bench/measure.py model/netlist.py
	mkdir -p build/stress
	$(PYTHON) bench/measure.py stress-list --top $< --config signoff/$*.toml --out $@ \
		$(STRESS_NETLISTS) $(STRESS_LEVELS_$*)

# The variant with 3.3 V inputs runs the same decks with its own channel in place of
# spice/channel.spice; make writes those copies into build/decks33.

build/decks33/%.sp: bench/%.sp
	mkdir -p build/decks33
	sed 's|^\.include \$$ROOT/spice/channel\.spice$$|.include $$ROOT/spice/whelkmux33.spice\n.include $$ROOT/spice/channel33.spice|' $< > $@.part
	@grep -q '^\.include \$$ROOT/spice/channel33\.spice$$' $@.part || { echo "$< places no channel"; rm -f $@.part; exit 1; }
	mv $@.part $@

# sequencer
COSIM_RTL := rtl/whelkmux_seq_cosim.sv rtl/whelkmux_seq.sv

cosim: build/cosim/whelkmux_seq_cosim.so

# vlnggen names its library after a .v argument only, so the build of .sv files is
# written to .so and renamed here. A failed build leaves no .so, and the rename fails.
build/cosim/whelkmux_seq_cosim.so: $(COSIM_RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module whelkmux_seq_cosim $(COSIM_RTL:%=../../%)
	mv build/cosim/.so $@

# sequencer logic bench and reset test
.PHONY: logic
logic:
	bash bench/logic/run.sh build/logic
# end of sequencer

test: all
	$(PYTHON) -m unittest discover -s tests -v

# project tests, then every sign-off configuration whole
check: test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# cell layouts
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3
DRAWN := core prot tgate prot33 limbias whelkmux

.PHONY: layout layout-png
MACROS := whelkmux whelkmux33
layout: $(DRAWN:%=build/layout/%.gds) $(MACROS:%=build/layout/%.gds) $(MACROS:%=build/lef/%.lef)

# each macro places the drawn leaves from their folders
build/layout/whelkmux.gds: layout/macro.tcl build/layout/core.gds build/layout/prot.gds build/layout/tgate.gds
build/layout/whelkmux33.gds: layout/macro.tcl build/layout/core.gds build/layout/prot33.gds build/layout/tgate.gds \
	build/layout/limbias.gds

# Magic writes a macro's LEF beside its GDS
$(MACROS:%=build/lef/%.lef): build/lef/%.lef: build/layout/%.gds
	mkdir -p build/lef
	@test -s build/layout/$*/$*.lef || { echo "Magic wrote no $*.lef"; exit 1; }
	{ echo "# Generated by layout/$*.tcl (Magic, lef write -hide) through make layout; do not edit"; \
		cat build/layout/$*/$*.lef; } > $@

# Each cell runs Magic in its own folder, which gets the kit's device cells, so that the
# cells can be drawn side by side and a rebuild clears only its own cell's files.
build/layout/%.gds: layout/%.tcl layout/lib.tcl | build/layout
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "Magic wrote no $*.gds"; tail -20 build/layout/$*/magic.log; exit 1; }
	mv build/layout/$*/$*.gds $@

# a generated picture for the documents, outside all
layout-png: build/layout/core.gds build/layout/whelkmux.gds build/layout/whelkmux33.gds
	$(PYTHON_EXE) layout/png.py build/layout/whelkmux.gds doc/layout.png prot tgate core
	$(PYTHON_EXE) layout/png.py build/layout/whelkmux33.gds doc/layout33.png prot33 tgate limbias core
	$(PYTHON_EXE) layout/png.py build/layout/core.gds doc/core.png
# end of cell layouts

# sizing
# The report is a file, so that `make all` and `make test` in one build run the sweeps once.
.PHONY: sizing
sizing: build/sizing/report.txt
	@cat $<

build/sizing/report.txt: sizing/gmid.py
	mkdir -p build/sizing
	$(PYTHON) sizing/gmid.py --out build/sizing > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
# end of sizing

# crossings and mismatch, outside CI
# SIGNOFF_JOBS caps the cores of each run (make crossings SIGNOFF_JOBS=3), and empty leaves signoff's default.
SIGNOFF_JOBS ?=
SIGNOFF_RUN = signoff run $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS) )

# Commit and date of a run, which its page names. Changes under doc/ are left out, since no
# run reads them and each page is written there before the next run starts.
RUN_STAMP = { ( git rev-parse --short HEAD; git status --porcelain --untracked-files=no -- . ':(exclude)doc' \
	| grep -q . && echo "with changes" ) | paste -sd' '; date -u +%F; }

# A run that ends SIGNOFF FAIL still writes its page, which lists the misses, and then stops make.
.PHONY: crossings mismatch
crossings: netlists cosim layout
	mkdir -p build/stamps
	$(RUN_STAMP) > build/stamps/crossings.txt
	$(SIGNOFF_RUN)crossings/crossings.toml; status=$$?; test $$status -le 1 && \
		$(PYTHON) crossings/report.py crossings crossings/crossings.toml build/signoff/crossings doc/crossings.rst \
		--stamp build/stamps/crossings.txt && exit $$status
	$(RUN_STAMP) > build/stamps/crossings33.txt
	$(SIGNOFF_RUN)crossings/crossings33.toml; status=$$?; test $$status -le 1 && \
		$(PYTHON) crossings/report.py crossings crossings/crossings33.toml build/signoff/crossings33 doc/crossings33.rst \
		--stamp build/stamps/crossings33.txt --title 'Crossings of whelkmux33' && exit $$status

mismatch: netlists cosim layout
	mkdir -p build/stamps
	$(RUN_STAMP) > build/stamps/mismatch.txt
	$(SIGNOFF_RUN)crossings/mismatch.toml; status=$$?; test $$status -le 1 && \
		$(PYTHON) crossings/report.py mismatch crossings/mismatch.toml build/signoff/mismatch doc/mismatch.rst \
		--stamp build/stamps/mismatch.txt && exit $$status

# ADC contract figures, outside CI
# Runs the scan, wakeup and change benches at four corners (37 runs) three at a time into build/contract.
.PHONY: contract
contract: netlists cosim layout
	$(PYTHON) bench/contract.py --jobs 3
# end of ADC contract figures

# sequencer flow, outside all
.PHONY: flow
flow:
	$(PYTHON) flow/run.py
# end of sequencer flow

# datasheet plots, outside CI
# matplotlib comes from the registry into an environment of its own, since the image's Python has none.
PLOT_PYTHON := build/plots/venv/bin/python

.PHONY: plots
plots: all
	mkdir -p build/plots
	test -x $(PLOT_PYTHON) || { $(PYTHON) -m venv build/plots/venv && build/plots/venv/bin/pip install -q matplotlib; }
	( git rev-parse --short HEAD; git status --porcelain --untracked-files=no | grep -q . && echo "with changes" ) \
		| paste -sd' ' > build/plots/commit.txt
	$(SIGNOFF_RUN)signoff/whelkmux.toml
	$(MAKE) mismatch
	$(PLOT_PYTHON) doc/plots/plots.py
# end of datasheet plots

# noise split by source, outside CI
NOISE_CORNERS := tt ss_cold ss_hot ff_hot
NOISE_RUNS := build/signoff/whelkmux.sim.noise/spec/noise

.PHONY: noise
noise: netlists layout
	rm -rf build/noise
	mkdir -p build/noise
	$(RUN_STAMP) > build/noise/stamp.txt
	for corner in $(NOISE_CORNERS); do \
		signoff sim signoff/whelkmux.toml noise --corner $$corner || exit 1; \
		cp $(NOISE_RUNS)/$$corner/command.log build/noise/$$corner.log || exit 1; \
		cp $(NOISE_RUNS)/$$corner/cells.spice build/noise/$$corner.cells.spice || exit 1; \
	done
	$(PYTHON) model/noise_table.py build/noise doc/noise.rst
# end of noise split
