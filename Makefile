# hushspur build and verification

SHELL := /bin/bash
PYTHON ?= python3
# the layout script needs the klayout module that the EDA install's Python carries
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
RUN ?= build/run
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tools sizing pytest test signoff lock loop-behavioural vco pump blocks plots clean \
	model model-test logic params noise-plot lock-from-reset cport layout layout-plot extract power \
	crossings

BLOCK_DECKS := bias divider fcount phmon refbuf

all: test

# a missing tool stops the build here
tools:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || { echo "error: no ihp-sg13g2 kit under $$PDK_ROOT"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@$(PYTHON) -c "import numpy, matplotlib, pytest, gdstk" || { echo "error: numpy, matplotlib, pytest or gdstk missing"; exit 1; }
	@$(LAYOUT_PYTHON) -c "import gdstk, klayout.db" || { echo "error: $(LAYOUT_PYTHON) lacks gdstk or klayout"; exit 1; }
	@for tool in verilator iverilog vvp g++; do \
		command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; \
	done

# pfd and cp as drawn (GDS under build/gds, never committed)
layout: tools
	$(LAYOUT_PYTHON) layout/pfd_cp.py --out build/gds

# Magic's extraction through signoff, then each device's fingers merged (capacitance kept whole)
extract: layout
	signoff extract signoff/pfd_cp.toml -D merged= pfd cp
	@mkdir -p build/extracted/merged
	@for cell in pfd cp; do \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/merged/$$cell.spice || exit 1; \
	done

layout-plot: layout
	$(PYTHON) layout/plot.py --gds build/gds --out doc/layout_pfd_cp.png

sizing: tools
	$(PYTHON) sizing/sweep.py --out sizing --run $(RUN)/sizing

# the loop model around the Verilated controller, and the logic bench
model: tools
	$(MAKE) -f model/Makefile model logic-bench

model-test: model
	$(MAKE) -f model/Makefile model-test

# reset test in Icarus, then the logic bench around the model
logic: model
	$(PYTHON) benches/logic.py --run $(RUN)/logic

# committed parameter sets of the logic bench, fitted on transistors at each corner (about
# 10 CPU minutes a corner, the three side by side)
PARAM_CORNERS := tt ss_hot ff_cold
params: tools
	@mkdir -p model/params $(RUN)/params
	@pids=""; for corner in $(PARAM_CORNERS); do \
		$(PYTHON) benches/model.py --corner $$corner --run $(RUN)/params/$$corner --params-only \
			--output model/params/$$corner.txt > $(RUN)/params-$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(PARAM_CORNERS); do echo "== $$corner"; tail -n 3 $(RUN)/params-$$corner.log; done; \
	exit $$status

# small-signal C_port of the running oscillator at 0.3 V, vdd/2 and vdd - 0.3 V, 20 and 60 MHz
# (about 450 CPU s a corner); the model bench keeps the lock point alone
cport: tools
	@mkdir -p $(RUN)
	@$(PYTHON) benches/cport.py --corner $(CORNER) --run $(RUN)/cport-$(CORNER) > $(RUN)/cport-$(CORNER).log 2>&1; \
		status=$$?; cat $(RUN)/cport-$(CORNER).log; exit $$status

# lock from reset and phase noise by source, from the model on the committed typical fits
lock-from-reset: model
	$(MAKE) -f model/Makefile lock-plot MODEL_PARAMS=model/params/tt.txt MODEL_RUN=$(RUN)/lock-from-reset

noise-plot: lock-from-reset
	$(PYTHON) benches/noise_plot.py $(RUN)/lock-from-reset/phase_noise.csv --note "model, typical fits (make noise-plot)"

pytest: model extract
	$(PYTHON) -m pytest -q tests

# what CI runs: unit tests, then signoff whole on every configuration
test: pytest signoff

signoff: model extract
	@test -n "$(CONFIGS)" || { echo "error: no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# closed loop at typical, with the lock transient plot; pfd and cp come from their extraction
# The plot is drawn whenever the run wrote its offsets, and the target still ends with signoff's
# status, so a row that is open (exit 1) neither hides the plot nor passes.
LOCK_OFFSETS := build/signoff/hushspur.sim.loop/spec/loop/$(CORNER)/offsets.csv
lock: model extract
	@rm -f $(LOCK_OFFSETS); \
	signoff sim signoff/hushspur.toml loop --corner $(CORNER); status=$$?; \
	if [ -f $(LOCK_OFFSETS) ]; then \
		$(PYTHON) benches/lock_plot.py $(LOCK_OFFSETS) doc/lock_transient.png || status=1; \
	else \
		echo "error: the loop bench wrote no $(LOCK_OFFSETS), so no plot"; status=1; \
	fi; \
	exit $$status

# power of each block on transistors, locked at 5.8 GHz, through signoff's header at the corner
# (about 20 CPU minutes a corner; CORNER=tt,ss_hot,ff_cold runs two at a time)
power: extract
	signoff sim benches/power.toml power --corner $(CORNER) -j 2 --out build/power

# the controller through the kit's stock OpenROAD flow, then the kit's DRC deck
.PHONY: flow flow-drc-extra
flow: tools
	signoff sim signoff/hushspur.toml flow

# the kit's whole DRC deck, extra rules included, on the GDS of the last make flow
# (about 22 minutes on one core, so outside CI)
FLOW_GDS := build/signoff/hushspur.sim.flow/spec/flow/tt/orfs/results/ihp-sg13g2/hushspur_ctrl/base/6_final.gds
flow-drc-extra: $(FLOW_GDS)
	$(PYTHON) benches/flow.py --drc-extra $(FLOW_GDS) --run build/flow-drc-extra

# A fresh clone has no routed controller, so the flow runs first. An existing GDS is kept as it is,
# even when rtl/ is newer, because the flow takes about 25 minutes.
$(FLOW_GDS):
	$(MAKE) flow

loop-behavioural: tools
	mkdir -p $(RUN)/behavioural
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUN)/behavioural/
	cd $(RUN)/behavioural && ngspice -b $(CURDIR)/benches/loop_behavioural.spice > run.log
	$(PYTHON) benches/loop_behavioural.py $(RUN)/behavioural/loop_behavioural.txt

# the pump bench simulates pfd and cp from their extraction
vco: tools
pump: extract
vco pump:
	signoff sim signoff/hushspur.toml $@ --corner $(CORNER)

# block decks at typical, one run folder each
blocks: tools
	@for deck in $(BLOCK_DECKS); do \
		mkdir -p $(RUN)/$$deck; \
		cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUN)/$$deck/; \
		echo 'set num_threads=1' >> $(RUN)/$$deck/.spiceinit; \
		echo "== $$deck"; \
		(cd $(RUN)/$$deck && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/$$deck.spice > run.log) || exit 1; \
		grep -E '^[a-z0-9_]+ = ' $(RUN)/$$deck/run.log; \
	done

# each block's shortest bench at the four crossings of the specification's ranges, outside CI;
# the table is printed whole before a failed run makes the target fail
CROSSINGS_JOBS ?= 2
crossings: extract
	@rm -rf build/crossings
	$(PYTHON) crossings/run.py --jobs $(CROSSINGS_JOBS) --build build/crossings

plots: tools
	signoff sim signoff/hushspur.toml vco --corner tt
	$(PYTHON) benches/vco_plot.py build/signoff/hushspur.sim.vco/spec/vco/tt/vco_tuning.csv --output doc/tuning_curves.png --label "tt, schematic, VCO bench"

clean:
	rm -rf build
