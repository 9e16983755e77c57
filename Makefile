# balanced-iq
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test demo signoff check pending clean

all: rtl

# logic for the co-simulated trim
rtl: $(BUILD)/rtl/trim_sar.vvp

$(BUILD)/rtl/trim_sar.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s trim_sar_cosim $^

test:
	$(PYTHON) -m pytest -q tests

# the whole chain at the typical corner
demo: rtl
	signoff sim signoff/downconverter.toml chain --corner tt

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: rtl test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf $(BUILD) spec
