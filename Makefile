# Gismon make targets
CORNER ?= tt
N ?= 32
SEED ?= 1
STEP ?= phase
SEEDS ?= 8
JOBS ?= 1
SCALE ?= 2
MODE ?= int
CONFIG := signoff/gismon.toml
PYTHON ?= python3
# tools/setup.sh's environment, when it is there, serves every target and bench
ifneq ($(wildcard .venv/bin/python3),)
export VIRTUAL_ENV := $(CURDIR)/.venv
export PATH := $(CURDIR)/.venv/bin:$(PATH)
endif
SHELL := /bin/bash

.PHONY: all loop cases spur-settle ring divider divider-mismatch crossings wireload bist model flow flow-plot datasheet test pytest signoff pending clean

all: test

# The whole run has no row, so signoff sim only supplies the corner's header and netlist.
# Its verdict is not the run's: the bench's own last line says whether the loop locked.
# Each corner has its own folder, so the three corners can run at once.
WHOLE_OUT = build/signoff/loop_whole_$(CORNER)
WHOLE_LOG = $(WHOLE_OUT)/spec/loop_whole/$(CORNER)/command.log

# MODE=frac runs the same bench in fractional mode at N = 31 + 0.5 + 2^-9, N being ignored.
# Its record is named so that the datasheet's whole_*.json does not take it for an integer run.
FRAC_OUT = build/signoff/loop_whole_frac_$(CORNER)
FRAC_LOG = $(FRAC_OUT)/spec/loop_whole/$(CORNER)/command.log
FRAC_RECORD = doc/runs/frac_whole_$(CORNER).json

loop:
ifeq ($(MODE),int)
	@rm -f $(WHOLE_LOG)
	@LOOP_N=$(N) signoff sim $(CONFIG) loop_whole --corner $(CORNER) --out $(WHOLE_OUT) || true
	@test -f $(WHOLE_LOG) || { echo "make loop: signoff sim left no $(WHOLE_LOG)"; exit 1; }
	@grep -E '^(# |[a-z0-9_]+ = )' $(WHOLE_LOG) || true
	@grep -q '^# whole run: locked' $(WHOLE_LOG) || { echo "make loop: the whole run failed, see $(WHOLE_LOG)"; exit 1; }
	@mkdir -p doc/runs && $(PYTHON) tools/whole_record.py $(WHOLE_LOG) $(dir $(WHOLE_LOG))whole.json doc/runs/whole_$(CORNER)_n$(N).json
	@echo "make loop: phase error record in doc/runs/whole_$(CORNER)_n$(N).json"
else ifeq ($(MODE),frac)
	@rm -f $(FRAC_LOG)
	@LOOP_MODE=frac signoff sim $(CONFIG) loop_whole --corner $(CORNER) --out $(FRAC_OUT) || true
	@test -f $(FRAC_LOG) || { echo "make loop: signoff sim left no $(FRAC_LOG)"; exit 1; }
	@grep -E '^(# |[a-z0-9_]+ = )' $(FRAC_LOG) || true
	@grep -q '^# whole run: locked' $(FRAC_LOG) || { echo "make loop: the whole fractional run failed, see $(FRAC_LOG)"; exit 1; }
	@mkdir -p doc/runs && $(PYTHON) tools/whole_record.py $(FRAC_LOG) $(dir $(FRAC_LOG))whole.json $(FRAC_RECORD)
	@echo "make loop: phase error record in $(FRAC_RECORD)"
else
	@echo "make loop: MODE is int or frac, not $(MODE)"; exit 1
endif

# The logic bench's blocks_$(CORNER).json, from a run with no row, as for make loop.
CASES_OUT = build/signoff/cases_$(CORNER)
CASES_JSON = $(CASES_OUT)/spec/cases/$(CORNER)/blocks.json

cases:
	@rm -f $(CASES_JSON)
	@signoff sim $(CONFIG) cases --corner $(CORNER) --out $(CASES_OUT) || true
	@test -f $(CASES_JSON) || { echo "make cases: the run left no $(CASES_JSON)"; exit 1; }
	@cp $(CASES_JSON) tests/cases/blocks_$(CORNER).json
	@echo "make cases: tests/cases/blocks_$(CORNER).json"

# One spur seed open loop and settled through the loop bench's settling run, outside CI.
# The run has no row, so its figures are read from the log as for make loop.
SETTLE_OUT = build/signoff/spur_settle_$(CORNER)
SETTLE_LOG = $(SETTLE_OUT)/spec/spur_settle/$(CORNER)/command.log

