# balanced-iq
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl gds layout picture test demo sar flow signoff check pending crossings montecarlo clean

all: rtl layout

# logic for the co-simulated trim
rtl: $(BUILD)/rtl/trim_sar.vvp

$(BUILD)/rtl/trim_sar.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s trim_sar_cosim $^

# lo_core drawn from the kit's device generators, then extracted and reduced for simulation
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LO_CORE_SCHEMATIC := $(addprefix circuits/,lo_core.spice polyphase.spice limiter.spice mixer.spice)
gds: $(BUILD)/gds/lo_core.gds
layout: $(BUILD)/gds/lo_core.gds $(BUILD)/extracted/lo_core.reduced.spice

$(BUILD)/gds/lo_core.gds: layout/lo_core.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lo_core.tcl < /dev/null
	test -s $@

$(BUILD)/extracted/lo_core.spice: $(BUILD)/gds/lo_core.gds $(LO_CORE_SCHEMATIC) signoff/lo_core.toml
	rm -f $@
	signoff extract -D reduced= --to $(@D) --out $(BUILD)/signoff/extract signoff/lo_core.toml lo_core
	test -s $@

$(BUILD)/extracted/lo_core.reduced.spice: $(BUILD)/extracted/lo_core.spice layout/reduce.py
	$(PYTHON) -m layout.reduce $< $@

# the layout plot for the datasheet, committed
picture: $(BUILD)/gds/lo_core.gds
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/picture.py $< doc/img/lo_core.png

test:
	$(PYTHON) -m pytest -q tests

# one run of the whole chain at the typical corner
demo: rtl layout
	signoff sim signoff/downconverter.toml chain --corner tt --samples 0

# the trim logic's own bench around the model, and its way through the OpenROAD flow
sar:
	bash rtl/bench/sar_rtl.sh

flow:
	bash flow/sar_flow.sh

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: rtl test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# outside CI: the 16 crossings of process, temperature, supply and passives
crossings: rtl layout
	@status=0; signoff run sweeps/crossings.toml --out $(BUILD)/crossings || status=1; \
	$(PYTHON) -m measure.crossings $(BUILD)/crossings || status=1; exit $$status

# outside CI: 50 mismatch samples of the chain and the trim at tt
# The time file stays outside the run folder, which signoff empties first.
montecarlo: rtl layout
	@mkdir -p $(BUILD); status=0; TIMEFORMAT='%U %S %R'; \
	{ time signoff run sweeps/montecarlo.toml --out $(BUILD)/montecarlo 2>&3 || status=1; } 3>&2 2> $(BUILD)/montecarlo.time; \
	$(PYTHON) -m measure.montecarlo $(BUILD)/montecarlo $(BUILD)/montecarlo.time || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD) spec
