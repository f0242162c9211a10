# ovalock build and test

SIGNOFF_CONFIG := signoff/ovalock.toml
LINE_CONFIG := signoff/delay_line.toml
CORNER ?= tt
FREF ?= 4e8
VENV := build/venv
PYTHON := $(VENV)/bin/python

# Put the project's Python first, so the command benches run with its packages too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all loop loop-corners test pytest logic-check layout-rules signoff blocks crossings cold-start behavioural plots clean

all: loop

# Python environment
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# Closed loop at one corner
loop: $(VENV)/ready layout
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER) --at fref=$(FREF)

# Both starts settled on transistors at every corner and frequency, outside CI
LOOP_CORNERS := build/loop_corners
LOOP_CORNERS_JOBS ?= 8
loop-corners: $(VENV)/ready layout
	-signoff sim $(SIGNOFF_CONFIG) loop_full -j $(LOOP_CORNERS_JOBS) --corner tt,ss_hot,ff_cold,ff_hot \
	  --at fref=2e8,3e8,4e8 --out $(LOOP_CORNERS)
	$(PYTHON) scripts/loop_corners.py $(LOOP_CORNERS)

# Everything CI runs
test: pytest logic-check layout-rules signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

logic-check:
	bash scripts/logic_check.sh

# Logic through the stock OpenROAD flow, with slack, violations and power
.PHONY: flow
flow: $(VENV)/ready layout
	signoff sim $(SIGNOFF_CONFIG) flow --corner tt

# Both configurations run even when the first fails
signoff: $(VENV)/ready layout
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@status=0; \
	for config in $(SIGNOFF_CONFIG) $(LINE_CONFIG); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# Block benches at one corner
BLOCK_BENCHES := line_fast line_curve phase_buffer bias_startup pfd_start pump_match dac_levels prd_window clock_input idle_leak
blocks: $(VENV)/ready layout
	@for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(SIGNOFF_CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Block benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold ff_hot tt_rc_high tt_rc_low
CROSSING_BENCHES := line_fast phase_buffer pfd_start pump_match dac_levels prd_window clock_input bias_startup
crossings: $(VENV)/ready layout
	mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    signoff sim bench/crossings/crossings.toml $$bench --corner $$corner > build/crossings/$${bench}_$$corner.log 2>&1 \
	      || echo "$$bench failed at $$corner (build/crossings/$${bench}_$$corner.log)"; \
	  done; \
	done

# Cold start on transistors
cold-start: $(VENV)/ready layout
	signoff sim $(SIGNOFF_CONFIG) cold_start --corner tt
	$(PYTHON) scripts/plots.py cold build/signoff/ovalock.sim.cold_start/spec/cold_start/tt doc/img/cold_start.png

# Delay line layout, with the machine's KLayout because the venv has no klayout module
.PHONY: layout
layout:
	klayout -b -r layout/delay_line.py

# Implant enclosures of the drawn line, which the kit's KLayout deck does not check (layout/implants.drc)
layout-rules: layout
	python3 scripts/layout_rules.py build/layout/delay_line.gds --deck layout/implants.drc \
	  --report build/layout/implants.lyrdb --top delay_line --rules nsd.5a nsd.5b psd.5a psd.5b

# Picture of the drawn line for the documents
.PHONY: layout-png
layout-png: layout
	klayout -b -r scripts/layout_png.py

# Behavioural loop
behavioural:
	bash bench/behavioural/run.sh

# Datasheet plots from fresh runs
LINE_CURVE_RUN = build/signoff/ovalock.sim.line_curve/spec/line_curve
plots: $(VENV)/ready layout
	mkdir -p build/plots doc/img
	@for corner in tt ss_hot ff_cold; do \
	  signoff sim $(SIGNOFF_CONFIG) line_curve --corner $$corner || exit 1; \
	  cp $(LINE_CURVE_RUN)/$$corner/run.log build/plots/line_curve_$$corner.log; \
	  signoff sim $(SIGNOFF_CONFIG) line_curve --corner $$corner --schematic || exit 1; \
	  cp $(LINE_CURVE_RUN)/$$corner/run.log build/plots/line_curve_$${corner}_schematic.log; \
	done
	$(PYTHON) scripts/plots.py tuning build/plots doc/img/tuning_curve.png
	signoff sim $(SIGNOFF_CONFIG) loop_full --corner tt,ss_hot --at fref=4e8
	$(PYTHON) scripts/plots.py lock build/signoff/ovalock.sim.loop_full/spec/loop_full/tt_fref_400000000.0 \
	  build/signoff/ovalock.sim.loop_full/spec/loop_full/ss_hot_fref_400000000.0 doc/img/lock_transient.png --labels tt ss_hot

# Phase noise by source at tt from the jitter bench (estimate, extracted line)
JITTER_RUN = build/signoff/ovalock.sim.jitter/spec/jitter/tt
.PHONY: phase-noise-plot
phase-noise-plot: $(VENV)/ready layout
	mkdir -p doc/img
	signoff sim $(SIGNOFF_CONFIG) jitter --corner tt
	$(PYTHON) bench/jitter/plot_phase_noise.py $(JITTER_RUN)/jitter_spectrum.txt doc/img/phase_noise.png

clean:
	rm -rf build
