# LISTRA make targets
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/listra.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build gds pending typical lock corners convergence ramp sequences crossings layout trim model datasheet logic test pytest signoff

build:
	$(PYTHON) -m listra.logic cosim

typical: build
	signoff sim $(CONFIG) convert --corner tt

# The lock run alone, as convert's first run (CORNER=tt by default)
CORNER ?= tt

lock:
	signoff sim $(CONFIG) convert -D "macro_bench=convert lock" --corner $(CORNER) --out build/lock_$(CORNER)

corners: build
	set -e; for corner in $(CORNERS); do signoff sim $(CONFIG) convert --corner $$corner; done
	signoff sim $(CONFIG) line_mismatch --corner tt --samples 16

# convert at tt and ff_cold at the loops' fine step and at half of it, then the
# table in doc/convergence.rst (four runs side by side, about 4 CPU hours)
convergence: build
	$(PYTHON) -m listra.convergence run -j 4
	$(PYTHON) -m listra.convergence table

# The lock run at tt with the supply rising over 2 us (about an hour)
ramp:
	signoff sim $(CONFIG) convert -D "macro_bench=convert ramp" --corner tt --out build/ramp

# Whole macro at tt: starts right after ready from power-up and after rst_n, a reset
# during a conversion, a lone stop and two starts
sequences: build
	signoff sim $(CONFIG) convert -D macro_bench=sequences --corner tt --out build/sequences

# Each block's shortest bench at the crossings of supply, temperature, process and
# passives outside the five corners, then the table in doc/crossings.rst
CROSSING_JOBS ?= 3

crossings: build
	$(PYTHON) -m listra.crossings run -j $(CROSSING_JOBS)
	$(PYTHON) -m listra.crossings table

logic:
	$(PYTHON) -m listra.logic

pytest:
	$(PYTHON) -m pytest -q tests

# One simulation a core but one, as far as the available memory holds the worst
# mix. A whole-macro run (convert, five corners) takes 3.7 GB because each kit
# transistor carries its own copy of the model, and every other run at most 1.1 GB.
# With every core busy the runs slowed each other by about a quarter, more than
# the eighth run brought (doc/cpu_time.rst).
WHOLE_MACRO_RUNS := 5
JOBS ?= $(shell awk -v cores=$$(nproc) -v large=$(WHOLE_MACRO_RUNS) '/^MemAvailable/ { jobs = 1; \
	top = cores > 2 ? cores - 1 : cores; \
	for (j = 2; j <= top; j++) { big = j < large ? j : large; \
	if (big * 3700000 + (j - big) * 1100000 <= $$2) jobs = j }; print jobs }' /proc/meminfo)

signoff: build gds
	set -e; for config in $(CONFIGS); do signoff run $$config -j $(JOBS); done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest pending signoff

# Delay line drawn in Magic from the kit's generators, then DRC, LVS, extraction and its row
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds:
	mkdir -p build/layout
	rm -f build/layout/listra_delay_line.gds
	cd build/layout && $(MAGIC) ../../layout/listra_delay_line.tcl > magic.log 2>&1 < /dev/null
	test -s build/layout/listra_delay_line.gds || { tail -20 build/layout/magic.log; exit 1; }

layout: gds
	signoff run signoff/listra_delay_line.toml -v -j $(JOBS)

trim model datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1
