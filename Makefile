# Gismon make targets
CORNER ?= tt
N ?= 32
CONFIG := signoff/gismon.toml
PYTHON ?= python3
SHELL := /bin/bash

.PHONY: all loop ring divider crossings test pytest signoff pending clean

all: test

loop:
	LOOP_N=$(N) signoff sim $(CONFIG) loop --corner $(CORNER)

ring:
	signoff sim $(CONFIG) ring --corner $(CORNER)

divider:
	signoff sim $(CONFIG) divider --corner $(CORNER)

# each block's shortest bench at the crossings, outside CI; the table goes to build/crossings/results.md
crossings:
	$(PYTHON) benches/crossings.py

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
