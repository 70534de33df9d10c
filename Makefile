# LISTRA make targets
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/listra.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build typical corners layout trim model datasheet logic test pytest signoff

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

signoff: build
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff

layout trim model datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1
