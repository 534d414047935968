# conversionchannel build, benches and checks

PYTHON ?= python3
CORNER ?= tt
BUILD := build
BLOCKS := bias column ota integrator comparator levelshift

.PHONY: all deps rtl layout picture figures gmid sizes check-sizes convert channel exact model logic flow test signoff check crossed clean

all: rtl layout

# Python packages of the benches, sizing scripts and tests
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# sequencer for d_cosim
rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# integrator and OTA layouts
layout: $(BUILD)/layout/integrator.gds

$(BUILD)/layout/integrator.gds: layout/integrator.py
	$(PYTHON) layout/integrator.py --out $(BUILD)/layout

# picture of the layout for the documents, committed
picture: $(BUILD)/layout/integrator.gds layout/render.py
	klayout -zz -rd gds=$(BUILD)/layout/integrator.gds -rd png=doc/integrator_layout.png -r layout/render.py

# datasheet plots from the model and channel benches' records under RUN, committed
RUN ?= build/figures
figures:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	$(PYTHON) doc/figures.py $(RUN) --run "$(RUN_NAME)"

# gm/ID tables and the sizes written from them
gmid: $(BUILD)/gmid/tt_nmos.csv

$(BUILD)/gmid/tt_nmos.csv: sizing/gmid.py conversionchannel/corners.py signoff/conversionchannel.limits.toml
	$(PYTHON) sizing/gmid.py --out $(BUILD)/gmid

sizes: gmid
	for block in $(BLOCKS); do $(PYTHON) sizing/$$block.py || exit 1; done

check-sizes: gmid
	for block in $(BLOCKS); do $(PYTHON) sizing/$$block.py --check || exit 1; done

# one conversion at half scale, printing its code
convert: rtl
	$(PYTHON) benches/channel.py --corner $(CORNER) --only half

# the five conversions of the channel bench
channel: rtl
	$(PYTHON) benches/channel.py --corner $(CORNER)

# the five conversions at tt with ten times tighter tolerances, outside CI
# SETTING=reltol, floating or step tightens one group alone
SETTING ?= tight
exact: rtl
	$(PYTHON) benches/channel.py --corner tt --accuracy $(SETTING)

# block simulations and the error and noise model at one corner
model:
	$(PYTHON) benches/model.py --corner $(CORNER)

# the sequencer's self-checking bench and reset test in Icarus
logic:
	$(PYTHON) benches/logic.py --misses tests/cases/logic_misses.txt

# the sequencer through the stock OpenROAD flow, timed at the slow and fast corners (build/flow/)
flow:
	$(PYTHON) benches/flow.py

test: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Block benches at corners that cross the specification's ranges; CI does not run these.
CROSSED := ss_hot,ff_cold,tt_wcs,tt_bcs,fs_hot
CROSSED_BENCHES := startup column ota settle comparator levelshift

crossed:
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) -j 2

# the project's test command
check: deps all check-sizes test signoff

clean:
	rm -rf $(BUILD)
