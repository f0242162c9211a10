# ovalock build and test

SIGNOFF_CONFIG := signoff/ovalock.toml
CORNER ?= tt
FREF ?= 4e8
PYTHON ?= python3

.PHONY: all loop test pytest logic-check signoff blocks cold-start behavioural plots clean

all: loop

# Closed loop at one corner
loop:
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER) --at fref=$(FREF)

# Everything CI runs
test: pytest logic-check signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic-check:
	bash scripts/logic_check.sh

signoff:
	signoff run $(SIGNOFF_CONFIG)

# Block benches at one corner
BLOCK_BENCHES := line_fast line_curve phase_buffer bias_startup pfd_start pump_match dac_levels prd_window clock_input
blocks:
	@for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(SIGNOFF_CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Cold start on transistors
cold-start:
	$(PYTHON) bench/loop/run_loop.py --cold-start --corner tt --fref 4e8 --out build/cold_start

# Behavioural loop
behavioural:
	bash bench/behavioural/run.sh

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