spur-settle:
	@rm -f $(SETTLE_LOG)
	@SPUR_SEED=$(SEED) signoff sim $(CONFIG) spur_settle --corner $(CORNER) --out $(SETTLE_OUT) || true
	@test -f $(SETTLE_LOG) || { echo "make spur-settle: signoff sim left no $(SETTLE_LOG)"; exit 1; }
	@grep -E '^(# |[a-z0-9_]+ = )' $(SETTLE_LOG) || true
	@grep -q '^difference_db = ' $(SETTLE_LOG) || { echo "make spur-settle: the run failed, see $(SETTLE_LOG)"; exit 1; }

ring:
	signoff sim $(CONFIG) ring --corner $(CORNER)

divider:
	signoff sim $(CONFIG) divider --corner $(CORNER)

# The divider bench with seeded mismatch, outside CI, as for make loop, JOBS seeds at once.
# The record goes to doc/runs.
MISMATCH_OUT = build/signoff/divider_mismatch_$(CORNER)
MISMATCH_LOG = $(MISMATCH_OUT)/spec/divider_mismatch/$(CORNER)/command.log

divider-mismatch:
	@rm -f $(MISMATCH_LOG)
	@DIVIDER_SEEDS=$(SEEDS) DIVIDER_JOBS=$(JOBS) signoff sim $(CONFIG) divider_mismatch --corner $(CORNER) --out $(MISMATCH_OUT) || true
	@test -f $(MISMATCH_LOG) || { echo "make divider-mismatch: signoff sim left no $(MISMATCH_LOG)"; exit 1; }
	@grep -E '^(# |[a-z0-9_]+ = )' $(MISMATCH_LOG) || true
	@grep -q '^# divider mismatch: all' $(MISMATCH_LOG) || { echo "make divider-mismatch: a seed did not run, see $(MISMATCH_LOG)"; exit 1; }
	@mkdir -p doc/runs && cp $(dir $(MISMATCH_LOG))divider_mismatch.json doc/runs/divider_mismatch_$(CORNER).json
	@echo "make divider-mismatch: record in doc/runs/divider_mismatch_$(CORNER).json"

# the logic around the model on tests/cases/blocks_$(CORNER).json, outside CI
bist:
	$(PYTHON) tb/bist.py --corner $(CORNER)

# the model's step with the logic over the whole run that make loop kept in doc/runs.
# MODE=frac runs the model alone on the N[k] of the whole fractional run, N and STEP being ignored.
model:
ifeq ($(MODE),int)
	$(PYTHON) tb/model_step.py --corner $(CORNER) --n $(N) --step $(STEP)
else ifeq ($(MODE),frac)
	$(PYTHON) tb/frac_model_step.py --corner $(CORNER)
else
	@echo "make model: MODE is int or frac, not $(MODE)"; exit 1
endif

# the logic's OpenROAD flow bench; flow-plot draws doc/plots/logic_routed.png from its last run
FLOW_OUT = build/signoff/flow
FLOW_GDS = $(FLOW_OUT)/spec/flow/tt/orfs/results/asap7/gismon_logic/base/6_final.gds

flow:
	signoff sim $(CONFIG) flow --corner tt --out $(FLOW_OUT)

flow-plot:
	@test -f $(FLOW_GDS) || { echo "make flow-plot: no $(FLOW_GDS), run make flow first"; exit 1; }
	$(PYTHON_EXE) flow/plot.py $(FLOW_GDS) doc/plots/logic_routed.png

# each block's shortest bench at the crossings, outside CI; the table goes to build/crossings/results.md
crossings:
	$(PYTHON) benches/crossings.py

# the ring and divider benches at every corner with cwire x1 and x$(SCALE), outside CI;
# JOBS (signoff runs at once) defaults to the machine's cores
wireload:
	$(PYTHON) benches/wireload.py --scale $(SCALE) $(if $(JOBS),--jobs $(JOBS))

# from the last signoff run (RUN), the records in doc/runs and the plots
RUN ?= build/signoff/gismon

datasheet:
	$(PYTHON) tools/datasheet.py --run $(RUN)

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF OPEN passes, FAIL and ERROR stop the target
signoff:
	@mkdir -p build; set -eo pipefail; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	done

pending:
	@echo "Pending (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build
