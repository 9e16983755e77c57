# balanced-iq
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test demo signoff check pending crossings montecarlo clean

all: rtl

# logic for the co-simulated trim
rtl: $(BUILD)/rtl/trim_sar.vvp

$(BUILD)/rtl/trim_sar.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s trim_sar_cosim $^

test:
	$(PYTHON) -m pytest -q tests

# one run of the whole chain at the typical corner
demo: rtl
	signoff sim signoff/downconverter.toml chain --corner tt --samples 0

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: rtl test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# outside CI: the 16 crossings of process, temperature, supply and passives
crossings: rtl
	@status=0; signoff run sweeps/crossings.toml --out $(BUILD)/crossings || status=1; \
	$(PYTHON) -m measure.crossings $(BUILD)/crossings || status=1; exit $$status

# outside CI: 50 mismatch samples of the chain and the trim at tt
# The time file stays outside the run folder, which signoff empties first.
montecarlo: rtl
	@mkdir -p $(BUILD); status=0; TIMEFORMAT='%U %S %R'; \
	{ time signoff run sweeps/montecarlo.toml --out $(BUILD)/montecarlo 2>&3 || status=1; } 3>&2 2> $(BUILD)/montecarlo.time; \
	$(PYTHON) -m measure.montecarlo $(BUILD)/montecarlo $(BUILD)/montecarlo.time || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD) spec
