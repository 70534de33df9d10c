# LISTRA make targets
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/listra.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build pending typical corners layout trim model datasheet logic test pytest signoff

build:
	$(PYTHON) -m listra.logic cosim

typical: build
	signoff sim $(CONFIG) convert --corner tt

corners: build
	set -e; for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) lock --corner $$corner; \
	  signoff sim $(CONFIG) convert --corner $$corner; \
	done
	signoff sim $(CONFIG) line_mismatch --corner tt --samples 16

logic:
	$(PYTHON) -m listra.logic

pytest:
	$(PYTHON) -m pytest -q tests

# Every whole-macro or lock run holds about 3.4 GB, because each kit transistor
# carries its own copy of the model, so at most six run side by side in 24 GB.
signoff: build
	set -e; for config in $(CONFIGS); do signoff run $$config -j 6; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest pending signoff

layout trim model datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1
